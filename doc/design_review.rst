Design review
=============

This page keeps the project's record of review findings on the plan, with what was run for each and what covers it. The table of the first review's findings, DR1 to DR11, is not written yet and stands in ``signoff/pending`` as ``censusgate:todo:design_review``.

Second review of the plan
-------------------------

The five cases below were found by reading the plan and the specification. Each was held against the project as it stands. A case whose part is not built yet has its rule written into ``doc/specification.rst`` and a row in ``signoff/pending``.

1. VDD transients can flip quiet gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A load step lets VDD overshoot within the stability row's 10%. The input pMOS currents follow VDD at once, while VGG follows only through its diode and decoupling capacitor, so the ratio r of a quiet gate can leave its window for a while. A droop after a load increase is limited by no row at all. The VGG disturbance row checks VGG alone, and Liberty uses ideal supplies, so nothing in the plan would see a false output.

The case holds for the plan, with a smaller sensitivity than the case assumed. The corner study (``python -m censusgate.corners --study``, written to ``doc/corner_study.txt``) finds that 10% more current in the unit pMOS takes 7.9 mV at tt_27, because at 100 nA the unit devices are in moderate inversion rather than weak inversion. Taken at that slope, a 42 mV overshoot with VGG held still raises the input current by about 1.7 times, not 3 times. That is still enough to take MAJ3 with two inputs high past r = 1.5.

* Status: not built yet. BIASGEN and MAJ3_1 do not exist.
* Rule: a gating row in which quiet majority gates, supplied by BIASGEN, go through load steps in both directions and through block-wide switching. DR13 below changed what the row judges, from output levels to sum-line margins and the rise of low outputs.
* Pending: ``censusgate:todo:review2:quiet_gates``.

2. Limits stated down to -40 C do not gate at -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Four rows hold from -40 to 125 C, but CI runs only tt_27, ss_125 and ff_125, and the plan made all -40 C data reported only. A cold-corner miss would pass CI and could reach a release.

The case holds for the plan.

* Status: not built yet. No specification row has a bench yet.
* Rule: tt_m40 and ss_m40 gate every row whose range includes -40 C, with those benches run in CI. Only the 150 C data stay reported.
* Pending: ``censusgate:todo:review2:cold_gating``.

3. No corner skews nMOS against pMOS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VGG is made by a replica pMOS feeding a diode-connected nMOS, so the replica has only VDD - VGG across it. With fast pMOS and slow nMOS that headroom shrinks, and no corner of the plan skews the two.

The shortest simulation that shows the mechanism is the target bias of the unit devices with ideal sources at the skewed corners, which ``python -m censusgate.corners --study`` runs. It wrote ``doc/corner_study.txt``. VDD - VGG stays above 4 kT/q at every skewed corner, by 52 mV at -40 C and by 30 mV at 125 C. At this bias point the replica keeps its headroom, so the failure the case describes does not appear. The plan still has no skewed corner, and the headroom after BIASGEN's own errors is not measured.

* Status: not built yet. The bias point holds; BIASGEN and its rows do not exist.
* Rule: the bias, threshold-ratio and sum-line rows run at sf and fs at -40 and 125 C, and a row holds VDD - VGG at least 4 kT/q.
* Pending: ``censusgate:todo:review2:skewed_corners``.

4. The start-up row accepts a stuck state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up row asks only that VDD come within 2% of its final value. A loop latched at a wrong VDD has that wrong value as its final value, and the target-bias bench, which solves an operating point, can find the good state anyway. VGG is not checked at start-up at all.

The case holds for the plan.

* Status: not built yet. BIASGEN does not exist.
* Rule: from a fully discharged state, VDD and VGG reach the targets of ``signoff/corners.toml`` within the 5% current limit by 100 us after the VDDX ramp ends, and stay there. The ramp takes 10 us at every corner, and 1 ms at tt_27, ss_m40 and ff_125.
* Pending: ``censusgate:todo:review2:startup_state``.

5. ss at -40 C has no timing data
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Iref fixed, delay grows with the voltage swing, which is largest for slow devices in the cold. The corner bench puts VDD at 538 mV at ss -40 C, the highest of all corners in ``doc/corner_study.txt``. The plan characterises no ss_m40 Liberty, so the worst-corner report could name a faster corner as the worst.

The case holds for the plan.

* Status: not built yet. The characteriser does not exist.
* Rule: ss_m40 is characterised, takes part in the worst-corner choice, and is published with the Liberty set.
* Pending: ``censusgate:todo:review2:cold_timing``.

