Specification
=============

This page lists the rows the library is held to. A row gates a release once its bench exists and runs in ``signoff/central.toml``. Until then it stands in ``signoff/pending`` under the key given here.

Bias is stated in current, because the gates decide on current ratios. A millivolt limit is derived from a current limit and never stated apart from it.

Corners
-------

=========  =======  ===========  ==================================================
corner     process  temperature  use
=========  =======  ===========  ==================================================
tt_27      tt       27 C         CI, logic and every row
ss_125     ss       125 C        CI, logic and every row
ff_125     ff       125 C        CI, logic and every row; it sets Iref and the VGG floor
tt_m40     tt       -40 C        rows whose range includes -40 C (pending ``censusgate:todo:review2:cold_gating``)
ss_m40     ss       -40 C        rows whose range includes -40 C, and timing (pending ``censusgate:todo:review2:cold_timing``)
sf, fs     sf, fs   -40, 125 C   bias, threshold-ratio and sum-line rows (pending ``censusgate:todo:review2:skewed_corners``)
tt_150     tt       150 C        reported only
ff_150     ff       150 C        reported only
=========  =======  ===========  ==================================================

``make corners`` writes the target VDD and VGG of the CI corners into ``signoff/corners.toml`` from a bench with ideal sources. ``python -m censusgate.corners --study`` prints the same figures for the other corners into ``doc/corner_study.txt``.

Rows
----

Every row that involves BIASGEN runs with BIASGEN in the bench, at VDDX 1.08 V and 1.32 V, with no rail load and with the rail load of the largest routed block.

================================  ===============================================================  ========================  ===========================================
row                               limit                                                            where                     pending key
================================  ===============================================================  ========================  ===========================================
sum-line margin                   at least 60 mV on the correct side of the output inverter's      -40 to 125 C              ``censusgate:todo:spec:sum_line_margin``
                                  threshold, for every input count
sum-line margin under mismatch    every one of 30 fixed-seed samples at least 0 mV                 tt_27, each majority gate ``censusgate:todo:spec:sum_line_mismatch``
I0 tracking                       probe unit current within 5% of Iref                             -40 to 125 C              ``censusgate:todo:spec:i0_tracking``
threshold ratio                   r inside each gate's window, with the 4-sigma spread to spare    -40 to 125 C              ``censusgate:todo:spec:threshold_ratio``
target bias                       VDD and VGG within the millivolts that 5% of current allows      every corner              ``censusgate:todo:spec:target_bias``
VGG floor                         VGG at least 4 kT/q                                              -40 to 125 C              ``censusgate:todo:spec:vgg_floor``
replica headroom                  VDD - VGG at least 4 kT/q                                        -40 to 125 C              ``censusgate:todo:review2:skewed_corners``
VGG disturbance                   less than 1 mV in a block-wide switching event                   tt_27, ff_125             ``censusgate:todo:spec:vgg_disturbance``
quiet gates under supply steps    quiet majority gates keep their output levels through load      -40 to 125 C              ``censusgate:todo:review2:quiet_gates``
                                  steps in both directions and through block-wide switching
start-up                          from a fully discharged state, after a 10 us and a slow VDDX    every corner              ``censusgate:todo:spec:startup``,
                                  ramp, VDD and VGG within the 5% current limit of the targets                               ``censusgate:todo:review2:startup_state``
                                  by 100 us, and staying there
stability                         VDD overshoot at most 10% after a step of rail load              every corner              ``censusgate:todo:spec:stability``
static current                    MAJ3_1 supply current at most 3.5 Iref at its worst input count  every corner              ``censusgate:todo:spec:static_current``
150 C and -40 C data              every row above, reported, not gating                            ff_150, tt_150            ``censusgate:todo:spec:extreme_data``
================================  ===============================================================  ========================  ===========================================

The rows for replica headroom and quiet gates, the second start-up condition, and the gating at -40 C come from the second review of the plan, described in ``doc/design_review.rst``.
