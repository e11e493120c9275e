BIASGEN
=======

BIASGEN is the library's regulated supply and bias generator. It makes VDD for the row rails and VGG for the rows' Metal2 lines, so that a unit pMOS on VDD carries Iref and a unit nMOS on VGG carries the same current. No majority gate runs without it. This page describes the circuit on its schematic, ``blocks/biasgen/BIASGEN.cdl``. BIASGEN is not drawn yet, so every figure here is from the schematic, with the rated load's gates as extracted.

The design
----------

BIASGEN is the pMOS-regulated supply of Fig. 6 of the paper on threshold-logic gates of subthreshold MOSFET circuits (section 3.2). A pMOS pass device from VDDX to VDD is driven by a loop that holds a monitor pMOS at Iref. The monitor has its source on VDD and its gate on VSS, as every input pMOS of a gate has when its input is high. VGG is made from a replica of the monitor, so a VDD error moves the input current and the threshold current together, and the ratio r of a gate stays matched.

Ports
~~~~~

======  =========  ===================================================================
port    direction  use
======  =========  ===================================================================
VDDX    supply     external supply, 1.08 V to 1.32 V
VSS     supply     ground, the row rails' VSS
IREF    input      reference current of 100 nA into the block
VDD     output     regulated supply of the row rails
VGG     output     gate bias of every threshold device, on each row's VGG line
VBB     bias       each row's VBB line, decoupled here; tie it to VSS in release 1
======  =========  ===================================================================

How it regulates
~~~~~~~~~~~~~~~~

Q is the pass device's gate, the regulating node. Two currents meet there.

1. IREF flows into the diode-connected nMOS array XNREF. The array XNSINK mirrors it and drains Iref from Q.
2. The monitor XPMON carries I0 from VDD into the diode-connected nMOS array XNMON. XNMIR mirrors I0 into the diode-connected pMOS array XPDIODE on VDDX, and XPSRC mirrors it again into Q.

If I0 falls below Iref, Q falls, the pass device opens further, VDD rises, and I0 rises. The loop therefore settles where I0 equals Iref. With a pMOS pass device the two currents meet at Q in the opposite sense to the nMOS supply of Fig. 5 of the paper, where Iref is injected into Q and I0 drained from it. With that sense around a pMOS pass device, a low I0 would raise Q, close the pass device and lower VDD further. BIASGEN therefore drains Iref from Q and feeds I0 into it, through the extra pMOS mirror.

The replica XPREP is a copy of the monitor, with the same bias, and it feeds the diode-connected nMOS array XNVGG. VGG is that array's gate. XNMON and XNVGG are equal arrays with equal currents, so the monitor's drain sits at VGG, as the replica's does.

The compensation capacitor joins Q to VDD, across the pass device from gate to drain. It sets the loop's dominant pole at Q. It also makes the pass device answer a fast change of rail load at once, because a step on VDD reaches Q through it.

BIASGEN starts without help. With VDD at VSS the monitor carries nothing, so XPSRC feeds Q nothing, XNSINK pulls Q down with Iref, and the pass device opens fully. The start-up row, from a discharged state, is pending as ``censusgate:todo:spec:startup``.

Devices
~~~~~~~

Every array that sets a unit current is 64 copies of the library's unit, 8 parallel strings of 8 in series (DR15 and DR17 of the Design review page). The array then has the unit's W/L and carries Iref at the unit's bias, while its offset is averaged over 64 units. The pMOS unit is one finger of 0.3 um by 2.295 um, and the nMOS unit two fingers of 0.3 um by 6.36 um, as ``censusgate/units.py`` defines them. Every array's bulk is its string's top source: VDD for the monitor and the replica, VDDX for the pMOS mirror, and VSS for the nMOS arrays.

=====================  ================================  ==================================================================
device                 size                              bound that sets it
=====================  ================================  ==================================================================
XNREF, XNSINK          nMOS array, 8 by 8 units          unit current and 64-unit averaging, as every array
XPMON, XNMON           pMOS array, nMOS array            the targets of ``signoff/corners.toml`` are solved on these two
XNMIR, XPDIODE, XPSRC  nMOS array, two pMOS arrays       their mismatch enters I0 directly, as the monitor's does
XPREP, XNVGG           pMOS array, nMOS array            VGG equals the targets' VGG only if these equal XPMON and XNMON
MPASS                  pMOS, 2 um by 1 um                wide enough for the rated load at VDDX 1.08 V at every corner (the
                                                         lowest-VDDX row), and narrow enough that its VSG at 200 nA leaves
                                                         XPSRC its headroom at ff_125 (the I0 tracking row there)
XCC1, XCC2             two cap_cmim of 57.7 um by 57.7   a phase margin of at least 60 degrees at every corner with no rail
                       um, 10 pF in all                  load; MIM.g allows at most 5625 um2 in one cmim device
