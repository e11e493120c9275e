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

BIASGEN has two loops. The outer loop sets VDD so that the monitor carries Iref. The inner loop holds VDD where the outer loop puts it, and moves the pass device's gate Q as fast as the rated load steps.

1. IREF flows into the diode-connected nMOS array XNREF, and XNSINK mirrors it out of the error node E.
2. The monitor XPMON carries I0 from VDD into the diode-connected nMOS array XNMON. XNMIR mirrors I0 out of the diode-connected pMOS array XPDIODE on VDDX, and XPSRC mirrors it again into E.
3. XCE1 to XCE3 integrate the difference on E. If I0 falls below Iref, E falls.
4. The pMOS array XPE turns E into a current into the reference node R. R sits on a replica of the monitor, the pMOS array XPRR, over a replica of the common gate, MRN, so R lies one monitor VSG and one common-gate VGS above VSS when XPE carries about Iref.
5. The nMOS common gate MCG has its gate on R, its source on VDD and its drain on Q, and MPULL pulls Q up with about 10 Iref from VDDX, mirrored from Iref through MNPULL and MPDIODE. VDD therefore sits one gate-source voltage of MCG below R. If VDD falls, MCG conducts more, pulls Q down and opens the pass device MPASS.

The outer loop thus raises R, and with it VDD, until I0 equals Iref. E sits one VSG of XPE below VDDX, as XPDIODE's drain does, so XPSRC and XPDIODE see nearly the same drain voltage at every corner and VDDX. The inner loop answers a step of rail load within a few hundred nanoseconds, because MCG's current grows exponentially with VDD's fall and Q carries only the pass device's gate and a small zero. The first BIASGEN moved Q only with currents of the order of Iref through a 10 pF capacitor from Q to VDD, and its VDD sagged or overshot for tens of microseconds on every step (DR23 and DR24 of the Design review page).

XCR1 holds R at the inner loop's frequencies. MBLEED draws about 30 Iref from VDD, so that the pass device carries current and the inner loop keeps its gain with no rail load. The resistor XRZ and the capacitor XCZ from Q to VDDX put a zero into the inner loop, and the seven XCV devices decouple VDD. Together they give the inner loop its phase margin, and the decoupling carries VDD through the first tens of nanoseconds of a step.

The replica XPREP is a copy of the monitor, with the same bias, and it feeds the diode-connected nMOS array XNVGG. VGG is that array's gate. XNMON and XNVGG are equal arrays with equal currents, so the monitor's drain sits at VGG, as the replica's does. VGG is decoupled to VSS, because every row judges VGG against VSS. On the step bench below VGG follows VDD's excursions through the replica in the same sense, so a capacitor from VGG to VDD would add VDD's step to VGG at once.

BIASGEN's start-up from a discharged state has not been simulated on the two-loop circuit. The start-up row is pending as ``censusgate:todo:spec:startup``.

Devices
~~~~~~~

Every array that sets a unit current is 64 copies of the library's unit, 8 parallel strings of 8 in series (DR15 and DR17 of the Design review page). The array then has the unit's W/L and carries Iref at the unit's bias, while its offset is averaged over 64 units. The CDL writes the eight equal strings as one instance with m=8, which ngspice simulates about four times faster and with the same currents. ``censusgate.netlist`` expands such an instance into its eight strings. The pMOS unit is one finger of 0.3 um by 2.295 um, and the nMOS unit two fingers of 0.3 um by 6.36 um, as ``censusgate/units.py`` defines them. Every array's bulk is its string's top source: VDD for the monitor and the replica, R for XPRR, VDDX for the other pMOS arrays, and VSS for the nMOS arrays.

=====================  ================================  ==================================================================
device                 size                              bound that sets it
=====================  ================================  ==================================================================
XNREF, XNSINK          nMOS array, 8 by 8 units          unit current and 64-unit averaging, as every array
XPMON, XNMON           pMOS array, nMOS array            the targets of ``signoff/corners.toml`` are solved on these two
XNMIR, XPDIODE, XPSRC  nMOS array, two pMOS arrays       their mismatch enters I0 directly, as the monitor's does
XPREP, XNVGG           pMOS array, nMOS array            VGG equals the targets' VGG only if these equal XPMON and XNMON
XCE1 to XCE3           three cap_cmim of 52.7 um by      the outer loop's phase margin, opened at R, against the outer
                       52.7 um, 12.5 pF in all           loop's speed, which sets VDD's error after a VDDX step
XPE, XPRR              two pMOS arrays                   XPE carries about Iref where R sits as XPRR and MRN set it, so E
                                                         lies near XPDIODE's drain voltage
MRN                    nMOS, 0.8 um by 2 um              a tenth of MCG, so that at Iref it has MCG's VGS at 10 Iref
XCR1                   cap_cmim, 31.6 um by 31.6 um      the inner loop's phase margin, which needs R held at its
                       (1.5 pF)                          frequencies, against the outer loop's, which sees it as a pole
