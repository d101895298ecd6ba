Comparator
==========

The pixel's comparator is an auto-zeroed sampling comparator. Two NMOS-input preamplifier stages are zeroed during EVAL, each with its outputs joined to its own inputs, and the second stage takes the first stage's output through the coupling capacitors CCA and CCB, so that the first stage's offset is held on them. The input is sampled on CA and CB by their bottom plates when SHARE falls, at the end of EVAL, and both stages amplify the held difference for 6 ns. A StrongARM latch then evaluates on STROBE and drives a NOR latch through two inverters, which holds OUT until the next strobe. Once the latch has decided, both tails stop and the second stage's outputs are joined until the next EVAL, so that every auto-zero starts from the same state whatever the last decision was. The decision is made in the same 25 ns period as its sample, before the next PRE moves the shield. Every device is an hv device of the kit (sg13_hv_nmos, sg13_hv_pmos) and the four capacitors are cap_cmim.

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
     - High when INP was above INN at the last sampling instant, valid from about 1.4 ns after STROBE rises until the next strobe.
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
   INN --SB1--+                |   MT1 from VB, MG1 on EN       MT2 from VB, MG2 on EN
   INN --SB2--+-TB--||CB--GB1--+--   ...   ---DB1--||CCB--GB2--   ...   ---DB2--LI1 (latch)

   loads of each stage: PD diode-connected PMOS, PX cross-coupled PMOS
   latch: LI1/LI2 inputs, LN1/LN2 and LP1/LP2 cross-coupled, LR1 to LR4 reset, LTa/LTb tail on STROBE
   output: IN1/IP1 (Q1 to S1), IN2/IP2 (Q2 to R1), NOR latch NA to ND and PA to PD (OUT, OUTB)
   tail enable: EN = not (S1 or R1), NER/NES and PER/PES
   equaliser: EQ2 from DA2 to DB2, PMOS on EN
   drivers on each side s: SD_s = not SHARE_N, SDN_s = not SHARE

DB2 rises above DA2 when INP was above INN at the sampling instant, so Q1 falls, S1 rises and OUT goes high.

Both preamplifier tails have a switch in series with their sources (MG1, MG2), gated by EN, the NOR of the latch's inverted outputs S1 and R1. EN is high from the reset of the latch, when STROBE falls just before EVAL, until the latch has decided, 0.5 to 1.4 ns after STROBE rises, so the tails conduct through EVAL and the hold window and stop for the rest of the strobe. The cell needs no phase of its own for this, and the tails never stop before the decision that they serve.

While EN is low, EQ2 joins DA2 and DB2. The second stage would otherwise hold the decision through the strobe, the latch's reset would lift both nodes above VDD through LI1 and LI2 as STROBE falls, and at ss_hot the next auto-zero would not erase that state by the sampling instant, so that a 5 mV input after 150 mV of the same sign would be decided wrongly. EQ2 turns off as EN rises, before EVAL, and the auto-zero takes up its channel charge. Stage 1 has no equaliser of its own, because one in its load row widens the cell beyond the area goal (1029.5 um2).

Each side has its own two drivers, one inverter from SHARE_N to SD and one from SHARE to SDN, so that every net that switches just after the sampling instant has a mirror image on the other side carrying the same edge. Their channels are 0.8 um long, which holds the bottom plates until SHARE_N has turned the auto-zero switches off (see Switch timing). With one pair of drivers, SD on side A and SDN on side B, an earlier cell coupled 16 aF from SD into GA1 and 12 aF from SDN into GB1, and the two opposite edges gave several millivolts of mean offset. The auto-zero switches are PMOS alone: the auto-zero level lies about 0.9 V below VDD at every corner, where an NMOS switch with its gate at VDD hardly conducts. The auto-zero level (DA2, DB2) at each corner is in ``doc/comparator_gain.rst``.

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
     - 1.2 / 1 each
     - First stage tail, about 6 uA while it conducts, from the 5 uA, 2/1 bias unit
   * - MG1
     - 1 / 0.45
     - First stage tail switch on EN
   * - PD1, PX1
     - 0.5 / 0.5, 0.8 / 0.5
     - First stage diode and cross-coupled loads; PX1 is 1.6 times PD1, so that the stage regenerates once its auto-zero switches open
   * - M2A, M2B
     - 4 / 0.5 a side
     - Second stage pair
   * - MT2a, MT2b
     - 0.6 / 1 each
     - Second stage tail, about 3 uA while it conducts
   * - MG2
     - 1 / 0.45
     - Second stage tail switch on EN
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
     - 0.5 / 0.45 NMOS, 0.5 / 0.4 PMOS
     - Bottom-plate transmission gates
   * - DS, DT
     - 0.3 / 0.8 NMOS, 0.6 / 0.8 PMOS
     - Drivers of the bottom-plate switches, two a side
   * - LI1, LI2
     - 4 / 0.5
     - Latch inputs
   * - LN, LP
     - 1 / 0.5, 1 / 0.4
     - Latch cross-coupled pairs
   * - LR1 to LR4
     - 0.3 / 0.4
     - Latch reset
   * - LTa, LTb
     - 0.5 / 0.5 each
     - Latch tail on STROBE
   * - IN, IP
     - 0.3 / 0.45, 0.6 / 0.4
     - Inverters between the latch and the NOR latch
   * - NA to ND, PA to PD
     - 0.4 / 0.45, 0.8 / 0.4
     - NOR latch
   * - NER, NES, PER, PES
     - 0.3 / 0.45, 0.6 / 0.4
     - NOR of S1 and R1 that drives EN
   * - EQ2
     - 0.5 / 0.4 PMOS
     - Joins DA2 and DB2 while EN is low