Third review of the plan
------------------------

The five cases below were found by reading the change that folded the second review into the plan. Each was held against the project as it stands. Its rule is in ``doc/specification.rst``, and each keeps a row in ``signoff/pending`` until the test or run that covers it exists.

DR12. The CI budget no longer fit on 2 cores
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A fourth Liberty corner, logic at nine corners, spec rows at nine corners and eight BIASGEN transients a corner summed to about 57 minutes on 2 cores, against the 48 minutes that keep 20% of the hour spare. A step run by a pool of workers takes four times as long on 2 cores as on 8.

* Severity: serious.
* Fix: the budget of ``doc/specification.rst`` is costed step by step, each line with the method that holds it, to 45 minutes on 2 cores. A step that measures over its line changes its method before another corner or cell is added.
* Covered by: measured CI step times on 8 cores and under ``taskset -c 0,1``, in the closing note of every issue that adds a step. Only the steps built so far (install, pytest, cells and signoff of six row cells) have been measured.
* Pending: ``censusgate:todo:review3:ci_budget``.

DR13. The quiet-gates row judged outputs at half of VDD
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A quiet gate's low output that rises to 150 mV for 1 us passes a test at VDD/2. A far smaller rise already takes current from the input pMOS it drives, so a driven MAJ3 with one input high loses its pull-up.

The corner study (``python -m censusgate.corners --study``) puts the rise that costs a unit input pMOS 10% of its current at 8.41 mV at tt_27 and 7.18 mV at tt_m40.

* Severity: serious.
* Fix: the row judges the sum-line margin of the quiet gates and of the gates they drive with one and with two inputs high, and limits the rise of a low output to that voltage at each corner.
* Covered by: the quiet-gates row, with BIASGEN supplying a block. BIASGEN and the block do not exist yet.
* Pending: ``censusgate:todo:review3:quiet_gates_margin``, with the row as ``censusgate:todo:spec:quiet_gates``.

DR14. The target-bias limit came from the weak-inversion slope
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan gave 1.6 mV for 5% of current at tt_27. The unit devices sit in moderate inversion at Iref, so that limit would fail a regulator that the I0 tracking row passes. With the correct limit, a mirror drawn 5% wide moves I0 by exactly 5%, so the sign of BIASGEN's own offset would decide whether the planted fault is caught.

The corner study now solves each unit device at 5% more and 5% less current and takes the smaller step. At tt_27 that gives 4.01 mV on VDD and 2.64 mV on VGG. A test drives the devices at those steps in a second simulation and finds 1.05 and 0.95 Iref within 0.2%.

* Severity: serious.
* Fix: every millivolt limit is derived per corner from the corner study, and the planted mirror fault is 20% wide, on grid.
* Covered by: the target-bias row and the mirror fault, with BIASGEN.
* Pending: ``censusgate:todo:review3:per_corner_limits``, with ``censusgate:todo:spec:target_bias`` and ``censusgate:todo:fault:biasgen_mirror``.

DR15. A 64-unit monitor carried 64 times the unit current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A monitor of 64 parallel units held at Iref puts each unit at Iref/64, which would drop VGG at ff_125 far below its floor. Held at the unit's bias instead, the array carries 64 Iref. No simulation of this was run here, because BIASGEN does not exist yet.

* Severity: serious.
* Fix: every monitor and mirror array is 8 parallel strings of 8 units in series. It has the unit's W/L, carries Iref at the unit's bias and averages its offset over 64 units.
* Covered by: the I0 tracking and target-bias rows with BIASGEN, and BIASGEN's LVS against its CDL.
* Pending: ``censusgate:todo:review3:monitor_strings``.

DR16. The VGG disturbance row used a bare millivolt limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row allowed 1 mV at tt_27 and ff_125 only. A kick of 0.95 mV passes there, while the same block kicks more at ss_m40, where the row never ran, and the nMOS slope there turns it into a larger share of the threshold current.

The corner study puts 2% of threshold current at 1.07 mV on VGG at tt_27 and 0.88 mV at ss_m40.

* Severity: moderate.
* Fix: the limit is 2% of threshold current, derived per corner, at every gating corner, with ss_m40 the hardest.
* Covered by: the VGG disturbance row with the routed block and BIASGEN.
* Pending: ``censusgate:todo:review3:vgg_disturbance``, with the row as ``censusgate:todo:spec:vgg_disturbance``.
