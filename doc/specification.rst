Specification
=============

This page lists the rows the library is held to. A row gates a release once its bench exists and runs in ``signoff/central.toml``. Until then it stands in ``signoff/pending`` under the key given here.

Bias is stated in current, because the gates decide on current ratios. A millivolt limit is derived from a current limit at each corner and is never stated apart from it.

Corners
-------

======  =======  ============  ============================================================================
corner  process  temperature   use
======  =======  ============  ============================================================================
tt_27   tt       27 C          logic, Liberty and every row
ss_125  ss       125 C         logic, Liberty and every row
ff_125  ff       125 C         logic, Liberty and every row, because it sets Iref and the VGG floor
ss_m40  ss       -40 C         Liberty and every row, because the swing on a fixed current is largest there
tt_m40  tt       -40 C         every row whose range reaches -40 C
sf, fs  sf, fs   -40 C, 125 C  the bias, replica-headroom, threshold-ratio and sum-line rows
tt_150  tt       150 C         every row and Liberty, reported and not gating
ff_150  ff       150 C         every row and Liberty, reported and not gating
======  =======  ============  ============================================================================

Every row whose range reaches -40 C gates at tt_m40 and at ss_m40. ``signoff/corners.toml`` holds the target VDD and VGG of the nine corners from -40 C to 125 C, written by ``make corners``, and signoff runs every check at each of them. The 150 C corners and ff_m40 stay in the corner study only.

Target bias
-----------

Each corner's target VDD and VGG is the bias that BIASGEN must deliver, defined apart from its loop. ``make corners`` solves it with ngspice on BIASGEN's own pMOS monitor array and diode-connected nMOS array, which it takes from BIASGEN's schematic ``blocks/biasgen/BIASGEN.cdl``. The bench biases them as BIASGEN biases its monitor and its replica. In one DC operating point an ideal Iref of 100 nA flows into the pMOS array's source, whose gate is at VSS and whose drain sits on the nMOS array. VDD is the pMOS array's source voltage and VGG the nMOS array's gate voltage. The pMOS array's gate takes a small current of its own, so the nMOS array carries Iref less 0.013% to 0.08% of it. ``make corners`` refuses a bench whose arrays or their bias differ from BIASGEN's, so the targets follow BIASGEN's schematic.

An array does not carry a unit's current at a unit's bias. Each unit of a string sees only part of the string's drain voltage, and the pMOS array's drain stands at VGG, not at VSS. The table below gives each array's current over Iref at the targets of a single unit, a unit pMOS with its gate and drain at VSS and a diode-connected unit nMOS, with the pMOS array's drain at the array's VGG. ``python -m censusgate.corners --study`` wrote it into ``doc/corner_study.txt`` at commit e5ac2ee, with the unit's current at the array targets as well.

======  ============================  ============================
corner  pMOS array at the unit's VDD  nMOS array at the unit's VGG
======  ============================  ============================
tt_27   0.9923                        0.9706
ss_125  0.9974                        0.9813
ff_125  0.9978                        0.9920
tt_m40  0.9811                        0.9508
ss_m40  0.9786                        0.9353
sf_m40  0.9549                        0.9429
fs_m40  0.9818                        0.9589
sf_125  0.9520                        0.9866
fs_125  1.0068                        0.9905
======  ============================  ============================

Targets solved on a single unit would put a perfect BIASGEN more than 5% of current off at ss_m40, outside the target-bias row. Solved on the arrays, the target-bias row measures the errors of BIASGEN's loop and mirrors alone. The gates' rows with BIASGEN in the bench carry the difference between a unit and its array.

``make corners`` also writes the target-bias row's limits into each corner's params as ``vdd_limit`` and ``vgg_limit``, in volts to 0.01 mV. They are the target VDD and target VGG columns of the table in the section Limits derived from current. The target-bias bench, once BIASGEN is built, reads them as ``{vdd_limit}`` and ``{vgg_limit}``. ``python -m censusgate.corners --check`` rebuilds the file and compares each target within 0.2 mV and each limit within 0.02 mV.

Rows
----

Every row that involves BIASGEN runs with BIASGEN in the bench, at VDDX 1.08 V and 1.32 V, with no rail load and with BIASGEN's rated load. BIASGEN's own rows are in ``signoff/biasgen.limits.toml``. ``signoff/biasgen.toml`` runs them now on BIASGEN's schematic, and signoff judges each as the item ROW/schematic until BIASGEN is drawn. Until then a gate's rows take their bias from ``signoff/corners.toml``, and the versions of those rows with BIASGEN in the bench stay pending. The state column names the row that runs now, and the pending key of what is not built.