MCG                    nMOS, 8 um by 2 um, two fingers   its drain keeps about 50 mV above VDD at ss_m40 and VDDX 1.08 V;
                                                         a longer MCG cost the inner loop its margin at -40 C
MNPULL, MPDIODE        one nMOS unit, one pMOS unit      Iref for MPULL; a pull-up mirrored from the monitor's KP grows with
                                                         VDD, and the inner loop alone then feeds back positively
MPULL                  pMOS, ten unit fingers            about 1 uA, the pull-up of Q when VDD rises
MPASS                  pMOS, 20 um by 0.5 um, four       the rated load at VDDX 1.08 V with Q no lower than VDD; one wide
                       fingers                           finger carries far less in the kit's model than four, and a
                                                         wider device cost the inner loop its margin at -40 C
XRZ, XCZ               rhigh of 0.5 um by 62 um (200     the inner loop's phase margin, with no rail load and with the
                       kOhm), cap_cmim of 39.2 um by     rated load
                       39.2 um (2.3 pF)
MBLEED                 nMOS, 30 unit widths, 60          about 3 uA, the pass device's least current; 1.5 uA let VDD fall
                       fingers                           far enough on the step from three inputs high to none that a quiet
                                                         gate's low output rose past its limit at ss_125
XCV1 to XCV7           seven cap_cmim of 70 um by 70     VDD's first tens of nanoseconds after a step, and the inner loop's
                       um, 51.5 pF in all                phase margin with the rated load at -40 C
XCVGG1 to XCVGG15      fifteen cap_cmim of 70 um by 70   the VGG disturbance row on the step from none to three inputs high
                       um, 110 pF in all                 at fs_m40 and the kit's low capacitor corner
XCVBB                  cap_cmim, 57.7 um by 57.7 um      none yet: nothing of release 1 couples into VBB but the rows'
                                                         Metal2 crossings, and MAJ3B_1 of release 2 will size it
=====================  ================================  ==================================================================

BIASGEN's cmim devices total about 183 pF, about 122,000 um2 of cmim, up from about 44,000 um2 with the single loop. VGG's 110 pF is most of it. The cmim lies between Metal5 and TopMetal1, over the arrays, so it sets BIASGEN's footprint. A gate that pushes less charge into VGG is the way to a smaller BIASGEN.

Rated load
~~~~~~~~~~

BIASGEN is rated for 64 MAJ3_1 gates, each driving one INV_1, all switching together. The Specification page's Rated load section gives the rail current this means at every gating corner, the VGG decoupling it needs and how both were found. Its model, ``RATED_LOAD`` in ``benches/biasgen/rated_load.lib``, runs one gate and one inverter and draws 64 times their currents from VDD, VGG and VBB. The benches on this page hold the load's A input at VDD and B and C at VSS, the count of one input high, whose rail current is within 1% of the worst count at every corner. A larger block takes one BIASGEN for each group of rows, each on VDD and VGG nets of its own, because two BIASGEN on one net do not share the load.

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

``make rows`` writes the figures from the last ``make`` and ``make lib-extended`` into ``doc/biasgen_rows.txt``, with the worst corner of each row. The table below came from ``signoff run signoff/biasgen.toml`` and ``signoff run signoff/extended.toml --only spec`` on the sources of commit cbe3c66.

.. literalinclude:: biasgen_rows.txt
   :language: none

