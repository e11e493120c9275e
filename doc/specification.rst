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

``make corners`` also writes the target-bias row's limits into each corner's params as ``vdd_limit`` and ``vgg_limit``, and the VGG disturbance and quiet-gates rows' limits as ``kick_limit`` and ``rise_limit``, in volts to 0.01 mV. They are the four columns of the table in the section Limits derived from current. The target-bias bench, once BIASGEN is built, reads them as ``{vdd_limit}`` and ``{vgg_limit}``. ``python -m censusgate.corners --check`` rebuilds the file and compares each target within 0.2 mV and each of the four limits within 0.02 mV.

Rows
----

Every row that involves BIASGEN runs with BIASGEN in the bench, at VDDX 1.08 V and 1.32 V, with no rail load and with BIASGEN's rated load. BIASGEN's own rows are in ``signoff/biasgen.limits.toml``. ``signoff/biasgen.toml`` runs them now on BIASGEN's schematic, and signoff judges each as the item ROW/schematic until BIASGEN is drawn. Until then a gate's rows take their bias from ``signoff/corners.toml``, and the versions of those rows with BIASGEN in the bench stay pending. The state column names the row that runs now, and the pending key of what is not built.

==============================  ========================================================  ==========================  ==========================================================
row                             limit                                                     where                       state
==============================  ========================================================  ==========================  ==========================================================
sum-line margin                 the sum-line level on the correct side of the output      every corner, -40 to 125 C  MAJ3_1 with the corners' bias: ``sum_line_margin``; FA_1's
                                inverter's switching threshold by at least 60 mV, for                                 gates: ``fa1_sum_line_margin``; with BIASGEN:
                                every input count                                                                     ``censusgate:todo:spec:sum_line_margin``
sum-line margin under mismatch  every one of 30 fixed-seed samples at least 0 mV,         tt_27 and ss_m40, each      MAJ3_1 with the corners' bias: ``sum_line_mismatch``; with
                                BIASGEN in the bench                                      majority gate               BIASGEN: ``censusgate:todo:spec:sum_line_mismatch``
I0 tracking                     current of a probe unit device on the rails within 5% of  every corner, -40 to 125 C  BIASGEN's schematic: ``i0_tracking``
                                Iref
threshold ratio                 r of each majority gate inside its window, with the       every corner, -40 to 125    MAJ3_1 with the corners' bias: ``threshold_ratio_*``;
                                4-sigma mismatch spread to spare                          C; the spread at tt_27 and  FA_1's gates: ``fa1_threshold_ratio_*``; with BIASGEN:
                                                                                          ss_m40                      ``censusgate:todo:spec:threshold_ratio``
target bias                     BIASGEN's VDD and VGG within the millivolts that 5% of    every corner                BIASGEN's schematic: ``target_bias_vdd``,
                                current allows at that corner (table below)                                           ``target_bias_vgg``
VGG floor                       VGG at least 4 kT/q                                       every corner, -40 to 125 C  the corners' target: ``vgg_floor``; BIASGEN's:
                                                                                                                      ``biasgen_vgg_floor`` on its schematic
replica headroom                VDD - VGG at least 4 kT/q                                 every corner, -40 to 125    the corners' target: ``replica_headroom``; BIASGEN's:
                                                                                          C, skewed corners included  ``biasgen_replica_headroom`` on its schematic
VGG disturbance                 threshold current moves by less than 2% in a block-wide   every gating corner,        BIASGEN's schematic: ``biasgen_vgg_disturbance``; on the
                                switching event (table below)                             ss_m40 the hardest          extracted block: ``censusgate:todo:spec:vgg_disturbance``
lowest VDDX                     the probe within 5% of Iref from 1.08 V up to 1.32 V      every corner                BIASGEN's schematic: ``biasgen_lowest_vddx``
quiet gates under supply steps  with BIASGEN supplying a block, through rail-load steps   every corner, -40 to 125 C  BIASGEN's schematic: ``biasgen_quiet_margin``,
                                in both directions and block-wide switching, the                                      ``biasgen_quiet_low_output_rise``; on the extracted block:
                                sum-line margin of quiet majority gates, and of the                                   ``censusgate:todo:spec:quiet_gates``
                                gates they drive with one and with two inputs high,
                                stays above 0 mV, and a low output rises by less than
                                the voltage that costs a driven input 10% of its current
                                (table below)
