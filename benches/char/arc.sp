* Arc bench of one cell input

* censusgate/char fills in the placeholders and runs the deck in its own folder. The control section runs one
* transient for each point of its lists: the input rises, every node settles, the input falls, every node
* settles again. Each transient starts from its own operating point, as signoff's arcs check does.

.lib cornerMOSlv.lib mos_@process@
.temp @temperature@
.option seed=1
.include "@netlist@"

* Tighten the truncation error as signoff's arcs check does, so that a delay does not hang on the step limit
.options method=gear reltol=1e-4 trtol=0.15 chgtol=1e-16 abstol=1e-14 itl4=100

* Hold the supplies and the bias, each on its own source, so that each one's charge can be read
.param vdd_level=@vdd@ vgg_level=@vgg@ vbb_level=@vbb@
Vvdd vdd 0 {vdd_level}
Vvgg vgg 0 {vgg_level}
Vvbb vbb 0 {vbb_level}

* Drive the input with one pulse, whose edges the control section sets, and hold the side inputs
Vinput input 0 pulse(0 {vdd_level} 0 1n 1n 1n 1)
@side_sources@
Xcell @ports@
Cload output 0 1f

.control
set num_threads=1
set numdgt=10

* Keep the levels and the points' lists in the constant plot, which outlives each transient
let high = @high@
let lower = @lower@
let middle = @middle@
let upper = @upper@
let settle = @settle@
* Append an unused 0 to each list, because compose makes a scalar of a single value, which cannot be indexed
compose slews values @slews@ 0
compose loads values @loads@ 0

* Run each point by its index; the list of indices bounds the loop
foreach point @points@
  let ramp = const.slews[$point] / @slew_span@
  let load = const.loads[$point]
  let first = settle / 20
  let second = first + ramp + settle
  let stop = second + ramp + settle
  let before_first = first - settle / 50
  let before_second = second - settle / 50
  let before_stop = stop - settle / 50
  let step = (ramp + settle) / 50

  * ngspice writes each $& value with six digits; the reader times the input's own crossings, so this
  * rounding of the edges' times never reaches a delay
  alter @vinput[pulse] = [ 0 $&high $&first $&ramp $&ramp $&settle 1 ]
  alter cload $&load
  tran $&step $&stop 0 $&step

  * Time the input's and the output's crossings of each threshold, on each edge
  meas tran input_rise_lower when v(input)=$&lower rise=1
  meas tran input_rise_middle when v(input)=$&middle rise=1
  meas tran input_rise_upper when v(input)=$&upper rise=1
  meas tran input_fall_upper when v(input)=$&upper fall=1
  meas tran input_fall_middle when v(input)=$&middle fall=1
  meas tran input_fall_lower when v(input)=$&lower fall=1
  meas tran output_rise_lower when v(output)=$&lower rise=1
  meas tran output_rise_middle when v(output)=$&middle rise=1
  meas tran output_rise_upper when v(output)=$&upper rise=1
  meas tran output_fall_upper when v(output)=$&upper fall=1
  meas tran output_fall_middle when v(output)=$&middle fall=1
  meas tran output_fall_lower when v(output)=$&lower fall=1

  * Read the output just before each edge and just before the end, to see that it settled
  meas tran output_start find v(output) at=$&before_first
  meas tran output_between find v(output) at=$&before_second
  meas tran output_end find v(output) at=$&before_stop

  * Take each source's charge over each edge, and its settled current just before each edge and the end
  foreach source vvdd vvgg vinput
    meas tran {$source}_current_start find i($source) at=$&before_first
    meas tran {$source}_current_between find i($source) at=$&before_second
    meas tran {$source}_current_end find i($source) at=$&before_stop
    meas tran {$source}_charge_first integ i($source) from=$&first to=$&second
    meas tran {$source}_charge_second integ i($source) from=$&second to=$&before_stop
  end
  let first_start = first
  let second_start = second
  let stop_time = before_stop

  * Print every figure under the point's index
  foreach figure @figures@
    let {$figure}_{$point} = {$figure}
    print {$figure}_{$point}
  end
  destroy all
end
.endc
.end
