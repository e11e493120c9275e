* FA_1 static figures

* signoff runs this deck on FA_1 at each corner, with the corners' vdd and vgg, and prints the figures
* of the specification's FA_1 rows. These are MAJ3_1's sum-line margin and threshold ratios, each taken
* over FA_1's three majority gates XCARRY, XINNER and XSUM, which are placed copies of MAJ3_1's layout.

Vvdd vdd 0 {vdd}
Vvgg vgg 0 {vgg}

* Step one adder through the eight input vectors, numbered by their bits A, B and CI
* Add 0.1 inside each floor, so that a step that lands a hair below a whole number still counts.
Vnumber vector_number 0 0
Ba a 0 V = floor(v(vector_number) / 4 + 0.1) * v(vdd)
Bb b 0 V = (floor(v(vector_number) / 2 + 0.1) - 2 * floor(v(vector_number) / 4 + 0.1)) * v(vdd)
Bci ci 0 V = (floor(v(vector_number) + 0.1) - 2 * floor(v(vector_number) / 2 + 0.1)) * v(vdd)
XVECTORS a b ci s co vdd 0 vgg 0 FA_1

* Sweep VGG of four more adders, whose vectors give each gate one and two inputs high
* With two high (threshold current near one unit), a gate with 0 or 1 input high gives 0 and one with 3
* gives 1. With one high (near two units), a gate with 0 gives 0 and one with 2 or 3 gives 1. So the
* gates that feed an inner gate sit far from their own turning points at the VGG where it turns.
*   A B CI   one input high   two inputs high
*   1 0 0    XCARRY           XINNER
*   1 0 1    XINNER
*   1 1 0    XSUM             XCARRY
*   0 0 1                     XSUM
Vsweep vgg_sweep 0 0
XW100 vdd 0 0 s_w100 co_w100 vdd 0 vgg_sweep 0 FA_1
XW101 vdd 0 vdd s_w101 co_w101 vdd 0 vgg_sweep 0 FA_1
XW110 vdd vdd 0 s_w110 co_w110 vdd 0 vgg_sweep 0 FA_1
XW001 0 0 vdd s_w001 co_w001 vdd 0 vgg_sweep 0 FA_1

* Read the threshold current from a MAJ3_1 beside the adders, with no input high, on its own ammeter
* FA_1's supply current mixes five blocks, and the extracted netlist lets no device be probed, so this
* gate stands in. Its threshold device is drawn as each of FA_1's gates' is, and only ratios of its
* current at two VGG are used, in which its own threshold offset cancels to first order.
Vreference_supply vdd vdd_reference 0
XREFERENCE 0 0 0 y_reference vdd_reference 0 vgg_sweep 0 MAJ3_1

.control
set num_threads=1
set numdgt=10

* Take the rails
op
let vdd_value = v(vdd)
let vgg_value = v(vgg)
let half_value = v(vdd) / 2
set vdd_value = "$&vdd_value"
set vgg_value = "$&vgg_value"
set half_value = "$&half_value"

* Sweep VGG; a gate's output rises where its sum line crosses its inverter's threshold
* Sweep only 60 mV either side of the corner's VGG, to keep the run short, since every decision turned
* within 30 mV of it at every corner. A decision outside fails its measure and voids the run.
* Start on a multiple of the step, so that the points are those of MAJ3_1's bench.
let sweep_start = floor((vgg_value - 0.06) / 0.0005) * 0.0005
let sweep_stop = vgg_value + 0.06
set sweep_start = "$&sweep_start"
set sweep_stop = "$&sweep_stop"
dc Vsweep $sweep_start $sweep_stop 0.0005

* Take each one-high decision at its last rise, because an inner gate may first rise and fall back
* near one unit, where the gate that feeds it turns from its two-high vector
meas dc carry_flip_one when v(xw100.carry)=$half_value rise=last
meas dc inner_flip_one when v(xw101.inner)=$half_value rise=last
meas dc sum_flip_one when v(s_w110)=$half_value rise=last
meas dc carry_threshold find v(xw100.xcarry.sum) when v(xw100.carry)=$half_value rise=last
meas dc inner_threshold find v(xw101.xinner.sum) when v(xw101.inner)=$half_value rise=last
meas dc sum_threshold find v(xw110.xsum.sum) when v(s_w110)=$half_value rise=last

* Take each two-high decision at its first rise, since near two units the gates that feed it turn
meas dc carry_flip_two when v(xw110.carry)=$half_value rise=1
meas dc inner_flip_two when v(xw100.inner)=$half_value rise=1
meas dc sum_flip_two when v(s_w001)=$half_value rise=1