start-up                        from a fully discharged state, VDD and VGG within the 5%  every corner                ``censusgate:todo:spec:startup``
                                current limit of the ``signoff/corners.toml`` targets by
                                100 us after the VDDX ramp ends, and staying there
stability                       overshoot and undershoot of VDD after the steps at most   every corner                BIASGEN's schematic: ``biasgen_stability_overshoot``,
                                10%                                                                                   ``biasgen_stability_undershoot``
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

``python -m censusgate.rows`` writes every MAJ3_1 row's figure at each corner into ``doc/maj3_rows.txt``, from the values of ``signoff run signoff/central.toml``. Every gating row holds at every corner. The least margin lies at ff_125, where the MAJ3_1 sizing page sets the inverter's skew. There it stands 2.38 mV above the row's 60 mV bound on the stacked drawing. The VGG floor and the replica headroom are tightest at ff_125 and sf_125, where that page sets the unit lengths. The stretch rows report the 150 C corners and lower reference currents with the bias solved in the bench. There VGG falls below its floor at ff 150 C, and at 10 nA already at 85 C. The same file gives the lowest reference current of the grid that keeps every row at each corner, which is none of the grid at ff_125, sf_125 and fs_125, because 100 nA is the least that holds the VGG floor there.

The file reads as follows, from the run of ``signoff run signoff/central.toml`` that this page describes.

.. include:: maj3_rows.txt
   :literal:

FA_1 figures
------------

FA_1's three majority gates are placed copies of MAJ3_1's drawing, so each is held to MAJ3_1's sum-line margin and threshold-ratio limits. ``benches/fa1/fa1_dc.sp`` gives FA_1's rows on the netlist that signoff extracts, with the corners' ideal bias, and each row takes the least over the three gates.

One adder steps through the eight input vectors at the corner's VGG. For each vector the bench derives each gate's expected output from the adder's logic, and takes the distance of the gate's sum line from its own inverter's threshold on the correct side. The margin is the least of these 24 distances. The threshold of each gate's inverter is the sum-line voltage at which that gate's output crosses half of VDD in the VGG sweep below, as in MAJ3_1's bench.

Four more adders sweep their VGG together. Each decision is read from a vector in which the gates that feed the gate under test stay far from their own turning points. Near the two-high turning point, where the threshold current is about one unit, a gate with no input or one input high gives 0 and a gate with three gives 1. Near the one-high turning point, at about two units, a gate with no input high gives 0 and a gate with two or three gives 1. This gives the vectors of the table.

======  ==========================  ============================
gate    one input high: A, B, CI    two inputs high: A, B, CI
======  ==========================  ============================
XCARRY  1, 0, 0                     1, 1, 0
XINNER  1, 0, 1                     1, 0, 0
XSUM    1, 1, 0                     0, 0, 1
======  ==========================  ============================

On its way up to its one-high turning point, an inner gate passes the two-high turning point of the gate that feeds it. Both are copies of one drawing and turn at almost the same VGG, so the inner gate can rise and fall back there. The bench therefore takes each one-high decision at the output's last rise in the sweep, and each two-high decision at its first.

The bench checks the choice of vectors on every run. It prints ``input_error``, the greatest distance of the inner gates' driven inputs from their rails, over the eight vectors and at every turning point. On the run below it was at most 5.86 mV, at ff_125, inside the 10 mV from each rail that ``signoff/central.toml`` states as MAJ3_1's output swing.

The threshold current cannot be read from FA_1 itself. Its supply current mixes five blocks, and the extracted netlist lets no device be probed. The bench reads it instead from the supply current of a MAJ3_1 beside the adders, with no input high, whose threshold device is drawn as each of FA_1's gates' is. Only the ratio of that current at two VGG enters a figure, so the reference gate's own threshold offset cancels to first order.