XCVGG1 to XCVGG7       seven cap_cmim of 70 um by 70     the VGG kick of the rated load switching together, at fs_m40 and
                       um, 51.5 pF in all                the kit's low capacitor corner (Specification page, Rated load)
XCVBB                  cap_cmim, 57.7 um by 57.7 um      none yet: nothing of release 1 couples into VBB but the rows'
                                                         Metal2 crossings, and MAJ3B_1 of release 2 will size it
=====================  ================================  ==================================================================

The pass device's width is a compromise. A wider device needs less VSG at the rated load, but at ff_125 with no rail load it then carries the 200 nA of the monitor and the replica at so small a VSG that Q rises to within a few kT/q of VDDX, and XPSRC, whose drain is Q, leaves saturation.

Rated load
~~~~~~~~~~

BIASGEN is rated for 64 MAJ3_1 gates, each driving one INV_1, all switching together. The Specification page's Rated load section gives the rail current this means at every gating corner, the VGG decoupling it needs and how both were found. Its model, ``RATED_LOAD`` in ``benches/biasgen/rated_load.lib``, runs one gate and one inverter and draws 64 times their currents from VDD, VGG and VBB. The benches on this page hold the load's A input at VDD and B and C at VSS, the count of one input high, whose rail current is within 1% of the worst count at every corner.

Normal operation
----------------

The schematic's figures come from signoff's own runs of ``benches/biasgen/regulation.sp`` and ``benches/biasgen/dropout.sp`` at every corner of ``signoff/corners.toml``, at VDDX 1.08 V and 1.32 V, with no rail load and with the rated load. ``signoff/biasgen.limits.toml`` holds the rows, and ``signoff/biasgen.toml`` runs them in ``make``. The benches name only BIASGEN, the kit's devices and the row cells, so they will run unchanged on the extracted BIASGEN once it is drawn. Until then signoff judges each row's item ROW/schematic, and the row itself stays pending for the missing layout.

BIASGEN has a configuration of its own while it has no layout. In ``signoff/central.toml`` its missing layout would leave an error in the drc check, and the seeded spacing fault, which must turn a drc item from pass to fail, was then not caught. When BIASGEN is drawn, its cell and rows join ``signoff/central.toml``.

The regulation bench raises VDDX by a ramp from three quarters of its value and keeps the last point. The lowest-supply bench raises it from 0.3 V to 1.32 V in 5 mV steps. A plain operating point of this loop can fail every gmin and source step, and ngspice's transient fallback then leaves an unsettled state. The regulation bench of commit 4db8663, which took a plain operating point, read I0 19% high at fs_125 with the rated load at VDDX 1.08 V that way.

Both benches set ngspice's pivot threshold ``pivtol`` to 1e-20. At ss_m40 the default of 1e-13 rejects pivots of the arrays, and the Sparse solver then reorders the matrix into 50 times the fill-in, so a run there took about a minute. The threshold bounds no error, since every point still converges to ngspice's default tolerances. The CI budget section of the Specification page gives the times before and after the change.

============================  ==================================================================  ==========================
row                           figure                                                              limit
============================  ==================================================================  ==========================
``target_bias_vdd``           VDD less the corner's target, over the corner's ``vdd_limit``       between -1 and 1
``target_bias_vgg``           VGG less the corner's target, over the corner's ``vgg_limit``       between -1 and 1
``i0_tracking``               a unit pMOS probe's current on VDD, gate and drain at VSS, over     within 5%
                              Iref, less 1
``biasgen_vgg_floor``         VGG less 4 kT/q                                                     at least 0
``biasgen_replica_headroom``  VDD - VGG less 4 kT/q                                               at least 0
``biasgen_lowest_vddx``       the lowest VDDX from which up to 1.32 V the probe stays within 5%,  at most 1.08 V
                              or 9.99 V where it lies outside already at 1.32 V
============================  ==================================================================  ==========================

``make rows`` writes the figures from the last ``make`` and ``make lib-extended`` into ``doc/biasgen_rows.txt``, with the worst corner of each row. The table below came from ``signoff run signoff/biasgen.toml`` and ``make lib-extended`` on the sources of commit 83104bd. In the run behind it, three regulation runs with the rated load (fs_125 at VDDX 1.08 V, and ss_125 at both) reached the first point of their ramp only by ngspice's transient fallback, which signoff notes. Newton then carried each ramp to its last point. At fs_125 that point lies within 0.1% of Iref of the same bench ramped from a quarter of VDDX, as it was at commit 8ae9ff8.

.. literalinclude:: biasgen_rows.txt
   :language: none

