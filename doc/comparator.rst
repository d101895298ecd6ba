Comparator
==========

The pixel's comparator is a static preamplifier followed by a StrongARM latch and a NOR latch. The preamplifier is an NMOS pair with a tail current source from VB and PMOS loads whose gates are grounded, so that they work as resistors in the linear region. It keeps the latch's switched gate charge off the inputs and divides the latch's own offset by its gain. The latch samples the preamplifier outputs OP and ON at the rising edge of STROBE. Two inverters on the latch outputs drive the NOR latch, which holds OUT while STROBE is low. All devices are hv devices of the kit (sg13_hv_nmos, sg13_hv_pmos), so the cell runs from the 3.3 V supply and accepts an input common mode slightly above VDD.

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
     - Non-inverting input
   * - INN
     - input
     - Inverting input
   * - VB
     - input
     - Gate bias of the preamplifier tail. The benches drive it from a 5 uA diode of the tail's size (4 um by 2 um), which sets a 5 uA tail.
   * - STROBE
     - input
     - High evaluates, low resets the latch (its internal nodes are precharged to VDD)
   * - OUT
     - output
     - High when INP was above INN at the last rising edge of STROBE, held while STROBE is low
   * - VDD
     - supply
     - 3.135 V to 3.465 V
   * - GND
     - supply
     - Ground and substrate

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Device
     - Size (W/L in um)
     - Note
   * - Preamplifier pair
     - 16/2 each side, as four 4/2 devices
     - Common centroid ABBAABBA with dummies, drawn by ``matched_pair``
   * - Preamplifier tail
     - 4/2, in two halves of 2/2
     - The halves flank the pair
   * - Loads
     - PMOS 0.5/6.5, gate on GND
     - About 200 kOhm at tt in the linear region
   * - Latch input pair
     - 4/1, two fingers of 2/1
     - Gates on OP and ON
   * - Latch tail switch
     - 1/0.7
     - Deliberately weak (see below)
   * - Latch cross-coupled NMOS and PMOS
     - 1/0.5
     -
   * - Latch reset PMOS
     - 0.5/0.4
     - Four devices, on P1, P2, Q1 and Q2
   * - Inverters
     - NMOS 0.5/0.45, PMOS 1/0.4
     -
   * - NOR latch
     - NMOS 0.5/0.45, PMOS 0.5/0.4
     -

Preamplifier loads
------------------

The specification's extreme corners pair hot with rhigh bcs (ss_hot) and cold with rhigh wcs (ff_cold). A resistor-loaded preamplifier then has its lowest gain exactly where its pair's transconductance per current is lowest. With the first comparator's rhigh loads the gain at ss_hot fell from 7.5 to 5.5 (an AC run of its schematic during the design), and the offset row read 9.86 mV at ss_hot and 1.2 V (``signoff run`` on 2026-12-22 after the lock was copied, 40 samples), 0.14 mV inside the limit.

A PMOS device with its gate on GND and its source on VDD conducts in the linear region, and its resistance rises with its threshold and falls with its mobility. Slow and hot raises it, fast and cold lowers it, so it moves against the pair's gm/I and the gain varies by 1.6 over the corners where the rhigh loads varied by 2.7. The loads also take 3.25 um2 each where the 16 rhigh segments took about 670 um2 with their spacing. Their drop at ss_hot is the largest, 0.52 V, and the pair keeps 0.45 V between its drains and its tail at a common mode of 3.3 V.

The gain is 5.6 to 9.2 over the corners and common modes. The table below is the DC gain of the schematic with the latch in reset.

.. include:: comparator_gain.rst

The preamplifier's time constant follows from an AC run during the design, on a schematic with the same preamplifier and latch input pair: 2.8 ns at ff_cold, 3.8 ns at tt and 5.7 ns at ss_hot at a common mode of 1.2 V. The first comparator had 3.6 ns to 7.2 ns.

Offset budget
-------------