Layout
------

.. figure:: comparator_layout.png

   The comparator (``build/gds/comparator.gds``), 24.5 um by 40.6 um, 995.5 um2, drawn by ``doc/layout_picture.py`` from the built GDS.

The cell has eight rows, bottom first: the bottom-plate switches and their drivers (NMOS, PMOS); stage 1's loads and auto-zero switches; stage 1's pair with its tail halves; stage 2's pair with its tail halves; stage 2's loads and auto-zero switches; and the latch with its output stage (NMOS, PMOS). In the switch rows the four bottom-plate switches stand beside the centre line and the drivers outside them, so that INN, TA and TB stay short. Each stage lies in two neighbouring rows, so that DA1, GA1, DA2 and GA2 each reach one channel and no two of them share one: stage 1's drains and gates in the channel between its loads and its pair, the two pairs' gates in the channel between the pairs, and stage 2's drains in the channel between its pair and its loads. EQ2 stands on the centre line of stage 2's load row, between the cross-coupled loads, with DA2 on its left and DB2 on its right. Each pair row has its tail switch at its left end and a dummy of the same size at its right end, so that the pair stays centred, and the NOR that drives EN is split into its two halves at the ends of the latch rows. In stage 1's load row a PMOS dummy and a tap stand between each auto-zero switch and the loads, so that SHARE_N's stubs to the switches' gates end clear of the two levels of DA1 and DB1 (a stub that ended beside one level of the pair and not the other gave 97 aF and 81 aF and several millivolts of mean offset). INP, INN, SHARE, SHARE_N and VB arrive on Metal4 at the bottom edge, and STROBE, OUT, VDD and GND leave at the top. Every row is mirrored about the vertical centre line, side A on the left, and the router places the two nets of each pair (GA1 and GB1, DA1 and DB1, and so on) as mirror images. The tracks of the floating and high-impedance nets (GA1 to DB2) keep an empty track from every other net's track; where such a pair takes two levels, it takes levels 0 and 2 with GND tracks outside both. SHARE and SHARE_N have their tracks drawn as far on side B as on side A, and the trunks of SHARE_N and STROBE lie on the centre line.

CA and CB lie over stage 1's switches and pair with their sensitive side down: GA1 and GB1 on the Metal5 bottom plates, ringed by grounded Metal5 over a grounded Metal4 plate, and TA and TB on the TopMetal1 top plates, which reach islands in the switches' channel. CCA and CCB lie over stage 2's pair and loads without a guard, because their Metal5 plates (GA2, GB2) are driven through the first stage and the guard's 4 fF would cut the gain; the trunks that pass under them keep clear of their plates only.

