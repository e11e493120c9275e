MAJ3_1 sizing
=============

This page gives the device sizes of MAJ3_1 and the study that chose them. Every simulated figure on this page comes from one run of ``python -m censusgate.sizing``, which also writes every figure per corner into ``doc/maj3_sizing.txt``. The kit's mismatch parameters come from the kit's model files, as the section Mismatch says.

The design
----------

MAJ3_1 is the three-input majority gate of the paper on threshold-logic gates of subthreshold MOSFET circuits (section 3.1), with three inputs and a threshold of 1.5 units. Three input pMOS units run from VDD to the sum line, each with its gate on one input and its bulk on VDD. A threshold nMOS of 1.5 units runs from the sum line to VSS with its gate on VGG. An output inverter drives Y from the sum line.

With m inputs at VDD, 3 - m input units conduct against the threshold device. The sum line is high for m = 0 and 1 and low for m = 2 and 3, so Y is high when at least two inputs are high. The nMOS unit is two equal fingers, and the threshold device is three fingers of that shape. The output inverter is skewed, so that its switching threshold lies between the sum-line levels at one and at two inputs high at every corner.

The study chose the point c-pw. Its devices, for the CDL, are these.

==================  ============  =============  ======  =======  =======
device              model         finger W (um)  L (um)  fingers  devices
==================  ============  =============  ======  =======  =======
input A, B and C    sg13_lv_pmos  0.300          2.295   1        3
threshold, on VGG   sg13_lv_nmos  0.300          6.360   3        1
inverter pMOS       sg13_lv_pmos  0.905          0.500   1        1
inverter nMOS       sg13_lv_nmos  0.300          0.500   1        1
==================  ============  =============  ======  =======  =======

The threshold device is one device of three fingers, so its total width is three finger widths. The pMOS unit is one input device, and the nMOS unit, which the bias generator's monitors use, is two fingers of the threshold device's shape.

Which bound sets each size
~~~~~~~~~~~~~~~~~~~~~~~~~~

=====================  ==========================================================================
size                   set by
=====================  ==========================================================================
pMOS unit width        the narrowest finger that holds a contact
pMOS unit length       the replica headroom at sf_125, with the bias off by 5% of current
nMOS finger width      the narrowest finger that holds a contact
nMOS unit length       the VGG floor at ff_125, with the bias off by 5% of current
inverter pMOS width    the margin at ff_125 between the threshold and the level at two inputs high, with 2 mV to spare
inverter lengths       the shortest length of the library's logic devices (Row cells, Device sizes)
inverter nMOS width    the narrowest finger that holds a contact
=====================  ==========================================================================

At a given W/L, a device's area grows as the square of its width, so each unit takes the narrowest finger. The VGG floor bounds the nMOS unit's W/L from above and so sets its length. The replica headroom then bounds the pMOS unit's W/L and sets its length. Local mismatch sets no size, because the chosen units hold the decision beyond 4 sigma at every corner.

The two floors hold with the bias off by the target-bias row's limit, because BIASGEN will be held only to that row. The VGG floor is judged on VGG solved at 95% of Iref, and the replica headroom on VDD solved at 95% of Iref less VGG solved at 105%. In the run of ``python -m censusgate.sizing`` made before the guard band was added, the searches stopped at 5.965 um for the nMOS unit and 1.990 um for the pMOS unit. The guard band lengthens them to 6.360 um and 2.295 um.

The inverter search asks for 62 mV, 2 mV more than the margin bound. The specification's bench on the extracted cell finds the inverter's threshold by another sweep, through the whole gate. With a margin of exactly 60 mV at ff_125, the two methods put the margin on either side of the bound by about 0.01 mV.

How the study runs
------------------

``python -m censusgate.sizing`` runs every step below and prints its progress. It runs each ngspice process with one thread in its own folder under ``build/sizing``, on a pool of four workers. Each search is a bisection on the 5 nm grid, bounded by the number of steps it can need. Every failed run, ngspice error, missing value or unparsed line stops the study with an error.

1. It reads the kit's mismatch parameters.
2. It searches the shortest nMOS unit length, with the narrowest fingers, that holds the guarded VGG floor at every corner. The bench ``benches/maj3_sizing/bias.sp`` solves VDD and VGG with ideal sources on single units, as the corner bench did before it moved to BIASGEN's arrays, but with the design point's own units.
3. It searches the shortest pMOS unit length, at the narrowest width, that holds the guarded replica headroom at every corner with that nMOS unit. Both searches run from 0.5 um to the model's longest length of 10 um.
4. For each of three sets of units it skews the output inverter two ways. One search widens the inverter pMOS over an nMOS of the least size. The other lengthens the inverter nMOS under a pMOS of the least size. Each finds the least size that lifts the threshold far enough above the sum level at two and three inputs high to meet the margin bound and 2 mV more at the margin corners.
5. It runs ``benches/maj3_sizing/corner.sp`` on every design point at every corner and checks every bound.
6. It chooses the point of least area that meets every bound.
7. It runs fixed-seed mismatch samples of the chosen point at tt_27 with ``benches/maj3_sizing/mismatch.sp``.

