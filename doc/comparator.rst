Comparator
==========

The pixel's comparator is a static preamplifier followed by a StrongARM latch and a NOR latch. The preamplifier is an NMOS pair with a tail current source from VB and resistive loads to VDD. It keeps the latch's switched gate charge off the inputs and divides the latch's own offset by its gain. The latch samples the preamplifier outputs OP and ON at the rising edge of STROBE. Two inverters on the latch outputs drive the NOR latch, which holds OUT while STROBE is low. All devices are hv devices of the kit (sg13_hv_nmos, sg13_hv_pmos) and the loads are rhigh resistors, so the cell runs from the 3.3 V supply and accepts an input common mode slightly above VDD.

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
     - 32/1 each side, as two 16/1 devices of two fingers
     - Common centroid ABBA with dummies, drawn by ``matched_pair``
   * - Preamplifier tail
     - 4/2, in two halves of 2/2
     - The halves flank the middle of the pair
   * - Loads
     - 8 rhigh segments of 1/14 each side, about 165 kOhm
     - Mirrored about the centre of the cell
   * - Latch input pair
     - 12/1, two fingers
     - Gates on OP and ON
   * - Latch tail switch
     - 1/1
     - Deliberately weak (see below)
   * - Latch cross-coupled NMOS and PMOS
     - 3/0.8
     -
   * - Latch reset PMOS
     - 1/0.4
     - Four devices, on P1, P2, Q1 and Q2
   * - Inverters and NOR latch
     - NMOS 1/0.45, PMOS 2/0.4
     -

Offset budget
-------------

The specification limits the mean offset plus and minus three standard deviations to 10 mV at common modes of 1.2 V, 2.25 V and 3.3 V. The budget for the standard deviation is 2.8 mV at every common mode, which leaves about 1.6 mV for the systematic offset of the layout. The kit's mismatch laws are 7 mV um of threshold voltage for the hv NMOS (4.5 mV um for the hv PMOS), 0.5 % um of current factor for the hv NMOS (0.4 % um for the hv PMOS) and 5 % um for rhigh.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Term
     - Hand calculation
     - Standard deviation at the input
   * - Pair threshold
     - 7 mV um / sqrt(32 um2) = 1.24 mV a device, times sqrt 2
     - 1.75 mV
   * - Pair current factor
     - 0.125 % times I/gm of about 40 mV
     - 0.05 mV
   * - Loads
     - 5 % um / sqrt(14 um2) / sqrt 8 = 0.47 % a load, times sqrt 2, times 40 mV
     - 0.27 mV
   * - Latch
     - input pair 2.9 mV, cross-coupled pairs 6.4 mV (NMOS) and 4.1 mV (PMOS) at full weight, divided by a gain of 7.5
     - at most 1.1 mV
   * - Total
     - root sum of squares
     - at most 2.1 mV

A Monte Carlo run of the schematic (``signoff sim signoff/pixel.toml offset --schematic --corner ss_hot --at vcm=1.2,3.3``, 40 samples, 2026-12-22) gave a standard deviation of 1.76 mV at both common modes and a mean within 0.04 mV of zero, so the latch's share is well under the bound above. The extracted cell has 2.1 mV to 2.2 mV (see the results), because its wiring loads the latch nodes and OP and ON.

I/gm follows from the gain. The pair carries 2.5 uA a side and runs in weak inversion, and a gain of 10.2 at tt on 165 kOhm gives gm = 62 uS and I/gm = 40 mV. The tail is common to both sides and adds no offset. The pair's area sets the offset, which is why it is more than twice the 15 um2 that the threshold term alone needs at 2.8 mV.

Preamplifier gain
-----------------

The gain is 7.5 to 13.8 over the three corners and common modes, above the 3.5 to 6 of the architecture's lumped check, because the 32/1 pair at 2.5 uA a side runs in weak inversion (gm/I of about 25 /V). At a common mode of 3.3 V the outputs sit at 2.73 V at ss_hot and the tail at 2.21 V, so the pair keeps 0.52 V across it. The gain at 3.3 V is within 1 % of the gain at 2.25 V at every corner, which shows the pair in saturation there. The table below is the DC gain of the schematic with the latch in reset.

.. include:: comparator_gain.rst

Latch tail
----------

The latch's input devices see OP and ON, which sit near 2.7 V. With a strong tail switch (4/0.45, two fingers) the tail node LS falls to ground at the strobe and the input devices integrate with about 1.9 V of overdrive. The latch then refers an unequal load on its internal nodes to its input as the fraction of unequal capacitance times half the overdrive, and a femtofarad on a 13 fF node became several millivolts at the comparator's input even after the preamplifier's gain. On one extracted layout the mean offset at ss_hot and 3.3 V was 8.5 mV (``signoff sim`` offset, 40 samples, during the design). The same switch also drew about 58 fC of gate charge from OP and ON at the strobe, which pulled them down by about 1.2 V and took the preamplifier pair out of saturation at a common mode of 3.3 V. A fit of the sample offsets of several latch sizes put the preamplifier's effective gain at the decision near 2.5 there.

