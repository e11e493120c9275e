* MAJ3_1 static figures

* signoff runs this deck on the extracted MAJ3_1 at each corner and prints the figures of the
* specification's MAJ3_1 rows. With self_bias = 0 the rails take vdd and vgg from the corner. With
* self_bias = 1 the deck solves them from iref with ideal sources into the library's unit devices,
* as benches/corners/unit_bias.sp does, for the stretch rows away from the corners file.

.param self_bias=0 iref=100n
.param unit_pmos_w=0.3u unit_pmos_l=2.295u
.param unit_nmos_w=0.6u unit_nmos_l=6.36u unit_nmos_fingers=2

* Solve the bias from iref: a unit pMOS from VDD with gate and drain at VSS, a diode-connected nMOS unit
Ipmos 0 vdd_solve {iref}
XMP 0 0 vdd_solve vdd_solve sg13_lv_pmos w={unit_pmos_w} l={unit_pmos_l} ng=1 m=1
Inmos 0 vgg_solve {iref}
XMN vgg_solve vgg_solve 0 0 sg13_lv_nmos w={unit_nmos_w} l={unit_nmos_l} ng={unit_nmos_fingers} m=1

* Choose the rails, and read the temperature for the 4 kT/q floor
Bvdd vdd 0 V = self_bias > 0.5 ? v(vdd_solve) : {vdd}
Bvgg vgg 0 V = self_bias > 0.5 ? v(vgg_solve) : {vgg}
Btemperature temperature 0 V = temper

* Hold one gate at each input count, inputs at VSS or VDD, each on its own supply ammeter
Vsupply0 vdd vdd0 0
X0 0 0 0 y0 vdd0 0 vgg 0 MAJ3_1
Vsupply1 vdd vdd1 0
X1 vdd 0 0 y1 vdd1 0 vgg 0 MAJ3_1
Vsupply2 vdd vdd2 0
X2 vdd vdd 0 y2 vdd2 0 vgg 0 MAJ3_1
Vsupply3 vdd vdd3 0
X3 vdd vdd vdd y3 vdd3 0 vgg 0 MAJ3_1

* Sweep the threshold gate of one more gate, whose inputs the control section sets
Va a 0 0
Vb b 0 0
Vsweep_supply vdd vdd_sweep 0
Vsweep vgg_sweep 0 0
XS a b 0 y_sweep vdd_sweep 0 vgg_sweep 0 MAJ3_1

.control
set num_threads=1
set numdgt=10

* Solve the rails and the four input counts
op
let vdd_value = v(vdd)
let vgg_value = v(vgg)
let half_value = v(vdd) / 2
let level_0 = v(x0.sum)
let level_1 = v(x1.sum)
let level_2 = v(x2.sum)
let level_3 = v(x3.sum)

* Take the floor, the worst static current and the output's worst distance from its rail
let floor = 4 * 1.380649e-23 * (v(temperature) + 273.15) / 1.602176634e-19
let vgg_over_floor = vgg_value - floor
let headroom_over_floor = vdd_value - vgg_value - floor
* Take a greatest or least of two as (a + b +- |a - b|) / 2, since ngspice has no such function of scalars
let supply_01 = (i(Vsupply0) + i(Vsupply1) + abs(i(Vsupply0) - i(Vsupply1))) / 2
let supply_23 = (i(Vsupply2) + i(Vsupply3) + abs(i(Vsupply2) - i(Vsupply3))) / 2
let static_iref = (supply_01 + supply_23 + abs(supply_01 - supply_23)) / 2 / @Ipmos[dc]
let error_01 = (v(y0) + v(y1) + abs(v(y0) - v(y1))) / 2
let error_23 = (2 * vdd_value - v(y2) - v(y3) + abs(v(y3) - v(y2))) / 2
let output_error = (error_01 + error_23 + abs(error_01 - error_23)) / 2
print vgg_over_floor headroom_over_floor static_iref output_error

* Keep the operating point as numbers, because each sweep below makes a new plot
set vdd_value = "$&vdd_value"
set vgg_value = "$&vgg_value"
set half_value = "$&half_value"
set level_0 = "$&level_0"
set level_1 = "$&level_1"
set level_2 = "$&level_2"
set level_3 = "$&level_3"
print level_0 level_1 level_2 level_3

* Sweep the threshold gate with one input high; Y rises where the sum line crosses the inverter's threshold
alter Va dc = $vdd_value
dc Vsweep 0 $vdd_value 0.0005
meas dc found_flip_one when v(y_sweep)=$half_value rise=1
meas dc found_threshold find v(xs.sum) when v(y_sweep)=$half_value rise=1
set flip_one = "$&found_flip_one"
set threshold = "$&found_threshold"

* Sweep again with two inputs high
alter Vb dc = $vdd_value
dc Vsweep 0 $vdd_value 0.0005
meas dc found_flip_two when v(y_sweep)=$half_value rise=1
set flip_two = "$&found_flip_two"

* Sweep with no input high, where the supply current is the threshold device's own
alter Va dc = 0
alter Vb dc = 0
dc Vsweep 0 $vdd_value 0.0005
meas dc found_current_nominal find i(Vsweep_supply) at=$vgg_value
meas dc found_current_one find i(Vsweep_supply) at=$flip_one
meas dc found_current_two find i(Vsweep_supply) at=$flip_two

* Give the margin over every input count, and each decision's headroom as a log of threshold current
let high_side = $level_1 - $threshold
let high_side_0 = $level_0 - $threshold
let low_side = $threshold - $level_2
let low_side_3 = $threshold - $level_3
let high_least = (high_side + high_side_0 - abs(high_side - high_side_0)) / 2
let low_least = (low_side + low_side_3 - abs(low_side - low_side_3)) / 2
let margin = (high_least + low_least - abs(high_least - low_least)) / 2
let inverter_threshold = $threshold
let decision_one = ln(found_current_one / found_current_nominal)
let decision_two = ln(found_current_nominal / found_current_two)
print inverter_threshold margin decision_one decision_two
.endc

.end
