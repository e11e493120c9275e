* MAJ3_1 sizing bench at one corner

* censusgate/sizing.py fills in the corner, the sizes and the kit's width and length sigmas,
* and runs the deck in its own folder.

.lib cornerMOSlv.lib mos_@process@
.temp @temperature@
.include @gate@

* Tighten the tolerances as the corner bench does, and bound the Newton iterations by count
.options reltol=1e-6 vntol=1e-9 itl1=200

* Name the sizes with long names, because ngspice reserves short ones such as ln
.param unit_pw=@pmos_width@ unit_pl=@pmos_length@
.param unit_nf=@nmos_finger_width@ unit_nl=@nmos_length@
.param inv_pw=@inverter_pmos_width@ inv_pl=@inverter_pmos_length@ inv_pg=@inverter_pmos_fingers@
.param inv_nw=@inverter_nmos_width@ inv_nl=@inverter_nmos_length@ inv_ng=@inverter_nmos_fingers@
.param pmos_dw=@pmos_width_sigma@ pmos_dl=@pmos_length_sigma@
.param nmos_dw=@nmos_width_sigma@ nmos_dl=@nmos_length_sigma@

* Solve VDD: Iref into the source of a unit pMOS, gate and drain at VSS
Ipmos 0 vdd_solve 100n
XMP 0 0 vdd_solve vdd_solve sg13_lv_pmos w={unit_pw} l={unit_pl} ng=1 m=1

* Solve VGG: Iref into a diode-connected nMOS unit of two fingers
Inmos 0 vgg_solve 100n
XMN vgg_solve vgg_solve 0 0 sg13_lv_nmos w={2*unit_nf} l={unit_nl} ng=2 m=1

* Solve again at 1% more and 1% less current, for each unit's slope at its bias
Ipmos_up 0 vdd_up_solve 101n
XMPU 0 0 vdd_up_solve vdd_up_solve sg13_lv_pmos w={unit_pw} l={unit_pl} ng=1 m=1
Ipmos_down 0 vdd_down_solve 99n
XMPD 0 0 vdd_down_solve vdd_down_solve sg13_lv_pmos w={unit_pw} l={unit_pl} ng=1 m=1
Inmos_up 0 vgg_up_solve 101n
XMNU vgg_up_solve vgg_up_solve 0 0 sg13_lv_nmos w={2*unit_nf} l={unit_nl} ng=2 m=1
Inmos_down 0 vgg_down_solve 99n
XMND vgg_down_solve vgg_down_solve 0 0 sg13_lv_nmos w={2*unit_nf} l={unit_nl} ng=2 m=1

* Solve again with the bias off by the target-bias row's current limit, for the floors' guard band
.param low_current=@low_current@ high_current=@high_current@
Ipmos_low 0 vdd_low_solve {low_current}
XMPLOW 0 0 vdd_low_solve vdd_low_solve sg13_lv_pmos w={unit_pw} l={unit_pl} ng=1 m=1
Inmos_low 0 vgg_low_solve {low_current}
XMNLOW vgg_low_solve vgg_low_solve 0 0 sg13_lv_nmos w={2*unit_nf} l={unit_nl} ng=2 m=1
Inmos_high 0 vgg_high_solve {high_current}
XMNHIGH vgg_high_solve vgg_high_solve 0 0 sg13_lv_nmos w={2*unit_nf} l={unit_nl} ng=2 m=1

* Copy the solved bias onto ideal rails, so that nothing the gates draw moves it
Evdd vdd 0 vdd_solve 0 1
Evgg vgg 0 vgg_solve 0 1
Ehalf half 0 vdd_solve 0 0.5

