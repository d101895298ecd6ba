Plate stack
===========

The pixel's passive stack is drawn by ``pixel_shell`` (``proxel/blocks/pixel_shell.py``) from four primitives, and the pixel will place the same stack over its circuit. Bottom up, within the 50 um pitch:

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Part
     - Primitive
     - Drawing
   * - Fence
     - ``via_fence.ring``
     - Metal1 to Metal5 strips 1.0 um wide from the pixel's edge, and one row of Via1 to Via4 stacks 0.5 um inside the edge at a 0.5 um pitch, 392 stacks. A net crosses on Metal2, Metal3 or Metal4 through an opening, where only that metal is cut and via posts stand on both sides.
   * - Guard ring
     - ``guard_ring.ring``
     - ptap ring, Activ 0.6 um wide from 1.3 um inside the edge, with contacts and Metal1, strapped to the fence's Metal1 in the middle of each side. The circuit area inside it is 46.2 um square.
   * - Ground plate
     - ``shield_plate.stack``
     - Metal5, 40 um square and centred, joined to the fence's Metal5 in the middle of each side by 1 um bridges.
   * - Shield
     - ``shield_plate.stack``
     - TopMetal1, 40 um square over the ground plate, driven through a 2 x 2 TopVia1 array from a Metal5 island in a hole of the ground plate.
   * - Sensor plate
     - ``shield_plate.stack``
     - TopMetal2, 38 um square and centred on the shield, so that its edges fringe onto the shield. Its TopVia2 lands on a TopMetal1 island in a hole of the shield, and a TopVia1 array continues to a Metal5 island in a hole of the ground plate.

Each plate is cut into a 3 x 3 grid, and each metal takes its slits in one cell of every row and column (Metal5 the diagonal, TopMetal1 and TopMetal2 the diagonals shifted by one and two columns), so that no slit lies over a slit of another plate and every plate has a slit next to its centre, the only place farther than 15 um from its edge. ``cap_array`` places cap_cmim units in a common-centroid grid with a ring of grounded dummy units, for Cs and the reference.

The shell's ports are PLATE (TopMetal2), SHIELD (TopMetal1) and GND (the fence's Metal5).

Structure
---------

``make check-structure`` builds the shell and runs the structure check (``proxel/checks/structure.py``) on it. On the shell of this commit it finds 392 posts on each of Via1 to Via4, every strip of the fence closed, the ground plate under 99.09% of the shield's bounding box and on the fence's net, and one closed ptap ring.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Metal
     - Coverage after slits
     - Maximum
     - Slit area of the plate
   * - Metal1
     - 12.38%
     - 60%
     -
   * - Metal2 to Metal4
     - 7.84%
     - 60%
     -
   * - Metal5
     - 57.73%
     - 60%
     - 19.95% (ground plate and fence)
   * - TopMetal1
     - 52.97%
     - 70%
     - 15.99%
   * - TopMetal2
     - 47.47%
     - 70%
     - 17.81%

The Metal5 figure holds the fence's strip (7.84% of the pixel), which is why the ground plate carries about 20% slit area where Slt.i asks for 6%. The kit's DRC in the sign-off runs Slt.a to Slt.h on every cell but Slt.i and the density rules only on a finished tile, so the structure check measures both on the pixel.

Capacitances
------------

The extracted figures come from the pixel_shell netlist of ``signoff run signoff/pixel.toml`` (Magic, nominal) on the shell of this commit, and ``python -m proxel.plate_stack`` writes them to ``benches/plate_stack.sp``, the fixture of the sizing and development benches. The hand calculation (``proxel/plate_stack.py``) takes the overlapping areas after slits from the built layout and the layer stack of the kit's process specification (layer thickness values): oxide of relative permittivity 4.1, TopMetal1 from 6.43 um to 8.43 um, TopMetal2 from 11.23 um and Metal5 topping out at 5.58 um, which gives 12.97 aF/um2 from TopMetal2 to TopMetal1, 42.71 aF/um2 from TopMetal1 to Metal5 and 6.43 aF/um2 from TopMetal2 to Metal5. The edge term is each plate's edge length over the other plate times the fringe of the kit's Magic extraction rules (44.7 and 33.1 aF/um between TopMetal2 and TopMetal1, 65.9 and 36.4 aF/um between TopMetal1 and Metal5, down and up).

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 14 12 12 14

   * - Figure
     - Overlap (um2)
     - Area term (fF)
     - Edges (um)
     - Edge term (fF)
     - Hand (fF)
     - Extracted (fF)
   * - Cps, PLATE to SHIELD
     - 906.7
     - 11.76
     - 395.4
     - 16.15
     - 27.91
     - 19.79
   * - SHIELD to GND
     - 956.2
     - 40.84
     - 284.1
     - 14.35
     - 55.19
     - 63.74
   * - PLATE to GND
     - 275.1
     - 1.77
     -
     -
     - 1.77
     - 9.37

