Comparator
==========

The pixel's comparator is an auto-zeroed sampling comparator. Two NMOS-input preamplifier stages are zeroed during EVAL, each with its outputs joined to its own inputs, and the second stage takes the first stage's output through the coupling capacitors CCA and CCB, so that the first stage's offset is held on them. The input is sampled on CA and CB by their bottom plates when SHARE falls, at the end of EVAL, and both stages amplify the held difference for 6 ns. A StrongARM latch then evaluates on STROBE and drives a NOR latch through two inverters, which holds OUT until the next strobe. The decision is made in the same 25 ns period as its sample, before the next PRE moves the shield. Every device is an hv device of the kit (sg13_hv_nmos, sg13_hv_pmos) and the four capacitors are cap_cmim.

The schematic is written to ``cells/comparator.spice`` and the layout to ``build/gds/comparator.gds`` by ``make``, both from ``design/sizes.toml`` through ``proxel/blocks/comparator.py``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - INP
     - input
     - Non-inverting input, the shield in the pixel. It follows the shield through EVAL and is sampled when SHARE falls.
   * - INN
     - input
     - Inverting input, VREF in the pixel. It holds CB's plate at every time and CA's plate after the sampling instant.
   * - VB
     - input
     - Gate bias of both preamplifier tails. The benches drive it from a 5 uA diode of one current mirror unit (2/1).
   * - SHARE, SHARE_N
     - input
     - High and low during EVAL. SHARE_N gates the auto-zero switches, and both feed the local drivers of the bottom-plate switches.
   * - STROBE
     - input
     - High evaluates the StrongARM latch, low resets it (its nodes are precharged to VDD).
   * - OUT
     - output
     - High when INP was above INN at the last sampling instant, valid from about 0.9 ns after STROBE rises until the next strobe.
   * - VDD, GND
     - supply
     - 3.135 V to 3.465 V, and ground and substrate.

Phases
------

``benches/phases.sp`` gives the phases of the pixel at 40 MHz, and every bench includes it. Times are the 50% points within the 25 ns period, with 50 ps edges. ``proxel/phases.py`` simulates the file and checks the period, the order of the edges and the 6 ns from the sampling instant to the strobe (tests/test_phases.py).

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Phase
     - High
     - In the comparator
   * - PRE
     - 0.5 to 3.0 ns
     - The shield returns to VDD. The stages are reset by the auto-zero of the EVAL that follows.
   * - SHARE
     - 3.25 to 12.5 ns
     - EVAL. The auto-zero switches are closed, CA's plate follows INP and CB's plate sits on INN. SHARE falling is the sampling instant.
   * - hold
     - 12.5 to 18.5 ns
     - CA's plate is on INN and both stages regenerate on the held difference.
   * - STROBE
     - 18.5 to 28.15 ns
     - The latch decides the conversion sampled 6 ns earlier, and the NOR latch takes the decision. STROBE stays high through the next PRE and falls just before the next EVAL.

At the sampling instant SHARE_N opens the auto-zero switches first. One inverter later on each side, SD and SDN move the bottom plates: CA's plate leaves INP for INN and CB's plate moves from INN to INN through an identical pair of switches, so that both plates carry the same switch charge. The difference INP - INN then appears on GA1 - GB1 as alpha (INN - INP) with alpha = CA / (CA + C at GA1), and both stages amplify it until the strobe.

Circuit
-------

::

   INP --SA1--+                       AZ1A (SHARE_N)        AZ2A (SHARE_N)
   INN --SA2--+-TA--||CA--GA1--+--[M1A  M1B]--DA1--||CCA--GA2--[M2A  M2B]--DA2--LI2 (latch)
                               |   stage 1, tail                stage 2, tail
   INN --SB1--+                |   MT1 from VB                  MT2 from VB
   INN --SB2--+-TB--||CB--GB1--+--   ...   ---DB1--||CCB--GB2--   ...   ---DB2--LI1 (latch)

   loads of each stage: PD diode-connected PMOS, PX cross-coupled PMOS
   latch: LI1/LI2 inputs, LN1/LN2 and LP1/LP2 cross-coupled, LR1 to LR4 reset, LTa/LTb tail on STROBE
   output: IN1/IP1 (Q1 to S1), IN2/IP2 (Q2 to R1), NOR latch NA to ND and PA to PD (OUT, OUTB)
   drivers on each side s: Z_s = not SHARE_N, ZN_s = not SHARE, SD_s = not ZN_s, SDN_s = not Z_s

