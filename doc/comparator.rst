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
     - 7.4 to 10.2 mV, worst at ss_hot and 1.2 V (mean +1.8 mV, sigma 2.8 mV)
     - not met, 1 of the 9 points
   * - resolve (5 mV)
     - 12.5 ns
     - 2.49 to 3.15 ns in all 18 runs
     - met
   * - comparator_current
     - 10 uA
     - 64.3 to 73.6 uA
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
     - +0.2, 2.39
     - -1.5, 2.59
     - -2.0, 2.31
   * - ss_hot
     - +1.8, 2.79
     - -1.0, 2.91
     - -1.8, 2.67
   * - ff_cold
     - +0.1, 2.47
     - -0.0, 2.63
     - -1.3, 2.43

The preamplifier's gain at the strobe at 1.2 V, from ``benches/strobe_gain.sp`` (``python -m proxel.characterise`` for the schematic, ``characterise.strobe_gain`` on the extracted netlist of the same run, design runs):

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner, VCM
     - Schematic
     - Extracted
     - DA2, DB2 (V), extracted
   * - tt, 1.2 V
     - 17.05
     - 6.02
     - 2.16
   * - ss_hot, 1.2 V
     - 14.97
     - 4.42
     - 1.95
   * - ff_cold, 1.2 V
     - 15.42
     - 7.07
     - 2.38

The extraction still takes two thirds of the gain. The new floor plan took the extracted gain at 1.2 V from 2.66, 2.14 and 2.96 to 7.59, 5.57 and 8.33 with latch inputs of 2/0.5 and CA of 2.4 um (attempt 4 below); the latch inputs of 6/0.5 that the final cell has load DA2 and DB2 and give some of it back, and they more than repay it in the latch's own offset.

Offset budget
-------------

The budget is taken at the worst point of the row, ss_hot and 1.2 V, on the extracted cell without mismatch (nominal offset +1.23 mV). Each device's gate was shifted by 30 mV through a source in series with it, the change of the offset bench's result was divided by the shift and scaled to the device's own threshold sigma (7 mV um / sqrt(WL) for NMOS, 4.5 mV um / sqrt(WL) for PMOS), and the parts are the root sums of squares over their devices (design runs, one per device, with a scratch script that is not in the project). A first pass with 10 mV shifts gave steps of about 2 mV on devices that hardly matter, such as the NOR latch, because the bisection lands on either edge of the latch's unresolved zone; 30 mV shifts keep that step below 0.07 of the shift.

.. list-table::
   :header-rows: 1
   :widths: 55 20 25

   * - Part
     - Sigma at the input (mV)
     - Largest device
   * - Auto-zero residue of the first stage (pair, loads, tail)
     - 1.28
     - PX1A, 0.70 mV
   * - Auto-zero residue of the second stage (pair, loads, tail)
     - 1.49
     - M2B, 1.13 mV
   * - Injection mismatch of the auto-zero switches
     - 0.71
     - AZ1A, 0.39 mV
   * - The latch's offset over the gain in front of it
     - 2.10
     - LN2, 1.33 mV
   * - The inverters and the NOR latch after it
     - 1.23
     - IN1, 0.91 mV
   * - Bottom-plate switches and their drivers
     - 1.51
     - SA2N, 1.04 mV
   * - kT/C on CA and CB (hand calculation, noise, not in the Monte Carlo)
     - 1.7
     -
   * - Mismatch parts together
     - 3.54
     -
   * - Monte Carlo, 40 samples (signoff run)
     - 2.79
     -

The sensitivities are still one-sided in part: a shift on LN2 moves the trip point by 0.13 times the shift and one on LN1 by 0.07 times, and M2B by 0.23 against M2A's 0.16. With about 4.4 of gain in front of it at this corner, the latch has not finished splitting Q1 and Q2 when STROBE falls for inputs within about 1 mV of the trip point: at the end of the strobe Q1 and Q2 are 1.82 V and 1.11 V for an input 0.1 mV past the trip point and 2.51 V and 0.37 V for 1 mV below it (design run on the extracted netlist). The inverters after the latch then take part in the decision, and the linear root sum overstates the Monte Carlo figure. The kT/C term is sqrt(2 kT / C) at 85 C with about 18 fF on each floating input (CA 7.6 fF, 7.4 fF of wiring, the pair's gates and the switch), 0.74 mV at GA1 - GB1, divided by alpha of about 0.43.