==============================  ========================================================  ==========================  ==========================================================
row                             limit                                                     where                       state
==============================  ========================================================  ==========================  ==========================================================
sum-line margin                 the sum-line level on the correct side of the output      every corner, -40 to 125 C  MAJ3_1 with the corners' bias: ``sum_line_margin``; with
                                inverter's switching threshold by at least 60 mV, for                                 BIASGEN: ``censusgate:todo:spec:sum_line_margin``
                                every input count
sum-line margin under mismatch  every one of 30 fixed-seed samples at least 0 mV,         tt_27 and ss_m40, each      MAJ3_1 with the corners' bias: ``sum_line_mismatch``; with
                                BIASGEN in the bench                                      majority gate               BIASGEN: ``censusgate:todo:spec:sum_line_mismatch``
I0 tracking                     current of a probe unit device on the rails within 5% of  every corner, -40 to 125 C  BIASGEN's schematic: ``i0_tracking``
                                Iref
threshold ratio                 r of each majority gate inside its window, with the       every corner, -40 to 125    MAJ3_1 with the corners' bias: ``threshold_ratio_*``; with
                                4-sigma mismatch spread to spare                          C; the spread at tt_27 and  BIASGEN: ``censusgate:todo:spec:threshold_ratio``
                                                                                          ss_m40
target bias                     BIASGEN's VDD and VGG within the millivolts that 5% of    every corner                BIASGEN's schematic: ``target_bias_vdd``,
                                current allows at that corner (table below)                                           ``target_bias_vgg``
VGG floor                       VGG at least 4 kT/q                                       every corner, -40 to 125 C  the corners' target: ``vgg_floor``; BIASGEN's:
                                                                                                                      ``biasgen_vgg_floor`` on its schematic
replica headroom                VDD - VGG at least 4 kT/q                                 every corner, -40 to 125    the corners' target: ``replica_headroom``; BIASGEN's:
                                                                                          C, skewed corners included  ``biasgen_replica_headroom`` on its schematic
VGG disturbance                 threshold current moves by less than 2% in a block-wide   every gating corner,        ``censusgate:todo:spec:vgg_disturbance``
                                switching event (table below)                             ss_m40 the hardest
lowest VDDX                     the probe within 5% of Iref from 1.08 V up to 1.32 V      every corner                BIASGEN's schematic: ``biasgen_lowest_vddx``
quiet gates under supply steps  with BIASGEN supplying a block, through rail-load steps   every corner, -40 to 125 C  ``censusgate:todo:spec:quiet_gates``
                                in both directions and block-wide switching, the
                                sum-line margin of quiet majority gates, and of the
                                gates they drive with one and with two inputs high,
                                stays above 0 mV, and a low output rises by less than
                                the voltage that costs a driven input 10% of its current
                                (table below)
start-up                        from a fully discharged state, VDD and VGG within the 5%  every corner                ``censusgate:todo:spec:startup``
                                current limit of the ``signoff/corners.toml`` targets by
                                100 us after the VDDX ramp ends, and staying there
stability                       overshoot of VDD after a step of rail load at most 10%    every corner                ``censusgate:todo:spec:stability``
static current                  MAJ3_1 supply current at its worst input count at most    every corner                ``static_current``
                                3.5 Iref
150 C data                      every row above, reported and not gating                  tt_150, ff_150              MAJ3_1: ``margin_150``, ``vgg_floor_150``; the rest:
                                                                                                                      ``censusgate:todo:spec:extreme_data``
==============================  ========================================================  ==========================  ==========================================================

The start-up row runs a 10 us VDDX ramp at every corner and a 1 ms ramp at tt_27, ss_m40 and ff_125. Those three corners give the loop's least and greatest start-up current and the typical case. The row judges against the targets of ``signoff/corners.toml``, because a loop latched at a wrong VDD would pass a test against the final value of its own transient.

The quiet-gates row judges sum-line margins and not output levels at half of VDD. A low output that rises by a few tens of millivolts already takes current from the input pMOS it drives, so a driven gate with one input high can lose its pull-up while every output still reads correctly.

MAJ3_1 figures
--------------

``benches/maj3/maj3_dc.sp`` gives MAJ3_1's rows on the netlist that signoff extracts, with the corners' ideal bias. It holds one gate at each input count for the sum-line levels and the static current. A further gate sweeps its VGG with one and with two inputs high, which finds the output inverter's threshold and the VGG at which each decision turns. Swept again with no input high, the same gate's supply current is its threshold device's current, so the bench converts each turning VGG into a factor of threshold current. The natural log of that factor is the threshold-ratio figure, because r lies inside its window exactly while both logs are positive.