The probe is a single unit, while the targets are solved on the arrays, so I0 tracking carries the difference between a unit and its array. The corner study gives that difference as the unit pMOS column of its array table. It is largest at sf_125 and sf_m40, where a unit at the array's VDD carries 4.65% and 4.51% more than Iref. With BIASGEN's own error added, the probe carries 5.27% more than Iref at sf_125 with no rail load at VDDX 1.08 V, past the row's 5%. The miss stays in ``signoff/pending`` as ``biasgen:spec:i0_tracking/schematic``, and the lowest-VDDX row misses there with it, as ``biasgen:spec:biasgen_lowest_vddx/schematic``. The fifth review of the plan traced the miss to the monitor's drain bias, not its strings (DR25 on the Design review page). The monitor's drain sits on XNMON at VGG, while the probe's drain is at VSS, and in the review's ngspice run at the sf_125 targets a lone unit carried 0.990 of the array's current with its drain at VGG and 1.048 with its drain at VSS. Holding the monitor's drain at the probe's drain voltage, with the targets solved there, is pending as ``censusgate:todo:review5:monitor_drain_bias``.

The loop
--------

``python -m censusgate.biasgen`` runs ``benches/biasgen/loop_gain.sp`` at every corner, VDDX and load. It opens BIASGEN's schematic at VDD. The pass device's drain and the compensation capacitor move to a new node VDDP, and the loop is closed again through a voltage source. Middlebrook's voltage and current injections there give the return ratio with both sides' loading. Each run first raises VDDX by a ramp and writes every node's voltage, and the second run starts from those voltages as nodesets. The run behind the table below was at commit 1db3b69.

.. literalinclude:: biasgen_loop.txt
   :language: none

With no rail load the loop gain is 38 to 59 dB and the phase margin 68.5 to 69.8 degrees. With the rated load the gain is 38 to 44 dB and the margin 104.7 to 110.5 degrees. With the 10 pF drawn, the least margin is always the no-load case. With less compensation the rated load is the worse case at the hot corners, as the study below shows.

Sizing the compensation capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The paper's 1 pF was the starting value. ``python -m censusgate.biasgen --compensation 1 3 5`` redraws the capacitor as two equal cmim squares of each total and takes the least phase margin over every corner at VDDX 1.08 V. It wrote ``doc/biasgen_compensation.txt`` at commit 1db3b69.

.. literalinclude:: biasgen_compensation.txt
   :language: none

With no rail load, 5 pF leaves 58.5 degrees at fs_m40, short of the 60 degrees that ``biasgen.PHASE_MARGIN_LEAST`` asks. The drawn 10 pF gives 68.5 degrees (the loop table above), which leaves room for the extra poles of the extracted netlist. The compensation capacitor and the decoupling capacitors are cmim devices between Metal5 and TopMetal1, so the drawing can place them over the arrays.

Checks by hand
--------------

Two figures are compared once with a hand calculation, as tests.

* The loop's DC gain. ``test_loop_gain_against_its_stage_gains`` in ``tests/test_biasgen.py`` runs the loop at tt_27, VDDX 1.08 V, with no rail load. With Q and VDD held in turn, small DC nudges give the sense stage's transconductance from VDD to Q's current, Q's own conductance and the pass stage's voltage gain from Q back to VDD. Their product is the loop's DC gain. The test asks for each stage's sign that makes the feedback negative, and for the product within 15% of the return ratio at 0.1 Hz.
* I0 tracking. ``test_i0_tracking_against_hand_calculation`` in ``tests/test_rows.py`` takes the unit pMOS's current at the array's target from the corner study and moves it by 10% for every step of VDD+10% that BIASGEN's VDD lies off its target. The hand figure must lie within 0.3% of Iref of the probe's figure at tt_27, VDDX 1.08 V, with no rail load.

Open items
----------

These stay in ``signoff/pending``.

* BIASGEN's layout, LEF and sign-off, and every row on the extracted netlist (``censusgate:todo:BIASGEN``, and a row under ``biasgen:spec:`` for each of BIASGEN's rows, such as ``biasgen:spec:i0_tracking``).
* The start-up and stability rows (``censusgate:todo:spec:startup``, ``censusgate:todo:spec:stability``). By hand, the replica's Iref charges VGG's 51.5 pF to its ss_m40 target of 351.6 mV in 181 us, past the 100 us that the start-up row allows, so VGG needs a start-up path.
* VDD and VGG under the rated load's edges. On the kick bench of the Specification page's Rated load section, with the 51.5 pF drawn, VGG misses the VGG disturbance row at every gating corner, and VDD, which VGG follows through the replica, moves by tens of millivolts on each edge (``censusgate:todo:spec:vgg_disturbance``). BIASGEN needs a path that moves Q as fast as the load steps (``censusgate:todo:review5:rated_load_steps``, ``censusgate:todo:review5:q_slew``).
* The monitor's drain held at the probe's drain voltage (``censusgate:todo:review5:monitor_drain_bias``).
* The gates' rows with BIASGEN in the bench, and the mismatch samples with BIASGEN's arrays.
* The seeded fault of a mirror drawn 20% wide (``censusgate:todo:fault:biasgen_mirror``).
