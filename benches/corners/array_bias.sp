* Array bias bench

* censusgate/corners.py fills in the process and the temperature, writes BIASGEN's schematic beside the
* deck as biasgen.sp, and runs the deck in its own folder. The arrays are BIASGEN's own subcircuits,
* biased as BIASGEN biases its monitor XPMON into XNMON and its replica XPREP into XNVGG, and the code
* refuses a deck whose arrays or their bias differ from BIASGEN's.

.lib cornerMOSlv.lib mos_@process@
.temp @temperature@

* Take the arrays from BIASGEN's schematic
.include biasgen.sp

* Tighten the tolerances, because the default reltol of 1e-3 allows 0.5 mV at VDD.
* Bound the Newton iterations by count, so a run that does not converge stops.
.options reltol=1e-6 vntol=1e-9 itl1=200

* Solve VDD and VGG: Iref into the pMOS array's source, gate at 0, drain on the diode-connected nMOS array
Iref 0 vdd 100n
XPMON vgg 0 vdd vdd BIASGEN_PARRAY
XNMON vgg vgg 0 0 BIASGEN_NARRAY

.control
set num_threads=1
set numdgt=10

* Solve the target bias; the plot op1 keeps it for the steps below
op
print vdd
print vgg

* Solve the same arrays at 10% more current, for the study's sensitivity columns
alter Iref dc = 110n
op
let vdd_step = v(vdd) - op1.vdd
let vgg_step = v(vgg) - op1.vgg
print vdd_step
print vgg_step

* Solve at the currents of the specification's limits, for the millivolts derived from them
* Target bias: 5% of current either way
alter Iref dc = 105n
op
let vdd_up5 = v(vdd) - op1.vdd
let vgg_up5 = v(vgg) - op1.vgg
print vdd_up5
print vgg_up5
alter Iref dc = 95n
op
let vdd_down5 = op1.vdd - v(vdd)
let vgg_down5 = op1.vgg - v(vgg)
print vdd_down5
print vgg_down5

* VGG disturbance: 2% of threshold current either way
alter Iref dc = 102n
op
let vgg_up2 = v(vgg) - op1.vgg
print vgg_up2
alter Iref dc = 98n
op
let vgg_down2 = op1.vgg - v(vgg)
print vgg_down2

* Low-output rise: 10% less current
alter Iref dc = 90n
op
let vdd_down10 = op1.vdd - v(vdd)
print vdd_down10
.endc

.end
