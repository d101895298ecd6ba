Front end
=========

The pixel senses a finger by charge sharing. In PRE the sensor plate (PLATE) and the shield under it (SHIELD) are pulled to VDD and the sampling node NS to ground. In EVAL a transmission gate joins PLATE and NS, and the 5-transistor buffer drives SHIELD to follow PLATE, so that the plate-to-shield capacitance Cps carries no charge and drops out of the result. The shared voltage is

    V = VDD (Cf + Cp - Cns) / (Cf + Cp + Cs)

where Cf is the finger, Cp the plate capacitance that is not bootstrapped, Cs the sampling capacitor and Cns any coupling from NS to SHIELD. With Cns = 0 the ridge-valley difference is the equation of "Design of a Fingerprint Authentication Sensor with 128x144 pixel array" (section II) with Cp1 = Cp and Cp2 = Cs. The comparator samples SHIELD against VREF when SHARE falls, at the end of EVAL.

This page covers the cells that drive the shield and bias it (buffer5t, buffer6t, current_mirror) and two benches on lumped pixel loads. The pixel layout, its extracted plate stack and the specification's frontend bench come later, so every figure here uses the capacitances of the design point.

Cells
-----

All devices are hv devices of the kit. The schematics are written to ``cells/`` and the layouts to ``build/gds/`` by ``make``, from ``design/sizes.toml`` through ``proxel/blocks/buffers.py`` and ``proxel/primitives/current_mirror.py``.

buffer5t
^^^^^^^^

An NMOS input pair (M1, M2) with a PMOS mirror load (M3, M4) and an NMOS tail (M5) whose gate is VB. The output is tied to the gate of M2, so the cell is a unity-gain follower. The cell holds exactly these five devices. The tail's source is a port, because the pixel gates the tail with an NMOS switch to ground that is on in EVAL only.

buffer6t
^^^^^^^^

The reference design's older unity-gain buffer (its Fig. 3): a PMOS input pair (M1, M2), an NMOS mirror (M3, M4), a PMOS tail (M5) and the source follower M6. The figure did not survive the conversion of the reference, so the circuit is read from its text. M6 is a PMOS follower from the mirror output X to OUT with its drain on ground, which pulls OUT down fast when the input falls, while the pair itself is cut off for inputs within about a threshold of VDD. Pair, mirror and tail take the sizes of buffer5t role for role, as the reference design did for its comparison. The tail is gated by a PMOS switch from VDD.

current_mirror
^^^^^^^^^^^^^^

NMOS units of 2/1, diode and output units in the order D O O D between two dummies. A reference current into VB (5 uA a unit) sets the gate voltage that the buffer tail (eight units, 40 uA) and the comparator's two preamplifier tails (2.4/1 halves, 12 uA each) share. The buffer's tail and the mirror are made of the same unit, so that their ratio holds over the corners. The comparator's tails are 1 um long like the unit but of another width, so their current moves a little with the corner through the narrow-width effect. The unit is 1 um long rather than 2 um because the gated tail draws its channel charge from VB at the start of every EVAL, and a longer tail draws four times as much (see Front end on lumped loads).

Ports
^^^^^

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - Port
     - Cells
     - Function
   * - IN
     - buffer5t, buffer6t
     - Input, the plate
   * - OUT
     - buffer5t, buffer6t
     - Output, the shield
   * - VB
     - buffer5t, current_mirror
     - Tail gate bias; the diode side of current_mirror
   * - VBP
     - buffer6t
     - PMOS tail gate bias
   * - TAIL_SOURCE
     - buffer5t, buffer6t
     - Source of the tail, switched to GND (buffer5t) or VDD (buffer6t) during EVAL
   * - OUT
     - current_mirror
     - Output current
   * - VDD, GND
     - all
     - Supply and ground; GND is also the substrate

Devices
^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Device
     - Size (W/L in um)
     - Note
   * - M1, M2
     - 8/1, two fingers
     - NMOS in buffer5t, PMOS in buffer6t
   * - M3, M4
     - 4/1
     - PMOS in buffer5t, NMOS in buffer6t
   * - M5
     - 16/1, eight fingers
     - Eight units of the current mirror
   * - M6
     - 4/1
     - buffer6t only
   * - Mirror unit
     - 2/1
     - Two diode and two output units

Layout
^^^^^^

Each cell is drawn in rows by the same placer and router as the comparator (doc/comparator.rst). buffer5t has the tail in a row of its own below the pair and the mirror above. ``signoff run signoff/pixel.toml`` at commit a9ce5e2 passed DRC, LVS and pex on all three cells.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Cell
     - Area (um2)
   * - buffer5t
     - 223.1
   * - buffer6t
     - 296.0
   * - current_mirror
     - 54.2

Buffer comparison
-----------------

``benches/compare.sp`` puts both buffers on equal lumped pixel loads: finger 43 fF (ridge) or 0.1 fF (valley), Cp 5 fF plus the switches' own capacitance, Cps 22 fF, 80 fF from the shield to ground and Cs 12 fF. Each pixel has the plate, shield and NS switches and its buffer's gated tail. The bias comes from current_mirror with 10 uA into its diode side, and its output sets VBP in a PMOS diode of two tail units, so both tails carry 40 uA. VB and VBP each carry 1 pF for the column's bias line. The bench runs four conversions from power-up and prints the shield's ridge-valley difference at the fourth sampling instant (87.5 ns). The rows new_buffer_rv and old_buffer_rv print it and gate nothing.

