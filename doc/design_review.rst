Design review
=============

Each row is a failing case found against the architecture, with its severity, the fix made in the architecture or the reason for none, and the test or sign-off run that covers it. Rows 1 to 10 come from the first review of the plan, made by reading and hand calculation before any design work. Row 11 comes from a second reading of the plan. Rows 12 and 13 come from the comparator's own design runs. Rows 14 to 18 are cases C, E, A, B and D of the review of the floor plan and the corners, made by reading and hand calculation, with case C rerun on the extracted comparator (40 samples) and case E found by measurement. Rows 19 to 21 were found with the lumped front end bench (doc/frontend.rst). Rows F to N are the findings of the review of the sampling comparator and of its feasibility runs on the schematic, with what the extracted cell showed. Rows O to T are the findings of the review of the 40 MHz period, made by reading and hand calculation, with O and P found by measurement. Row U was found by measurement on the extracted comparator. A row whose cover names a block that is not built yet, or a row that is not met, has its item in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - With a 25 uA tail and no shield switch, the follower returns about 100 fF of shield at 0.2 V/ns, so SHIELD ends PRE 0.4 to 0.7 V short of VDD. The shortfall is shared into the plate and the valley rises by about 0.5 V while the tracking row still passes. From a cold start the first decision does not depend on the finger.
     - high
     - A PMOS switch on PRE_N restores SHIELD together with the plate. PRE is 2.5 ns and EVAL 9.25 ns. The frontend bench starts from power-up and counts the first conversion.
     - The lumped front end bench (benches/lumped.sp) has the shield switch and prints the shield error at the end of PRE. With a 4/0.45 switch the shield ends PRE within 12 mV of VDD at every corner on the extracted cells. The frontend bench (rows tracking, tracking_mc, decisions, decisions_mc) follows with the pixel.
   * - 2
     - EVAL of 5.75 ns leaves the valley shield 43 to 185 mV from the plate at the strobe, because a 1.8 V swing into about 100 fF at 25 uA takes 6.7 ns.
     - high
     - STROBE rises at 12.0 ns, 8.75 ns after EVAL starts. The tail carries 40 uA while on. Evaluation ends at the STROBE rising edge.
     - With the sampling comparator the end of evaluation is the sampling instant (SHARE falling), 9.25 ns after EVAL starts, and the lumped front end bench takes tracking and the ridge-valley difference there: 13.6 to 15.9 mV at 25 ns (doc/frontend.rst). Rows tracking and rv_diff follow with the pixel.
   * - 3
     - A StrongARM pair large enough for the offset row draws 40 to 100 fC from its gates at the strobe. SHIELD drops 0.4 to 0.6 V, a lightly loaded VREF drops more, and a valley reads as a ridge.
     - high
     - A static preamplifier sits ahead of the StrongARM latch, so SHIELD and VREF see only the preamplifier's gates. Tracking and rv_diff are taken at the STROBE edge. The frontend bench loads VREF with eight comparators.
     - The comparator's preamplifier is built (doc/comparator.rst), and its weak latch tail reduces the gate charge the latch draws from the preamplifier (row 13). The decisions rows and the shield dip figure follow with the pixel.
   * - 4
     - At a common mode of 3.3 V a StrongARM pair alone integrates with 1.5 V or more of overdrive. The current-factor mismatch then adds about 3 mV to 3 mV of threshold mismatch, and 3 sigma reaches 12 to 14 mV. A threshold-only sizing model would not see it.
     - high
     - A preamplifier whose overdrive is set by its tail current. The offset budget is 2.8 mV rms at every common mode, with threshold and current-factor terms and the latch's share divided by the preamplifier gain.
     - Row offset_3sigma, 40 samples at vcm 1.2, 2.25 and 3.3 V at three corners on the extracted comparator, in every sign-off run.
   * - 5
     - With the comparator on the buffer output, the shield_open fault is not caught. The buffer still follows the plate, the cut shield adds only 17 fF to Cp and rv_diff stays 448 to 588 mV. With the comparator on the cut shield the node has no DC path and the run may fail to converge.
     - high
     - The comparator taps the TopMetal1 shield through its own via stack and SHIELD is labelled on TopMetal1. The fault patch removes only the drive via stack. rshunt is set for every run alike.
     - rshunt is set in signoff/pixel.toml for every run. The fault shield_open against rv_diff follows with the pixel.
   * - 6
     - The power budget counted the shield recharge beside the tail, though a 5-transistor buffer draws exactly its tail on average. Gating the tail off in PRE without a shield switch leaves the shield floating, and rv_diff falls to about 130 mV over successive conversions.
     - medium
     - The budget is 46.6 uA. The tail is gated only together with the shield switch.
     - The lumped front end bench gates the tail together with the shield switch. The front end draws 29.3 to 31.0 uA per pixel, its gated tail plus the plates' recharge, and the ridge-valley difference is at least 610 mV over four conversions from power-up. Rows pixel_current and rv_diff follow with the pixel.
   * - 7
     - At ss_hot with Cs of 15 fF the valley is 1.19 to 1.33 V, at the buffer's floor and the comparator's common-mode edge. An NS island inside the shield couples about 1 fF to SHIELD, lowers the valley by 120 mV more and puts the peer equation 7% off.
     - medium
     - Cs is chosen at ss_hot with the lowest extracted Cp. Cs lies outside the shield footprint or is ringed by grounded TopMetal1. The peer carries every extracted term.
     - The comparator's common-mode range from 1.2 V is covered by rows offset_3sigma and resolve at vcm 1.2 V. tests/test_peer.py holds the sympy peer with the Cns term against an ideal-follower network within 1%. The lumped front end bench prints the valley level (1.74 V at ss_hot with the design point's Cs of 12 fF). The pixel shell's extraction puts 9.37 fF from the plate to ground and 19.79 fF from the plate to the shield (benches/plate_stack.sp, doc/plate_stack.rst), the plate stack's share of Cp and Cps. Cs is chosen with the pixel's extracted Cp, and its place outside the shield with the pixel.
   * - 8
     - A 42 um shield covers 70.6% of the pixel, and a TopMetal1 fence strip raises it over the 70% maximum. A 40 um plate with one 20 um slit passes Slt.c but has 3.5% slit area, under the 6% of Slt.i. Both show only on a finished tile.
     - medium
     - The shield is at most 40 um, the fence stops at Metal5, and plates over 35 um carry 6% slit area. The structure check measures coverage after slits on all seven metals and the Slt.i ratio.
     - The structure check (``make check-structure``, tests/test_structure.py) measures coverage after slits on all seven metals and the slit area of every plate of 35 um or more, including one with an island hole near its corner; the tests hold cases just past 60%, 70% and 6%. On the pixel shell, with a 40 um shield and the fence stopping at Metal5, TopMetal1 covers 52.97% and the plates carry 16% to 20% slit area (doc/plate_stack.rst). The pixel follows.
   * - 9
     - In the resolve bench the SR latch's state after the operating point is arbitrary. For one sign of the input OUT never crosses half VDD, the measurement fails, and the row can never be cleared.
     - medium
     - A first strobe with the opposite input sets OUT to the other state, and the second strobe is timed. The NOR latch starts from a defined state (the one the second strobe sets), because from the operating point alone OUT sits near half VDD and its settling during the first strobe outweighed a 5 mV input on the extracted cell at ss_hot.
     - Row resolve at vcm 1.2, 2.25 and 3.3 V, both signs, three corners, in every sign-off run. tests/test_bench_resolve.py checks that each sign measures its own edge.
   * - 10
     - A sign-off of 20 minutes on 8 cores would take up to 80 minutes on 2. The specification implies 123 frontend, 360 offset, 18 resolve, 3 noise and 3 compare runs plus the fault runs.
     - medium
     - The budget is stated per run (frontend 5 s, offset 2 s) and for CI as a whole (30 minutes on 8 cores, 60 on 2).
     - The CI duration is printed by each stage of .ci/run and recorded in the closing note of each landing. An offset run on the extracted comparator takes about 4 s (eleven bisection steps of 6 ns), twice the 2 s per run stated in the architecture, and the sign-off's benches took 3.3 minutes on 8 cores; the 60 minutes on 2 cores are held, the per-run figure is not. .ci/run on a clean clone, limited to two cores of an 8-core machine with taskset, took 14.6 minutes on 2026-12-22, 13.8 of them in the sign-off. With the supply bench added (nine more runs), .ci/run at the commit that redesigned the comparator took 12.5 minutes on two cores, 11.2 of them in the sign-off. With the compact comparator, .ci/run at the commit that adds its layout took 14.4 minutes on two cores, 13.2 of them in the sign-off. At the 25 ns period, whose offset runs simulate 25 ns a trial instead of 15.75 ns, .ci/run on a clean clone of commit a051203 took 33.3 minutes on two cores, 26.6 of them in the sign-off.
   * - 11
     - Two pixels abutted on a continuous Via1 to Via4 fence, with Metal1 to Metal4 kept under the plate, leave no path for the nine nets that cross the boundary (VDD, VB, VREF, PRE_N, RST, SHARE, SHARE_N, STROBE, OUT). Only the top metals pass over the fence, and TopMetal1 is nearly taken by the shield. The single pixel passes every check because its ports are labels inside the fence, so the fault shows only in the tile.
     - high
     - The fence must leave openings between via posts at defined port positions, matching on opposite edges, and the structure check must accept openings only there. LVS of a 2x2 abutment covers the connection.
     - Not built yet. The rule stands in the pending rows planned:cell:via_fence and planned:check:structure.
   * - 12
     - With a strong latch tail switch (4/0.45) the latch input devices integrate with about 1.9 V of overdrive, because OP and ON sit near 2.7 V. A femtofarad of unequal wiring load on the latch nodes then refers to the comparator's input as several millivolts even after the preamplifier's gain. The extracted cell had a mean offset of 8.5 mV at ss_hot and 3.3 V while the schematic's was zero, and offset_3sigma failed.
     - high
     - The latch tail switch is weak (1/1, and 1/0.7 in the compact cell), which limits the latch current and keeps the overdrive small. The router mirrors the trunks of paired nets about the cell's centre and keeps the preamplifier's outputs away from nets that swing rail to rail. In the compact cell it also places every mirrored pair of nets as mirror images and puts GND tracks on both sides of Q1 and Q2 where they cross (doc/comparator.rst, Layout).
     - Row offset_3sigma on the extracted comparator in every sign-off run. tests/test_layout.py covers the mirrored trunks, the mirrored levels of pairs and the shields.
   * - 13
     - At the strobe the latch input devices draw their gate charge from OP and ON through the 165 kOhm loads. With the strong tail switch OP and ON fell by about 1.2 V, which at a common mode of 3.3 V puts the preamplifier pair's drains below its tail and cuts its gain at the decision to about 2.5.
     - medium
     - The weak latch tail of row 12 keeps the latch's tail node high while it integrates, so most of the gate charge is drawn after the decision. OP and ON still fall by about 0.9 V by the end of the strobe (extracted cell, ss_hot, 1.2 V). The offset row holds at 3.3 V with the same standard deviation as at 1.2 V.
     - Row offset_3sigma at vcm 3.3 V at three corners, in every sign-off run.
   * - 14
     - Resistor corners paired with the cmim corner (ss_hot with rhigh wcs) give a resistor-loaded preamplifier more gain than typical resistors, so the offset row would read low. Hot with rhigh bcs divides the latch's offset least: ss at 3.135 V and 85 C with cmim and rhigh bcs gave 9.86 mV at 1.2 V on the first comparator, 0.14 mV from the limit.
     - medium
     - The specification pairs ss_hot with rhigh bcs and ff_cold with rhigh wcs. The preamplifier's loads are PMOS devices with grounded gates, whose resistance rises at slow and hot and does not follow the resistor corner, so the gain varies by 1.6 over the corners instead of 2.7. The worst offset was 8.05 mV on the four-row cell and is 9.45 mV on the compact cell, both at ff_cold, the corner of the lowest gain.
     - Row offset_3sigma at the new ss_hot and ff_cold, 40 samples at three common modes on the extracted comparator, in every sign-off run. doc/comparator_gain.rst gives the gain at each corner.
   * - 15
     - The power budget gave the comparator 9 uA, but the first comparator drew 23 uA to 27 uA at 40 MHz. In the supply bench with the pixel's 1 ns strobe it drew 28.7 uA to 36.2 uA on its schematic, and its latch did not regenerate within the strobe at ss_hot even for 20 mV, so OUT was not set. The pixel would exceed the 50 uA row.
     - high
     - The project's row comparator_current bounds the comparator at 10 uA at every corner, measured by benches/supply.sp on the extracted cell, and python -m proxel.characterise supply splits the current by group. The redesign (PMOS loads, 4/1 latch pair, small cross-coupled and reset devices) draws 21.6 uA to 27.5 uA extracted and decides 20 mV within the strobe at every corner. The row is not met, and it is a stretch row because the locked list of open items has no row for it. The attempts are listed in doc/comparator.rst.
     - Stretch row comparator_current at three corners and three common modes in every sign-off run; tests/test_supply.py for the bench and the split.
   * - 16
     - Circuitry held under a 40 um plate has 1600 um2, and less than 1450 um2 inside the rings, against a budget of 1000 um2 for the comparator and 400 um2 for the front end plus rings and wiring. A plate grown to 45 um breaks the 70% TopMetal2 maximum even with 6% slits. The first comparator alone measured 2911 um2.
     - high
     - Circuitry lies inside the fence and the guard rings (about 45.8 um square), not only under the plate, and the plate and shield stay at most 40 um. The comparator is routed over its devices in three rows and measures 674 um2 (38.8 um by 17.4 um). The check under_plate became inside_pitch.
     - The goal on comparator.area_um2 (at most 1000) in every sign-off run. inside_pitch, pitch_x and pitch_y are not built yet and stay in signoff/pending.
   * - 17
     - If OUT crossed the pixel as a vertical net, two pixels of a column would drive one OUT from their NOR latches at the same strobe, and the column would read the AND of its pixels. LVS of a 2x2 abutment would pass, because the schematic shares the net too.
     - high
     - OUT stays inside the pixel and eight nets cross the boundary. The 2x2 LVS expects four OUT nets. The tile adds a row-select driver and a column line.
     - Not built yet. LVS of pixel_2x2, with the pixel and via_fence rows in signoff/pending. The comparator brings OUT to its top edge on Metal4 only as a port of the cell.
   * - 18
     - A fence centred on the pixel boundary leaves a 0.095 um by 0.19 um piece of each via in each pixel, which V1.a to V4.a refuse, and vias moved wholly inside on two edges leave the stand-alone fence open on the other two.
     - medium
     - Each pixel has a closed ring of whole via stacks just inside its box, with the strips running to the edge, so that abutted pixels form a double fence with the openings at the same offsets.
     - Not built yet. DRC of pixel and pixel_2x2 and the structure check, with the via_fence, pixel and structure rows in signoff/pending.
   * - 19
     - The comparator's preamplifier pair (16/2 a side) sits on SHIELD and about doubles the shield's load. In the lumped bench on the schematic at ss_hot the valley shield slews at about 0.22 V/ns, an effective 180 fF for the 40 uA tail, and tracking at the strobe is 28 to 46 mV on the extracted cells, over the 30 mV row before mismatch. A design run of the bench without the comparator gave 6.7 to 9.7 mV.
     - high
     - The sampling comparator takes the shield only through CA and its switches (comparator_load_shield, 15.2 to 17.6 fF extracted).
     - The lumped bench with the extracted cells and the sampling comparator on SHIELD (``signoff sim signoff/pixel.toml lumped``) tracks within 15.1 mV at tt, 16.6 mV at ss_hot and 13.9 mV at ff_cold; tests/test_frontend_benches.py holds the schematic within 5 mV of a run without the comparator at each corner. Rows tracking and tracking_mc follow with the pixel, in signoff/pending.
   * - 20
     - A valley shield crosses VREF only about 3.7 ns before the strobe at tt. Until then the preamplifier is driven hard the other way, and its outputs recover through the PMOS loads (about 200 kOhm) with a time constant of about 4 ns. The extracted comparator in the lumped bench reads the valley as a ridge in every conversion at tt and ss_hot. On the schematic one valley of four is misread at tt (the first conversion after power-up) and one at ss_hot (the second).
     - high
     - The sampling comparator is zeroed during EVAL and samples at its end, so the shield's crossing of VREF no longer has to be recovered from before the decision.
     - The lumped bench with the extracted cells decides every conversion right at tt, ss_hot and ff_cold (errors 0), and tests/test_frontend_benches.py runs both finger orders on the schematic at each corner. Rows decisions and decisions_mc follow with the pixel and the reference, in signoff/pending.
   * - 21
     - The buffer's tail is gated at its source. When the switch closes at the start of EVAL the tail draws its channel charge from VB. With a 32/2 tail and no capacitance on VB a design run of the lumped bench lost half the tail current at ff_cold, and tracking reached 83 mV.
     - medium
     - The tail is eight 2/1 units of current_mirror, a quarter of the gate area of a 2 um long tail, and the benches hold 1 pF on VB for the column's bias line. VB still moves by 22 to 24 mV in each EVAL.
     - The lumped bench's VB swing in EVAL. The column's bias line is sized with the tile.
   * - F
     - A VREF line held only on a capacitor takes a kick from every bottom plate that moves to VREF after the sampling instant (about 4 fF times VREF - SHIELD), and nothing returns it. Eight valleys on one line hold VREF about 120 mV toward the valley, and after power-up the first decisions read every valley as a ridge.
     - high
     - A unity-gain VREF driver from a hold capacitor that follows the replica's shield during EVAL and holds from SHARE falling.
     - Not built yet, left open. The reference bench from power-up with eight valleys and then eight ridges on one line, printing the VREF error at every sampling instant, comes with the reference (planned:cell:reference in signoff/pending). The comparator's own load on the line is row comparator_load_vref, and the lumped bench drives VREF from a DC source.
   * - G
     - From the sampling instant to the strobe there are only about 2 ns, so the preamplifier's gain at the strobe is set by gm / C at each stage's outputs, and a near-minimum latch alone breaks the offset row.
     - high
     - Two auto-zeroed stages coupled through CC, and the latch sized from the gain at the strobe. With the 6 ns hold window of the 25 ns period (row O) the extracted gain at the strobe was 28 to 34 at 1.2 V with 12 uA tails, against 4.4 to 7.1 with the 2 ns of the 12.5 ns period; with the tails of 6 and 3 uA that row P asked for it is 12.2 to 17.2, and the latch inputs are 4/0.5.
     - Row offset_3sigma, 40 samples at three corners and three common modes on the extracted cell, in every sign-off run: met, 5.5 to 8.9 mV. The offset budget in doc/comparator.rst is compared there with the Monte Carlo figure.
   * - H
     - The power table gave the latch and SR latch 60 fC a decision, while a near-minimum latch with its SR latch drew 112 to 155 fC on its schematic.
     - high
     - The comparator_current row stays at 10 uA. The current is split by group on the extracted cell.
     - Row comparator_current at three corners and common modes: not met (20.3 to 24.4 uA extracted at 25 ns). The split and a hand sum of C V f over the switching nets are in doc/comparator.rst.
   * - I
     - CA and CB with their TopMetal1 top plates on the floating inputs couple 0.3 to 0.5 fF from the shield, and the shield's return to VDD before the strobe moves the floating input by 30 to 50 mV. A TopMetal1 ring does not fit beside the shield.
     - high
     - CA and CB are turned over: the floating input on the Metal5 bottom plate, ringed by grounded Metal5 over grounded Metal4, and the TopMetal1 top plate on the switched side (TA, TB).
     - DRC of the comparator in every sign-off run. The extracted netlist has 1 aF between INP and GA1 and none between INP and the other floating inputs (doc/comparator.rst); the offset and resolve benches move INP as a shield does. The shield's coupling in the pixel comes with the pixel.
   * - J
     - CB wired straight to VREF while CA has bottom-plate switches lets the auto-zero switches' common-mode step reach the two inputs unequally: up to -9.4 mV referred to SHIELD in the review run.
     - high
     - CB has a copy of CA's two bottom-plate switches, both to VREF, and all four run on a local delay of SHARE and SHARE_N, so that the auto-zero switches open first.
     - The offset bench's mean at three corners in every sign-off run, and benches/timing.sp on the extracted cell at ff_cold and ss_hot (both margins in doc/comparator.rst). tests/test_bench_timing.py recomputes both margins from the waveform.
   * - K
     - PMOS loads with grounded gates put the auto-zero level at 3.1 V, where an NMOS auto-zero switch does not conduct and the loop never closes.
     - high
     - Diode-connected PMOS loads with cross-coupled PMOS beside them, and PMOS auto-zero switches gated by SHARE_N, which conduct at an auto-zero level 1.1 to 1.3 V below VDD at every corner.
     - Row offset_3sigma at three corners and common modes. doc/comparator_gain.rst gives the level of DA2 and DB2 at each corner.
   * - L
     - With a 4 uA first stage the charge that CA passes while SHIELD falls by up to 1.9 V during EVAL has not flowed through the auto-zero switch by the sampling instant at ss_hot and 1.2 V, and the mean offset moves by about -5 mV.
     - high
     - The first stage's current is set by the loop's recovery at 1.2 V as well as by the gain (12 uA in the cell), and the offset and resolve benches move INP as a shield does (benches/shield.sp).
     - The offset bench's mean at ss_hot and 1.2 V in every sign-off run.
   * - M
     - A NAND SR latch driven directly from the latch's nodes tripped at +1.1 mV after a low decision and at -5 mV after a high one.
     - medium
     - Inverters between the latch and the NOR latch, so that the latch's two nodes carry the same load whatever OUT holds.
     - tests/test_bench_offset.py runs the offset search from both previous states of OUT.
   * - N
     - With STROBE high for 1 ns a late decision at ss_hot and 1.2 V crossed half VDD and was lost when STROBE fell.
     - medium
     - STROBE is high from 6 ns after the sampling instant until 0.1 ns before the next EVAL (benches/phases.sp). The NOR latch was enlarged (1.2/0.45 and 2.4/0.4) when the extracted cell at ss_hot left OUT near half VDD at the read.
     - Row resolve at three corners, three common modes and both signs, in every sign-off run: met, 6.51 to 7.38 ns on the extracted cell.
   * - O
     - The plan gave one 40 MHz period as 12.5 ns, and every bench ran at 80 MHz. The preamplifier had 2 ns before the strobe, for a gain of 4.4 to 7.1 on the extracted cell, the offset reached 10.2 mV at ss_hot and 1.2 V, and the supply bench counted every switched charge twice (64.3 to 73.6 uA).
     - high
     - A 25 ns period with the same PRE and EVAL, a 6 ns hold window and STROBE from 18.5 ns to 28.15 ns. Every bench reads its decision in the same period, before the next PRE.
     - tests/test_phases.py simulates benches/phases.sp and fails a period other than 25 ns, edges out of order, a strobe before the sampling instant or a hold window off 6 ns. In the sign-off run with the benches of commit 63f800b the same cell gives a gain of 28 to 34 at the strobe, offset_3sigma 2.2 to 4.5 mV and resolve 6.41 to 6.91 ns, both met, and 43.6 to 48.1 uA.
   * - P
     - The power table gave the preamplifier about 6 uA and the latch, output stage and drivers 4 uA. A lighter cell drew 26.4 to 31.9 uA, of which 17 to 23 uA is switched charge. A sizing search that scores the worst margin over all rows would chase the 10 uA row and shrink the tails and latch until the offset row failed too.
     - high
     - The table carries the measured figures and the 10 uA row is expected to be missed. pixel_current binds, with about 33 uA for the comparator. The sizing score takes the specification's rows alone until all are met.
     - Row comparator_current and its nine recorded attempts at 25 ns (doc/comparator.rst): the tails gated by the latch's own decision, one inverter a bottom-plate driver and smaller latch and output sizes bring the extracted cell from 43.6 to 48.1 uA to 20.3 to 24.4 uA with offset_3sigma (7.1 mV at worst, 8.9 mV with EQ2 of row U) and resolve still met; the row stays missed with that figure in signoff/pending. The lumped bench puts the pixel at 32 to 37 uA. pixel_current on the frontend bench and the sizing objective's test (planned:sizing:worst_corner) follow, both in signoff/pending.
   * - Q
     - The buffer tail is switched at its source, so its channel charge (about 17 fC at 40 uA) leaves VB at every EVAL and returns at the sampling instant, and the preamplifier's tails share VB. A bench with two pixels hides how a row of eight kicks one line.
     - medium
     - The switch stays. The frontend bench loads VB with the switched tails of eight pixels, and the tile's bias is driven from the array's edge.
     - Open. The frontend bench on the extracted pixel with a row's tails on VB (pixel:spec:tracking and the rows after it in signoff/pending), then the tile (planned:cell:tile8x8).
   * - R
     - A hold capacitor that follows the replica's shield for the whole of EVAL starts every EVAL near VDD, so each VREF line swings about 1.1 V a period, and a driver sized for one line moves a tile's eight lines (1.3 to 1.8 pF) only 0.14 V in 9.25 ns.
     - medium
     - The hold capacitor joins the replica's shield only for the last 2 to 3 ns of EVAL, on the reference's own phase, and VREF moves only by its change from one conversion to the next.
     - Open. The reference bench on the tile's VREF load from power-up, with the reference (planned:cell:reference).
   * - S
     - The design point did not follow from the plan's equation: with Cp = Cs = 12 fF at 3.3 V it gives 2.71 V and 1.66 V, not 2.55 V and 1.4 V, and the kick and the valley's swing carried the same error.
     - low
     - The table, the kick (about 2.1 fC each way) and the swing (1.6 V at tt, 1.8 V at ss_hot) were recomputed.
     - tests/test_peer.py holds the sympy peer at Cp = Cs = 12 fF (ridge 2.7016 V, valley 1.6363 V with Cns 0.15 fF). The replica's finger sized from the equation comes with the reference (planned:cell:reference).
   * - T
     - The noise bench as planned read the held difference at the sampling instant, before CA's plate had moved, which leaves out kT/C of CA and CB, and its noise sources left out the preamplifier's devices, whose noise the auto-zero loop freezes on CA and CB.
     - low
     - The noise bench reads the preamplifier's input difference just before STROBE, divided by the attenuation, with trnoise sources on the preamplifier's devices too.
     - Open. Row snr with the noise bench (pixel:spec:snr in signoff/pending).
   * - U
     - After 150 mV of the same sign, ss_hot decided 5 mV wrong, stage 2 holding the last decision.
     - high
     - EQ2, a PMOS on EN, joins DA2 and DB2 while the tails stop.
     - tests/test_recovery.py, extracted cell, four corners.