The bottom-plate switch SA2 carries a term of its own. While the shield returns to VDD in PRE, 0.31 fF of wiring from INP to TA (the two sides of SA1, whose contacts and stubs lie 0.8 um apart) drives about 0.6 uA into TA, which SA2 holds on INN: TA sits 4.5 mV above INN for the whole 1 ns of the ramp, and GA1 - GB1 moves by 1.3 mV while both stages regenerate. Removing that one capacitor from the extracted netlist moves DB2 - DA2 at the strobe from -3.9 mV to +10.7 mV for the same input (design runs at ss_hot and 1.2 V). SA2's on-resistance sets the size of this step, which makes SA2N's threshold matter, and the step is larger the lower the common mode. Making SA2's NMOS wider (0.8 um on all four switches, to keep their charge equal) cut sigma at every point but moved the mean at 2.25 V, and the cell with it missed the row at two points instead of one, 10.8 mV at worst at ss_hot and 2.25 V (mean -2.3 mV, sigma 2.84 mV; sigma 2.08 to 2.84 mV at the nine points against 2.31 to 2.91 mV), so the final cell keeps 0.5 um (last rows of the sizes table). Off switches from INP to TB and from INN to TA, which made the step common to both sides, left 12.5 mV on TA and 12.4 mV on TB and less than 0.1 mV between GA1 and GB1, but cost 57 um2 (1008.5 um2, over the goal), 4.3 fF on the shield input and 2.1 fF on VREF, and the offset at ss_hot and 1.2 V grew to 12.6 mV (sigma 3.84 mV) through the layout around them.

The mean offset moves from +1.8 mV at 1.2 V to -1.8 mV at 3.3 V (ss_hot). On the schematic of the first floor plan's cell the mean was -0.15 mV. Making the extracted capacitors of side A and side B equal (each coupling replaced by the mean of itself and its mirror image, INP and INN left as they are) moves the nominal offset at ss_hot by +3.7, +5.9 and +3.8 mV at 1.2, 2.25 and 3.3 V (design runs), so the layout's asymmetries and the input network's own (INP moves, INN does not) partly cancel. The largest asymmetries left are at the drivers of the bottom-plate switches: SHARE's trunk lies beside Z_B and ZN_B, because SHARE_N takes the centre line (SHARE to Z_A 474 aF, to Z_B 1000 aF; to ZN_A 105 aF, to ZN_B 635 aF), and VB's trunk passes SDN_B (468 aF, none to SDN_A). Bringing VB to the top edge instead did not help (12.3 mV and 9.9 mV at ss_hot, 1.2 V and 2.25 V, with the switches of the last row; 13.7 mV and 10.5 mV without). A trunk for SHARE that is its own mirror image, in two halves, is the next step the router would need.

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
     - 68.5
     - 12.1
     - 12.0
     - 15.4
     - 11.3
     - 17.7
   * - ss_hot
     - 64.4
     - 12.0
     - 11.9
     - 13.6
     - 10.2
     - 16.7
   * - ff_cold
     - 73.4
     - 12.3
     - 12.2
     - 17.4
     - 12.7
     - 18.9

The two tails draw their 24 uA whatever the clock, and the other 44 uA is charge switched at 40 MHz, 1.1 pC a period. Against the cell before the present floor plan (64.1 uA at tt, latch inputs of 2/0.5), the latch draws 2.9 uA more and the drivers 2.5 uA more.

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

The first cell had the same circuit on another floor plan: the switches and drivers, the auto-zero switches, both pairs, both stages' loads and the latch in eight rows, so that DA1 and DA2 each reached four rows. It drew 2.4 um sampling capacitors, 2/0.5 latch inputs and cross-coupled loads of 0.4 um. Attempts 1 to 3 changed that cell; each was laid out, checked in DRC and LVS, and extracted like the cell. The strobe gain is ``characterise.strobe_gain`` on the extracted netlist at 1.2 V, and the offset is ``signoff sim signoff/pixel.toml offset --corner ss_hot --at vcm=1.2`` (40 samples, mean plus or minus 3 sigma), the worst point of the first cell.

.. list-table::
   :header-rows: 1
   :widths: 8 44 18 30

   * - Attempt
     - Change from the first cell
     - Strobe gain, tt and ss_hot
     - Offset at ss_hot and 1.2 V (mV)
   * - first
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

A larger latch tail (2 x 2/0.5) on attempt 1 made the offset worse, 27.3 mV. Attempt 3 with loads twice the diode loads went through the whole sign-off: offset 22.5 mV at worst (ss_hot, 2.25 V), with a mean of -2.7 mV to -6.2 mV at the nine points and sigma 4.2 to 5.9 mV. Its resolve row failed in 12 of 18 runs, because at 2.25 V and 3.3 V the mean offset lies beyond the 5 mV input at every corner and OUT stays high for either sign. The first cell kept its loads of 0.4 um, because it failed resolve in only 2 of 18 runs.

