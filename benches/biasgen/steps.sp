* BIASGEN through its rated load's steps

* signoff runs this deck on BIASGEN at each corner, with the rated load driven as in use: DRIVEN_LOAD,
* 64 MAJ3_1 with their INV_1 and an INV_1 driver on each input, all on BIASGEN's VDD. Ideal sources
* drive only the drivers' inputs. From steady state one step is applied at 2 us and its reverse at
* 102 us, and the run ends at 202 us, so each step has 100 us. pair picks the steps:
*   1  two inputs high to one (A high, B falls) and back, the block-wide switching step
*   2  none to all three inputs high and back, the full rail-load step
*   3  VDDX from vddx to the other end of 1.08 V to 1.32 V in 1 us and back, one input high
* Beside the load stand two quiet MAJ3_1 on the same rails, one with one input high and one with two,
* each with its INV_1 and with INV_1 drivers on its inputs. The deck prints the figures of BIASGEN's
* stability, quiet-gates and VGG disturbance rows, each the worse of the two steps. vdd and vgg are
* the corner's targets, kick_limit the VGG step that moves a threshold device's current by 2% and
* rise_limit the rise of a low output that costs a driven input pMOS 10% of its current.

.param vddx=1.2 pair=1 iref=100n

* Move VDDX only in pair 3, to the other end of its range
.param far_vddx = {ternary_fcn(pair > 2.5, 2.4 - vddx, vddx)}

* Set each gate input's level before and after the first step
.param full = {ternary_fcn(abs(pair - 2) < 0.5, 1, 0)}
.param a_start = {1 - full}
.param a_step = 1
.param b_start = {ternary_fcn(pair < 1.5, 1, 0)}
.param b_step = {ternary_fcn(pair < 1.5, 0, ternary_fcn(pair < 2.5, 1, 0))}
.param c_start = 0
.param c_step = {full}
.param a_moved = {ternary_fcn(full > 0.5, a_step, a_start)}

* Accept pivots down to 1e-20, as the regulation bench does, and hold the local truncation error to its
* plain bound, because ngspice's default trtol of 7 lets a 200 ns step miss the sum lines' edges
* Integrate by Gear's method, because the trapezoidal rule stopped with a timestep too small in 14 of 54
* runs of the single-loop BIASGEN before the DC ramp below was added
.options pivtol=1e-20 trtol=1 method=gear

* Rated load with its drivers: 64 MAJ3_1, each driving one INV_1, each input driven by an INV_1
* Keep this copy equal to benches/biasgen/driven_load.lib, which a test checks. signoff supplies
* only the cells that a deck names, so each deck carries the subcircuit itself.
.subckt DRIVEN_LOAD VDD VSS VGG VBB DA DB DC gates=64

* Copy the rails and the bias nets, each through an ammeter
Bvdd vdd_copy VSS V = v(VDD, VSS)
Bvgg vgg_copy VSS V = v(VGG, VSS)
Bvbb vbb_copy VSS V = v(VBB, VSS)
Vsense_vdd vdd_copy vdd_one 0
Vsense_vgg vgg_copy vgg_one 0
Vsense_vbb vbb_copy vbb_one 0

* Place the three drivers, one gate and its inverter on the copies
XDA DA a vdd_one VSS vgg_one vbb_one INV_1
XDB DB b vdd_one VSS vgg_one vbb_one INV_1
XDC DC c vdd_one VSS vgg_one vbb_one INV_1
XG a b c y vdd_one VSS vgg_one vbb_one MAJ3_1
XI y out vdd_one VSS vgg_one vbb_one INV_1

* Draw the copy's current gates times from each real net into VSS
Fvdd VDD VSS Vsense_vdd {gates}
Fvgg VGG VSS Vsense_vgg {gates}
Fvbb VBB VSS Vsense_vbb {gates}

.ends

* Supply, reference and BIASGEN, with VBB tied to VSS as in the routed block
* Scale VDDX by ramp, which the control section raises from three quarters before the transient, because a
* plain operating point of the single-loop BIASGEN failed at ss_125 and fs_125, and the transient starts
* from the ramp's last point.
Vshape vddx_shape 0 pwl(0 {vddx} 2u {vddx} 3u {far_vddx} 102u {far_vddx} 103u {vddx})
Vramp ramp 0 1
Bvddx vddx 0 V = v(vddx_shape) * v(ramp)
Iiref 0 iref {iref}
Vvbb vbb 0 0
XDUT vddx 0 iref vdd vgg vbb BIASGEN

