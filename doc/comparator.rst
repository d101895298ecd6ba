Comparator
==========

The pixel's comparator is an auto-zeroed sampling comparator. Two NMOS-input preamplifier stages are zeroed during EVAL, each with its outputs joined to its own inputs, and the second stage takes the first stage's output through the coupling capacitors CCA and CCB, so that the first stage's offset is held on them. The input is sampled on CA and CB by their bottom plates when SHARE falls, at the end of EVAL, and the decision is made in the next PRE: a StrongARM latch evaluates on STROBE and drives a NOR latch through two inverters, which holds OUT until the next strobe. Every device is an hv device of the kit (sg13_hv_nmos, sg13_hv_pmos) and the four capacitors are cap_cmim.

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
     - High when INP was above INN at the last sampling instant, valid from the end of the strobe until the next one.
   * - VDD, GND
     - supply
     - 3.135 V to 3.465 V, and ground and substrate.

Phases
------

``benches/phases.sp`` gives the phases of the pixel at 40 MHz, and every bench includes it. Times are the 50% points within the 12.5 ns period, with 50 ps edges.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Phase
     - High
     - In the comparator
   * - PRE
     - 0.5 to 3.0 ns
     - The shield returns to VDD. CA's plate is on INN and the stages hold the sampled difference.
   * - STROBE
     - 2.0 to 3.15 ns
     - The latch decides the conversion sampled at the end of the previous period, 2.0 ns after the sampling instant, and the NOR latch takes the decision.
   * - SHARE
     - 3.25 to 12.5 ns
     - EVAL. The auto-zero switches are closed, CA's plate follows INP and CB's plate sits on INN. SHARE falling is the sampling instant.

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

The figures come from ``signoff run signoff/pixel.toml`` on the extracted cell at the commit that brings this text. Offset is mean plus or minus 3 sigma of 40 mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 28 14 34 24

   * - Row
     - Limit
     - Extracted cell
     - Status
   * - offset_3sigma
     - 10 mV
     - 20.9 to 26.9 mV, worst at ss_hot and 1.2 V (mean +2.7 mV)
     - not met
   * - resolve (5 mV)
     - 12.5 ns
     - 2.57 to 3.21 ns in 16 of 18 runs; at ss_hot, 1.2 V and 2.25 V, +5 mV does not turn OUT
     - not met
   * - comparator_current
     - 10 uA
     - 60.0 to 68.9 uA
     - not met
   * - comparator_load_shield
     - 20 fF
     - 15.2 to 17.6 fF
     - met
   * - comparator_load_vref
     - 20 fF
     - 19.6 to 22.5 fF
     - not met
   * - comparator.area_um2 (goal)
     - 1000 um2
     - 760.9 um2
     - met

The offset's sigma is 6.4 mV to 8.5 mV at the nine points, against 1.68 mV for the same cell on its schematic at ss_hot and 1.2 V (see the offset budget). The preamplifier's gain at the strobe, from ``benches/strobe_gain.sp`` (``python -m proxel.characterise`` for the schematic, the same function on the extracted netlist), falls by a factor of 3 to 5:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner, VCM
     - Schematic
     - Extracted
     - DA2, DB2 (V)
   * - tt, 1.2 V
     - 10.88
     - 2.66
     - 2.06
   * - ss_hot, 1.2 V
     - 10.91
     - 2.14
     - 1.82
   * - ff_cold, 1.2 V
     - 8.83
     - 2.96
     - 2.29

