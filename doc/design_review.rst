Design review
=============

This page lists every finding of the reviews of the plan, with what the project did about it and what covers it now. The second review gave its cases no severity, so their rows give none. The findings come from the plan's review, the Design review of the architecture: DR1 to DR11 from its section Findings, five numbered cases from its section Second review, DR12 to DR16 from its section Third review, DR17 to DR22 from its section Fourth review (DR22 from the plan's own ngspice check), and DR23 to DR25 from its section Fifth review. The pages of the parts (Row cells, Specification, BIASGEN and the MAJ3_1 sizing page) carry the reasoning that you need to use them.

How to read the Covered-by column
---------------------------------

* A test is named by its file and function, for example ``tests/test_char.py::test_delay_just_past_zero_is_refused``, and a name that starts with ``::`` is in the file named just before it. Each named test exists in ``tests/``.
* A signoff row is named as it stands in a configuration under ``signoff/``, for example ``sum_line_margin``, and a signoff check by its name, for example drc. A row "on BIASGEN's schematic" runs in ``signoff/biasgen.toml`` until BIASGEN is drawn.
* A run is named by its command, and the page that gives its figures names its commit.
* A key is a row of ``signoff/pending``, which stands until the test or run it names exists and passes. ``python -m censusgate.pending`` and ``tests/test_pending.py`` hold every key that this page and the other docs name to that list.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 14 24 7 25 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - DR1, Metal1 tracks beside the rails break the spacing rule
     - A wire on track 1 kept 0.12 um from a 0.44 um VSS rail against the 0.18 um Metal1 space, and a Via1 pad stretched across the row came 0.175 um from VGG against 0.21 um.
     - serious
     - Rails are 0.28 um wide, VGG and VBB run on Metal2 over tracks 1 and 13, Via1 sits on tracks 2 to 12 with its pad along the row, and pins lie on tracks 3 to 11, all derived from the rule table.
     - ``tests/test_template.py::test_metal1_space_just_kept_by_the_outer_tracks``, ``::test_metal2_space_just_kept_by_track_3`` and ``::test_check_refuses_rails_at_or_above_the_wide_line_width``. The fault ``solver_rail_space`` must fail drc, and signoff's drc and abutment checks run on every row cell. ``tests/test_build.py::test_short_pmos_inverters_keep_the_metal1_space`` holds the Metal1 space of INV_1 and INV_2, whose first drawing bridged a pin's wire with pads 0.17 um from it.
   * - DR2, no ff corner, although ff hot is the limiting case
     - At ff 125 C a unit output inverter switches near VGG/2 = 45 mV, below MAJ9's 75 mV low level, and the diode monitor leaves saturation, so r = 0.77.
     - serious
     - ff_125 gates in CI, a row holds VGG at least 4 kT/q, and MAJ3_1's output inverter is skewed for the ff 125 C levels.
     - The rows ``sum_line_margin`` and ``vgg_floor`` at ff_125 with the corners' bias, and ``biasgen_vgg_floor`` on BIASGEN's schematic. With BIASGEN in the bench: ``censusgate:todo:spec:sum_line_margin`` and ``biasgen:spec:biasgen_vgg_floor``.
   * - DR3, regulation limits in millivolts allow current errors the gates cannot absorb
     - VGG 10 mV high at tt 27 C, which a 10 mV row allowed, gives 34% more threshold current, r = 0.744, and MAJ3 decides one input high as 1.
     - serious
     - VGG is made from the monitor's own current through a replica, bias is stated in current (I0 within 5%), and every millivolt limit is derived from it per corner.
     - ``i0_tracking``, ``target_bias_vdd`` and ``target_bias_vgg`` on BIASGEN's schematic, which all hold at every corner. On the drawing: ``biasgen:spec:i0_tracking``, ``biasgen:spec:target_bias_vdd``, ``biasgen:spec:target_bias_vgg``. With BIASGEN in the gates' bench: ``censusgate:todo:spec:threshold_ratio``.
   * - DR4, corner values copied from BIASGEN make the regulation row unable to fail
     - ``make corners`` wrote BIASGEN's outputs as each corner's targets, so the row compared BIASGEN with itself and read 0 mV whatever it did.
     - serious
     - A developer's ``make corners`` solves the targets on the monitor arrays with ideal sources into the committed ``signoff/corners.toml``, which CI only compares, and the limits file holds only the specification's numbers.
     - ``tests/test_corners.py::test_corners_file_rebuilds`` and ``::test_rebuild_tolerance_either_side``. The mirror fault that must fail the target-bias row: ``censusgate:todo:fault:biasgen_mirror``.
   * - DR5, single small devices cannot hold the ratio windows under mismatch
     - MAJ3 with a 0.15/2 um input pMOS and single-unit monitors keeps 2.0 sigma at one input high, so all 30 mismatch samples pass with probability 0.10.
     - serious
     - Each gate's unit is sized for 4 sigma, and each monitor and mirror is an array of 64 units in common centroid.
     - The rows ``sum_line_mismatch`` and ``threshold_ratio_*_spread`` on MAJ3_1 with the corners' bias, and ``tests/test_sizing.py::test_device_spread_against_mismatch_samples``. With BIASGEN's arrays: ``censusgate:todo:spec:sum_line_mismatch``. The other gates: ``censusgate:todo:MAJ5_1``, ``censusgate:todo:MAJ9_1``.
   * - DR6, the routed block cannot pass the place stage without a buffer
     - The place stage of OpenROAD-flow-scripts runs repair_design, which stops with RSZ-0022 when no Liberty cell is a buffer, and release 1 has none.
     - serious
     - The project's own OpenROAD script places and routes a structural netlist, with no resizer, buffering or clock tree.
     - ``central:routed``.
   * - DR7, CI time on 2 cores overruns
     - The plan's 2-core budget summed to 59 of 60 minutes with no release-2 work, and one ngspice run a table point takes 25 to 50 minutes on 2 cores.
     - serious
     - Budgets come from measured times, all table points of an arc run in one ngspice process, each release keeps 20% spare on 2 cores, and CI stops at the first configuration that fails.
     - ``.ci/run`` on 8 cores and under ``taskset -c 0,1``, in the section CI budget of the Specification page. The spec-rows line is over: ``censusgate:todo:ci_times``.
   * - DR8, VGG is a shared high-impedance node
     - Each threshold device kicks VGG by about 0.7 mV on 100 fF, six together push MAJ9 out of its window, and Liberty on an ideal VGG cannot show it.
     - moderate
     - cmim decoupling on VGG and VBB, and a transient bench of a switching block with BIASGEN.
     - ``benches/biasgen/vgg_kick.sp`` on BIASGEN's schematic (Specification page, section Kick with BIASGEN), which still misses: ``censusgate:todo:spec:vgg_disturbance``.
   * - DR9, release 1 could never be tagged while release-2 rows stand
     - Every release-1 part passes, but the list still holds MAJ5_1, MAJ9_1 and the adders.
     - moderate
     - Releases 1 and 2 are milestones, a tag is cut only when the list is empty, and parts not built use the project's own keys.
     - ``make pending`` prints the open rows, and ``tests/test_pending.py::test_project_docs_name_only_pending_keys`` finds every key the docs name in the list. No step refuses a tag yet: ``censusgate:todo:review1:release_gate``.
   * - DR10, the full adder's second inverter was described as inverting CO
     - An inverter fed from CO gives NOT CO at the output.
     - minor
     - The second inverter is driven by NOT C and gives CO.
     - signoff's logic check of FA_1 after extraction at the nine corners of ``signoff/corners.toml``, where CO follows the carry of A, B and CI.
   * - DR11, rising-input delays of the majority gates can approach zero
     - The inputs switch close to VSS, so at slow slews a delay from the 50% point can turn negative, which a Verilog specify delay cannot be.
     - minor
     - The characterisation grid stays where delays are positive, and the characteriser refuses a negative delay.
     - ``tests/test_char.py::test_delay_just_past_zero_is_refused``, and signoff's liberty check of the models' specify delays against the Liberty tables. The inverters' delays fell the same way at ff_125, and the inverter slew study of the Row cells page gave them short pMOS fingers, which ``tests/test_views.py::test_inverters_take_every_slew_of_the_library`` holds. MAJ3_1's own tables still end before its slowest output slew: ``censusgate:todo:majority_slew_range``.
   * - Second review, case 1: VDD transients can flip quiet gates
     - A load step moves VDD within the stability row's 10%, the input currents follow at once while VGG lags through its diode, and no row limits a droop.
     - none given
     - A quiet-gates row with BIASGEN supplying a block through load steps and block-wide switching (its judgement set by DR13).
     - ``censusgate:todo:review2:quiet_gates``, with the row as ``censusgate:todo:spec:quiet_gates``.
   * - Second review, case 2: limits stated down to -40 C do not gate there
     - Four rows hold from -40 to 125 C, but CI ran only tt_27, ss_125 and ff_125.
     - none given
     - tt_m40 and ss_m40 gate every row whose range reaches -40 C, and only the 150 C data stay reported.
     - ``signoff/corners.toml`` holds tt_m40 and ss_m40, where signoff runs every check and row of ``signoff/central.toml`` and ``signoff/biasgen.toml``.
   * - Second review, case 3: no corner skews nMOS against pMOS
     - The replica has only VDD - VGG across it, which a fast pMOS with a slow nMOS squeezes, and no corner skewed the two.
     - none given
     - sf and fs corners at -40 and 125 C, and a replica-headroom row.
     - ``replica_headroom`` with the corners' bias and ``biasgen_replica_headroom`` on BIASGEN's schematic, at sf_m40, fs_m40, sf_125 and fs_125. On the drawing: ``biasgen:spec:biasgen_replica_headroom``.
   * - Second review, case 4: the start-up row accepts a stuck state
     - The row asked VDD within 2% of its own final value, which a loop latched at a wrong VDD passes, and it did not check VGG.
     - none given
     - From a discharged state, VDD and VGG reach the ``signoff/corners.toml`` targets within the 5% current limit by 100 us after the ramp.
     - ``censusgate:todo:review2:startup_state``, with the row as ``censusgate:todo:spec:startup``.
   * - Second review, case 5: ss at -40 C has no timing data
     - Delay grows with the swing, which is largest at ss -40 C, and with no Liberty there the worst-corner report could name a faster corner.
     - none given
     - ss_m40 is characterised, published and part of the worst-corner choice.
     - ``make lib`` writes ss_m40, signoff's liberty and arcs checks run there, and ``tests/test_worst.py::test_worst_corner_in_either_order`` picks the worst in both orders.
   * - DR12, the CI budget no longer fits on 2 cores
     - A fourth Liberty corner, nine-corner logic and spec rows and eight BIASGEN transients a corner summed to about 57 minutes on 2 cores against 48.
     - serious
     - The budget is costed step by step to 45 minutes on 2 cores, each line with its method, and a step over its line changes its method first.
     - ``censusgate:todo:review3:ci_budget``, with the measured steps under ``censusgate:todo:ci_times``.
   * - DR13, the quiet-gates row judged outputs at half of VDD
     - A low output that rises to 150 mV passes a VDD/2 test, yet 57 mV halves the current of the input it drives, and a driven MAJ3 with one input high flips.
     - serious
     - The row judges the sum-line margins of quiet and driven gates, and limits a low output's rise to the step that costs a driven input 10% of its current.
     - The limit per corner, from ``tests/test_corners.py::test_low_output_rise_is_the_step_for_ten_percent_less``. The rows ``biasgen_quiet_margin`` and ``biasgen_quiet_low_output_rise`` on BIASGEN's schematic, and on the extracted block ``censusgate:todo:spec:quiet_gates``.
   * - DR14, the target-bias limit came from the weak-inversion slope
     - The plan's 1.6 mV for 5% at tt_27 fails a regulator that I0 tracking passes, and a mirror fault 5% wide sits exactly on the limit.
     - serious
     - Every millivolt limit is derived per corner from the corner study's slopes, and the planted mirror fault is 20% wide.
     - ``tests/test_corners.py::test_derived_limits_take_the_tighter_side`` and ``::test_limit_steps_against_second_simulation``. The fault failing the target-bias rows: ``censusgate:todo:review3:per_corner_limits``.
   * - DR15, a 64-unit monitor carried 64 times the unit current
     - 64 parallel units held at Iref put each unit at Iref/64, which drops VGG at ff_125 by more than 140 mV, far below its floor.
     - serious
     - Every monitor and mirror array is 8 parallel strings of 8 units in series.
     - ``tests/test_units.py::test_biasgen_arrays_are_eight_strings_of_eight_units`` on BIASGEN's schematic. LVS of the drawn arrays: ``censusgate:todo:review3:monitor_strings``.
   * - DR16, the VGG disturbance row used a bare millivolt limit
     - A kick of 0.95 mV passes at tt_27 (1.7% of threshold current), while the same block kicks 2.4% at ss_m40, where the row never ran.
     - moderate
     - The limit is 2% of threshold current, derived per corner, at every gating corner.
     - The limits in the Specification page's section Limits derived from current. The row ``biasgen_vgg_disturbance`` on BIASGEN's schematic at every gating corner, and on the extracted block ``censusgate:todo:spec:vgg_disturbance``.
   * - DR17, series sections and rescaled units do not carry the unit's current
     - Two 3.18 um nMOS sections carry 0.66 to 0.87 of the 6.36 um unit's current, which moves r up to 1.51, outside MAJ3_1's window.
     - serious
     - One library unit, in ``censusgate/units.py``, used by every gate and BIASGEN array, with larger devices as whole copies and no sections.
     - ``tests/test_units.py::test_threshold_device_is_one_and_a_half_nmos_units``, and ``python -m censusgate.unit_check MAJ3_1`` in ``make lib`` with ``tests/test_unit_check.py::test_bad_extraction_fails``. On BIASGEN's extracted arrays: ``censusgate:todo:review4:biasgen_units``.
   * - DR18, a stack does not fit every multi-finger device
     - INV_2's two 1.0 um pMOS fingers stacked need 2.21 um where the pMOS half holds 1.54 um, and MAJ9_1's nine need 4.38 um against 3.12 um.
     - serious
     - The solver chooses a stack or side-by-side fingers for each device, bounded by its row half.
     - ``tests/test_solver.py::test_devices_choose_between_side_by_side_and_stack`` and ``::test_stack_one_strip_too_tall_stops_the_build``, and signoff's drc, lvs and pex on the stacked units of ``PCELL_SAMPLES``.
   * - DR19, a flat solve of FA_1 reaches no status
     - The solver reached no status on FA_1's 22 devices in 580 s, twice, while MAJ3_1 alone solves in 2 s.
     - serious
     - FA_1 places solved MAJ3_1 and inverter layouts as fixed blocks, and the solver orders them and wires them.
     - FA_1's composition in ``make cells`` (section FA_1 of the Row cells page), its solve time on 8 cores and under ``taskset -c 0,1`` in the CI budget of the Specification page, ``tests/test_compose.py``, and signoff's drawn checks of FA_1.
   * - DR20, BIASGEN's transients overran the spec-rows line
     - A surrogate start-up took 8 s (38 s with sections), so 48 start-ups need about 1,250 CPU seconds against about 500 left on 2 cores.
     - serious
     - One extracted start-up is timed when BIASGEN is drawn and the line is costed again, with strips as one instance and a coarse step on ramps.
     - ``censusgate:todo:review4:startup_timing``.
   * - DR21, BIASGEN's load-dependent rows came before the load existed
     - VGG decoupling sized for the release-1 block fails RCA8 and CLA8 in release 2, or BIASGEN is redrawn after sign-off.
     - serious
     - BIASGEN has a rated load of 64 MAJ3_1 with their INV_1, and its VGG decoupling is sized for it: 45.6 pF at fs_m40 for one input's edge, and 110 pF drawn for the step from none to three inputs high.
     - ``python -m censusgate.rated_load`` (Specification page, section Rated load) and ``tests/test_rated_load.py::test_model_matches_explicit_gates``. The stability rows on the rated load: ``biasgen_stability_overshoot`` and ``biasgen_stability_undershoot`` on BIASGEN's schematic. The start-up row on the rated load: ``censusgate:todo:review4:rated_load``.
   * - DR22, the targets were solved on a single unit, but the monitors are 8-by-8 arrays
     - At the single unit's VGG the 8-by-8 nMOS diode array carries 0.935 of Iref at ss_m40, so a perfect BIASGEN would miss the 5% target-bias limit there.
     - serious
     - ``make corners`` solves the targets on BIASGEN's own arrays, biased as BIASGEN biases them, and the corner study tabulates each array against a unit.
     - ``tests/test_corners.py::test_filled_bench_takes_biasgen_arrays``, ``::test_bench_with_arrays_not_biasgen_is_refused`` and ``::test_array_to_unit_against_hand_calculation``. The stretch rows still solve on single units: ``censusgate:todo:check:self_bias_arrays``.
   * - DR23, the rated load's own switching moves VDD 30 to 40 mV for about 20 us
     - At tt_27 and VDDX 1.08 V, 64 gates going from two inputs high to one pull VDD from 447.6 to 416.8 mV for about 17 us, and a quiet MAJ3 gives a wrong 1 for about 10 us.
     - serious
     - BIASGEN has an inner loop: an nMOS common gate from VDD drives the pass device's gate Q, and the outer loop sets its gate. VDD has 51.5 pF of decoupling and VGG 110 pF. The step bench drives the rated load through INV_1 from steady state.
     - The rows ``biasgen_stability_overshoot``, ``biasgen_stability_undershoot``, ``biasgen_quiet_margin``, ``biasgen_quiet_low_output_rise`` and ``biasgen_vgg_disturbance`` on BIASGEN's schematic, pair 1 of ``benches/biasgen/steps.sp`` (BIASGEN page, Load steps). ``python -m censusgate.biasgen`` holds both return ratios to 60 degrees. ``tests/test_driven_load.py::test_model_against_explicit_gates`` holds the driven load's model to eight explicit gates, and ``::test_first_slope_against_hand`` VDD's first slope to the step's current over its capacitance.
   * - DR24, a full rail-load step and a fast VDDX fall are slew-limited at Q
     - From no input high to three, VDD overshoots 52% against the stability row's 10%, and VDDX falling 0.24 V in 1 us gives a wrong 1 for 22 us.
     - serious
     - The same inner loop, whose common gate pulls Q down with a current that grows exponentially with VDD's fall, and the zero-to-three, three-to-zero and VDDX steps in the step bench.
     - The same five rows on BIASGEN's schematic, pairs 2 and 3 of ``benches/biasgen/steps.sp``. The single-loop circuit's figures on the same bench are in ``doc/biasgen_steps_before.txt``, held by ``tests/test_rows.py::test_committed_steps_before_table_is_current``.
   * - DR25, the monitor's drain bias, not its strings, causes the I0 miss
     - At sf_125 a lone unit carries 0.990 of the array's current with its drain at VGG and 1.048 at VSS, where the probe has it, and lone units in the strings made the miss worse.
     - serious
     - The monitor's drain is held at the probe's drain voltage, the targets are solved there, and the 5% row stands.
     - ``censusgate:todo:review5:monitor_drain_bias``. On the two-loop schematic the ``i0_tracking`` row holds at every corner, because the outer loop now compares I0 with Iref at a node beside VDDX, but the monitor's drain is not yet held at the probe's.