The whole study took 387 s on this machine, in the run that gave the figures on this page.

The corner bench
~~~~~~~~~~~~~~~~

The corner bench solves each corner's VDD and VGG, with Iref = 100 nA, and copies them onto ideal rails. A unit pMOS with its gate and drain at VSS sets VDD, and a diode-connected nMOS unit sets VGG. Four copies of the gate hold zero to three inputs at VDD, each on its own supply ammeter. The bench gives these figures.

* The sum-line level at each input count, from the operating point.
* The output inverter's switching threshold, the input at which its output is VDD/2, from a DC sweep of a lone copy in 1 mV steps.
* The margin, the least distance of a sum-line level from the threshold on its correct side. With the levels in order, this is the smaller of the distances at one and at two inputs high. A negative margin is a wrong output.
* The static supply current at each input count and its largest, in units of Iref.
* Each unit's current slope at its bias, from solves at 1% more and 1% less current.
* VDD solved at 95% of Iref, and VGG at 95% and 105%, for the guarded floors.
* The decision headroom at one and at two inputs high. A DC sweep offsets the threshold device's gate in a gate with one and a gate with two inputs high. The headroom is the natural log of the factor by which the threshold device's current must change before Y crosses VDD/2. It includes the inverter's threshold and the real levels of the sum line.

Bounds
~~~~~~

=================  ========================================================  ===========================================
bound              limit                                                     corners
=================  ========================================================  ===========================================
margin             at least 60 mV                                            tt_27, ss_125, ff_125, tt_m40, ss_m40
VGG floor          VGG at 95% of Iref at least 4 kT/q                        all nine
replica headroom   VDD at 95% less VGG at 105% of Iref at least 4 kT/q       all nine
static current     at most 3.5 Iref at the worst input count                 all nine
mismatch           decision headroom at least 4 sigma at one and two high    all nine
=================  ========================================================  ===========================================

The nine corners are tt_27, ss_125, ff_125, tt_m40, ss_m40, sf_m40, fs_m40, sf_125 and fs_125. The study reports the margin at the four skewed corners as well.

Mismatch
--------

The kit's ngspice models of ihp-sg13g2 hold the local mismatch of sg13_lv_nmos and sg13_lv_pmos in ``sg13g2_moslv_mismatch.lib``, in the folder ``libs.tech/ngspice/models``. The mismatch sections of ``cornerMOSlv.lib``, such as ``mos_tt_mismatch``, include it. ``sg13g2_moslv_mod_mismatch.lib`` draws each value once per device instance with agauss. It divides the threshold and current-factor values by the square root of m W L in um2, and applies the width and length values unscaled. The study reads the values from the file and checks that scaling in the model file.

==================  ============  ============
parameter           sg13_lv_nmos  sg13_lv_pmos
==================  ============  ============
threshold           3.9 mV um     2.2 mV um
current factor      0.50 % um     0.33 % um
width, per device   4 nm          4 nm
length, per device  2 nm          2 nm
==================  ============  ============

The threshold values match the plan's first reading.

How the spreads combine
~~~~~~~~~~~~~~~~~~~~~~~

Each spread is taken in natural-log current. A device's spread adds in squares its threshold term, its current-factor term, and its width and length terms. The threshold term is the unit's current slope at its bias times the kit's threshold value over the square root of the device's area. The width and length terms come from bench devices drawn one kit sigma wider or longer. The slopes come from each corner's own run. At tt_27 the chosen pMOS unit has 1.39 % per mV and the nMOS unit 1.82 % per mV. The chosen pMOS unit has a larger W/L than the 0.5 um by 5 um unit of the corner study, so it sits deeper in weak inversion and its slope is larger.

The decision with one input high sets two input units against the threshold device, and the decision with two inputs high sets one against it. The devices of a gate are independent, so their spreads add in squares.

The bias generator's monitors shift every gate alike. The regulated VDD cancels the pMOS monitor's own offset, because that offset moves the input current and the replica's current together. The pMOS replica and the nMOS diode remain. Each is an array of 64 units, 8 parallel strings of 8 in series, and the study takes its spread as that of one unit over the square root of 64. This share adds in squares to the gate's own.