On the extracted cell DA1 carries 15 fF of wiring and GA1 7 fF (5.3 fF of it to ground, most of it the guard). At tt and 1.2 V with +-10 mV (design runs), alpha is 0.32 (0.28 on the schematic, where the first stage's larger gain adds more Miller capacitance at GA1), the first stage reaches 5.9 at the strobe instead of 13.5, CC passes 0.25 of DA1 to GA2 (0.22 on the schematic), and the second stage reaches 5.0 instead of 12.9. With an overall gain near 2, the latch's own mismatch and the auto-zero switches' injection mismatch are divided by little, and at ss_hot a 5 mV input is not always resolved within the 1.15 ns strobe.

Offset budget
-------------

The budget is taken at the worst point of the row, ss_hot and 1.2 V, on the extracted cell without mismatch (mean +0.29 mV). Each device's gate was shifted by 10 mV through a source in series with it, the change of the offset bench's result was scaled to the device's own threshold sigma (7 mV um / sqrt(WL) for NMOS, 4.5 mV um / sqrt(WL) for PMOS), and the parts are the root sums of squares over their devices (design runs, one per device).

.. list-table::
   :header-rows: 1
   :widths: 55 20 25

   * - Part
     - Sigma at the input (mV)
     - Largest device
   * - Auto-zero residue of the first stage (pair, loads, tail)
     - 0.6
     - PD1B, 0.35 mV
   * - Auto-zero residue of the second stage (pair, loads)
     - 12.8
     - M2A, 5.5 mV each of its four fingers
   * - Injection mismatch of the auto-zero switches
     - 6.9
     - AZ2A, 6.9 mV
   * - The latch's offset over the gain in front of it
     - 8.6
     - LN2, 7.7 mV
   * - kT/C on CA and CB (hand calculation, noise, not in the Monte Carlo)
     - 2.3
     -
   * - Mismatch parts together
     - 16.9
     -
   * - Monte Carlo, 40 samples (signoff run)
     - 8.1
     -

The sensitivities are one-sided: a shift on M2A, AZ2A or LN2 moves the trip point by 0.56 to 0.78 times the shift, while the same shift on their mirror images (M2B, AZ2B, LN1) moves it by 0.03 to 0.14 times. A linear comparator would give both sides the same magnitude. At this corner the gain in front of the latch is about 2 and the latch is still regenerating as STROBE falls, so the trip point is set by which side's decision completes within the strobe, and the root sum over one-sided sensitivities overstates the Monte Carlo sigma by a factor of 2. The second stage's pair, which the auto-zero should remove, and the latch carry the budget, both because the gain at the strobe is small. The kT/C term is sqrt(2 kT / C) at 85 C with about 19 fF on each floating input, 0.72 mV at GA1 - GB1, divided by alpha of about 0.32.

On the schematic of the same cell the Monte Carlo at ss_hot and 1.2 V gives a mean of -0.15 mV, a sigma of 1.68 mV and 5.2 mV at 3 sigma (``signoff sim signoff/pixel.toml offset --schematic --corner ss_hot --at vcm=1.2``, 40 samples): the circuit meets the row on its schematic and the extraction takes it out.

Current split
-------------

The split is taken on the extracted cell by ``python -m proxel.characterise supply build/signoff/pixel/netlists/comparator.spice``, which puts each group behind its own VDD source, at 2.25 V with the input's sign alternating (uA).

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
     - 64.1
     - 12.1
     - 11.9
     - 12.5
     - 12.5
     - 15.2
   * - ss_hot
     - 60.1
     - 11.9
     - 11.7
     - 10.9
     - 11.3
     - 14.3
   * - ff_cold
     - 68.7
     - 12.2
     - 12.1
     - 14.0
     - 14.1
     - 16.3

The two tails draw their 24 uA whatever the clock, and the other 40 uA is charge switched at 40 MHz, about 300 fC a period, most of it on wiring.

Attempts at comparator_current
------------------------------

Each attempt changes the final sizes as given, is laid out and extracted like the cell, and is measured on the extracted netlist with the supply bench and its split at tt and 2.25 V, and with the offset bench without mismatch (nominal mean) at three corners and two common modes.

.. list-table::
   :header-rows: 1
   :widths: 8 40 12 22 18

   * - Attempt
     - Change from the final sizes
     - Current (uA)
     - Split at tt: stage 1, stage 2, latch, output, drivers (uA)
     - Nominal mean offset (mV)
   * - final
     - none
     - 64.1
     - 12.1, 11.9, 12.5, 12.5, 15.2
     - -3.9 to +0.3
   * - 1
     - Tails halved: stage 1 2 x 1.6/1 (8 uA), stage 2 2 x 0.8/1 (4 uA), second pair 2 a side
     - 56.2
     - 9.1, 5.2, 13.4, 13.3, 15.2
     - -6.7 to +10.8
   * - 2
     - Drivers 0.3/0.45 and 0.6/0.4, inverters before the NOR latch 0.3/0.45 and 0.6/0.4
     - 59.8
     - 12.1, 11.9, 11.9, 10.8, 13.2
     - -5.1 to -0.6
   * - 3
     - Attempts 1 and 2 together, with a latch of half the size (tail 2 x 0.5/0.5, inputs 1.2/0.5, cross-coupled 0.6)
     - 49.9
     - 9.1, 5.2, 10.4, 12.1, 13.2
     - -4.1 to +4.0; at ss_hot no trip point within 20 mV

Halving the tails saves 10 uA but costs the little gain the cell has, and the mean at ss_hot and 1.2 V leaves the row before any mismatch. Smaller drivers and inverters save 2 to 4 uA, because most of their charge is wiring. With all three changes the cell draws 49.9 uA and no longer decides at ss_hot. None of the three comes near 10 uA: the charge switched at 40 MHz on the drivers, the latch and the output stage alone is over 30 uA, and the two tails that the offset row needs take another 12 to 24 uA. The final sizes keep the tails and the drivers, for the offset row first.

Attempts at offset_3sigma and resolve
-------------------------------------

Each attempt was laid out, checked in DRC and LVS, and extracted like the cell. The strobe gain is ``characterise.strobe_gain`` on the extracted netlist at 1.2 V, and the offset is ``signoff sim signoff/pixel.toml offset --corner ss_hot --at vcm=1.2`` (40 samples, mean plus or minus 3 sigma), the worst point of the final cell.

.. list-table::
   :header-rows: 1
   :widths: 8 44 18 30

   * - Attempt
     - Change from the final cell
     - Strobe gain, tt and ss_hot
     - Offset at ss_hot and 1.2 V (mV)
   * - final
     - none
     - 2.66, 2.14
     - 26.9 (sigma 8.1)
   * - 1
     - Cross-coupled loads of both stages 0.8 and 1.0 wide, 1.6 and 2 times the diode loads, so that each stage regenerates after the auto-zero opens
     - 3.73, 2.75 and 4.01, 2.95
     - 21.4 (sigma 5.9) and 19.9 (sigma 6.3)
   * - 2
     - Layout only: the capacitors 0.5 um from the cell's edges, which lets DA1's trunk lie beside its pins (DA1 15.0 fF to 10.6 fF), and no GND tracks beside DA, GA2 and DA2
     - 3.10, 2.51
     - 25.8 (sigma 7.4, 39 samples; one did not trip within 20 mV)
   * - 3
     - Attempts 1 and 2 together, loads 1.6 and 2 times the diode loads
     - 4.54, 3.34 and 5.04, 3.71
     - 17.5 (sigma 4.8) and 19.5 (sigma 5.6)

A larger latch tail (2 x 2/0.5) on attempt 1 made the offset worse, 27.3 mV. Attempt 3 with loads twice the diode loads went through the whole sign-off: offset 22.5 mV at worst (ss_hot, 2.25 V), with a mean of -2.7 mV to -6.2 mV at the nine points and sigma 4.2 to 5.9 mV. Its resolve row failed in 12 of 18 runs, because at 2.25 V and 3.3 V the mean offset lies beyond the 5 mV input at every corner and OUT stays high for either sign. The final cell keeps the loads and layout above, because it fails resolve in 2 of 18 runs.

Doubling the strobe gain brought sigma from 8.1 mV to about 5 mV, not to half, and the mean moved from about +3 mV to about -5 mV. The extracted cell without its wiring capacitance has a strobe gain of 16.4 at tt and 18.6 at ss_hot, and taking the wiring capacitance away from one pair of nodes at a time gives 5.4 (DA1, DB1), 6.7 (DA2, DB2), 4.0 (GA1, GB1) and 4.5 (GA2, GB2) at tt. Meeting the row on the extracted cell needs about a third of the present wiring on all four pairs, which the eight-row floor plan cannot give: DA1 and DA2 each reach four rows (auto-zero switches, both pairs, loads) and run beside each other in three channels, where 0.8 fF to 1.8 fF between them acts through the second stage's gain. A floor plan that puts each stage's pair, loads and auto-zero switches in neighbouring rows is the next step.

Switch timing
-------------

``benches/timing.sp`` times the edges at the second sampling instant on the extracted cell. The auto-zero margin runs from SHARE_N reaching 90% of VDD, when the auto-zero switches are off, to the first bottom-plate driver (SD_A or SDN_A) leaving its rail by 10%. The PRE margin runs from CA's plate TA settling within 1 mV of INN to the start of PRE's edge, 0.5 ns after the sampling instant.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner, VCM
     - Auto-zero margin (ps)
     - PRE margin (ps)
     - Run
   * - ff_cold, 1.2 V
     - 42.8
     - 216.3
     - design run, extracted
   * - ff_cold, 2.25 V
     - 44.2
     - 147.4
     - design run, extracted
   * - ss_hot, 1.2 V
     - 78.1
     - 83.3
     - design run, extracted
   * - ss_hot, 2.25 V
     - 80.5
     - 257.7
     - design run, extracted

At ss_hot and 3.3 V, where INN lies above VDD, TA does not come within 1 mV of INN and the bench gives no PRE margin.

The first comparator
--------------------

The comparator that this one replaced was a static preamplifier with resistive PMOS loads in front of a StrongARM latch, comparing the shield with VREF continuously. It met offset_3sigma (9.45 mV at ff_cold and 1.2 V) and resolve after extraction in 674 um2, but its 16/2 input pair put 76 to 78 fF on the shield, which let the shield track the plate only within 28 to 46 mV on the lumped bench; eight of its VREF inputs held a replica reference at 2.54 to 2.57 V instead of about 2.1 V; and its saturated preamplifier recovered with a time constant of about 4 ns, so that valleys were read as ridges. The sampling comparator takes its input only through CA and CB, and the auto-zero removes the recovery from the decision.

Open items
----------

offset_3sigma, resolve, comparator_current and comparator_load_vref are not met on the extracted cell and stand in ``signoff/pending`` with these figures. The gain at the strobe is the limit for the first two: the wiring at every stage's output and the guard under CA and CB take as much capacitance as the devices, and three attempts at the gain, recorded above, left both rows unmet. INN carries CB, three switches and 7 fF of wiring, which puts it 0.5 fF to 2.5 fF over its row.
