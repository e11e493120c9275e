* Unit bias bench

* censusgate/corners.py fills in the process, the temperature and the library's unit devices from
* censusgate/units.py, and runs the deck in its own folder.

.lib cornerMOSlv.lib mos_@process@
.temp @temperature@

* Name the library's unit devices
* Each w is the total width of the unit's fingers.
.param unit_pmos_w=@unit_pmos_w@ unit_pmos_l=@unit_pmos_l@ unit_pmos_fingers=@unit_pmos_fingers@
.param unit_nmos_w=@unit_nmos_w@ unit_nmos_l=@unit_nmos_l@ unit_nmos_fingers=@unit_nmos_fingers@

* Tighten the tolerances, because the default reltol of 1e-3 allows 0.5 mV at VDD.
* Bound the Newton iterations by count, so a run that does not converge stops.
.options reltol=1e-6 vntol=1e-9 itl1=200

* Solve VDD: Iref into the source of a unit pMOS, gate and drain at 0
Ipmos 0 vdd_solve 100n
XMP 0 0 vdd_solve vdd_solve sg13_lv_pmos w={unit_pmos_w} l={unit_pmos_l} ng={unit_pmos_fingers} m=1

* Solve VGG: Iref into a diode-connected unit nMOS
Inmos 0 vgg_solve 100n
XMN vgg_solve vgg_solve 0 0 sg13_lv_nmos w={unit_nmos_w} l={unit_nmos_l} ng={unit_nmos_fingers} m=1

* Solve again at 10% more current, for the study's sensitivity columns
Ipmos_step 0 vdd_step_solve 110n
XMPS 0 0 vdd_step_solve vdd_step_solve sg13_lv_pmos w={unit_pmos_w} l={unit_pmos_l} ng={unit_pmos_fingers} m=1
Inmos_step 0 vgg_step_solve 110n
XMNS vgg_step_solve vgg_step_solve 0 0 sg13_lv_nmos w={unit_nmos_w} l={unit_nmos_l} ng={unit_nmos_fingers} m=1

* Solve at the currents of the specification's limits, for the millivolts derived from them
* Target bias: 5% of current either way on both devices
Ipmos_up5 0 vdd_up5_solve 105n
XMPU5 0 0 vdd_up5_solve vdd_up5_solve sg13_lv_pmos w={unit_pmos_w} l={unit_pmos_l} ng={unit_pmos_fingers} m=1
Ipmos_down5 0 vdd_down5_solve 95n
XMPD5 0 0 vdd_down5_solve vdd_down5_solve sg13_lv_pmos w={unit_pmos_w} l={unit_pmos_l} ng={unit_pmos_fingers} m=1
Inmos_up5 0 vgg_up5_solve 105n
XMNU5 vgg_up5_solve vgg_up5_solve 0 0 sg13_lv_nmos w={unit_nmos_w} l={unit_nmos_l} ng={unit_nmos_fingers} m=1
Inmos_down5 0 vgg_down5_solve 95n
XMND5 vgg_down5_solve vgg_down5_solve 0 0 sg13_lv_nmos w={unit_nmos_w} l={unit_nmos_l} ng={unit_nmos_fingers} m=1

* VGG disturbance: 2% of threshold current either way
Inmos_up2 0 vgg_up2_solve 102n
XMNU2 vgg_up2_solve vgg_up2_solve 0 0 sg13_lv_nmos w={unit_nmos_w} l={unit_nmos_l} ng={unit_nmos_fingers} m=1
Inmos_down2 0 vgg_down2_solve 98n
XMND2 vgg_down2_solve vgg_down2_solve 0 0 sg13_lv_nmos w={unit_nmos_w} l={unit_nmos_l} ng={unit_nmos_fingers} m=1

* Low-output rise: a driven input pMOS losing 10% of its current
Ipmos_down10 0 vdd_down10_solve 90n
XMPD10 0 0 vdd_down10_solve vdd_down10_solve sg13_lv_pmos w={unit_pmos_w} l={unit_pmos_l} ng={unit_pmos_fingers} m=1

* Add copies for the current check, driven at the solved voltages in the control section
Vpmos vdd_check 0 0
XMPC 0 0 vdd_check vdd_check sg13_lv_pmos w={unit_pmos_w} l={unit_pmos_l} ng={unit_pmos_fingers} m=1
Vnmos vgg_check 0 0
XMNC vgg_check vgg_check 0 0 sg13_lv_nmos w={unit_nmos_w} l={unit_nmos_l} ng={unit_nmos_fingers} m=1

.control
set num_threads=1
set numdgt=10

* Solve both bias voltages
op
let vdd = v(vdd_solve)
let vgg = v(vgg_solve)
let vdd_step = v(vdd_step_solve) - vdd
let vgg_step = v(vgg_step_solve) - vgg
let vdd_up5 = v(vdd_up5_solve) - vdd
let vdd_down5 = vdd - v(vdd_down5_solve)
let vdd_down10 = vdd - v(vdd_down10_solve)
let vgg_up5 = v(vgg_up5_solve) - vgg
let vgg_down5 = vgg - v(vgg_down5_solve)
let vgg_up2 = v(vgg_up2_solve) - vgg
let vgg_down2 = vgg - v(vgg_down2_solve)
print vdd
print vgg
print vdd_step
print vgg_step
print vdd_up5
print vdd_down5
print vdd_down10
print vgg_up5
print vgg_down5
print vgg_up2
print vgg_down2

* Drive the check copies at the solved voltages
alter Vpmos dc = vdd
alter Vnmos dc = vgg
op
let pmos_current = -i(Vpmos)
let nmos_current = -i(Vnmos)
print pmos_current
print nmos_current
.endc

.end