* Drive each unit and the threshold device at the bias with one kit sigma more width or length
Vpmos_wide vdd pmos_wide 0
XMPW 0 0 pmos_wide pmos_wide sg13_lv_pmos w={unit_pw+pmos_dw} l={unit_pl} ng=1 m=1
Vpmos_long vdd pmos_long 0
XMPL 0 0 pmos_long pmos_long sg13_lv_pmos w={unit_pw} l={unit_pl+pmos_dl} ng=1 m=1
Vnmos_wide vgg nmos_wide 0
XMNW nmos_wide vgg 0 0 sg13_lv_nmos w={2*unit_nf+nmos_dw} l={unit_nl} ng=2 m=1
Vnmos_long vgg nmos_long 0
XMNL nmos_long vgg 0 0 sg13_lv_nmos w={2*unit_nf} l={unit_nl+nmos_dl} ng=2 m=1
Vthreshold_nominal vgg threshold_nominal 0
XMTN threshold_nominal vgg 0 0 sg13_lv_nmos w={3*unit_nf} l={unit_nl} ng=3 m=1
Vthreshold_wide vgg threshold_wide 0
XMTW threshold_wide vgg 0 0 sg13_lv_nmos w={3*unit_nf+nmos_dw} l={unit_nl} ng=3 m=1
Vthreshold_long vgg threshold_long 0
XMTL threshold_long vgg 0 0 sg13_lv_nmos w={3*unit_nf} l={unit_nl+nmos_dl} ng=3 m=1

* Hold one gate at each input count, inputs at VSS or VDD, each on its own supply ammeter
Vsupply0 vdd vdd0 0
X0 0 0 0 y0 vdd0 0 vgg maj3
Vsupply1 vdd vdd1 0
X1 vdd1 0 0 y1 vdd1 0 vgg maj3
Vsupply2 vdd vdd2 0
X2 vdd2 vdd2 0 y2 vdd2 0 vgg maj3
Vsupply3 vdd vdd3 0
X3 vdd3 vdd3 vdd3 y3 vdd3 0 vgg maj3

* Sweep a lone copy of the output inverter for its switching threshold
Vinverter inverter_in 0 0
XINV inverter_in inverter_out vdd 0 maj3_inverter

* Offset the threshold device's gate in gates with one and two inputs high, for the decision headroom
* A threshold device in saturation on the same offset converts the offset into a current ratio.
Voffset vgg_offset vgg 0
XH1 vdd 0 0 y_one vdd 0 vgg_offset maj3
XH2 vdd vdd 0 y_two vdd 0 vgg_offset maj3
Vreference half reference_drain 0
XMR reference_drain vgg_offset 0 0 sg13_lv_nmos w={3*unit_nf} l={unit_nl} ng=3 m=1

.control
set num_threads=1
set numdgt=10

* Solve the bias and every operating point
op
let vdd = v(vdd_solve)
let vgg = v(vgg_solve)
let vdd_up = v(vdd_up_solve)
let vdd_down = v(vdd_down_solve)
let vgg_up = v(vgg_up_solve)
let vgg_down = v(vgg_down_solve)
let vdd_low = v(vdd_low_solve)
let vgg_low = v(vgg_low_solve)
let vgg_high = v(vgg_high_solve)
let pmos_wide_current = i(Vpmos_wide)
let pmos_long_current = i(Vpmos_long)
let nmos_wide_current = i(Vnmos_wide)
let nmos_long_current = i(Vnmos_long)
let threshold_nominal_current = i(Vthreshold_nominal)
let threshold_wide_current = i(Vthreshold_wide)
let threshold_long_current = i(Vthreshold_long)
let level_0 = v(x0.sum)
let level_1 = v(x1.sum)
let level_2 = v(x2.sum)
let level_3 = v(x3.sum)
let output_0 = v(y0)
let output_1 = v(y1)
let output_2 = v(y2)
let output_3 = v(y3)
let supply_0 = i(Vsupply0)
let supply_1 = i(Vsupply1)
let supply_2 = i(Vsupply2)
let supply_3 = i(Vsupply3)
print vdd
print vgg
print vdd_up
print vdd_down
print vgg_up
print vgg_down
print vdd_low
print vgg_low
print vgg_high
print pmos_wide_current
print pmos_long_current
print nmos_wide_current
print nmos_long_current
print threshold_nominal_current
print threshold_wide_current
print threshold_long_current
print level_0
print level_1
print level_2
print level_3
print output_0
print output_1
print output_2
print output_3
print supply_0
print supply_1
print supply_2
print supply_3

* Find the inverter's input at which its output is VDD/2
dc Vinverter 0 0.8 1m
meas dc inverter_crossing when v(inverter_out)=v(half)
let threshold = inverter_crossing
print threshold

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