The extracted netlist of the run below (Magic's threshold at zero) has no coupling from INP or INN to any floating input. GA1 and GB1 couple 186 aF to the top plates of their own capacitors (TA, TB) and 1.8 aF to the other side's. SHARE_N, whose edge opens the auto-zero switches, couples 19 aF into GA1 and into GB1 and 18 aF into GA2 and into GB2. EN is not routed as a mirrored pair, and it couples 164 aF into GA2 against 11 aF into GB2, 77 aF into DA1 against 3 aF into DB1, and 133 aF into VB. Its stub to EQ2 couples 155 aF into DA2 and 158 aF into DB2. EN falls only after the latch has decided and rises as STROBE falls, just before EVAL closes the auto-zero switches, so neither edge comes while a preamplifier input floats with a decision still to make.

Results
-------

The figures come from ``signoff run signoff/pixel.toml`` on the extracted cell at the commit that brings this text, at the 25 ns period. Offset is mean plus or minus 3 sigma of 40 mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 28 14 34 24

   * - Row
     - Limit
     - Extracted cell
     - Status
   * - offset_3sigma
     - 10 mV
     - 5.5 to 8.9 mV, worst at ff_cold and 1.2 V (mean +1.65 mV, sigma 2.43 mV)
     - met
   * - resolve (5 mV)
     - 12.5 ns
     - 6.51 to 7.38 ns in all 18 runs
     - met
   * - comparator_current
     - 10 uA
     - 20.3 to 24.4 uA
     - not met
   * - comparator_load_shield
     - 20 fF
     - 14.9 to 16.6 fF
     - met
   * - comparator_load_vref
     - 20 fF
     - 16.1 to 18.0 fF during EVAL; over 20 fF in the hold window, when both plates sit on INN
     - met during EVAL, not met in the hold window
   * - comparator.area_um2 (goal)
     - 1000 um2
     - 995.5 um2
     - met
   * - 5 mV after 150 mV of either sign (``tests/test_recovery.py``)
     - no wrong decision
     - every decision right at tt, ss_hot, ff_cold and the crossing, 1.2, 2.25 and 3.3 V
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
     - +0.94, 2.12
     - +0.86, 2.04
     - +0.79, 1.94
   * - ss_hot
     - +1.14, 2.04
     - -0.10, 1.85
     - +0.25, 1.76
   * - ff_cold
     - +1.65, 2.43
     - +1.68, 2.42
     - +1.55, 2.36

With 300 samples at ff_cold and 1.2 V (``signoff sim signoff/pixel.toml offset --corner ff_cold --at vcm=1.2 --samples 300``, design run) the offset is mean +1.24 mV, sigma 2.20 mV, and 7.8 mV at 3 sigma. On the 24 of those samples with the largest offsets, EQ2 held off by its gate leaves 17 offsets as they are, and the other seven move by one step of the search (five) or by four (two), 0.16 mV at most.

The recovery test runs eight conversions in a row (``benches/recovery.sp``): -150, +5, +150, +5, -150, -5, +150 and -5 mV, with INP moved as a shield and INN at the common mode, on the cell that ``signoff extract`` gives, with nominal devices. The crossing is slow transistors with the smallest cmim (ss, 3.135 V, 85 C, cap bcs, res wcs). On the same extracted cell, a search for the trip point of the second of two conversions puts the trip point after +150 mV within 0.15 to 0.79 mV of the one after -150 mV at the four corners and the three common modes (design runs, a bisection over the second input to 0.03 mV).

The resolve time is the 6 ns hold window plus the latch's own decision, 0.51 to 1.38 ns. A positive input resolves 0.24 to 0.42 ns later than a negative one at every corner. The cell with 12 uA tails, 6/0.5 latch inputs and four drivers a side, which this one replaced at 25 ns, gave 2.2 to 4.5 mV, 6.41 to 6.91 ns, 43.6 to 48.1 uA and 20.5 to 23.1 fF on VREF (sign-off run with the benches of commit 63f800b).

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
     - 43.5
     - 15.5
     - 2.41
   * - ss_hot, 1.2 V
     - 43.5
     - 12.2
     - 2.25
   * - ff_cold, 1.2 V
     - 36.9
     - 17.2
     - 2.59

Both stages regenerate once the auto-zero switches open, so the gain grows with the hold window: the cell with 12 uA tails gave 28 to 34 with the 6 ns window of the 25 ns period and 4.4 to 7.1 with the 2 ns window of the 12.5 ns period. The smaller tails halve it, because the stages' gm over the capacitance at their outputs sets how fast they regenerate, and the latch's inputs were reduced from 6/0.5 to 4/0.5 no further than the offset allowed.

Offset budget
-------------

The budget comes from ``python -m proxel.budget NETLIST --corner C --vcm 1.2`` on the extracted netlist of the run above, at ss_hot and at ff_cold, the row's worst point (design runs, nominal offset +0.76 mV and +1.15 mV). Each schematic device's extracted pieces get a 30 mV source in series with their gates, one run with each sign, and the change of the offset over the shift is scaled to the device's threshold sigma (7 mV um / sqrt(WL) for NMOS, 4.5 mV um / sqrt(WL) for PMOS). Devices that the extraction cannot tell apart (the two halves of each pair and each tail) are shifted together with their summed width. The parts are the root sums of squares over their devices. The bisection's 0.04 mV step resolves a sensitivity to about 0.0007 of the shift. Every run takes the sign-off's simulator options (rshunt), with which the operating point of every trial converges at both points.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Part
     - ss_hot, 1.2 V (mV)
     - ff_cold, 1.2 V (mV)
     - Largest devices, ss_hot and ff_cold
   * - First stage (pair, loads, tail, tail switch)
     - 1.39
     - 0.95
     - PX1B 0.70 mV, the pair 0.43 mV a side
   * - Second stage (pair, loads, tail, tail switch, EQ2)
     - 0.36
     - 0.24
     - the pair, 0.23 and 0.17 mV a side
   * - Auto-zero switches
     - 0.52
     - 0.79
     - AZ1B 0.37 mV, AZ1A 0.54 mV
   * - Bottom-plate switches and their drivers
     - 0.08
     - 0.03
     - DSAN and DSBN 0.05 mV, SA1P and SB1P 0.01 mV
   * - Latch
     - 0.72
     - 0.59
     - LI1 0.40 mV, LN2 0.30 mV
   * - Inverters, NOR latch and EN
     - 0.11
     - 0.07
     - IN2 0.06 mV, IN1 and IN2 0.05 mV
   * - Threshold mismatch together
     - 1.69
     - 1.39
     -
   * - Monte Carlo, 40 samples (signoff run)
     - 2.04
     - 2.43
     -

The first stage's loads and pair and the auto-zero switches lead, as the stage's auto-zero residue and as the mismatch of the charge that the switches inject when SHARE_N opens them. At ss_hot the first stage's tail gives 0.36 mV on its own although it is common to both sides of its stage, and at ff_cold 0.02 mV. EQ2 gives nothing measurable at either point, since it is off from the start of EVAL until the latch has decided. The sum stays below the Monte Carlo, whose samples also vary each device's mobility factor (factuo in the sign-off's netlists), which the budget leaves out.

kT/C on CA and CB, about 0.7 mV at GA1 - GB1 at 85 C with about 18 fF on each floating input, or 1.7 mV at the input after an attenuation of about 0.43, is noise and is not in the Monte Carlo (hand calculation).

Current split
-------------

The split is taken on the extracted cell by ``python -m proxel.characterise supply NETLIST``, which puts each group behind its own VDD source, at 2.25 V with the input's sign alternating (uA, design runs on the netlist of the run above). The tail switches count with their stages, EQ2 with stage 2, and the NOR that drives EN with the output stage.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12

   * - Corner
     - Total
     - Stage 1
     - Stage 2
     - Latch
     - Inverters, NOR latch and EN
     - Drivers
   * - tt
     - 22.0
     - 4.2
     - 2.5
     - 6.0
     - 5.6
     - 3.8
   * - ss_hot
     - 20.3
     - 3.7
     - 2.2
     - 5.6
     - 5.2
     - 3.6
   * - ff_cold
     - 24.3
     - 4.9
     - 2.8
     - 6.5
     - 6.1
     - 4.0

The tails conduct for about 16 ns of each 25 ns period and draw 6.7 uA on average at tt. The other 15.4 uA is charge switched once a period, 0.38 pC. ``python -m proxel.switched NETLIST tt`` sums C V f over the nets that switch each conversion, with each net's wiring from the extracted netlist, the gate and junction capacitance of the devices on it from the kit's model constants (oxide thickness, overlap length, zero-bias junction capacitance), and the number of full swings it makes in a period (design run on the same netlist):

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 14 14 14

   * - Net
     - Wiring (fF)
     - Devices (fF)
     - Swings a period
     - C V f (uA)
     - Group
   * - SD_A, SD_B, SDN_A, SDN_B
     - 3.4 to 4.0
     - 2.9
     - 1 each
     - 3.48
     - drivers
   * - Q1, Q2
     - 11.4
     - 8.3
     - one of the two
     - 2.60
     - latch
   * - P1, P2
     - 5.5
     - 1.9
     - 1 each
     - 1.94
     - latch
   * - LS
     - 4.0
     - 3.1
     - 0.4 (reset to DA2 less a threshold)
     - 0.38
     - latch
   * - S1, R1
     - 5.2
     - 5.5
     - one of the two
     - 1.41
     - output
   * - OUT, OUTB
     - 8.7 to 8.8
     - 3.6
     - one of the two
     - 1.63
     - output
   * - PS, PR
     - 0.7
     - 0.6
     - one of the two
     - 0.18
     - output
   * - EN
     - 9.2
     - 7.0
     - 1
     - 2.14
     - output
   * - EP
     - 6.1
     - 0.5
     - 0.5
     - 0.43
     - output
   * - Together
     - 97.0
     - 62.0
     -
     - 14.18
     -

The hand sum is 14.18 uA against the 15.36 uA that the split gives above the tails at tt (0.92). By group it gives 3.48 uA for the drivers against 3.79 uA, 4.92 uA for the latch against 5.99 uA, and 5.79 uA for the output stage against 5.58 uA. The latch draws more than its C V f because current flows from VDD through LP and LN to the tail while it regenerates. On the schematic, where there is no wiring, the drivers' hand sum and their share of the split agree within 0.3% (tests/test_switched.py). Wiring is 61% of the switched capacitance, and Q1, Q2, EN, OUT and OUTB carry the most of it.

Switch timing
-------------

``benches/timing.sp`` times the edges at the second sampling instant on the extracted cell. The auto-zero margin runs from SHARE_N reaching 90% of VDD, when the auto-zero switches are off, to the first bottom-plate driver (SD_A or SDN_A) leaving its rail by 10%. The strobe margin runs from CA's plate TA settling within 1 mV of INN to the start of STROBE's rising edge, 6 ns after the sampling instant.

.. list-table:: ``signoff sim signoff/pixel.toml timing`` on the extracted cell at the commit that brings this text (design runs)
   :header-rows: 1
   :widths: 34 33 33

   * - Corner, VCM
     - Auto-zero margin (ps)
     - Strobe margin (ns)
   * - ff_cold, 1.2 V
     - 25.5
     - 5.45
   * - ff_cold, 2.25 V
     - 24.8
     - 5.37
   * - ff_cold, 3.3 V
     - 23.0
     - 5.44
   * - ss_hot, 1.2 V
     - 54.3
     - 4.97
   * - ss_hot, 2.25 V
     - 50.9
     - 4.77
   * - ss_hot, 3.3 V
     - 50.8
     - 4.94

With one inverter a driver, SD follows SHARE_N's rising edge directly, and only the inverter's 0.8 um channel keeps it behind the auto-zero switches' turn-off. The margin is 23 ps at ff_cold, half of what the two-inverter drivers gave (48 to 50 ps), and SD moves before SDN at every point. TA settles on INN within 0.5 to 1.2 ns of the sampling instant, so the latch sees a settled plate at every point.

Attempts at comparator_current
------------------------------

Each attempt starts from the cell with 12 uA tails at 25 ns (43.6 to 48.1 uA), is laid out and extracted like the cell, and is measured with ``signoff sim`` on the extracted netlist (design runs; the offset over 40 samples, and at 1.2 V only where so marked).

.. list-table::
   :header-rows: 1
   :widths: 6 44 16 34

   * - Attempt
     - Change
     - Current (uA)
     - Other figures
   * - 1
     - Sizes only: tails 2.4/1 and 1.2/1 (6 and 3 uA), latch inputs 2/0.5, drivers 0.3/0.45 and 0.6/0.4, NOR latch 0.4/0.45 and 0.8/0.4, inverters 0.3/0.45 and 0.6/0.4, bottom-plate switches 0.3/0.45 and 0.5/0.4
     - 28.3, 26.0, 31.4 at tt, ss_hot, ff_cold, 2.25 V
     - VREF load 19.1 to 21.4 fF, over the row at 5 of 9 points; offset 7.1 mV at worst at 1.2 V; resolve 6.47 to 7.29 ns; 910 um2; tests/test_bench_timing.py failed at ss_hot with 0.3 um switch NMOS
   * - 2
     - 1, with four 1.0/0.45 tail switches at both ends of the pair rows, gated by the NOR of S1 and R1, and the switches and drivers reordered so that INN stays short
     - 30.3, 28.0, 33.3
     - EN carried 16.9 fF (3.4 fF to VB), and its charge ate what the gating saved; VREF load 15.6 to 17.8 fF; offset 6.0 mV at worst; 988 um2
   * - 3
     - Both halves of the NOR at the left end
     - not measured
     - Q1 and Q2 lost their mirror symmetry (9.7 fF against 12.9 fF), decisions went wrong and resolve gave no value in any of its 18 runs
   * - 4
     - One 0.5/0.45 switch a stage with a dummy opposite, the NOR split between the two ends, switch NMOS 0.4/0.45
     - 24.3 to 28.8 at the nine points
     - VREF load 16.3 to 18.2 fF; offset -9.35 mV at worst (sigma 2.81 mV); 999.4 um2; measured with a dummy of another size opposite the switch
   * - 5
     - 4, with each driver one inverter of 1.0 um length from SHARE_N or SHARE
     - 19.5 to 23.4
     - VREF load 15.8 to 17.8 fF; offset -8.76 mV at worst (sigma 2.72 mV)
   * - 6
     - 5, with 1.0/0.45 tail switches and dummies of their size
     - 20.1 to 24.2
     - offset 7.7 mV at worst; the plate was 1.26 mV from INN at the strobe at ss_hot, over the timing bench's 1 mV
   * - 7
     - 6, with the latch tail 2 x 0.5/0.5 and switch NMOS 0.5/0.45
     - 19.4 to 23.2
     - timing met; offset 9.34 mV at worst (sigma 2.77 mV)
   * - 8
     - 7, with latch inputs 4/0.5
     - 22.1, 20.4, 24.4 at 2.25 V
     - offset met at the nine points, 7.45 mV at worst; 995.5 um2
   * - 9
     - 8, with drivers 0.8 um long (the cell)
     - 20.3 to 24.4
     - as in Results; with 1.0 um the offset bench's operating point with OUT set did not converge

Gating the tails saves what they would draw for the 9 ns of the strobe, about 3.2 uA on 9 uA of tails, but only once EN's wiring is short and its switches few (attempt 2 against 4). One inverter a driver removes four nets a side. The row's 10 uA is not reached: about 6.7 uA of tails are left, which the first stage's auto-zero loop at 1.2 V and the latch's gain need, and 15 uA of switched charge, 61% of it wiring. 12 to 14 uA would need that wiring cut to about a third, which the present floor plan does not give. The row stays in ``signoff/pending`` with the cell's figure.

At the 12.5 ns period
---------------------

Every bench up to the cell with 12 uA tails ran one conversion each 12.5 ns, which is 80 MHz, with STROBE 2 ns after the sampling instant. There that cell gave an offset of 7.4 to 10.2 mV (worst at ss_hot and 1.2 V, mean +1.8 mV, sigma 2.8 mV), resolve in 2.49 to 3.15 ns and 64.3 to 73.6 uA. With only 2 ns to regenerate, the preamplifier's gain at the strobe was 4.4 to 7.1, so the latch's and the inverters' offsets reached the input nearly whole, and at ss_hot the latch had not split Q1 and Q2 when STROBE fell for inputs within about 1 mV of the trip point. The supply bench counted every switched charge twice. The specification's clock is 40 MHz, one conversion each 25 ns, and the phases were corrected to it (doc/design_review.rst, row O). The attempts made at 12.5 ns on the earlier floor plans and sizes are in the project's history.

The first comparator
--------------------

The comparator that this one replaced was a static preamplifier with resistive PMOS loads in front of a StrongARM latch, comparing the shield with VREF continuously. It met offset_3sigma and resolve after extraction in 674 um2, but its 16/2 input pair put 76 to 78 fF on the shield, which let the shield track the plate only within 28 to 46 mV on the lumped bench. Eight of its VREF inputs held a replica reference at 2.54 to 2.57 V instead of about 2.1 V, and its saturated preamplifier recovered with a time constant of about 4 ns, so that valleys were read as ridges. The sampling comparator takes its input only through CA and CB, and the auto-zero removes the recovery from the decision.

Open items
----------

comparator_current is not met on the extracted cell and stands in ``signoff/pending`` with this figure. The second stage has not recovered from its stop by the end of EVAL at 40 MHz: on the schematic at tt its tail node T2 averages 2.2 V there against 1.5 V at 20 MHz, and the current its tail does not draw at 20 MHz is 0.41 of that at 40 MHz rather than half. The offset and resolve rows and the recovery test are met with it, but it bounds how far the tails can be cut, and its test case stands as a ``miss:`` row. On the schematic at tt and 2.25 V the stage-2 group of the supply split draws 2.48 uA against 2.37 uA through its tail devices, 4.6% more, where the test allows 2%. EQ2's well carries 0.003 uA of it, and the rest was not traced. That case also stands as a ``miss:`` row.