The number of sigma is the decision headroom over the combined spread, at each corner. The results table gives the least over the corners for each design point. The plan asked for a unit area of at least 2.5 um2 from mismatch. The chosen units are smaller and still hold the decision beyond 4 sigma.

Mismatch samples
~~~~~~~~~~~~~~~~

ngspice runs the kit's mismatch sections cleanly here. In each sample, ``setseed`` fixes the seed and ``mc_source`` reads the circuit again, so each device instance draws its own values. ``python -m censusgate.sizing`` ran 120 samples of the chosen point at tt_27, seeds 1 to 120, each in its own process. The gates carry the kit's mismatch, and the bias devices carry none, so the samples hold the gate's own share without the monitors.

=======================  ===================  ===================
figure                   one input high       two inputs high
=======================  ===================  ===================
mean headroom            0.2977               0.3909
its standard deviation   0.0409               0.0559
standard error of that   0.0026               0.0036
least headroom           0.2035               0.2362
hand spread, gate only   0.0408               0.0493
=======================  ===================  ===================

Every sample decides correctly at both input counts. With one input high the samples agree with the hand spread. With two inputs high their spread is 13% above the hand value, about 1.8 standard errors. The hand calculation leaves out the output inverter's mismatch, which the samples include. Scaled by that ratio, the worst decision with two inputs high still holds more than 5 sigma.

Results
-------

Design points
~~~~~~~~~~~~~

Point a is the plan's unit of 0.5 um by 5 um for the pMOS, with the nMOS unit's fingers chosen for the same W/L of 0.1. Point b is a longer, narrower unit of 0.3 um by 10 um, with nMOS fingers of the same size. Point c takes the lengths that the searches set. The suffix pw marks an inverter skewed by its pMOS width, and nl one skewed by its nMOS length. Point b needs no skew, so its two inverter searches give the same sizes, and b-nl is not listed again.

=====  ==============  ===================  ==================  ==================
point  pMOS unit (um)  nMOS unit (um)       inverter pMOS (um)  inverter nMOS (um)
=====  ==============  ===================  ==================  ==================
a-pw   0.5 by 5        2 fingers 0.3 by 6   0.440 by 0.5        0.3 by 0.5
a-nl   0.5 by 5        2 fingers 0.3 by 6   0.3 by 0.5          0.3 by 1.655
b-pw   0.3 by 10       2 fingers 0.3 by 10  0.3 by 0.5          0.3 by 0.5
c-pw   as above        as above             as above            as above
c-nl   as above        as above             0.3 by 0.5          0.3 by 3.905
=====  ==============  ===================  ==================  ==================

Here as above means the chosen sizes of the section The design.

The next table is from ``python -m censusgate.sizing``. Its margin is the least over the five margin corners, and it is also the least over all nine for every point. The floor columns give the least slack of the guarded floors over the nine corners.

=====  ==========  ===============  ==============  ===============  ================  ===============  ===============  ==========
point  area (um2)  margin (mV)      static (Iref)   VGG floor        headroom          sigma, one       sigma, two       all bounds
                                                    slack (mV)       slack (mV)        high             high
=====  ==========  ===============  ==============  ===============  ================  ===============  ===============  ==========
a-pw   13.270      62.2 at ff_125   1.67 at ff_125  -3.09 at ff_125  30.50 at sf_125   7.54 at fs_m40   8.40 at ss_m40   not met
a-nl   13.546      62.0 at ff_125   1.65 at ff_125  -3.09 at ff_125  30.50 at sf_125   7.62 at fs_m40   8.29 at ss_m40   not met
b-pw   18.300      104.2 at ff_125  1.73 at ff_125  27.34 at ff_125  131.42 at sf_m40  10.68 at fs_m40  12.54 at ss_m40  met
c-pw   8.392       62.0 at ff_125   1.68 at ff_125  0.02 at ff_125   0.05 at sf_125    6.24 at fs_m40   6.42 at fs_m40   met
c-nl   9.111       62.0 at ff_125   1.63 at ff_125  0.02 at ff_125   0.05 at sf_125    6.45 at fs_m40   6.14 at ss_m40   met
=====  ==========  ===============  ==============  ===============  ================  ===============  ===============  ==========

Points a-pw and a-nl miss the guarded VGG floor at ff_125, because their 6 um nMOS unit is too short for it. Of the points that meet every bound, c-pw has the least area. Widening the inverter pMOS gives the skew with less area than lengthening the inverter nMOS, for both a and c. The plan's first inverter, four 0.5 um by 5 um pMOS in parallel over a 0.5 um by 20 um nMOS, was not simulated, because its nMOS is longer than the model's range.