The specification limits the mean offset plus and minus three standard deviations to 10 mV at common modes of 1.2 V, 2.25 V and 3.3 V. The kit's mismatch laws as given in the architecture are 7 mV um of threshold voltage for the hv NMOS (4.5 mV um for the hv PMOS) and 0.5 % um of current factor for the hv NMOS (0.4 % um for the hv PMOS).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Term
     - Hand calculation
     - Standard deviation at the input
   * - Pair threshold
     - 7 mV um / sqrt(32 um2) = 1.24 mV a side, times sqrt 2
     - 1.75 mV
   * - Pair current factor
     - 0.088 % a side, times sqrt 2, times I/gm of about 45 mV
     - 0.06 mV
   * - Loads
     - 0.22 % of current factor and 2.5 mV / 2.3 V of threshold over overdrive a load, times sqrt 2, times 45 mV
     - 0.16 mV
   * - Latch input pair
     - 7 mV um / sqrt(4 um2) times sqrt 2 = 4.9 mV, divided by the lowest gain, 5.6 at ff_cold
     - 0.88 mV
   * - Total
     - root sum of squares, without the cross-coupled pairs
     - 1.97 mV

Monte Carlo runs give more than this. During the design, the offset of one schematic fell from 2.46 mV to 2.17 mV (40 samples, tt) when its 0.3/7 loads were replaced by 1/23 loads of the same ratio, so the loads' share is larger than the laws above give. A run of the four-row cell's schematic with its 1/1 latch tail (``signoff sim signoff/pixel.toml offset --schematic --samples 40 --at vcm=1.2``) gave 2.59 mV at ss_hot and 3.11 mV at ff_cold, with means within 0.04 mV of zero, and its extracted cell gave 2.0 mV to 2.5 mV. Its wiring slowed the latch, which then integrated the preamplifier's output for longer before it regenerated, so the latch's share fell. The compact cell gives 1.9 mV to 3.0 mV (see the results).

The aim was a worst mean plus 3 sigma of 7 mV or less with a mean under 1 mV. The mean is within 0.6 mV of zero at every point, and the worst figure is 9.45 mV at ff_cold and 1.2 V, so the aim is not reached.

Latch tail
----------

The latch's input devices see OP and ON, which sit near 2.6 V to 3.2 V. With a strong tail switch the tail node LS falls to ground at the strobe and the input devices integrate with a large overdrive. The latch then refers an unequal load on its internal nodes to its input as the fraction of unequal capacitance times half the overdrive, so wiring that is not mirrored becomes a systematic offset. The first comparator with a 4/0.45 tail had a mean offset of 8.5 mV on one extracted layout, and the four-row cell with a 2/0.5 tail had means of 4.9 mV at ss_hot and 7.5 mV at ff_cold (``signoff sim`` offset, 16 samples, during the design).

The tail switch was 1/1 in the four-row cell. In the compact cell the Q nodes carry their GND shields (see Layout), and with a 1/1 tail the latch no longer decided 20 mV within the 0.9 ns that STROBE is high at ss_hot and 1.2 V: Q1 and Q2 stood at 1.4 V and 2.2 V when STROBE fell, so the NOR latch was not set. A 2/1 tail decided in time but raised the offset to 11.9 mV at ff_cold and 1.2 V (``signoff run``, 40 samples, during the design). A 1/0.9 tail gave 8.2 mV there but again left the latch undecided at ss_hot and 1.2 V (``signoff sim``, 40 samples for the offset). The tail is 1/0.7.

Supply current
--------------

``benches/supply.sp`` runs the comparator for eight conversions at 40 MHz with STROBE as in the pixel: it rises at 12.0 ns and falls 0.5 ns into the next period, when PRE starts. The input changes sign 1 ns into every period, and the bench prints the average current of the comparator's VDD over the last four periods, two decisions of each sign. The bias branch has its own supply. OUT is checked 5 ns after each strobe, and a wrong decision gives no figure.

The input is 20 mV. With 5 mV the extracted latch does not regenerate within the 1 ns that STROBE is high at ss_hot, the NOR latch is not set, and the figure would belong to an unfinished decision. The resolve row allows 12.5 ns for 5 mV, and the resolve bench holds STROBE high for 12.4 ns. The pixel's own inputs differ from VREF by 175 mV or more.

``python -m proxel.characterise supply [NETLIST]`` runs the same bench with each device that draws from VDD placed behind a 0 V source of its group: the preamplifier (the loads), the latch (reset and cross-coupled PMOS) and the output stage (inverters and NOR latch). The figures below are from that command on 2026-12-22, at a common mode of 2.25 V, on the schematic and on the netlist that ``signoff run`` extracted from the layout.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - Corner
     - Netlist
     - Total (uA)
     - Preamplifier (uA)
     - Latch (uA)
     - Output stage (uA)
   * - tt
     - schematic
     - 16.37
     - 5.11
     - 8.60
     - 2.65
   * - tt
     - extracted
     - 24.77
     - 5.11
     - 12.03
     - 7.63
   * - ss_hot
     - extracted
     - 21.72
     - 5.09
     - 9.49
     - 7.14
   * - ff_cold
     - extracted
     - 27.31
     - 5.14
     - 13.87
     - 8.30