FA_1's gates run no mismatch samples yet. One extracted sample takes 3 to 5 s of one core, so the 60 samples of MAJ3_1's mismatch rows would add 100 to 150 s on 2 cores to a spec-rows step that is already over its line (pending row ``censusgate:todo:fa1_mismatch``).

``python -m censusgate.rows`` writes FA_1's figures at each corner into ``doc/fa1_rows.txt``, with each row less MAJ3_1's row of the same figure from the same run. Because the inner gates see their inputs within millivolts of the rails, FA_1's figures agree closely with MAJ3_1's. ``tests/test_rows.py`` holds each difference to the allowed column, three to four times the greatest difference of the run. A factor of 2 or a swapped sense in either bench moves a margin by more than 30 mV and a ratio by more than 0.13, far outside it. ``tests/test_fa1_bench.py`` runs the bench on the schematic at tt_27 with one gate's threshold device made stronger and another's weaker, in both places, and finds each least at the gate that sets it. It also finds a negative margin when XSUM takes CARRY in place of NOT CARRY, and a failed run when a gate never turns.

The file reads as follows, from the run of ``signoff run signoff/central.toml`` that this page describes.

.. include:: fa1_rows.txt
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

Each monitor and each mirror is an array of 64 unit devices in common centroid, drawn with the same PCell, W/L and orientation as the gates' devices. The array is 8 parallel strings of 8 units in series. It then has the unit's W/L, while its offset is averaged over 64 units. It does not carry Iref at the unit's bias, so the targets are solved on the arrays, as the section Target bias describes. VGG and VBB each have a cap_cmim decoupling capacitor. The Rated load section gives the VGG decoupling that the VGG disturbance row needs. The BIASGEN page gives the circuit, its devices and its figures on the schematic. Its layout is pending as ``censusgate:todo:BIASGEN``.

Rated load
----------

BIASGEN is rated for 64 MAJ3_1 gates, each driving one INV_1, all switching together. The rating covers RCA8 (24 MAJ3 gates and 16 inverters) and the CLA8 of release 2. A block with more gates takes a second BIASGEN. Each BIASGEN supplies rows of its own, on VDD and VGG nets apart from those of every other BIASGEN, and no VDD rail is shared between two groups of rows. Two BIASGEN never drive one VDD or VGG net, because each outer loop then integrates its own monitor's offset, so that one BIASGEN turns its pass device off and the other carries the whole block. BIASGEN's start-up and stability rows run on the rated load, and its VGG decoupling is sized for it.

The load model
~~~~~~~~~~~~~~

``benches/biasgen/rated_load.lib`` holds the subcircuit RATED_LOAD. It places one MAJ3_1 and its INV_1 on copies of VDD, VGG and VBB, and draws the copy's current on each of those nets 64 times from the real net into VSS. The model is exact while the gates are identical and switch in lockstep. The inputs drive the single copy, so they carry the input current of one gate, not of 64.

=======  =====================================================================================================
port     use
=======  =====================================================================================================
VDD      regulated supply, from which the load draws its rail current
VSS      ground, to which every current of the load returns
VGG      threshold bias
VBB      body bias, which MAJ3_1 and INV_1 reach only through wiring capacitance
A, B, C  inputs of every gate; with A at VDD and C at VSS, B moves each sum line through its full swing
gates    parameter, the number of gates, 64 unless you give another
=======  =====================================================================================================

You can include the file in any deck. ngspice expands the subcircuit only where an instance names it, so a deck that uses neither RATED_LOAD nor MAJ3_1 runs as before. A deck that you run with signoff must also instantiate MAJ3_1 and INV_1 itself, because signoff supplies only the cells that the deck names. ``benches/biasgen/vgg_kick.sp`` parks one of each on VSS for this.

