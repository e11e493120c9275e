* INV_1 output currents at half of VDD

* tests/test_char.py fills in the netlist and the voltages. Y is held at half of VDD with the input at each
* rail, so each source on Y carries the current that moves the output through its delay threshold.

.lib cornerMOSlv.lib mos_tt
.temp 27
.include "@netlist@"
.param vdd_level=@vdd@ half_level=@half@

* Pull Y up with the input at VSS, and down with the input at VDD
Vvdd vdd 0 {vdd_level}
Vup up 0 {half_level}
Vdown down 0 {half_level}
Xup 0 up vdd 0 0 0 INV_1
Xdown vdd down vdd 0 0 0 INV_1

.control
set num_threads=1
set numdgt=10
op
let pull_up = i(Vup)
let pull_down = -i(Vdown)
print pull_up
print pull_down
.endc

.end