The figures above are for the four-row cell. The same command on the compact cell's extracted netlist (on 2026-12-22, from the sign-off run of the commit that adds the compact layout) gives:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - Corner
     - Netlist
     - Total (uA)
     - Preamplifier (uA)
     - Latch (uA)
     - Output stage (uA)
   * - tt
     - extracted
     - 27.59
     - 5.11
     - 13.58
     - 8.89
   * - ss_hot
     - extracted
     - 24.79
     - 5.09
     - 10.74
     - 8.96
   * - ff_cold
     - extracted
     - 30.50
     - 5.14
     - 15.69
     - 9.67

The compact cell draws 2.8 uA to 3.2 uA more than the four-row cell, in the latch and the output stage. Its GND shields add 3 fF to 4 fF from each Q node to GND (extracted netlists of design runs with and without them), and OUT and OUTB still cross the whole NMOS row, because the two halves of the NOR latch sit at its ends. In a design run without the shields the current was about 1 uA lower at every corner, and the mean offset was -6.4 mV at ff_cold. The rest of the difference was not traced.

The first comparator drew 28.7 uA to 36.2 uA on its schematic in the same bench at tt and ff_cold, and at ss_hot it gave wrong decisions even at 20 mV.

Hand estimate at tt on the extracted cell, as C V f at 40 MHz and 3.3 V:

- Preamplifier: the 5 uA tail.
- Latch, 214 fC a decision: P1 and P2 discharge fully (10 fF of wiring and 7 fF of junctions and overlaps together, 56 fC), the input devices' channels (4.7 fF/um2 of gate oxide over 4 um2 each, with about 1.6 V of overdrive, 60 fC), LS (6 fF over 2 V, 12 fC), the falling Q node (11 fF of wiring and 9 fF of devices, 66 fC) and the dip of the other Q node (about 1 V, 20 fC). This is 8.6 uA.
- Output stage, 87 fC a decision: one inverter output (9.5 fF, 31 fC), one of OUT and OUTB (14 fF, 46 fC) and one NOR node (10 fC). This is 3.5 uA.

The estimate is 17.1 uA against 24.8 uA measured. The rest is the current that flows through both devices of each inverter and of the NOR latch while the Q nodes fall, and through the cross-coupled pair before it regenerates. ``tests/test_supply.py`` checks the split a second way: the switched part, taken as twice the difference between runs at 40 MHz and 20 MHz, agrees with the latch and output groups within 20 %, and the groups add up to the total within 1 %.

The comparator's own row, comparator_current, bounds the figure at 10 uA at every corner, and it is not met: the worst figure was 27.5 uA at ff_cold and 3.3 V on the four-row cell and is 30.7 uA on the compact cell. The row is a stretch row, because the locked list of open items has no row under which it could stand. The extraction adds half again to the schematic's figure. The Q nodes carry 11 fF of wiring each, and so do OUT and OUTB, which run the width of the cell in the mirrored rows. The slower Q edges also lengthen the time in which both devices of each inverter conduct.

What was tried to bring the current down, each with the reason it was left:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change
     - Current
     - Why it was not kept
   * - Latch at near minimum size (input 2/0.5, cross-coupled pairs 0.5/0.45 and 0.5/0.4, tail 0.5/1), a NAND latch on Q1 and Q2 without inverters, preamplifier tail 3 uA
     - 7.5 uA to 9.2 uA on the schematic
     - Offset mean plus 3 sigma of 11.1 mV at tt and 13.9 mV at ff_cold on the schematic (16 samples)
   * - The same latch with a 4/1 input pair and a 5 uA preamplifier, laid out
     - 13.1 uA at tt on the extracted cell from OUT high
     - Offset 12.7 mV at ff_cold in ``signoff run`` (40 samples). OUT couples 2.5 fF into Q1 and OUTB 1.2 fF into Q2, so the NAND latch loads the two latch nodes unequally, and for 5 mV the latch did not regenerate within the strobe.
   * - Latch tail 2/0.5 on the laid-out cell with inverters and NOR latch
     - no figure
     - Mean offset 4.9 mV at ss_hot and 7.5 mV at ff_cold, and every decision of 5 mV the same way
   * - Preamplifier tail 2 uA with 0.5/16 loads
     - 10.7 uA on the schematic with a NAND latch
     - Time constant 9 ns to 17 ns. The preamplifier did not follow a change of sign within a period, and the first decision after power-up was wrong.
   * - Input pair on the Q nodes, no cross-coupled NMOS
     - 21 uA to 38 uA on the schematic
     - After the decision the high side conducts through its PMOS and its input device until the strobe falls. A weaker tail cut this, but then the latch did not decide within the strobe.
   * - NOR latch in two short rows of its own above the latch, so that OUT and OUTB stay short
     - 23.2 uA at tt and 26.0 uA at ff_cold on the extracted cell, 1.4 uA less
     - The routing of every channel changed, and the mean offset moved to 2.3 mV at ss_hot and 4.0 mV at ff_cold, with 11.3 mV at ff_cold (40 samples)
   * - No reset switches on P1 and P2
     - 0.3 uA less of 10.2 uA on the schematic
     - P1 and P2 still charge to about 2.4 V through the cross-coupled NMOS, and the saving did not justify a latch whose internal nodes start below VDD