``python -m censusgate.rows`` writes every row's figure at each corner into ``doc/maj3_rows.txt``, from the values of ``signoff run signoff/central.toml``. Every gating row holds at every corner. The least margin lies at ff_125, where the MAJ3_1 sizing page sets the inverter's skew. There it stands 2.38 mV above the row's 60 mV bound on the stacked drawing. The VGG floor and the replica headroom are tightest at ff_125 and sf_125, where that page sets the unit lengths. The stretch rows report the 150 C corners and lower reference currents with the bias solved in the bench. There VGG falls below its floor at ff 150 C, and at 10 nA already at 85 C. The same file gives the lowest reference current of the grid that keeps every row at each corner, which is none of the grid at ff_125, sf_125 and fs_125, because 100 nA is the least that holds the VGG floor there.

The file reads as follows, from the run of ``signoff run signoff/central.toml`` that this page describes.

.. include:: maj3_rows.txt
   :literal:

Limits derived from current
---------------------------

Three rows state their limit in current, and their benches judge a voltage. ``python -m censusgate.corners --study`` derives the voltage at each corner by solving BIASGEN's arrays, as ``make corners`` does, at the shifted current in each direction, and takes the smaller step of the two. The pMOS array's step stands for a driven input pMOS, and the nMOS array's for a threshold device. The study wrote the table below into ``doc/corner_study.txt`` at commit e5ac2ee, at Iref = 100 nA.

======  ===============  ===============  ====================  ====================
corner  target VDD (mV)  target VGG (mV)  VGG disturbance (mV)  low-output rise (mV)
======  ===============  ===============  ====================  ====================
tt_27   3.55             2.71             1.09                  7.45
ss_125  4.44             3.59             1.45                  9.32
ff_125  4.34             3.37             1.36                  9.11
tt_m40  3.00             2.22             0.90                  6.30
ss_m40  3.03             2.25             0.91                  6.35
sf_m40  3.08             2.23             0.90                  6.44
fs_m40  3.01             2.20             0.89                  6.31
sf_125  4.51             3.56             1.44                  9.45
fs_125  4.37             3.47             1.40                  9.18
======  ===============  ===============  ====================  ====================

The target columns move the arrays' current by 5%. The VGG disturbance column moves the threshold current by 2%. The low-output rise takes 10% of the current of a driven input pMOS. The limits are smallest in the cold, because they scale with kT/q. A test drives the arrays at the tt_27 bias moved by each step, in a second simulation, and finds the stated share of Iref within 0.2%.

Bias generator
--------------

BIASGEN is the regulated supply of the paper on threshold-logic gates of subthreshold MOSFET circuits (section 3.2), drawn as one block. Its ports are VDDX, VSS, IREF, VDD, VGG and VBB. A pMOS pass device from VDDX to VDD is driven by a loop that holds a monitor pMOS, with its source on VDD and its gate on VSS, at Iref. VGG is made from the monitor's own current. A replica of the pMOS monitor feeds a diode-connected nMOS monitor, whose gate is VGG, so an error in VDD moves the input current and the threshold current together.

Each monitor and each mirror is an array of 64 unit devices in common centroid, drawn with the same PCell, W/L and orientation as the gates' devices. The array is 8 parallel strings of 8 units in series. It then has the unit's W/L, while its offset is averaged over 64 units. It does not carry Iref at the unit's bias, so the targets are solved on the arrays, as the section Target bias describes. VGG and VBB each have a cap_cmim decoupling capacitor sized for the rated load below. The BIASGEN page gives the circuit, its devices and its figures on the schematic. Its layout is pending as ``censusgate:todo:BIASGEN``.

Seeded faults
-------------

Each fault is a patch that signoff's faults check applies to a copy of the project. Each must turn a passing check into a failing one, and each is added with the part it tests.

=============================  ==================================================  =================  ===============================================
fault                          patch                                               must fail          state
=============================  ==================================================  =================  ===============================================
solver spacing loosened        the nMOS strips 5 nm closer to VSS, a spacing that  drc                built, ``tests/faults/solver_rail_space.patch``
                               binds in INV_1
threshold device too wide      MAJ3_1's threshold device at the least grid width   lvs                ``censusgate:todo:fault:threshold_width``
                               more than 1% off