DB2 rises above DA2 when INP was above INN at the sampling instant, so Q1 falls, S1 rises and OUT goes high.

Each side has its own four drivers, so that every net that switches just after the sampling instant has a mirror image on the other side carrying the same edge. With one pair of drivers, SD on side A and SDN on side B, the extracted cell coupled 16 aF from SD into GA1 and 12 aF from SDN into GB1, and the two opposite edges gave several millivolts of mean offset. The auto-zero switches are PMOS alone: the auto-zero level lies 1.1 V to 1.3 V below VDD at every corner, where an NMOS switch with its gate at VDD hardly conducts. The auto-zero level (DA2, DB2) at each corner is in ``doc/comparator_gain.rst``.

Devices
-------

Lengths and widths in um. Each pair is two units a side of two fingers each, A B in the left half and their mirror images in the right half of the row.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Device
     - W / L
     - Role
   * - M1A, M1B
     - 4 / 0.5 a side
     - First stage pair
   * - MT1a, MT1b
     - 2.4 / 1 each
     - First stage tail, 12 uA from the 5 uA, 2/1 bias unit
   * - PD1, PX1
     - 0.5 / 0.5, 0.8 / 0.5
     - First stage diode and cross-coupled loads; PX1 is 1.6 times PD1, so that the stage regenerates once its auto-zero switches open
   * - M2A, M2B
     - 4 / 0.5 a side
     - Second stage pair
   * - MT2a, MT2b
     - 2.4 / 1 each
     - Second stage tail, 12 uA
   * - PD2, PX2
     - 0.5 / 1, 1.0 / 1
     - Second stage loads; PX2 is twice PD2
   * - CA, CB
     - 2.2 by 2.2 cmim
     - Sampling capacitors, about 7.6 fF
   * - CCA, CCB
     - 2.0 by 2.0 cmim
     - Coupling capacitors, about 6 fF
   * - AZ1A to AZ2B
     - 0.5 / 0.4 PMOS
     - Auto-zero switches
   * - SA1, SA2, SB1, SB2
     - 0.5 / 0.45 NMOS, 0.8 / 0.4 PMOS
     - Bottom-plate transmission gates
   * - DZ, DY, DS, DT
     - 0.5 / 0.45 NMOS, 1.0 / 0.4 PMOS
     - Drivers of the bottom-plate switches, four a side
   * - LI1, LI2
     - 6 / 0.5
     - Latch inputs
   * - LN, LP
     - 1 / 0.5, 1 / 0.4
     - Latch cross-coupled pairs
   * - LR1 to LR4
     - 0.3 / 0.4
     - Latch reset
   * - LTa, LTb
     - 1 / 0.5 each
     - Latch tail on STROBE
   * - IN, IP
     - 0.6 / 0.45, 1.2 / 0.4
     - Inverters between the latch and the NOR latch
   * - NA to ND, PA to PD
     - 1.2 / 0.45, 2.4 / 0.4
     - NOR latch

Layout
------

.. figure:: comparator_layout.png

   The comparator (``build/gds/comparator.gds``), 23.6 um by 40.2 um, 951 um2, drawn by ``doc/layout_picture.py`` from the built GDS.

