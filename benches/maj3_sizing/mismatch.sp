* MAJ3_1 mismatch sample

* censusgate/sizing.py fills in the corner, the sizes and the seed, and runs the deck in its own folder.
* The gates take the kit's local mismatch. The bias devices and the reference device have none
* (mm_ok=0), because the monitors' share of the spread is computed apart.

.lib cornerMOSlv.lib mos_@process@_mismatch
.temp @temperature@
.include @gate@

* Tighten the tolerances as the corner bench does, and bound the Newton iterations by count
.options reltol=1e-6 vntol=1e-9 itl1=200

* Name the sizes
.param unit_pw=@pmos_width@ unit_pl=@pmos_length@
.param unit_nf=@nmos_finger_width@ unit_nl=@nmos_length@
.param inv_pw=@inverter_pmos_width@ inv_pl=@inverter_pmos_length@ inv_pg=@inverter_pmos_fingers@
.param inv_nw=@inverter_nmos_width@ inv_nl=@inverter_nmos_length@ inv_ng=@inverter_nmos_fingers@

* Solve the bias with units free of mismatch
Ipmos 0 vdd_solve 100n
XMP 0 0 vdd_solve vdd_solve sg13_lv_pmos w={unit_pw} l={unit_pl} ng=1 m=1 mm_ok=0
Inmos 0 vgg_solve 100n
XMN vgg_solve vgg_solve 0 0 sg13_lv_nmos w={2*unit_nf} l={unit_nl} ng=2 m=1 mm_ok=0
Evdd vdd 0 vdd_solve 0 1
Evgg vgg 0 vgg_solve 0 1
Ehalf half 0 vdd_solve 0 0.5

* Offset the threshold device's gate in gates with one and two inputs high, as the corner bench does
Voffset vgg_offset vgg 0
XH1 vdd 0 0 y_one vdd 0 vgg_offset maj3
XH2 vdd vdd 0 y_two vdd 0 vgg_offset maj3
Vreference half reference_drain 0
XMR reference_drain vgg_offset 0 0 sg13_lv_nmos w={3*unit_nf} l={unit_nl} ng=3 m=1 mm_ok=0

.control
set num_threads=1
set numdgt=10

* Draw the sample, since mc_source reads the circuit again and draws every mismatch value from the seed
setseed @seed@
mc_source

* Find the threshold current at which each decision turns
dc Voffset -0.15 0.15 0.5m
meas dc one_high_crossing find i(Vreference) when v(y_one)=v(half)
meas dc two_high_crossing find i(Vreference) when v(y_two)=v(half)
meas dc offset_free find i(Vreference) at=0
let one_high_current = one_high_crossing
let two_high_current = two_high_crossing
let reference_current = offset_free
print one_high_current
print two_high_current
print reference_current
.endc

.end
