* MAJ3_1 unit bias at one corner

* censusgate/sizing.py fills in the corner and the unit sizes, and runs the deck in its own folder.
* The deck solves the bias on single units as benches/corners/unit_study.sp does, with the design point's
* own units.

.lib cornerMOSlv.lib mos_@process@
.temp @temperature@

* Tighten the tolerances as the corner bench does, and bound the Newton iterations by count
.options reltol=1e-6 vntol=1e-9 itl1=200

* Name the unit sizes
.param unit_pw=@pmos_width@ unit_pl=@pmos_length@
.param unit_nf=@nmos_finger_width@ unit_nl=@nmos_length@

* Solve VDD: Iref into the source of a unit pMOS, gate and drain at VSS
Ipmos 0 vdd_solve 100n
XMP 0 0 vdd_solve vdd_solve sg13_lv_pmos w={unit_pw} l={unit_pl} ng=1 m=1

* Solve VGG: Iref into a diode-connected nMOS unit of two fingers
Inmos 0 vgg_solve 100n
XMN vgg_solve vgg_solve 0 0 sg13_lv_nmos w={2*unit_nf} l={unit_nl} ng=2 m=1

* Solve again with the bias off by the target-bias row's current limit, for the floors' guard band
.param low_current=@low_current@ high_current=@high_current@
Ipmos_low 0 vdd_low_solve {low_current}
XMPLOW 0 0 vdd_low_solve vdd_low_solve sg13_lv_pmos w={unit_pw} l={unit_pl} ng=1 m=1
Inmos_low 0 vgg_low_solve {low_current}
XMNLOW vgg_low_solve vgg_low_solve 0 0 sg13_lv_nmos w={2*unit_nf} l={unit_nl} ng=2 m=1
Inmos_high 0 vgg_high_solve {high_current}
XMNHIGH vgg_high_solve vgg_high_solve 0 0 sg13_lv_nmos w={2*unit_nf} l={unit_nl} ng=2 m=1

.control
set num_threads=1
set numdgt=10
op
let vdd = v(vdd_solve)
let vgg = v(vgg_solve)
let vdd_low = v(vdd_low_solve)
let vgg_low = v(vgg_low_solve)
let vgg_high = v(vgg_high_solve)
print vdd
print vgg
print vdd_low
print vgg_low
print vgg_high
.endc

.end