Most of the latch's share is set by the input pair's channel charge and by the P nodes, both of which grow with the input pair that the offset row needs. The preamplifier's 5 uA sets its time constant for a given gain and load capacitance, and 2 uA was too slow.

Layout
------

.. figure:: comparator_layout.png

   The comparator as built, drawn by ``doc/layout_picture.py`` from ``build/gds/comparator.gds``. INP and INN enter at the bottom, the other ports at the top.

The cell has three rows. The preamplifier lies at the bottom with its gates facing down, so that INP and INN reach it on Metal3 tracks along the bottom edge. The pair is four 4/2 units a side in ABBAABBA order between dummies, with the two halves of the tail at the ends of the row. Above it lies the NMOS row of the latch, the inverters and the NOR latch, and at the top the PMOS row, with the two loads at its ends. Every row is mirrored about the centre of the cell, with the left half on the Q1 side (ON) and the right half on the Q2 side (OP). STROBE, VB, OUT, VDD and GND reach the top edge on Metal4 trunks and are labelled there.

Routing runs over the devices instead of in channels between the rows. Every pin has a Metal2 stub to a Metal3 track of its net, and the tracks of a net in different channels are joined by a Metal4 trunk. The router (``proxel/route.py``) puts each track on the free level nearest its pins, keeping the Metal3 pitch between tracks and the Metal2 spacing between stubs in neighbouring columns. Tracks therefore lie over the preamplifier and the latch's input devices wherever their stubs find free columns. A channel whose nets do not fit grows by one track pitch and the cell is routed again. Placement (``proxel/place.py``), routing and drawing (``proxel/layout.py``) are separate modules for reuse in the pixel. Two PMOS devices in a row abut, so that their pSD merges, and the block draws one thick-oxide region and one N-well over the PMOS row.

The router keeps the two halves alike, because an unequal load on the latch nodes is a systematic offset:

- Where the pins of a pair are mirror images of each other in a channel, both nets take the same level, so that every placement stays mirrored.
- Where the tracks of such a pair overlap, because both nets cross the centre (Q1 and Q2, OUT and OUTB), they take two neighbouring levels with free levels on their outer sides. Q1 and Q2 have GND tracks on both outer sides instead, so that each sees GND and the other.
- The trunks of each pair are mirrored, and STROBE runs on the centre line. OUTB's trunk runs to the top edge like OUT's.
- OP and ON never lie within one free level of a net that swings rail to rail, and their trunks keep 2.8 um from such a net's trunk.

During the design the extracted cell was run with the offset bench at tt and 1.2 V without mismatch. With the first version of this router, which placed every net on its own, the mean offset was -7.9 mV. Q2 had 1.9 fF more to VDD than Q1 and Q1 about 1 fF more to OUTB, and removing the capacitors on Q1 and Q2 from the extracted netlist brought the offset to +0.5 mV. The latch's sensitivity is thus about 7 mV at the input for each fF of difference between the loads of Q1 and Q2. Mirrored placement brought the mean to -2.7 mV, and the GND shields to +0.4 mV.

