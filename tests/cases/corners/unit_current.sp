* Unit device currents at a given bias

* tests/test_corners.py fills in the voltages. The devices are written again here, not taken from the bench,
* so that a wrong size or multiplier in the bench shows as a wrong current.

.lib cornerMOSlv.lib mos_tt
.temp 27

* Drive each unit pMOS at its source, gate and drain at 0
Vpmos_at pmos_at 0 @vdd@
XMPA 0 0 pmos_at pmos_at sg13_lv_pmos w=0.3u l=2.295u ng=1 m=1
Vpmos_below pmos_below 0 @vdd_below@
XMPB 0 0 pmos_below pmos_below sg13_lv_pmos w=0.3u l=2.295u ng=1 m=1

* Drive each diode-connected unit nMOS
Vnmos_at nmos_at 0 @vgg@
XMNA nmos_at nmos_at 0 0 sg13_lv_nmos w=0.6u l=6.36u ng=2 m=1
Vnmos_below nmos_below 0 @vgg_below@
XMNB nmos_below nmos_below 0 0 sg13_lv_nmos w=0.6u l=6.36u ng=2 m=1

.control
set num_threads=1
set numdgt=10
op
let pmos_at_vdd = -i(Vpmos_at)
let pmos_below_vdd = -i(Vpmos_below)
let nmos_at_vgg = -i(Vnmos_at)
let nmos_below_vgg = -i(Vnmos_below)
print pmos_at_vdd
print pmos_below_vdd
print nmos_at_vgg
print nmos_below_vgg
.endc

.end