The tail switch is now 1/1. It limits the latch current, so LS stays high while the latch integrates and the input devices work at a small overdrive. The systematic offset falls, and most of the gate charge is drawn from OP and ON after the decision, though they still fall by about 0.9 V by the end of the strobe (extracted cell, ss_hot, 1.2 V). Nominal runs of the offset bench without mismatch, on one extracted layout at ss_hot, gave 9.3 mV at 3.3 V and 6.9 mV at 1.2 V with the strong switch and 2.7 mV and 2.9 mV with the 1/1 switch. The worst decision time of the resolve row rose from 1.4 ns to 2.4 ns (the sign-off runs before and after the change), still far inside the 12.5 ns limit.

A latch tail made of the switch and a current source biased from VB was also tried, with sources of 8/2 to 128/2 and 8/0.5 to 32/0.5. None of them let the latch decide within 3 ns at the four points tried. VB is a 5 uA diode node, and with the 128/2 source it fell from 0.84 V to 0.66 V at the strobe (ss_hot). The idea was dropped.

Layout
------

The cell has four rows: the preamplifier, the loads, the latch's NMOS devices with the NMOS of the inverters and NOR latch, and their PMOS devices. Every row is mirrored about the centre of the cell, with the left half driving Q1 (the ON side) and the right half Q2 (the OP side). Nets run on Metal3 tracks in the channels between rows and change channels on Metal4 trunks.

The router keeps the two halves alike, because an unequal load on the latch nodes is a systematic offset.

- The trunks of each pair of nets (ON and OP, P1 and P2, Q1 and Q2, S1 and R1, OUTB and OUT, x2 and x1, GND and VDD) are placed at mirrored positions. STROBE runs on the centre line.
- Within a channel the pairs form a palindrome: the left nets in order, then nets of no pair, then the right nets in reverse order. A net that runs the width of the cell then has the mirror image of its partner's neighbours.
- The preamplifier outputs and the inner nets of the load chains are high-impedance nodes. They never take the track next to a net that swings rail to rail, and the OP and ON trunks keep 2.8 um from such a net's trunk.
- Every other load segment is turned end for end, so that each inner net of a chain joins two neighbours within one channel and needs no trunk.

The remaining systematic offset is 1.2 mV to 2.1 mV (the mean over 40 samples in the results below), where the schematic's mean is within 0.04 mV of zero. The largest unequal load left is on P1 and P2 (5.3 fF against 4.3 fF in the extraction), where GND runs next to P1 in the channel under the latch.

The cell measures 2911 um2. That is more than a 50 um pixel can spare, and the routing channels take much of it, so the pixel will need a denser comparator layout.

Results
-------

The figures below come from ``signoff run signoff/pixel.toml`` on 2026-12-22, run on the tree of the commit that adds this page, with the benches on the extracted netlist (Magic, wiring capacitance). Offset is the mean and standard deviation of 40 mismatch samples; the limit applies to the mean plus and minus three standard deviations.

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
     - 1.64
     - 2.14
     - -4.79, 8.07
   * - tt
     - 2.25
     - 1.50
     - 2.15
     - -4.95, 7.96
   * - tt
     - 3.3
     - 1.49
     - 2.16
     - -5.00, 7.97
   * - ss_hot
     - 1.2
     - 2.12
     - 2.20
     - -4.48, 8.72
   * - ss_hot
     - 2.25
     - 1.95
     - 2.20
     - -4.65, 8.56
   * - ss_hot
     - 3.3
     - 1.94
     - 2.21
     - -4.70, 8.57
   * - ff_cold
     - 1.2
     - 1.32
     - 2.12
     - -5.03, 7.66
   * - ff_cold
     - 2.25
     - 1.20
     - 2.12
     - -5.17, 7.57
   * - ff_cold
     - 3.3
     - 1.20
     - 2.13
     - -5.20, 7.60

The worst figure is 8.72 mV at ss_hot and 1.2 V, against the limit of 10 mV.

Resolve time, STROBE edge to OUT at half VDD, for 5 mV after a decision of the other sign, is 0.86 ns to 2.42 ns over the three corners, three common modes and both signs (the worst at ss_hot, 1.2 V, +5 mV); the limit is 12.5 ns.

DRC and LVS of the comparator and of the stand-alone matched_pair are clean in the same run.

Benches
-------

``benches/offset.sp`` finds the offset of one mismatch sample by bisection of the differential input between -40 mV and +40 mV. Each of its eleven steps is a 6 ns transient from the operating point with one strobe and OUT starting low, and the step moves the bound on the side that OUT takes. It prints ``offset_mv``, the input at which OUT turns high, so a positive offset means that INP must exceed INN by that much. ``tests/test_bench_offset.py`` runs it on a test deck with a known source of +3 mV and of -3 mV in series with INP and checks that the result moves by that amount within 0.5 mV.

``benches/resolve.sp`` strobes at 40 MHz with -vdiff at the first strobe and +vdiff at the second, and times the second from the STROBE edge to OUT at half VDD. The NOR latch starts in the state that the second strobe will set, so the first strobe has to turn it. From the operating point alone OUT sits near half VDD, and on the extracted cell at ss_hot its settling during the first strobe coupled into the latch and outweighed an input of 5 mV. ``tests/test_bench_resolve.py`` measures one run again from its waveform.

``benches/preamp_gain.sp`` gives the preamplifier's DC gain with the latch in reset, and ``python -m proxel.characterise`` writes the table above from it.