The shield's figure is 1.15 times the hand calculation. Cps is 0.71 times it, outside the 25% that the test in ``tests/test_plate_stack.py`` allows, and stands as a ``miss:`` row in ``signoff/pending``. The slits give every plate about 400 um of inner edge, so the edge term is as large as the area term, and counting both the down and the up fringe at every edge overstates Cps where Magic shares an edge's field between the plates above and below it. Both figures are within a factor of 1.6 of their area terms, so a factor of 2 or a plate on the wrong layer (TopMetal2 over Metal5 would give half the area term) still shows.

The plate's capacitance to ground is set by edges, not by area. Through the shield's slits the area term is 1.77 fF, and the extracted 9.37 fF is its own ``miss:`` row. Extractions of design copies of the shell (``signoff extract``) give 7.76 fF with the shield's slits left out, 6.89 fF with the plate's via column left out as well, and 7.20 fF and 5.51 fF for plates of 36 um and 34 um over the 40 um shield, so about 7 fF is field from the plate's edges that does not end on the shield. This is part of Cp, and Cs is to be chosen with the pixel's extracted Cp.

The area terms are compared on their own, since the totals carry edge terms that the hand calculation models poorly. ``python -m proxel.plate_stack --area-terms`` draws test structures in a temporary folder: square plates of 10, 20 and 40 um, TopMetal2 over TopMetal1 and TopMetal1 over Metal5 with the lower plate 10 um wider on every side, and TopMetal2 over Metal5 through a hole of that size in a TopMetal1 shield. It extracts them with ``magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc``, in the steps that signoff's extraction uses, and fits C = a * area + p * perimeter to each pair. Magic's area term for the shell is a times the overlap after slits of the built ``pixel_shell``, and ``tests/test_plate_stack.py`` holds it within 25% of the hand area term. The edge part is the extracted figure of ``benches/plate_stack.sp`` less Magic's area term.

.. list-table::
   :header-rows: 1
   :widths: 22 18 14 16 14 16

   * - Figure
     - Pair
     - Magic's a (aF/um2)
     - Magic's area term (fF)
     - Hand area term (fF)
     - Edge part (fF)
   * - Cps, PLATE to SHIELD
     - TopMetal2 over TopMetal1
     - 12.965
     - 11.76
     - 11.76
     - 8.04
   * - SHIELD to GND
     - TopMetal1 over Metal5
     - 42.708
     - 40.84
     - 40.84
     - 22.90
   * - PLATE to GND
     - TopMetal2 over Metal5, through the shield
     - 6.425
     - 1.77
     - 1.77
     - 7.61

The fitted coefficients are the overlap values of the kit's Magic extraction rules, which the layer stack reproduces, so the area terms agree to within 0.01% and all three comparisons pass. Through the hole Magic adds no edge term (p is zero), so the plate's 7.61 fF to ground comes from edges that the structures do not have. The edge part of Cps is half of the hand edge term of 16.15 fF, and that of the shield is 1.6 times its 14.35 fF.

Finger
------

The reference design gives 43 fF for a ridge and 0.1 fF for a valley. These are compared, not derived. The sensor plate has 1187 um2 of TopMetal2 after slits, and a finger in contact with the passivation (1.5 um of oxide, relative permittivity 4.1, under 0.4 um of nitride, 6.6) gives 20.76 aF/um2, 24.6 fF over that area, 0.57 times the reference design's ridge value. A skin with air gaps or a thicker protective coat over the passivation lowers it further.