The mean still moves with the routing, because several unequal couplings of opposite sign remain and cancel only in part. On the final cell at ff_cold and 1.2 V without mismatch, removing the extracted capacitors of one group of nets moves the offset from +0.7 mV to -2.7 mV (OP and ON), +3.1 mV (Q1 and Q2), +4.2 mV (STROBE) and -3.9 mV (TAIL); the preamplifier's OP has 4.7 fF to TAIL and ON 2.0 fF, because the two nets are not mirror images in the ABBAABBA row and take different levels. Design runs with other latch sizes, which route differently, had means at ff_cold and 1.2 V of -3.0 mV (cross-coupled NMOS 1/1) and +1.9 mV (input pair 6/1), 40 samples each. Shielding OP and ON like Q1 and Q2, and alternating from channel to channel which net of a crossing pair lies lower, gave +0.9 mV, -1.5 mV and +1.7 mV on the same three latches, failed DRC, and was not kept.

The cell measures 38.8 um by 17.4 um (674 um2), against 1745 um2 for the four-row cell and 2911 um2 for the first comparator. The project's configuration holds it under 1000 um2 with a goal on comparator.area_um2.

Results
-------

The figures below come from ``signoff run signoff/pixel.toml`` on 2026-12-22, run on the tree of the commit that adds the compact layout, with the benches on the extracted netlist (Magic, wiring capacitance). Offset is the mean and standard deviation of 40 mismatch samples; the limit applies to the mean plus and minus three standard deviations.

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 18 24

   * - Corner
     - VCM (V)
     - Mean offset (mV)
     - Standard deviation (mV)
     - Mean - 3 sigma, mean + 3 sigma (mV)
   * - tt
     - 1.2
     - 0.44
     - 2.45
     - -6.92, 7.80
   * - tt
     - 2.25
     - 0.37
     - 2.35
     - -6.66, 7.41
   * - tt
     - 3.3
     - 0.34
     - 2.31
     - -6.59, 7.27
   * - ss_hot
     - 1.2
     - 0.42
     - 1.97
     - -5.50, 6.34
   * - ss_hot
     - 2.25
     - 0.39
     - 1.91
     - -5.34, 6.12
   * - ss_hot
     - 3.3
     - 0.29
     - 1.94
     - -5.54, 6.12
   * - ff_cold
     - 1.2
     - 0.56
     - 2.97
     - -8.34, 9.45
   * - ff_cold
     - 2.25
     - 0.46
     - 2.82
     - -8.00, 8.92
   * - ff_cold
     - 3.3
     - 0.38
     - 2.75
     - -7.88, 8.65

The worst figure is 9.45 mV at ff_cold and 1.2 V, against the limit of 10 mV. The four-row cell reached 8.05 mV with means of up to 0.69 mV; the compact cell has smaller means (0.29 mV to 0.56 mV) and a larger spread, because its faster latch tail leaves more of the latch's own offset at the input.

Resolve time, STROBE edge to OUT at half VDD, for 5 mV after a decision of the other sign, is 0.69 ns to 2.25 ns over the three corners, three common modes and both signs (the worst at ss_hot, 1.2 V, +5 mV); the limit is 12.5 ns.

The supply current at 40 MHz with 20 mV is 24.7 uA to 30.7 uA over the three corners and common modes (the worst at ff_cold, 3.3 V), against the project's bound of 10 uA. The four-row cell drew 21.6 uA to 27.5 uA.

The cell measures 674 um2 (goal at most 1000 um2). DRC and LVS of the comparator and of the stand-alone matched_pair are clean in the same run.

Benches
-------

``benches/offset.sp`` finds the offset of one mismatch sample by bisection of the differential input between -40 mV and +40 mV. Each of its eleven steps is a 6 ns transient from the operating point with one strobe and OUT starting low, and the step moves the bound on the side that OUT takes. It prints ``offset_mv``, the input at which OUT turns high, so a positive offset means that INP must exceed INN by that much. ``tests/test_bench_offset.py`` runs it on a test deck with a known source of +3 mV and of -3 mV in series with INP and checks that the result moves by that amount within 0.5 mV.

``benches/resolve.sp`` strobes at 40 MHz with -vdiff at the first strobe and +vdiff at the second, and times the second from the STROBE edge to OUT at half VDD. The NOR latch starts in the state that the second strobe will set, so the first strobe has to turn it. ``tests/test_bench_resolve.py`` measures one run again from its waveform.

``benches/supply.sp`` is described under Supply current, and ``tests/test_supply.py`` covers it and the split.

``benches/preamp_gain.sp`` gives the preamplifier's DC gain with the latch in reset, and ``python -m proxel.characterise`` writes the table above from it.
