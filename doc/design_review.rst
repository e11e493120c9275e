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
* Rule: a gating row in which quiet majority gates, supplied by BIASGEN, keep their output levels through load steps in both directions and through block-wide switching.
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
* Rule: from a fully discharged state, after a 10 us and a slow VDDX ramp, VDD and VGG reach the targets of ``signoff/corners.toml`` within the 5% current limit by 100 us and stay there.
* Pending: ``censusgate:todo:review2:startup_state``.

5. ss at -40 C has no timing data
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Iref fixed, delay grows with the voltage swing, which is largest for slow devices in the cold. The corner bench puts VDD at 538 mV at ss -40 C, the highest of all corners in ``doc/corner_study.txt``. The plan characterises no ss_m40 Liberty, so the worst-corner report could name a faster corner as the worst.

The case holds for the plan.

* Status: not built yet. The characteriser does not exist.
* Rule: ss_m40 is characterised, takes part in the worst-corner choice, and is published with the Liberty set.
* Pending: ``censusgate:todo:review2:cold_timing``.
