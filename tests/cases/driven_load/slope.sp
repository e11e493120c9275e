* VDD's first slope after a step of the rated load

* tests/test_driven_load.py fills in the placeholders. BIASGEN's schematic at tt_27, fed from VDDX = 1.08 V
* with Iref = 100 nA and VBB tied to VSS, supplies DRIVEN_LOAD with gates=@gates@. Ideal sources drive its
* drivers between VSS and VDD as benches/biasgen/steps.sp's pair 1: A high, C low, and B falling at 2 us in
* 1 ns. The deck prints VDD at each end of the window, the load copy's VDD current at the step, over the
* window and at the operating point after the step, and BIASGEN's VDDX current at the step with its
* extremes in the window.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.include cells.sp
.include "@driven_load@"

* Accept pivots down to 1e-20 and hold the truncation error to its plain bound, as steps.sp does
.options pivtol=1e-20 trtol=1

* Feed BIASGEN
Vvddx vddx 0 1.08
Iiref 0 iref 100n
XDUT vddx 0 iref vdd vgg 0 BIASGEN

* Drive the load's drivers, each the complement of its gate input; state moves B for the last operating point
Vmove move 0 pwl(0 0 2u 0 2.001u 1)
Vstate state 0 0
Bda da 0 V = 0
Bdb db 0 V = v(vdd) * (v(move) + v(state))
Bdc dc 0 V = v(vdd)
XLOAD vdd 0 vgg 0 da db dc DRIVEN_LOAD gates=@gates@

.control
set num_threads=1
set numdgt=10

* Run just past the window, in steps of at most 0.5 ns, a tenth of the window
tran 0.5n @stop@

* Take VDD at each end of the window
meas tran found_vdd_start find v(vdd) at=@window_start@
meas tran found_vdd_end find v(vdd) at=@window_end@
let vdd_window_start = found_vdd_start
let vdd_window_end = found_vdd_end
print vdd_window_start vdd_window_end

* Take the load copy's current at the step and its mean over the window from the charge of its change,
* since meas avg stops at a time step rather than at the window's end, and meas keeps seven digits
meas tran found_load_before find i(v.xload.vsense_vdd) at=2u
let charge = integ(i(v.xload.vsense_vdd) - found_load_before)
meas tran found_charge_start find charge at=@window_start@
meas tran found_charge_end find charge at=@window_end@
let load_before = found_load_before
let load_window = found_load_before + (found_charge_end - found_charge_start) / (@window_end@ - @window_start@)
print load_before load_window

* Take BIASGEN's VDDX current at the step and its extremes in the window
meas tran found_supply_before find i(vvddx) at=2u
meas tran found_supply_high max i(vvddx) from=@window_start@ to=@window_end@
meas tran found_supply_low min i(vvddx) from=@window_start@ to=@window_end@
let supply_before = found_supply_before
let supply_high = found_supply_high
let supply_low = found_supply_low
print supply_before supply_high supply_low

* Take the load copy's settled current after the step
alter Vstate dc = 1
op
let load_settled = i(v.xload.vsense_vdd)
print load_settled
.endc

.end
