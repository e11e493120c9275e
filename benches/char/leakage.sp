* Leakage bench of one cell

* censusgate/char fills in the placeholders and runs the deck in its own folder. Each input state has its
* own copy of the cell with its own sources, so that one operating point gives every state's static power.

.lib cornerMOSlv.lib mos_@process@
.temp @temperature@
.option seed=1
.include "@netlist@"

* Keep gmin far below the off current of a cold inverter, and bound the Newton iterations by count
.options gmin=1e-15 reltol=1e-4 abstol=1e-15 vntol=1e-7 itl1=500

.param vdd_level=@vdd@ vgg_level=@vgg@ vbb_level=@vbb@
@states@

.control
set num_threads=1
set numdgt=10
op
@figures@
.endc
.end