A test compares the model with explicit gates on ideal rails at tt_27, on the schematic cells. It compares the VDD current at each count of inputs high, and the charge pushed into the VGG source over each sum-line edge. The two agree within one part per million, and the test holds them to 1%. It places 8 explicit gates against a model of 8 gates and against the default model of 64, whose figures it divides by 8, because a deck of 64 explicit gates takes 43 s.

Rail current and VGG decoupling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m censusgate.rated_load`` (``make biasgen-load``) runs the rated load on the extracted MAJ3_1 and INV_1 at each gating corner, with the corner's target VDD and VGG on ideal sources, and writes ``doc/biasgen_load.txt``. BIASGEN must supply the VDD current at the worst count of inputs high. With none or one of the three inputs high, two or three input devices pull the sum line up against the threshold device, which then carries its full current of 1.5 Iref. With all three high the load draws leakage only.

Every threshold device couples its sum line into VGG, so when the 64 sum lines swing together they kick VGG. The VGG disturbance row allows the kick that moves the threshold current by 2%, the VGG disturbance column of the table in Limits derived from current. The same command sizes the VGG decoupling for that limit at each gating corner in four steps.

1. It holds A at VDD and C at VSS and drives B from VSS to VDD and back, each edge in 0.5 ns. That is a little faster than the fastest output edge of the library, INV_1 falling at ff_125, so B's own coupling arrives at once. The sum line's edge, set by the gate's own currents, takes tens of ns. Both are far shorter than the microseconds in which BIASGEN's VGG diode restores VGG.
2. It integrates one gate's current into an ideal VGG source over each edge of the sum line, and takes the peak, less the gate current of the final state. A negative charge leaves VGG and pulls it down.
3. It takes the gate's VGG capacitance at 1 MHz in each of its two states, and uses the smaller.
4. For the edge with the larger charge q, the decoupling that holds the kick of 64 gates to the limit is 64 (\|q\| / limit - C), beside the gates' own capacitance C. BIASGEN's own capacitance on VGG is not counted, which leaves a little to spare.

.. literalinclude:: biasgen_load.txt
   :language: none

A gate pushes 0.6 to 0.8 fC into VGG over an edge, about ten times the 0.07 fC that the plan expected. The threshold device is long (6.36 um) and runs in moderate inversion, so its channel charge changes by much more than its overlap charge as the sum line leaves saturation and falls to a few kT/q. At tt_27 a test runs the load on the schematic cells and integrates the kit model's gate-drain capacitance of the three threshold fingers over the sum line's swing. The hand figure must lie within 5% of the simulated charge, and it lay within 0.2% when the test was written. The extracted cells add their wiring from VGG, which the table above includes. The gate's charge on VGG depends only on its state, so both edges carry the same charge within 0.3%.

The rated load needs the most VGG decoupling at fs_m40, where the limit is the smallest of the gating corners and the charge among the largest. The plan expected ss_m40 to be the hardest. The table sizes the decoupling for one input's edge between one and two inputs high. The step bench of the BIASGEN page also switches all three inputs, from none high to all three, and that swing kicks VGG about 2.3 times as hard. BIASGEN therefore draws 110 pF on VGG, fifteen cmim devices of 70 um by 70 um, because MIM.g allows at most 5625 um2 in one device. On the step bench, on the sources of commit cbe3c66, that leaves the VGG disturbance row at 0.90 of its limit at fs_m40, its worst corner. The kit's low capacitor corner, which has 0.9 of the typical capacitance per area, was not simulated, and would take that figure to about the limit.

Kick with BIASGEN
~~~~~~~~~~~~~~~~~

``benches/biasgen/vgg_kick.sp`` runs BIASGEN on the rated load from VDDX = 1.2 V, with Iref = 100 nA from an ideal current source and VBB on VSS. After the operating point all 64 gates switch together once each way, 20 us apart. The deck prints the largest deviation of VGG and of VDD after each sum-line edge from their values just before it. ``signoff/biasgen_load.toml`` includes the rated load for it. The table gives the result on BIASGEN's schematic with the 51.5 pF of VGG decoupling drawn, from the run named under Runs below.