* Drive the load's drivers, each the complement of its gate input, between VSS and BIASGEN's VDD
Vmove move 0 pwl(0 0 2u 0 2.001u 1 102u 1 102.001u 0)
Bda da 0 V = v(vdd) * (1 - ({a_start} + ({a_moved} - {a_start}) * v(move)))
Bdb db 0 V = v(vdd) * (1 - ({b_start} + ({b_step} - {b_start}) * v(move)))
Bdc dc 0 V = v(vdd) * (1 - ({c_start} + ({c_step} - {c_start}) * v(move)))
XLOAD vdd 0 vgg vbb da db dc DRIVEN_LOAD gates=64

* Stand a quiet MAJ3_1 with one input high beside the load, its inputs driven, its Y low
XQ1A 0 q1a vdd 0 vgg vbb INV_1
XQ1B vdd q1b vdd 0 vgg vbb INV_1
XQ1C vdd q1c vdd 0 vgg vbb INV_1
XQ1 q1a q1b q1c q1y vdd 0 vgg vbb MAJ3_1
XQ1I q1y q1out vdd 0 vgg vbb INV_1

* Stand a quiet MAJ3_1 with two inputs high, its Y high and its inverter's output low
XQ2A 0 q2a vdd 0 vgg vbb INV_1
XQ2B 0 q2b vdd 0 vgg vbb INV_1
XQ2C vdd q2c vdd 0 vgg vbb INV_1
XQ2 q2a q2b q2c q2y vdd 0 vgg vbb MAJ3_1
XQ2I q2y q2out vdd 0 vgg vbb INV_1

* Find the output inverter's threshold on a gate of its own, with one input high, on ideal sources
* that the control section sweeps after the transient; here they sit at the corner's targets
Vtrip_supply trip_vdd 0 {vdd}
Vtrip_gate trip_vgg 0 {vgg}
XTRIP trip_vdd 0 0 trip_y trip_vdd 0 trip_vgg 0 MAJ3_1

* Read the limits as node voltages for the control section
Bkick_limit kick_limit 0 V = {kick_limit}
Brise_limit rise_limit 0 V = {rise_limit}

.control
set num_threads=1
set numdgt=10

* Raise VDDX to its value, then run both steps from that point, a maximum step of 200 ns while nothing moves
dc Vramp 0.75 1 0.01
tran 200n 202u
set tran_plot = $curplot
let kick = v(kick_limit)[0]
let rise = v(rise_limit)[0]

* Refuse a start that is not steady, which ngspice's transient fallback would leave
meas tran vdd_start find v(vdd) at=0
meas tran vdd_first find v(vdd) at=2u
meas tran vgg_start find v(vgg) at=0
meas tran vgg_first find v(vgg) at=2u
let start_drift_vdd = abs(vdd_first - vdd_start)
let start_drift_vgg = abs(vgg_first - vgg_start)
let start_drift = (start_drift_vdd + start_drift_vgg + abs(start_drift_vdd - start_drift_vgg)) / 2
print start_drift

* Take VDD's and VGG's extremes in each step's 100 us
meas tran vdd_high_first max v(vdd) from=2u to=102u
meas tran vdd_low_first min v(vdd) from=2u to=102u
meas tran vgg_high_first max v(vgg) from=2u to=102u
meas tran vgg_low_first min v(vgg) from=2u to=102u
meas tran vgg_end_first find v(vgg) at=101.9u
meas tran vdd_second find v(vdd) at=102u
meas tran vgg_second find v(vgg) at=102u
meas tran vdd_high_second max v(vdd) from=102u to=202u
meas tran vdd_low_second min v(vdd) from=102u to=202u
meas tran vgg_high_second max v(vgg) from=102u to=202u
meas tran vgg_low_second min v(vgg) from=102u to=202u
meas tran vgg_end_second find v(vgg) at=201.9u

* Take the quiet gates' low outputs at each step and their highest point after it
meas tran y_first find v(q1y) at=2u
meas tran y_high_first max v(q1y) from=2u to=102u
meas tran y_second find v(q1y) at=102u
meas tran y_high_second max v(q1y) from=102u to=202u
meas tran out_first find v(q2out) at=2u
meas tran out_high_first max v(q2out) from=2u to=102u
meas tran out_second find v(q2out) at=102u
meas tran out_high_second max v(q2out) from=102u to=202u

* Give each figure as the worse of the two steps, taking a greater of two as (a + b + |a - b|) / 2,
* since ngspice has no such function of scalars
let over_first = (vdd_high_first - vdd_first) / vdd_first
let over_second = (vdd_high_second - vdd_second) / vdd_second
let vdd_overshoot = (over_first + over_second + abs(over_first - over_second)) / 2
let under_first = (vdd_first - vdd_low_first) / vdd_first
let under_second = (vdd_second - vdd_low_second) / vdd_second
let vdd_undershoot = (under_first + under_second + abs(under_first - under_second)) / 2

