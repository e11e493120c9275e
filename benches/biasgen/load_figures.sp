* Rated-load figures of one corner

* censusgate/rated_load.py fills in the placeholders, each wherever it stands, and runs the deck in
* its own folder, on the extracted MAJ3_1 and INV_1 and with the corner's target VDD and VGG on ideal
* sources. The deck prints the rated load's VDD current at each input count, the charge that one gate
* pushes into VGG over each edge of its sum line, and the VGG capacitance of one gate in each of the
* two states it switches between.

.lib cornerMOSlv.lib mos_@process@
.temp @temperature@
.include "@maj3@"
.include "@inverter@"
.include "@rated_load@"

* Tighten the charge and current tolerances, because a gate's VGG current is a few nA at most
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18 itl1=200 itl4=100

.param vdd_level=@vdd@ vgg_level=@vgg@ edge=@edge@ settle=@settle@

* Hold the rated load's rails and inputs; the control section sets the input count
Vload_vdd load_vdd 0 {vdd_level}
Vload_vgg load_vgg 0 {vgg_level}
Vload_a load_a 0 0
Vload_b load_b 0 0
Vload_c load_c 0 0
Xload load_vdd 0 load_vgg 0 load_a load_b load_c RATED_LOAD gates=@gates@

* Switch one gate with A at VDD and C at VSS: B rises at settle, so the sum line falls, and B falls
* one settle later, so the sum line rises
Vvdd vdd 0 {vdd_level}
Vvgg vgg 0 {vgg_level}
Vb b 0 pulse(0 {vdd_level} {settle} {edge} {edge} {settle - edge} 1)
Xswitch vdd b 0 y vdd 0 vgg 0 MAJ3_1
Xswitch_inverter y out vdd 0 vgg 0 INV_1

* Hold a gate in each state, each on its own VGG source, for its VGG capacitance
Vvgg_one vgg_one 0 dc {vgg_level} ac 1
Xone vdd 0 0 y_one vdd 0 vgg_one 0 MAJ3_1
Xone_inverter y_one out_one vdd 0 vgg_one 0 INV_1
Vvgg_two vgg_two 0 dc {vgg_level} ac 1
Xtwo vdd vdd 0 y_two vdd 0 vgg_two 0 MAJ3_1
Xtwo_inverter y_two out_two vdd 0 vgg_two 0 INV_1

.control
set num_threads=1
set numdgt=10

* Name the deck's times and levels as control variables
let vdd_value = @vdd@
let frequency_value = @frequency@
let settle_value = @settle@
let rise_value = 2 * settle_value
let stop_value = 3 * settle_value
set vdd_value = "$&vdd_value"
set frequency = "$&frequency_value"
set fall_start = "$&settle_value"
set rise_start = "$&rise_value"
set stop = "$&stop_value"

* Take the rated load's VDD current at each input count
op
let rail_0 = -i(Vload_vdd)
print rail_0
alter Vload_a dc = $vdd_value
op
let rail_1 = -i(Vload_vdd)
print rail_1
alter Vload_b dc = $vdd_value
op
let rail_2 = -i(Vload_vdd)
print rail_2
alter Vload_c dc = $vdd_value
op
let rail_3 = -i(Vload_vdd)
print rail_3

* Take the sum-line level and the steady VGG current of each state
let sum_one = v(xone.sum)
let sum_two = v(xtwo.sum)
let leakage_one = i(Vvgg_one)
let leakage_two = i(Vvgg_two)
print sum_one sum_two leakage_one leakage_two
set leakage_one = "$&leakage_one"
set leakage_two = "$&leakage_two"

* Take each state's VGG capacitance at a frequency where the sum line still follows VGG as at DC
ac lin 1 $frequency $frequency
let capacitance_one = -imag(i(Vvgg_one)) / (2 * pi * $frequency)
let capacitance_two = -imag(i(Vvgg_two)) / (2 * pi * $frequency)
print capacitance_one capacitance_two

* Switch the gate once each way, and integrate the charge that it pushes into VGG
* Subtract the gate current of the state that each edge ends in, so that only the edge's charge remains.
tran @step@ $stop
let charge = integ(i(Vvgg))
meas tran start_fall find charge at=$fall_start
meas tran start_rise find charge at=$rise_start
let fall = charge - start_fall - $leakage_two * (time - $fall_start)
let rise = charge - start_rise - $leakage_one * (time - $rise_start)
meas tran peak_fall_high max fall from=$fall_start to=$rise_start
meas tran peak_fall_low min fall from=$fall_start to=$rise_start
meas tran peak_rise_high max rise from=$rise_start to=$stop
meas tran peak_rise_low min rise from=$rise_start to=$stop
meas tran found_sum_end_fall find v(xswitch.sum) at=$rise_start
meas tran found_sum_end_rise find v(xswitch.sum) at=$stop
let charge_fall_high = peak_fall_high
let charge_fall_low = peak_fall_low
let charge_rise_high = peak_rise_high
let charge_rise_low = peak_rise_low
let sum_end_fall = found_sum_end_fall
let sum_end_rise = found_sum_end_rise
print charge_fall_high charge_fall_low charge_rise_high charge_rise_low sum_end_fall sum_end_rise
.endc

.end