======  =============================  =============================  ======================  ============================
corner  VGG kick, sum lines fall (mV)  VGG kick, sum lines rise (mV)  larger kick over limit  VDD step, fall and rise (mV)
======  =============================  =============================  ======================  ============================
tt_27   5.58                           7.72                           7.1                     75.4, 60.2
ss_125  6.16                           9.97                           6.9                     87.4, 66.1
ff_125  1.78                           11.62                          8.5                     69.1, 51.7
tt_m40  4.94                           6.78                           7.5                     72.6, 58.7
ss_m40  5.13                           7.01                           7.7                     80.8, 63.7
sf_m40  4.70                           6.44                           7.2                     78.8, 57.4
fs_m40  5.02                           6.89                           7.7                     70.3, 60.5
sf_125  4.83                           11.38                          7.9                     80.6, 58.1
fs_125  3.86                           10.76                          7.7                     76.9, 61.5
======  =============================  =============================  ======================  ============================

Every gating corner fails the VGG disturbance row. The larger kick is the one after the sum lines rise at every corner. After the sum lines fall, VGG climbs by the figure of the fall column and still stands there 20 us later, when B falls again, while VDD stands 5.6 to 13.3 mV above its value before the edge. VGG follows VDD through the replica. Each edge of B couples into VDD through the 64 gates' input pMOS, and VDD, which has no decoupling of its own, moves by the figures of the last column. At the end of the run VGG lies 1.7 to 9.8 mV from where it started, the most at the 125 C corners, so 20 us does not settle it there. At fs_125 the operating point came only through ngspice's transient fallback and left VGG 38.3 mV under its target and VDD 12.2 mV over it, so that row starts from an unsettled state. The ideal source that drives B pushes the whole coupling of its edge into VDD. A gate that drives B would also draw B's charge from VDD, and the bench does not model those drivers. The Design review page gives the remedy of the fifth review (DR23 and DR24), a path that moves Q as fast as the load steps, with its benches driven through INV_1.

Runs
~~~~

``python -m censusgate.rated_load`` (``make biasgen-load``) wrote ``doc/biasgen_load.txt`` on the targets solved on BIASGEN's arrays, with INV_1's short pMOS fingers, at commit 1db3b69. ``taskset -c 0-5 signoff sim signoff/biasgen_load.toml vgg_kick --schematic`` at commit 97b55eb, six corners at a time, gave the kick table in 12 minutes, on the targets solved on BIASGEN's arrays and with the 51.5 pF drawn. With ``--schematic`` the rated load's MAJ3_1 and INV_1 are their schematics too, INV_1 with its short pMOS fingers. That bench drove B from an ideal source and BIASGEN had a single loop. The VGG disturbance row now runs on the step bench of the BIASGEN page, section Load steps, with the load driven through INV_1.

Seeded faults
-------------

Each fault is a patch that signoff's faults check applies to a copy of the project. Each must turn a passing check into a failing one, and each is added with the part it tests.

=============================  ==================================================  =================  =====================================================
fault                          patch                                               must fail          state
=============================  ==================================================  =================  =====================================================
solver spacing loosened        the nMOS strips 5 nm closer to VSS, a spacing that  drc                built as ``solver_rail_space``,
                               binds in INV_1                                                         ``tests/faults/solver_rail_space.patch``
threshold device too wide      each finger of MAJ3_1's threshold device 5 nm       lvs                built as ``threshold_width``,
                               wider, 0.915 um against 0.9 um, the least grid                         ``tests/faults/threshold_width.patch``
                               width more than 1% off
VGG connection cut             the Via1 from the threshold device's gate wire to   lvs                built as ``vgg_cut``, ``tests/faults/vgg_cut.patch``
                               its Metal2 drop to the VGG line left out
FA_1 carry wire missing        the wire from the first majority gate's output to   lvs                built as ``fa1_carry_wire``,
                               the inverter of NOT CARRY left out, with its stubs                     ``tests/faults/fa1_carry_wire.patch``
                               and vias