.. list-table:: Ridge-valley difference at the comparator input (mV), ``signoff run signoff/pixel.toml`` in .ci/run at commit a051203, extracted buffers
   :header-rows: 1
   :widths: 34 22 22 22

   * - Buffer
     - tt
     - ss_hot
     - ff_cold
   * - buffer6t (old)
     - 728
     - 632
     - 927
   * - buffer5t (new)
     - 885
     - 835
     - 928
   * - Reference design, old to new (section II, 3.3 V typical, 0.35 um process)
     - 430 to 550
     -
     -

The reference design found a 28% gain with the new buffer. Here it is 22% at tt, 32% at ss_hot and none at ff_cold. buffer6t lags the ridge finger in these loads: its PMOS pair's sources sit near VDD, so for a plate within about a threshold of VDD the pair barely conducts, and M6, whose N-well is on VDD, conducts weakly against its body effect. The shield switch also fights M6 in PRE. buffer5t's NMOS pair conducts with its inputs at VDD and follows both fingers. At the 12.5 ns period, where the fourth sampling instant came 50 ns after power-up instead of 87.5 ns, the same cells gave 530, 366 and 723 mV for buffer6t and 884, 831 and 928 mV for buffer5t (commit a9ce5e2). Which part of buffer6t's change comes from the longer settling of its bias and which from the longer hold between conversions was not measured.

Front end on lumped loads
-------------------------

``benches/lumped.sp`` is the development bench of the front end. It has the loads of the compare bench and, for each of a ridge and a valley pixel, the switches (plate PMOS 1/0.45, shield PMOS 4/0.45, NS reset NMOS 0.5/0.45, a transmission gate of 0.5/0.45 devices, tail switch NMOS 4/0.45), buffer5t and the sampling comparator with INP on SHIELD and INN on VREF. VREF is 0.665 VDD, between the ridge and valley levels, from a source that rises with the supplies over the first 1 ns and is DC after that. The phases are those of ``benches/phases.sp``. The bench starts from power-up and counts every conversion, the first included. It is not a row of the sign-off; it runs with ``signoff sim signoff/pixel.toml lumped --corner C``.

.. list-table:: Lumped front end with the sampling comparator at 25 ns, ``signoff sim signoff/pixel.toml lumped`` at the commit that brings the comparator's equaliser EQ2 (extracted cells)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Ridge-valley difference, least (mV)
     - 845
     - 692
     - 912
   * - Tracking at the sampling instant, worst (mV)
     - 12.4
     - 14.5
     - 11.1
   * - Shield below VDD at the end of PRE (mV)
     - 0.1
     - 0.9
     - 0.1
   * - Valley level, least (V)
     - 1.76
     - 1.67
     - 1.86
   * - VB swing in EVAL (mV)
     - 19.0
     - 20.1
     - 18.3
   * - Front end current, per pixel (uA)
     - 14.5
     - 14.1
     - 15.0
   * - Comparator current, per pixel (uA)
     - 19.7
     - 18.1
     - 21.8
   * - Pixel current, front end and comparator (uA)
     - 34.3
     - 32.3
     - 36.8
   * - Wrong decisions
     - 0
     - 0
     - 0

The front end draws its gated tail, 40 uA for 9.25 ns of the 25 ns period, plus about 0.2 uA to recharge the plates, and the shield's recharge through its switch returns the charge that the tail took from it. tests/test_frontend_benches.py compares the figure with that estimate and measures every figure again from the waveform. On the schematic the same tests hold the tracking within 5 mV of a run without the comparator (tests/cases/no_comparator.spice) at each corner.

The valley lies well above 1.3 V because Cs is still the design point's 12 fF, while the switches and the buffer's input add about 9 fF to the 5 fF of Cp. The ridge-valley difference leaves ample room above 350 mV at every corner.

The continuous comparator that the sampling comparator replaced put its 16/2 input pair on SHIELD, which about doubled the shield's load and left the tracking at 28 to 46 mV, and its saturated preamplifier misread valleys because it recovered with a time constant of about 4 ns (doc/design_review.rst, rows 19 and 20). With the sampling comparator both are gone. Two results still stand against the pixel's rows:

- The comparator draws 18 to 22 uA here, less than in its supply bench because each pixel's decision keeps its sign, and the pixel draws 32 to 37 uA against the 50 uA of pixel_current. The comparator with 12 uA tails drew 41 to 45 uA, and the pixel 55 to 59 uA (doc/comparator.rst).
- VB moves by 18 to 20 mV in each EVAL, because the gated tail draws its channel charge from VB when its source switch closes. With a 32/2 tail and no capacitance on VB, a design run lost half the tail current at ff_cold. The bench holds 1 pF on VB for the column's bias line. The swing is taken between SHARE's edges, so the steps as the tail switch closes and opens are left out of it; at 12.5 ns, with the window on the edges, the same cells gave 24 to 27 mV.

Peer
----

``proxel/peer.py`` holds the shared voltage above in sympy, with the coupling term Cns, and the ridge-valley difference taken from it. tests/test_peer.py simulates the same lumped network with ideal switches and an ideal follower (tests/cases/peer_ideal.sp) and requires agreement within 1%. At Cp 12 fF, Cs 12 fF, Cps 22 fF, 80 fF to ground and Cns 0.15 fF at tt both give a ridge of 2.7016 V, a valley of 1.6363 V and a difference of 1.0653 V. Exchanging Cp and Cs (8 fF and 14 fF) lowers the difference from 1.3945 V to 0.8032 V in both, and a Cns of 1 fF lowers the valley by 116.4 mV in both. The test also checks that the sympy difference equals the reference design's equation when Cns and the valley finger are zero, and that a missing, garbled or zero capacitance is refused with its name.
