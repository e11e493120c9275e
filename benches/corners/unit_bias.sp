* Unit bias bench

* censusgate/corners.py fills in the process and temperature and runs the deck in its own folder.

.lib cornerMOSlv.lib mos_@process@
.temp @temperature@

* Tighten the tolerances, because the default reltol of 1e-3 allows 0.5 mV at VDD.
* Bound the Newton iterations by count, so a run that does not converge stops.
.options reltol=1e-6 vntol=1e-9 itl1=200

* Solve VDD: Iref into the source of a unit pMOS, gate and drain at 0
Ipmos 0 vdd_solve 100n
XMP 0 0 vdd_solve vdd_solve sg13_lv_pmos w=0.5u l=5u ng=1 m=1

* Solve VGG: Iref into a diode-connected unit nMOS
Inmos 0 vgg_solve 100n
XMN vgg_solve vgg_solve 0 0 sg13_lv_nmos w=0.5u l=5u ng=1 m=1

* Solve again at 10% more current, for the study's sensitivity columns
Ipmos_step 0 vdd_step_solve 110n
XMPS 0 0 vdd_step_solve vdd_step_solve sg13_lv_pmos w=0.5u l=5u ng=1 m=1
Inmos_step 0 vgg_step_solve 110n
XMNS vgg_step_solve vgg_step_solve 0 0 sg13_lv_nmos w=0.5u l=5u ng=1 m=1

* Add copies for the current check, driven at the solved voltages in the control section
Vpmos vdd_check 0 0
XMPC 0 0 vdd_check vdd_check sg13_lv_pmos w=0.5u l=5u ng=1 m=1
Vnmos vgg_check 0 0
XMNC vgg_check vgg_check 0 0 sg13_lv_nmos w=0.5u l=5u ng=1 m=1

.control
set num_threads=1
set numdgt=10

* Solve both bias voltages
op
let vdd = v(vdd_solve)
let vgg = v(vgg_solve)
let vdd_step = v(vdd_step_solve) - vdd
let vgg_step = v(vgg_step_solve) - vgg
print vdd
print vgg
print vdd_step
print vgg_step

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
