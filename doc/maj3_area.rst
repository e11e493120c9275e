MAJ3_1 area
===========

This page gives the drawings of MAJ3_1 that the library has built, with the area of each and the bound that kept it from being smaller. The devices are the same in every drawing. The MAJ3_1 sizing page chose them, and the Row cells page lists them.

The design
----------

MAJ3_1 holds three input pMOS units of 0.3 um by 2.295 um, a threshold device of three nMOS unit fingers of 0.3 um by 6.36 um, and an output inverter of 0.905 um by 0.5 um over 0.3 um by 0.5 um. Every gate runs straight across the row, so each device pays its length along the row. The threshold device alone has 19.08 um of gate length, and its fingers decide how wide the cell is.

A device of several fingers on one gate can lie in the row in two ways. Its fingers can stand side by side along the row, each paying its length, or they can be stacked across the row, each on its own strip of Activ under one straight poly, so that the device pays its length once. ``censusgate/solver.py`` offers both ways for every such device, and a stack only where its row half holds it. A device made of a library unit's fingers is drawn as the unit is, and ``censusgate/units.py`` defines the nMOS unit with its fingers stacked. The bias generator's arrays will copy that drawing.

Drawings
--------

The kit's own three-input majority takes 23.59 um2, as ``make yardstick`` maps it (Row cells page, MAJ3_1). The least margin is the sum-line margin row of the specification, the least over its nine corners, on the extracted cell with the corners' ideal bias. The row's bound is 60 mV.

================  =====  ==========  ==========  ========  ===============  ===============================================
drawing           sites  width (um)  area (um2)  to kit's  least margin     bound that stopped it
================  =====  ==========  ==========  ========  ===============  ===============================================
side by side      46     22.08       129.83      5.50      61.96 mV ff_125  the nMOS row, with the threshold device's fingers along it
stacked           21     10.08       59.27       2.51      62.38 mV ff_125  the pMOS row, with the three input units and the inverter
================  =====  ==========  ==========  ========  ===============  ===============================================

Both drawings hold every other specification row of MAJ3_1, and ``doc/maj3_rows.txt`` gives the stacked drawing's rows at each corner. The two margins were taken at different targets. The side-by-side drawing's comes from targets solved on single units, and the stacked drawing's from targets solved on BIASGEN's arrays (DR22 of the Design review page). At the single-unit targets the stacked drawing gave 61.96 mV as well (``doc/maj3_rows.txt`` at commit fb2ee8c), so the margin does not move between the drawings, because the rows are DC figures and the extracted devices have the same W, L and finger count in both.

The runs
~~~~~~~~

Each figure of the table comes from these runs.

* Side by side, the drawing of MAJ3_1 before stacks existed. The sites are what ``make cells`` printed at commit 8bfcbb4 (``cells: MAJ3_1 OPTIMAL, 46 sites``). The area is the figure ``MAJ3_1.area_um2`` of ``signoff run signoff/central.toml`` at that commit, and the margin is the row ``sum_line_margin`` of ``doc/maj3_rows.txt`` there. ``test_majority_side_by_side_takes_46_sites`` in ``tests/test_solver.py`` solves MAJ3_1 today with every device's fingers held side by side and finds the same 46 sites, so the stack alone makes the difference.
* Stacked, the drawing of this release. ``make cells`` prints ``cells: MAJ3_1 OPTIMAL, 21 sites``. ``test_majority_stacks_its_threshold_device_when_left_free`` in ``tests/test_solver.py`` solves MAJ3_1 with the threshold device free to take either way, and the solver stacks it in the same 21 sites. The area is ``MAJ3_1.area_um2`` of ``signoff run signoff/central.toml`` in ``make``, and ``make rows`` writes the margin into ``doc/maj3_rows.txt`` from the same run, at commit e5ac2ee on the array targets.

Where the width goes
--------------------

In the side-by-side drawing, the threshold device's three fingers make one Activ of 20.52 um along the nMOS row. With the inverter's nMOS, the Activ space and the cell's margins, the nMOS row needs 46 sites, while the pMOS row would need 21.

In the stacked drawing, the threshold device is one column of three strips, 1.32 um tall and 7.04 um long, and the pMOS row sets the width. Its devices cannot share a poly, because each input unit has its own gate, and the inverter's pMOS cannot share a diffusion column with them, because it is wider. The lengths below are the solver's placement of MAJ3_1, in um.

=======================================================  ======
part of the pMOS row                                     length
=======================================================  ======
margin at each side of the cell, 2 x 0.18                0.36
inverter pMOS MPI, its gate and both contacts            1.18
Activ space to the input units                           0.21
input units MPB, MPA and MPC, sharing two diffusions     8.325
the row, against 21 sites of 10.08 um                    10.075
=======================================================  ======

The nMOS row below it needs 8.79 um, so it leaves no site to save. A narrower MAJ3_1 needs shorter input units. Their length is set by the replica headroom at sf_125, as the MAJ3_1 sizing page gives.