* Keep the turning points as numbers for the measures at them
set carry_flip_one = "$&carry_flip_one"
set inner_flip_one = "$&inner_flip_one"
set sum_flip_one = "$&sum_flip_one"
set carry_flip_two = "$&carry_flip_two"
set inner_flip_two = "$&inner_flip_two"
set sum_flip_two = "$&sum_flip_two"
set carry_threshold = "$&carry_threshold"
set inner_threshold = "$&inner_threshold"
set sum_threshold = "$&sum_threshold"

* Read the reference's current at the corner's VGG and at each turning point
meas dc current_nominal find i(Vreference_supply) at=$vgg_value
meas dc carry_current_one find i(Vreference_supply) at=$carry_flip_one
meas dc inner_current_one find i(Vreference_supply) at=$inner_flip_one
meas dc sum_current_one find i(Vreference_supply) at=$sum_flip_one
meas dc carry_current_two find i(Vreference_supply) at=$carry_flip_two
meas dc inner_current_two find i(Vreference_supply) at=$inner_flip_two
meas dc sum_current_two find i(Vreference_supply) at=$sum_flip_two

* Read the inner gates' driven inputs at their turning points
meas dc inner_one_not_carry find v(xw101.not_carry) at=$inner_flip_one
meas dc inner_two_not_carry find v(xw100.not_carry) at=$inner_flip_two
meas dc sum_one_not_carry find v(xw110.not_carry) at=$sum_flip_one
meas dc sum_one_inner find v(xw110.inner) at=$sum_flip_one
meas dc sum_two_not_carry find v(xw001.not_carry) at=$sum_flip_two
meas dc sum_two_inner find v(xw001.inner) at=$sum_flip_two

* Give each decision's headroom as a log of threshold current, the least over the gates
let carry_one = ln(carry_current_one / current_nominal)
let inner_one = ln(inner_current_one / current_nominal)
let sum_one = ln(sum_current_one / current_nominal)
let carry_two = ln(current_nominal / carry_current_two)
let inner_two = ln(current_nominal / inner_current_two)
let sum_two = ln(current_nominal / sum_current_two)
let decisions = vector(6)
let decisions[0] = carry_one
let decisions[1] = inner_one
let decisions[2] = sum_one
let decisions[3] = carry_two
let decisions[4] = inner_two
let decisions[5] = sum_two
let decision_one = vecmin(decisions[0,2])
let decision_two = vecmin(decisions[3,5])

* Take the driven inputs' greatest distance from their rails at the turning points
let input_distances = vector(6)
let input_distances[0] = inner_one_not_carry
let input_distances[1] = $vdd_value - inner_two_not_carry
let input_distances[2] = sum_one_not_carry
let input_distances[3] = $vdd_value - sum_one_inner
let input_distances[4] = $vdd_value - sum_two_not_carry
let input_distances[5] = sum_two_inner
let turning_input_error = vecmax(abs(input_distances))
set turning_input_error = "$&turning_input_error"
print carry_one inner_one sum_one carry_two inner_two sum_two decision_one decision_two

* Step through the eight vectors at the corner's VGG
dc Vnumber 0 7 1

* Give each gate's expected output, from the adder's logic and the inputs applied
let a_high = v(a) / $vdd_value
let b_high = v(b) / $vdd_value
let ci_high = v(ci) / $vdd_value
let carry_high = (a_high + b_high + ci_high) gt 1.5
let not_carry_high = 1 - carry_high
let inner_high = (a_high + b_high + not_carry_high) gt 1.5
let sum_high = (not_carry_high + ci_high + inner_high) gt 1.5

* Judge each gate's sum line against its threshold
* A gate whose output should be high needs its sum line below its threshold, and one that should be
* low needs it above.
let carry_margin = vecmin((1 - 2 * carry_high) * (v(xvectors.xcarry.sum) - $carry_threshold))
let inner_margin = vecmin((1 - 2 * inner_high) * (v(xvectors.xinner.sum) - $inner_threshold))
let sum_margin = vecmin((1 - 2 * sum_high) * (v(xvectors.xsum.sum) - $sum_threshold))
let margins = vector(3)
let margins[0] = carry_margin
let margins[1] = inner_margin
let margins[2] = sum_margin
let margin = vecmin(margins)

* Take the driven inputs' greatest distance from their rails, over the vectors and the turning points
let input_errors = vector(3)
let input_errors[0] = vecmax(abs(v(xvectors.not_carry) - not_carry_high * $vdd_value))
let input_errors[1] = vecmax(abs(v(xvectors.inner) - inner_high * $vdd_value))
let input_errors[2] = $turning_input_error
let input_error = vecmax(input_errors)
print carry_margin inner_margin sum_margin margin input_error
.endc

.end