The cell has eight rows, bottom first: the bottom-plate switches and their drivers (NMOS, PMOS); stage 1's loads and auto-zero switches; stage 1's pair with its tail halves; stage 2's pair with its tail halves; stage 2's loads and auto-zero switches; and the latch with its output stage (NMOS, PMOS). Each stage lies in two neighbouring rows, so that DA1, GA1, DA2 and GA2 each reach one channel and no two of them share one: stage 1's drains and gates in the channel between its loads and its pair, the two pairs' gates in the channel between the pairs, and stage 2's drains in the channel between its pair and its loads. In stage 1's load row a PMOS dummy and a tap stand between each auto-zero switch and the loads, so that SHARE_N's stubs to the switches' gates end clear of the two levels of DA1 and DB1 (a stub that ended beside one level of the pair and not the other gave 97 aF and 81 aF and several millivolts of mean offset). INP, INN, SHARE, SHARE_N and VB arrive on Metal4 at the bottom edge, and STROBE, OUT, VDD and GND leave at the top. Every row is mirrored about the vertical centre line, side A on the left, and the router places the two nets of each pair (GA1 and GB1, DA1 and DB1, and so on) as mirror images. The tracks of the floating and high-impedance nets (GA1 to DB2) keep an empty track from every other net's track; where such a pair takes two levels, it takes levels 0 and 2 with GND tracks outside both. SHARE and SHARE_N have their tracks drawn as far on side B as on side A, and the trunks of SHARE_N and STROBE lie on the centre line.

CA and CB lie over stage 1's switches and pair with their sensitive side down: GA1 and GB1 on the Metal5 bottom plates, ringed by grounded Metal5 over a grounded Metal4 plate, and TA and TB on the TopMetal1 top plates, which reach islands in the switches' channel. CCA and CCB lie over stage 2's pair and loads without a guard, because their Metal5 plates (GA2, GB2) are driven through the first stage and the guard's 4 fF would cut the gain; the trunks that pass under them keep clear of their plates only.