MAJ3B_1 body-bias pin swapped  the VBB and A labels exchanged                      lvs                ``censusgate:todo:fault:vbb_label_swap``
BIASGEN mirror off             one mirror array drawn with 20% more width, on      spec: target bias  ``censusgate:todo:fault:biasgen_mirror``
                               grid
=============================  ==================================================  =================  =====================================================

Each built fault is a ``[[fault]]`` entry of ``signoff/central.toml``, whose faults check rebuilds the patched copy with ``make cells`` and runs the check in the must-fail column, which must fail. ``tests/test_faults.py`` builds each patched copy and finds the change in the drawn cell: the Metal1 space broken in INV_1, only the threshold device widened in MAJ3_1, only the drop's Via1 missing, and in FA_1 only the carry's Metal2 and its two Via1 missing.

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

The table below gives the steps built so far, each from ``.ci/run`` on a fresh clone with an empty HOME, with FA_1 in the library: on 8 cores at commit 4c0ea4b, with nothing else running, and under ``taskset -c 0,1`` at commit 433d7e2, with other work on other cores. BIASGEN's benches took the pivot threshold below between the two commits, so the 2-core run has the slower BIASGEN runs. The ``.venv and pytest`` row is the whole ``make test`` less the steps that print their own times. signoff runs its checks side by side, so its checks' times overlap and add up to more than its whole.

==================================================  =======  =======  ===========================================
step                                                8 cores  2 cores  budget line
==================================================  =======  =======  ===========================================
.venv and pytest                                    100 s    158 s    install and pytest, 2 and 3 min
cells and LEF                                       13 s     12 s     cells, LEF, corners file check, 1 and 2 min
FA_1's composition, within cells and LEF            6.8 s    6.5 s
extract and characterise four Liberty corners       416 s    1352 s   2 and 8 min
central: drawn checks and logic at nine corners     67 s     277 s    1 and 4 min
central: arcs at four corners                       67 s     203 s    2 and 8 min
central: spec rows at nine corners                  92 s     353 s    2 and 8 min, with BIASGEN's rows
central: faults                                     41 s     72 s     1 and 4 min
central, whole                                      135 s    427 s
biasgen: BIASGEN's rows on its schematic, whole     113 s    566 s    2 and 8 min, with central's spec rows
whole                                               781 s    2520 s   14 and 45 min
==================================================  =======  =======  ===========================================

The whole run leaves 78% of the hour spare on 8 cores and 30% on 2 cores, more than the 20% that each release keeps. Before FA_1, at commits 4bde3d9 and 83104bd, it took 433 s and 1063 s. FA_1's composition takes under 7 s, well inside the cells line, where a flat solve reached no status in 580 s (Design review page, DR19).

Three lines do not hold, and ``censusgate:todo:ci_times`` lists them.

* Characterisation takes 416 s on 8 cores against 2 minutes and 1352 s on 2 cores against 8 minutes, against 76 s and 124 s before FA_1. One table point of FA_1 takes about 1.3 s against 0.3 s for MAJ3_1, since its netlist is five gates and its sum settles after three gate delays. FA_1 runs 18 transients for each corner, one for each arc and side state, and the six of CO repeat the input edges and side states of six of S's.
* The drawn checks and logic take 67 s and 277 s against 1 and 4 minutes, since FA_1's logic check gives each vector 6 us at the five corners without Liberty.
* The spec-rows step, central's spec rows and ``signoff/biasgen.toml`` together, takes 205 s on 8 cores against 2 minutes. On 2 cores it took 919 s against 8 minutes before the pivot threshold, and 531 s after it in the runs of the next section.

A step that measures over its line changes its method before another corner or cell is added. For characterisation, the next method is to time S and CO from one transient wherever they share an input edge and side state.