let up_first = vgg_high_first - vgg_first
let down_first = vgg_first - vgg_low_first
let up_second = vgg_high_second - vgg_second
let down_second = vgg_second - vgg_low_second
let kick_first = (up_first + down_first + abs(up_first - down_first)) / 2
let kick_second = (up_second + down_second + abs(up_second - down_second)) / 2
let vgg_kick_share = (kick_first + kick_second + abs(kick_first - kick_second)) / 2 / kick
let end_first = abs(vgg_end_first - vgg_first)
let end_second = abs(vgg_end_second - vgg_second)
let vgg_end_share = (end_first + end_second + abs(end_first - end_second)) / 2 / kick

let rise_y_first = y_high_first - y_first
let rise_y_second = y_high_second - y_second
let rise_out_first = out_high_first - out_first
let rise_out_second = out_high_second - out_second
let rise_y = (rise_y_first + rise_y_second + abs(rise_y_first - rise_y_second)) / 2
let rise_out = (rise_out_first + rise_out_second + abs(rise_out_first - rise_out_second)) / 2
let low_output_rise_share = (rise_y + rise_out + abs(rise_y - rise_out)) / 2 / rise

* Keep VDD's range for the threshold sweeps, widened by 1 mV so that the two ends differ
let vdd_low = vecmin(v(vdd)) - 0.5e-3
let vdd_high = vecmax(v(vdd)) + 0.5e-3
let half_low = vdd_low / 2
let half_high = vdd_high / 2
let gate_from = 0
let gate_to = vdd_high
set vdd_low = "$&vdd_low"
set vdd_high = "$&vdd_high"
set half_low = "$&half_low"
set half_high = "$&half_high"
set gate_from = "$&gate_from"
set gate_to = "$&gate_to"

* Find the inverter's threshold at each end of VDD's range: Y rises where the sum line crosses it
* Sweep in 5 mV steps for the crossing and then in 0.1 mV steps within 6 mV of it. The sum line moves
* fast with VGG near the crossing, so 1 mV steps put the threshold up to 8 mV off, while 0.1 mV steps
* agree with 0.05 mV steps within 0.05 mV; and every point solves BIASGEN and the load too.
alter Vtrip_supply dc = $vdd_low
dc Vtrip_gate $gate_from $gate_to 5m
meas dc coarse_low when v(trip_y)=$half_low rise=1
let fine_from = coarse_low - 0.006
let fine_to = coarse_low + 0.006
set fine_from = "$&fine_from"
set fine_to = "$&fine_to"
dc Vtrip_gate $fine_from $fine_to 0.1m
meas dc found_low find v(xtrip.sum) when v(trip_y)=$half_low rise=1
set threshold_low = "$&found_low"
alter Vtrip_supply dc = $vdd_high
dc Vtrip_gate $gate_from $gate_to 5m
meas dc coarse_high when v(trip_y)=$half_high rise=1
let fine_from = coarse_high - 0.006
let fine_to = coarse_high + 0.006
set fine_from = "$&fine_from"
set fine_to = "$&fine_to"
dc Vtrip_gate $fine_from $fine_to 0.1m
meas dc found_high find v(xtrip.sum) when v(trip_y)=$half_high rise=1
set threshold_high = "$&found_high"

* Follow the threshold along VDD, straight between the two ends, and take each quiet gate's least margin
setplot $tran_plot
let slope = ($threshold_high - $threshold_low) / ($vdd_high - $vdd_low)
let threshold = $threshold_low + slope * (v(vdd) - $vdd_low)
let margin_one = vecmin(v(xq1.sum) - threshold)
let margin_two = vecmin(threshold - v(xq2.sum))
let quiet_margin = (margin_one + margin_two - abs(margin_one - margin_two)) / 2

* Give the figures only from a steady start
* Where VGG is not back inside its limit at the end of a step's 100 us, vgg_kick_share is past 1 as well,
* so the VGG disturbance row fails there and vgg_end_share tells by how much VGG stayed out.
if start_drift < 1e-4
  print vdd_overshoot vdd_undershoot vgg_kick_share vgg_end_share low_output_rise_share quiet_margin
  print margin_one margin_two rise_y rise_out kick_first kick_second
else
  echo "unsettled start: VDD or VGG drifted before the first step, so no figure is given"
end
.endc

.end