The extracted netlist (Magic's threshold at zero) couples 1 aF from INP to GA1 and nothing from INP to GB1, GA2 or GB2; GB1 has 1 aF to INN. GA1 and GB1 couple 188 aF to the top plates of their own capacitors (TA, TB) and 2 aF to the other side's, and GA2 and GB2 3 aF to their own side's TA or TB. SHARE_N, whose edge opens the auto-zero switches, couples 16 aF into GA1 and into GB1 and 20 aF into GA2 and into GB2.

Results
-------

The figures come from ``signoff run signoff/pixel.toml`` on the extracted cell with the benches of commit 63f800b, at the 25 ns period. Offset is mean plus or minus 3 sigma of 40 mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 28 14 34 24

   * - Row
     - Limit
     - Extracted cell
     - Status
   * - offset_3sigma
     - 10 mV
     - 2.2 to 4.5 mV, worst at ff_cold and 2.25 V (mean +0.17 mV, sigma 1.43 mV)
     - met
   * - resolve (5 mV)
     - 12.5 ns
     - 6.41 to 6.91 ns in all 18 runs
     - met
   * - comparator_current
     - 10 uA
     - 43.6 to 48.1 uA
     - not met
   * - comparator_load_shield
     - 20 fF
     - 14.8 to 17.0 fF
     - met
   * - comparator_load_vref
     - 20 fF
     - 20.5 to 23.1 fF
     - not met
   * - comparator.area_um2 (goal)
     - 1000 um2
     - 951.0 um2
     - met

Mean and sigma of the offset at each point (mV), from the same run:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - 1.2 V
     - 2.25 V
     - 3.3 V
   * - tt
     - -0.14, 1.09
     - -0.25, 1.12
     - -0.14, 1.08
   * - ss_hot
     - +0.05, 0.92
     - -0.30, 0.91
     - -0.35, 0.86
   * - ff_cold
     - +0.07, 1.40
     - +0.17, 1.43
     - +0.10, 1.41

The resolve time is the 6 ns hold window plus the latch's own decision, 0.41 to 0.91 ns. A positive input resolves 0.1 to 0.2 ns later than a negative one at every corner.

Gain at the strobe
------------------

The preamplifier's gain at the strobe is the difference DB2 - DA2 at STROBE's rising edge over the held input, from ``benches/strobe_gain.sp``. The schematic's figures are in ``doc/comparator_gain.rst`` (``python -m proxel.characterise``), and the extracted ones come from ``characterise.strobe_gain`` on the extracted netlist of the run above (design runs).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner, VCM
     - Schematic
     - Extracted
     - DA2, DB2 (V), extracted
   * - tt, 1.2 V
     - 63.8
     - 33.2
     - 2.18
   * - ss_hot, 1.2 V
     - 78.4
     - 33.9
     - 1.97
   * - ff_cold, 1.2 V
     - 44.6
     - 28.0
     - 2.40

The gain hardly moves with the common mode (27.8 to 28.0 at ff_cold, 33.6 to 34.5 at ss_hot), because each stage's inputs sit at its own auto-zero level. Both stages regenerate once the auto-zero switches open, so the gain grows with the hold window: the same cell gave 4.4 to 7.1 with the 2 ns window of the 12.5 ns period. ff_cold has the least gain and the largest sigma of the offset.

Offset budget
-------------

The budget is taken at the worst point of the row, ff_cold and 2.25 V, by ``python -m proxel.budget NETLIST --corner ff_cold --vcm 2.25`` on the extracted netlist of the run above (design run, 131 offset runs, nominal offset +0.10 mV). Each schematic device's extracted pieces get a 30 mV source in series with their gates, one run with each sign, and the change of the offset over the shift is scaled to the device's threshold sigma (7 mV um / sqrt(WL) for NMOS, 4.5 mV um / sqrt(WL) for PMOS). Devices that the extraction cannot tell apart (the two halves of each pair and each tail) are shifted together with their summed width. The parts are the root sums of squares over their devices. The bisection's 0.04 mV step resolves a sensitivity to about 0.0007 of the shift, so rows below about 0.01 mV are noise.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Part
     - Sigma at the input, ff_cold, 2.25 V (mV)
     - Sigma at the input, ss_hot, 1.2 V (mV)
     - Largest device at ff_cold
   * - First stage (pair, loads, tail)
     - 0.61
     - 0.68
     - M1A and M1B, 0.35 mV each
   * - Second stage (pair, loads, tail)
     - 0.15
     - 0.13
     - M2A and M2B, 0.10 mV each
   * - Auto-zero switches
     - 0.71
     - 0.51
     - AZ1A and AZ1B, 0.49 mV each
   * - Bottom-plate switches and their drivers
     - 0.04
     - 0.07
     - SB1N, 0.03 mV
   * - Latch
     - 0.36
     - 0.23
     - LN2, 0.21 mV
   * - Inverters and NOR latch
     - 0.01
     - 0.02
     -
   * - Threshold mismatch together
     - 1.01
     - 0.89
     -
   * - Monte Carlo, 40 samples (signoff run)
     - 1.43
     - 0.92
     -

The auto-zero switches of the first stage lead: their threshold mismatch becomes a mismatch of the charge that they inject into GA1 and GB1 when SHARE_N opens them, and nothing after the sampling instant removes it. The first stage's pair and loads follow, as their auto-zero residue. With 28 to 34 of gain in front of it, the latch adds 0.36 mV and the inverters and NOR latch nothing measurable, where at the 12.5 ns period the latch gave 2.1 mV and the inverters 1.2 mV. The two sides of every pair have equal sensitivities of opposite sign, and the offset is linear in the shift: for M1A at ff_cold the two signs move it by 2.148 mV and 2.149 mV.

The threshold terms explain about half the Monte Carlo variance at ff_cold (1.01 mV against 1.43 mV), and nearly all of it at ss_hot. The rest is the current-factor mismatch of the same devices and the mismatch of the cmim capacitors, which the Monte Carlo draws and the gate shifts leave out; the split between the two was not measured. kT/C on CA and CB, about 0.6 mV at GA1 - GB1 at -20 C with about 18 fF on each floating input, or 1.5 mV at the input after an attenuation of about 0.43, is noise and is not in the Monte Carlo (hand calculation).

Current split
-------------

The split is taken on the extracted cell by ``python -m proxel.characterise supply NETLIST``, which puts each group behind its own VDD source, at 2.25 V with the input's sign alternating (uA, design runs on the netlist of the run above).

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12

   * - Corner
     - Total
     - Stage 1
     - Stage 2
     - Latch
     - Inverters and NOR latch
     - Drivers
   * - tt
     - 45.6
     - 12.1
     - 12.1
     - 7.3
     - 5.2
     - 8.9
   * - ss_hot
     - 43.7
     - 12.0
     - 11.9
     - 6.6
     - 4.8
     - 8.3
   * - ff_cold
     - 48.0
     - 12.3
     - 12.3
     - 8.2
     - 5.8
     - 9.4

The two tails draw their 24 uA whatever the clock. The other 21.4 uA at tt is charge switched once a period, 0.54 pC, about what a period switched at 12.5 ns, now at half the rate.

Switch timing
-------------

``benches/timing.sp`` times the edges at the second sampling instant on the extracted cell. The auto-zero margin runs from SHARE_N reaching 90% of VDD, when the auto-zero switches are off, to the first bottom-plate driver (SD_A or SDN_A) leaving its rail by 10%. The strobe margin runs from CA's plate TA settling within 1 mV of INN to the start of STROBE's rising edge, 6 ns after the sampling instant.

.. list-table:: ``signoff sim signoff/pixel.toml timing`` on the extracted cell at commit 63f800b (design runs)
   :header-rows: 1
   :widths: 34 33 33

   * - Corner, VCM
     - Auto-zero margin (ps)
     - Strobe margin (ns)
   * - ff_cold, 1.2 V
     - 48.4
     - 5.69
   * - ff_cold, 2.25 V
     - 49.8
     - 5.62
   * - ff_cold, 3.3 V
     - 50.0
     - 5.61
   * - ss_hot, 1.2 V
     - 87.2
     - 5.45
   * - ss_hot, 2.25 V
     - 89.4
     - 5.25
   * - ss_hot, 3.3 V
     - 89.5
     - 5.34

The auto-zero margin is set by the drivers alone and does not depend on the period. TA settles on INN within 0.3 to 0.7 ns of the sampling instant, so the latch sees a settled plate at every point.

At the 12.5 ns period
---------------------

Every bench up to this cell ran one conversion each 12.5 ns, which is 80 MHz, with STROBE 2 ns after the sampling instant. There the same extracted cell gave an offset of 7.4 to 10.2 mV (worst at ss_hot and 1.2 V, mean +1.8 mV, sigma 2.8 mV), resolve in 2.49 to 3.15 ns and 64.3 to 73.6 uA. With only 2 ns to regenerate, the preamplifier's gain at the strobe was 4.4 to 7.1, so the latch's and the inverters' offsets reached the input nearly whole, and at ss_hot the latch had not split Q1 and Q2 when STROBE fell for inputs within about 1 mV of the trip point. The supply bench counted every switched charge twice. The specification's clock is 40 MHz, one conversion each 25 ns, and the phases were corrected to it (doc/design_review.rst, row O). The attempts made at 12.5 ns on the earlier floor plans and sizes are in the project's history.

The first comparator
--------------------

The comparator that this one replaced was a static preamplifier with resistive PMOS loads in front of a StrongARM latch, comparing the shield with VREF continuously. It met offset_3sigma and resolve after extraction in 674 um2, but its 16/2 input pair put 76 to 78 fF on the shield, which let the shield track the plate only within 28 to 46 mV on the lumped bench. Eight of its VREF inputs held a replica reference at 2.54 to 2.57 V instead of about 2.1 V, and its saturated preamplifier recovered with a time constant of about 4 ns, so that valleys were read as ridges. The sampling comparator takes its input only through CA and CB, and the auto-zero removes the recovery from the decision.

Open items
----------

comparator_current and comparator_load_vref are not met on the extracted cell and stand in ``signoff/pending`` with these figures. The two tails take 24 uA of the current and the latch, the output stage and the drivers another 20 to 23 uA. INN carries CB, three switches and about 10 fF of wiring on INN and TB, which puts it 0.5 fF to 3.1 fF over its row.