Spec rows and BIASGEN's runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Most of the spec-rows step goes to the 54 runs of BIASGEN's regulation and lowest-supply benches. At commit af5280d each of the six runs at ss_m40 took about a minute, because ngspice's default pivot threshold of 1e-13 rejected pivots of the arrays there, and the Sparse solver then reordered the matrix into 50 times the fill-in. Every run takes its first operating point by gmin stepping, which took about 1,070 of the 1,220 Newton iterations of the regulation bench at ss_m40 with no rail load and VDDX 1.08 V, because plain Newton iteration from zero does not converge on the arrays' strings. A few runs with the rated load fall back to ngspice's transient operating point at points of their sweep, and these are the slowest. signoff makes each run of a bench once and shares it between its checks, so the lowest-supply bench, which stands in for BIASGEN's function, costs no run of its own.

Since commit 00ba63e both benches set the pivot threshold to 1e-20, as the BIASGEN page says in its section Normal operation. No figure of BIASGEN's rows moved by more than 0.2 uV, or by more than 2e-6 of Iref in the i0_tracking row, and ``tests/test_same_figures.py`` holds every figure within 0.1% or 0.1 mV of the run at af5280d. A nodeset of VDD, VGG and the loop's inner nodes at the corner's targets left the regulation bench's iterations as they were, since the strings' inner nodes still start from zero.

The table below gives the step's runs under ``taskset -c 6,7`` at both commits, with other work on the machine. A CPU time is ngspice's user and system time, measured with the two commits' decks of each run side by side, one on each core. The signoff runs of ``signoff/biasgen.toml`` were made one after the other.

===================================================  =======  =======
run under taskset -c 6,7                             af5280d  00ba63e
===================================================  =======  =======
regulation bench, 36 runs, CPU time added up         635 s    424 s
lowest-supply bench, 18 runs, CPU time added up      252 s    192 s
the six runs at ss_m40 among them                    350 s    56 s
slowest run, CPU time                                81 s     73 s
signoff run signoff/biasgen.toml                     540 s    372 s
signoff run signoff/central.toml --only spec         165 s    159 s
the spec-rows step, both runs above                  705 s    531 s
===================================================  =======  =======

The spec-rows line still does not hold on 2 cores, at 531 s against 8 minutes. The 8-core line was not measured at either commit, and the table above gives it at 4c0ea4b. The runs with the rated load at 125 C take their transient fallback at different points under each solver setting, so the slowest run moved from ss_125 at VDDX 1.32 V to ss_125 at VDDX 1.08 V, and signoff now notes a transient fallback of the lowest-supply bench too, at fs_m40 with the rated load, whose figures did not move. The method must change further before another cell is added, and ``censusgate:todo:ci_times`` says so.

BIASGEN's step bench
~~~~~~~~~~~~~~~~~~~~

``benches/biasgen/steps.sp`` adds 54 runs of 202 us to ``signoff/biasgen.toml``, each with the driven rated load, two quiet gates and two sweeps that find the quiet gates' inverter threshold. BIASGEN's arrays are now one string instance with m=8 each, which made the regulation and lowest-supply runs cheaper too. The times below are from commit c39474a.

=====================================================  =======  =======
run                                                    8 cores  2 cores
=====================================================  =======  =======
the step bench alone, ``signoff sim`` of its 54 runs   123 s    365 s
``signoff run signoff/biasgen.toml``, whole            143 s    502 s
``.ci/run`` on a fresh clone, empty HOME               865 s
=====================================================  =======  =======

The 8-core column of the first two lines and the 2-core column were each run with nothing else on the machine, the 2-core runs under ``taskset -c 0,1``. The fresh clone's 865 s is over the 14 minutes of the whole line, where it was 781 s at commit 4c0ea4b. The whole run under ``taskset -c 0,1`` was not made again. ``signoff/biasgen.toml`` took 372 s on 2 cores before the step bench, so the step bench adds about 130 s there, and the spec-rows step stays over its 8-minute line. ``censusgate:todo:ci_times`` holds both.

Review cases
------------

The rows for replica headroom and quiet gates, the start-up conditions, the gating at -40 C, the per-corner millivolt limits, the 20% mirror fault, the 8-by-8 monitor arrays, the targets solved on those arrays and this budget come from the reviews of the plan. The Design review page gives each case with its fix and what covers it.