Doubling the strobe gain brought sigma from 8.1 mV to about 5 mV, not to half, and the mean moved from about +3 mV to about -5 mV. The extracted cell without its wiring capacitance has a strobe gain of 16.4 at tt and 18.6 at ss_hot, and taking the wiring capacitance away from one pair of nodes at a time gives 5.4 (DA1, DB1), 6.7 (DA2, DB2), 4.0 (GA1, GB1) and 4.5 (GA2, GB2) at tt. Meeting the row on the extracted cell needs about a third of the present wiring on all four pairs, which the eight-row floor plan cannot give: DA1 and DA2 each reach four rows (auto-zero switches, both pairs, loads) and run beside each other in three channels, where 0.8 fF to 1.8 fF between them acts through the second stage's gain. A floor plan that puts each stage's pair, loads and auto-zero switches in neighbouring rows was attempt 4.

Attempt 4 is that floor plan, with attempt 1's loads. Each step below was laid out and extracted by ``signoff sim``; DRC and LVS ran on the last step and on the final cell. The gain is at 1.2 V at tt, ss_hot and ff_cold; the nominal offset is the offset bench without mismatch (design runs).

.. list-table::
   :header-rows: 1
   :widths: 8 44 18 30

   * - Step
     - Layout
     - Strobe gain
     - Offset (mV)
   * - 4a
     - Each stage in two neighbouring rows
     - 3.11, 2.58, 3.58
     - nominal +14 to +19; 29 of 40 samples at ss_hot, 1.2 V beyond 20 mV
   * - 4b
     - 4a, with empty tracks beside the floating nets' tracks, SHARE_N's trunk on the centre line, the latch's gates turned to its own channel, VB at the bottom edge and no guard tracks
     - 6.55, 4.91, 7.20
     - nominal -12 to -20
   * - 4c
     - 4b with the guard tracks back
     - 6.46, 4.79, 7.09
     - nominal -4.0 to -5.1; -15.2 at ss_hot, 1.2 V (sigma 3.5)
   * - 4d
     - 4c with a tap between stage 1's auto-zero switches and its loads
     - 7.42, 5.46, 8.24
     - -12.6 at worst, 6 of 18 bounds outside 10 mV; resolve failed in 8 of 18 runs
   * - 4e
     - 4d with PMOS dummies beside stage 1's auto-zero switches
     - 7.59, 5.57, 8.33
     - +16.1 at worst (ss_hot, 1.2 V, mean +4.0, sigma 4.0), 8 of 18 bounds outside; resolve met in all 18 runs

4a put SHARE_N's trunk at the edge on side B, and its edge at the sampling instant coupled more into side B than side A; making the coupling capacitors from SHARE_N symmetric in the extracted netlist of 4b took its nominal offset from about -15 mV to -1.8 mV. In 4d SHARE_N's stubs to stage 1's auto-zero switches still ended beside one of the two levels of DA1 and DB1 and not the other, 97 aF into DA1 against 81 aF into DB1; the dummies of 4e move the switches away from the pair's tracks.