VGG connection cut             the via from the threshold device's gate to the     lvs                ``censusgate:todo:fault:vgg_cut``
                               VGG track left out
MAJ3B_1 body-bias pin swapped  the VBB and A labels exchanged                      lvs                ``censusgate:todo:fault:vbb_label_swap``
BIASGEN mirror off             one mirror array drawn with 20% more width, on      spec: target bias  ``censusgate:todo:fault:biasgen_mirror``
                               grid
=============================  ==================================================  =================  ===============================================

The mirror fault is 20% wide so that it fails whatever BIASGEN's own offset is. A mirror 5% wide would move I0 by exactly the row's limit, and the sign of the regulator's own offset would then decide the outcome.

CI budget
---------

CI must end within 60 minutes and keep 20% of that spare on a machine with 2 cores, so the whole stays within 48 minutes there. A step run by a pool of workers takes four times as long on 2 cores as on 8. The lines below are targets for release 1. A step that measures over its line changes its method, never its checks or corners, before another corner or cell is added.

==================================  ==========  ==========  ========================================================
CI step                             on 8 cores  on 2 cores  what holds it there
==================================  ==========  ==========  ========================================================
install and pytest                  2 min       3 min       one pytest worker a core, the Python packages compiled
                                                            on every core
cells, LEF, corners file check      1 min       2 min
extract and characterise, four      2 min       8 min       every table point of an arc in one ngspice process, both
Liberty corners                                             edges in one transient
routed block                        3 min       8 min       no resizer
signoff: drawn checks and logic at  1 min       4 min
nine corners
signoff: arcs at four corners       2 min       8 min
signoff: spec rows at nine          2 min       8 min       the 1 ms start-up ramp at three corners only, mismatch
corners, BIASGEN transients                                 samples on the smallest bench that shows the figure
included
signoff: faults                     1 min       4 min       each fault rebuilds only what its patch touches
whole                               14 min      45 min
==================================  ==========  ==========  ========================================================

The table below gives the steps built so far, measured on a fresh clone with an empty HOME, on 8 cores and under ``taskset -c 0,1``. The first row is ``make pytest``, which makes ``.venv`` and runs pytest, measured twice on 8 cores and twice on 2 cores at the commit that runs pytest on one worker a core (85a75d5). The row gives the slower run of each pair. The other rows come from ``.ci/run``, once on 8 cores at the commit that rebuilt the views of the stacked MAJ3_1 (6f0df1c) and once on 2 cores two commits later (e63ba92), which changed only the solver's code layout. signoff runs its checks side by side, so its checks' times overlap and add up to more than its whole.

===============================================  =======  =======  ===========================================
step                                             8 cores  2 cores  budget line
===============================================  =======  =======  ===========================================
.venv and pytest                                 85 s     97 s     install and pytest, 2 and 3 min
cells and LEF                                    9 s      9 s      cells, LEF, corners file check, 1 and 2 min
extract and characterise four Liberty corners    76 s     161 s    2 and 8 min
signoff: drawn checks and logic at nine corners  35 s     138 s    1 and 4 min
signoff: arcs at four corners                    26 s     99 s     2 and 8 min
signoff: spec rows at nine corners               65 s     266 s    2 and 8 min
signoff: faults                                  40 s     45 s     1 and 4 min
signoff, whole                                   106 s    312 s
whole                                            332 s    636 s    14 and 45 min
===============================================  =======  =======  ===========================================

The install and pytest step keeps its line on both, with 35 s to spare on 8 cores and 83 s on 2 cores in the slower runs. The faster runs took 67 s on 8 cores and 91 s on 2 cores, and pytest alone took 38 s to 67 s in the four runs. pytest runs on one worker for each core the process may use, and pip installs the Python packages without compiling them, which ``compileall`` then does on every core. Other work ran ngspice on the same machine during these runs. The machine's 1-minute load average, read before and after each run, lay between 3.1 and 7.7 around the runs on 8 cores and between 4.5 and 7.7 around those on 2 cores.

The whole run was measured with the earlier first step, which also installed the Debian packages. It kept 91% of the hour spare on 8 cores and 82% on 2 cores. The routed block, BIASGEN and its rows are not built, so their lines are not measured, and the measured times of the whole budget stay pending as ``censusgate:todo:ci_times``.

Review cases
------------

The rows for replica headroom and quiet gates, the start-up conditions, the gating at -40 C, the per-corner millivolt limits, the 20% mirror fault, the 8-by-8 monitor arrays, the targets solved on those arrays and this budget come from the reviews of the plan. The Design review page gives each case with what was run for it.