VDD and VGG at each corner
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each design point's units set its own bias. The values are in mV, from ``python -m censusgate.sizing``.

======  =====  =====  =====  =====  =====  =====
corner  VDD a  VGG a  VDD b  VGG b  VDD c  VGG c
======  =====  =====  =====  =====  =====  =====
tt_27   468.4  254.3  587.4  275.1  447.5  256.4
ss_125  478.0  244.2  630.8  271.7  456.5  246.9
ff_125  363.2  137.6  500.8  168.7  332.1  140.7
tt_m40  486.1  293.0  586.8  308.5  468.3  294.5
ss_m40  538.4  347.4  644.3  360.4  524.1  348.6
sf_m40  457.5  320.2  554.5  334.4  436.7  321.5
fs_m40  512.2  266.3  615.5  282.9  496.2  268.0
sf_125  393.0  216.8  534.9  245.5  365.0  219.7
fs_125  450.4  163.1  599.9  193.8  427.2  166.2
======  =====  =====  =====  =====  =====  =====

The nMOS unit of point a has the W/L of a 0.5 um by 5 um device, yet its VGG at ff_125 lies close to the floor. Its 0.3 um fingers make it stronger than the single 0.5 um by 5 um finger of the corner study (``python -m censusgate.corners --study``), whose VGG at ff_125 lies well above the floor.

The chosen point at each corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures are from ``python -m censusgate.sizing``. Voltages are in mV and currents in Iref. The sum columns give the sum-line level with 0 to 3 inputs high.

======  =======  =====  =====  =====  =====  =====  =========  ======  ===========  ========  ========
corner  VDD-VGG  4kT/q  sum 0  sum 1  sum 2  sum 3  threshold  margin  static, max  sigma, 1  sigma, 2
======  =======  =====  =====  =====  =====  =====  =========  ======  ===========  ========  ========
tt_27   191.2    103.5  407.5  374.5  48.2   0.0    184.2      136.0   1.57         7.31      7.88
ss_125  209.6    137.2  407.9  368.0  61.7   0.0    196.8      135.2   1.57         8.79      9.81
ff_125  191.4    137.2  283.7  243.1  56.2   0.2    118.2      62.0    1.68         9.94      9.41
tt_m40  173.8    80.4   433.9  405.2  41.0   0.0    198.6      157.5   1.57         6.25      6.45
ss_m40  175.5    80.4   489.4  460.5  42.7   0.0    237.2      194.5   1.56         6.38      6.48
sf_m40  115.1    80.4   403.2  376.1  41.8   0.0    214.4      161.7   1.54         6.27      6.63
fs_m40  228.2    80.4   460.8  430.6  40.3   0.0    183.1      142.8   1.59         6.24      6.42
sf_125  145.3    137.2  318.6  281.2  60.7   0.1    173.0      108.1   1.56         8.70      10.05
fs_125  260.9    137.2  377.6  335.7  58.3   0.0    142.2      83.9    1.61         9.32      9.65
======  =======  =====  =====  =====  =====  =====  =========  ======  ===========  ========  ========

The output Y sits within 5.9 mV of its rail at every corner and input count, the largest distance being at ff_125.

Slack against the bounds
------------------------

The chosen point meets three bounds with almost nothing to spare beyond their guard bands. These are the guarded VGG floor at ff_125, the guarded replica headroom at sf_125 and the margin at ff_125. This is what choosing the least area means. The floors keep the 5% of current that the target bias row allows BIASGEN, and the margin keeps 2 mV for the difference between this study's bench and the specification's.

What was run and what was not
-----------------------------

``python -m censusgate.sizing`` ran every search, every design point at the nine corners, and the mismatch samples. ``tests/test_sizing.py`` checks the study's code. It compares the static current with no input high against the threshold device and the inverter driven at the reported operating point in a second simulation, and against 1.5 units by hand. It also drives the inverter at the reported threshold, and compares each device's hand spread with 200 devices drawn from the kit's mismatch section.

These were not run.

* BIASGEN. The bias comes from ideal sources, and the monitors are single units in the bias bench. The 8 by 8 arrays were not simulated, and their averaging over 64 units is assumed.
* A drawn or extracted cell. The figures hold no wiring, junction or parasitic effects of a layout.
* Transients. The study gives no delay, slew or input capacitance.
* The corners ff_m40, tt_150 and ff_150, and any Iref other than 100 nA.
* Mismatch samples at any corner but tt_27, of any point but c-pw, or with the monitors drawn.
* The plan's first inverter, as the section Design points says.