Step 4e has the floor plan of the final cell. The sizes on it were then changed one group at a time, each measured by the offset bench at ss_hot and 1.2 V, 40 samples (``signoff sim``, design runs), and three went through the whole row:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Change from step 4e
     - Offset (mV)
     - Sigma (mV)
   * - Latch cross-coupled pairs 2/1 and 2/0.8
     - 5 of 40 samples beyond 20 mV
     -
   * - Latch inputs 4/0.5
     - 13.6
     - 3.28
   * - Latch inputs 4/0.5, cross-coupled NMOS 2/1
     - 18.7
     - 4.62
   * - Stage 1 cross-coupled loads 1.0 wide
     - 15.2
     - 3.89
   * - Latch inputs 6/0.5
     - 11.7
     - 3.00
   * - Latch inputs 8/0.5
     - 13.7
     - 3.34
   * - Latch inputs 6/0.5, stage 2 cross-coupled loads 0.8 wide
     - 11.0
     - 2.92
   * - Latch inputs 6/0.5, stage 1 cross-coupled loads 1.0 wide
     - 11.5
     - 2.81
   * - Latch inputs 6/0.5, CA and CB 2.2 um (cell G, the final cell)
     - 10.2; 7.4 to 10.2 at the nine points
     - 2.79
   * - G, stage 2 cross-coupled loads 0.8 wide
     - 11.1
     - 3.11
   * - G, stage 1 cross-coupled loads 1.0 wide
     - 12.6
     - 3.56
   * - G, both of the last two
     - 11.9
     - 3.31
   * - G, CA and CB 2.0 um
     - no route (channel 3 has no free track for VDD)
     -
   * - G, latch inputs 5/0.5 or 7/0.5
     - 11.4, 11.3
     - 3.38, 3.58
   * - G, CCA and CCB 2.2 um
     - 12.8
     - 3.73
   * - G, auto-zero switches 0.4/0.4
     - 10.3
     - 3.25
   * - G, latch tail 2 x 1.5/0.5 or 2 x 2/0.5
     - 10.1, 10.2
     - 2.84, 2.91
   * - G, latch cross-coupled pairs 0.6 wide, tail 2 x 1.5/0.5
     - 23.3
     - 6.77
   * - G, inverters after the latch 0.3/0.6 with a latch tail of 2 x 1.5/0.5
     - 14.9
     - 4.26
   * - G, inverters after the latch 0.9/1.8 or 1.2/2.4
     - 10.0, 12.7
     - 2.86, 3.68
   * - G, inverters after the latch 0.9/1.8, latch tail 2 x 1.5/0.5
     - 10.2
     - 3.01
   * - G, latch reset devices 0.5/0.4
     - 11.6
     - 3.02
   * - G, stage 1 tail 6/1 (15 uA)
     - 9.8; 8.9 to 11.2 at the nine points
     - 3.00
   * - G, stage 2 tail 6/1
     - 10.4
     - 3.02
   * - G, TA, TB and INN kept an empty track from other nets
     - 15.0
     - 3.23
   * - G, INN kept an empty track from other nets
     - 12.7
     - 3.09
   * - G, off switches SA3 (TA to INN) and SB3 (TB to INP) beside the centre line, so that INP reaches TB as it reaches TA
     - 12.6; 1008.5 um2, shield load 21.3 fF
     - 3.84
   * - G, bottom-plate switches' NMOS and PMOS 0.8/0.45 and 1.2/0.4
     - 12.3
     - 3.48
   * - G, bottom-plate switches' NMOS 0.8/0.45
     - 8.6; 6.6 to 10.8 at the nine points
     - 2.58
   * - G, bottom-plate switches' NMOS 1.0/0.45
     - 11.6
     - 3.64

The offset moves by a few millivolts from one layout to the next, and the changes in sigma of 0.2 mV to 0.3 mV between neighbouring sizes are near the spread that 40 samples give (sigma's own sigma is about 11%); the samples are the same in every run, which makes the comparisons fairer than that spread suggests.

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
     - 48.4
     - 192.0
     - design run, extracted
   * - ff_cold, 2.25 V
     - 49.8
     - 119.8
     - design run, extracted
   * - ff_cold, 3.3 V
     - 50.0
     - 106.7
     - design run, extracted
   * - ss_hot, 1.2 V
     - 87.2
     - 105.9
     - design run, extracted
   * - ss_hot, 2.25 V
     - 89.4
     - 180.9
     - design run, extracted
   * - ss_hot, 3.3 V
     - 89.5
     - 257.7
     - design run, extracted

The figures are from ``signoff sim signoff/pixel.toml timing`` on the final cell. TA now settles within 1 mV of INN at ss_hot and 3.3 V as well, where the first cell gave no PRE margin.

The first comparator
--------------------

The comparator that this one replaced was a static preamplifier with resistive PMOS loads in front of a StrongARM latch, comparing the shield with VREF continuously. It met offset_3sigma (9.45 mV at ff_cold and 1.2 V) and resolve after extraction in 674 um2, but its 16/2 input pair put 76 to 78 fF on the shield, which let the shield track the plate only within 28 to 46 mV on the lumped bench; eight of its VREF inputs held a replica reference at 2.54 to 2.57 V instead of about 2.1 V; and its saturated preamplifier recovered with a time constant of about 4 ns, so that valleys were read as ridges. The sampling comparator takes its input only through CA and CB, and the auto-zero removes the recovery from the decision.

Open items
----------

offset_3sigma, comparator_current and comparator_load_vref are not met on the extracted cell and stand in ``signoff/pending`` with these figures. The offset misses at one of the nine points, 10.2 mV at ss_hot and 1.2 V; the gain at the strobe, which the extraction still cuts to a third, and the latch's unresolved zone set its sigma, and the layout's asymmetries at the drivers of the bottom-plate switches and the shield's return through SA1 set its mean. INN carries CB, three switches and about 10 fF of wiring on INN and TB, which puts it 0.5 fF to 3.1 fF over its row. resolve is met at every point.