The probe is a single unit, while the targets are solved on the arrays, so I0 tracking carries the difference between a unit and its array. The corner study gives that difference as the unit pMOS column of its array table. It is largest at sf_125 and sf_m40, where a unit at the array's VDD carries 4.65% and 4.51% more than Iref. On the two-loop circuit the probe carries at most 4.67% more than Iref, at sf_125 with no rail load at VDDX 1.32 V, inside the row's 5%. The single-loop circuit missed there with 5.27%. The two-loop circuit also holds VDD and VGG closer to their targets at every corner (the target-bias rows' largest figure falls from 0.34 of the limit to 0.08). These runs do not trace the gain to a single cause. The fifth review of the plan traced that miss to the monitor's drain bias (DR25 on the Design review page). The monitor's drain sits on XNMON at VGG, while the probe's drain is at VSS, and in the review's ngspice run at the sf_125 targets a lone unit carried 0.990 of the array's current with its drain at VGG and 1.048 with its drain at VSS. Holding the monitor's drain at the probe's drain voltage, with the targets solved there, is pending as ``censusgate:todo:review5:monitor_drain_bias``.

Load steps
----------

A block of current-mode gates draws a rail current that changes with its inputs, so every block-wide switching event is a step of several microamps on VDD. ``benches/biasgen/steps.sp`` holds BIASGEN to that. It drives the rated load as it is used: ``DRIVEN_LOAD`` of ``benches/biasgen/driven_load.lib`` is the rated load with an INV_1 driver on every input, all on BIASGEN's VDD, modelled as ``RATED_LOAD`` is. Ideal sources drive only the drivers' inputs, because a driver on VDD returns to VDD the charge that its gate's input pMOS took. Beside the load stand two quiet MAJ3_1 on the same rails, one with one input high and one with two, each with its INV_1 and with INV_1 drivers on its inputs.

Each run starts from steady state, applies a step at 2 us and its reverse at 52 us, and ends at 102 us. signoff runs it at every corner, at VDDX 1.08 V and 1.32 V, for three pairs of steps.

====  ===============================================================================
pair  steps
====  ===============================================================================
1     two inputs high to one and back, the block-wide switching step
2     none of the three inputs high to all three and back, the full rail-load step
3     VDDX to the other end of 1.08 V to 1.32 V in 1 us and back, with one input high
====  ===============================================================================

The bench refuses to give figures when VDD or VGG drift by more than 0.1 mV before the first step, which a start from ngspice's transient fallback would show. It finds the quiet gates' inverter threshold at both ends of VDD's range on a third MAJ3_1 on ideal sources, and follows the threshold along VDD in between.

============================================  =====================================================================  ============
row                                           figure, the worse of a step and its reverse                            limit
============================================  =====================================================================  ============
``biasgen_stability_overshoot``               VDD's rise above its value before the step, over that value            at most 10%
``biasgen_stability_undershoot``              VDD's fall below its value before the step, over that value            at most 10%
``biasgen_quiet_margin``                      the least sum-line margin of the two quiet MAJ3_1, throughout          above 0 mV
``biasgen_quiet_low_output_rise``             the greatest rise of a quiet gate's low output, over the corner's      at most 1
                                              ``rise_limit``
``biasgen_vgg_disturbance``                   VGG's greatest move, over the corner's ``kick_limit``                  at most 1
============================================  =====================================================================  ============

``rise_limit`` is the rise of a low output that costs a driven input pMOS 10% of its current, and ``kick_limit`` the VGG step that moves a threshold device's current by 2%. ``make corners`` writes both into each corner's params from the corner study (Specification page, Limits derived from current). The step rows' table is part of ``doc/biasgen_rows.txt`` above.

Before the inner loop
~~~~~~~~~~~~~~~~~~~~~

``make steps-before`` runs the same bench on the single-loop BIASGEN of commit 6607361, whose Q moved only with currents of the order of Iref through 10 pF, and ``python -m censusgate.rows --before`` tabulates the runs into ``doc/biasgen_steps_before.txt``. The table below is from that command on the sources of commit cbe3c66. ngspice stopped three of its 54 runs with a timestep too small, and the table gives them as n/a.

.. literalinclude:: biasgen_steps_before.txt
   :language: none

Side by side at tt_27 and VDDX 1.08 V, the two circuits give these figures, the single loop's from ``doc/biasgen_steps_before.txt`` and the two loops' from ``doc/biasgen_rows.txt``.

=========================================  ===========  =========
figure at tt_27, VDDX 1.08 V               single loop  two loops
=========================================  ===========  =========
VDD's undershoot, pair 1 (%)               16.75        1.43
VDD's overshoot, pair 2 (%)                49.89        2.91
quiet margin, pair 1 (mV)                  -97.98       134.80
low output's rise, pair 1 (limits)         56.39        0.05
VGG's move, pair 2 (limits)                34.17        0.79
VGG's move, pair 3 (limits)                21.01        0.49
=========================================  ===========  =========

Over every corner the single-loop circuit overshoots by up to 67.7% (sf_125) and moves VGG by up to 36.9 times its limit, and every quiet-gate margin is negative. The two-loop circuit holds VDD within 5.5% at every corner, and every step row passes with the least slack in the VGG disturbance row, 0.90 of its limit at fs_m40 from none to three inputs high. In pair 1 the single loop's VDD falls from 447.6 to 416.3 mV on the step from two inputs high to one, and its worst fall comes after the reverse step, where VDD falls to 371.9 mV.

Supply current
~~~~~~~~~~~~~~

BIASGEN draws about 4 uA from VDDX of its own, beside the 100 nA of IREF. Most of it is MBLEED's 3 uA, and the rest is the arrays' branches at about Iref each. MPULL's 1 uA flows through MCG into VDD, so it is part of what MBLEED draws. The regulation bench prints VDDX's current at each corner, and the table gives it at VDDX 1.08 V from the run named under Normal operation, with the rated load's rail current at one input high from ``doc/biasgen_load.txt``.

======  ===================  ======================  =======================
corner  own current (uA)     rated load's rail (uA)  VDDX with the load (uA)
======  ===================  ======================  =======================
tt_27                  4.02                   10.24                    14.24
ss_125                 3.97                   10.19                    14.14
ff_125                 4.02                   11.59                    15.58
tt_m40                 4.10                   10.44                    14.51
ss_m40                 4.14                   10.57                    14.70
sf_m40                 4.06                   10.35                    14.39
fs_m40                 4.13                   10.52                    14.63
sf_125                 3.91                   10.25                    14.16
fs_125                 4.02                   10.71                    14.69
======  ===================  ======================  =======================

The loop
--------

``python -m censusgate.biasgen`` runs ``benches/biasgen/loop_gain.sp`` at every corner, VDDX and load, and opens BIASGEN's schematic at two places. At VDD the pass device's drain moves to a new node VDDP, which gives the return ratio of both loops together. At R the common gate's gate moves to a new node, which gives the outer loop with the inner loop closed. Each is closed again through a voltage source, and Middlebrook's voltage and current injections there give the return ratio with both sides' loading. Each run first raises VDDX by a ramp and writes every node's voltage, and the second run starts from those voltages as nodesets. The run behind the table below was at commit 332bde9, whose circuit this page describes.

.. literalinclude:: biasgen_loop.txt
   :language: none

Every margin is at least 60 degrees, as ``biasgen.PHASE_MARGIN_LEAST`` asks. At VDD the least margin lies with the rated load at -40 C, where the inner loop crosses at its highest frequency, and next with no rail load at the hot corners, where the pass device's transconductance is least. At R the least margin lies with no rail load at the hot corners, where R's hold capacitor and the replica stack put their pole nearest the outer loop's crossing.

Sizing VDD's decoupling
~~~~~~~~~~~~~~~~~~~~~~~

``python -m censusgate.biasgen --decoupling 37 51.5 66`` redraws VDD's decoupling as equal cmim squares of each total and takes the least phase margin of both return ratios over every corner at VDDX 1.08 V. It wrote ``doc/biasgen_compensation.txt`` at commit 332bde9.

.. literalinclude:: biasgen_compensation.txt
   :language: none

More decoupling raises the margin with the rated load and lowers it with no rail load, and the outer loop does not see it. The drawn 51.5 pF keeps both above 60 degrees with a few degrees to spare at each end.

Checks by hand
--------------

Three figures are compared once with a hand calculation, as tests.

* The inner loop's gain. ``test_inner_loop_gain_against_its_stage_gains`` in ``tests/test_biasgen.py`` runs the loop at tt_27, VDDX 1.08 V, with no rail load, and R held by an ideal source. Small DC nudges give Q's gain from VDD through MCG, the pass device's transconductance, and VDD's resistance with the pass device's current held. Their product must lie within 15% of the inner loop's return ratio at low frequency, and each stage must have the sign that makes the feedback negative.
* VDD's first slope after a step. ``test_first_slope_against_hand`` in ``tests/test_driven_load.py`` steps the driven rated load from two inputs high to one at tt_27, VDDX 1.08 V. The load's added current over VDD's capacitance (the XCV devices at the kit's 1.5 fF/um2, their edges, and BIASGEN's other capacitance on VDD) must lie within 10% of VDD's slope in the few nanoseconds after the drivers' edge, before the loop answers.
* I0 tracking. ``test_i0_tracking_against_hand_calculation`` in ``tests/test_rows.py`` takes the unit pMOS's current at the array's target from the corner study and moves it by 10% for every step of VDD+10% that BIASGEN's VDD lies off its target. The hand figure must lie within 0.3% of Iref of the probe's figure at tt_27, VDDX 1.08 V, with no rail load.

``tests/test_driven_load.py::test_model_against_explicit_gates`` also holds the driven load's model, one copy drawn gates times, to eight explicit gates with their drivers on BIASGEN's schematic.

Open items
----------

These stay in ``signoff/pending``.

* BIASGEN's layout, LEF and sign-off, and every row on the extracted netlist (``censusgate:todo:BIASGEN``, and a row under ``biasgen:spec:`` for each of BIASGEN's rows, such as ``biasgen:spec:i0_tracking``).
* The start-up row (``censusgate:todo:spec:startup``). By hand, the replica's Iref charges VGG's 110 pF to its ss_m40 target of 351.6 mV in about 390 us, past the 100 us that the start-up row allows, so VGG needs a start-up path.
* The VGG disturbance and quiet-gates rows with the extracted BIASGEN supplying the routed block (``censusgate:todo:spec:vgg_disturbance``, ``censusgate:todo:spec:quiet_gates``).
* The monitor's drain held at the probe's drain voltage (``censusgate:todo:review5:monitor_drain_bias``).
* The gates' rows with BIASGEN in the bench, and the mismatch samples with BIASGEN's arrays.
* The seeded fault of a mirror drawn 20% wide (``censusgate:todo:fault:biasgen_mirror``).
