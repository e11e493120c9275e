* BIASGEN VGG kick on its rated load

* BIASGEN, fed from VDDX = vddx with Iref = 100 nA and VBB tied to VSS, supplies the rated load of
* benches/biasgen/rated_load.lib: 64 MAJ3_1 gates, each driving one INV_1, with A at VDD and C at VSS.
* After the operating point, B rises from VSS to BIASGEN's VDD, so every sum line falls, and one settle
* time later B falls again. The deck prints the peak deviation of VGG after each sum-line edge from its
* value just before the edge, the same for VDD, and how far VDD and VGG sit from the corner's target
* {vdd} and {vgg} at the operating point. Run it with signoff sim signoff/biasgen_load.toml vgg_kick,
* whose configuration includes the rated load.

.param vddx=1.2 iref=100n
* Drive B a little faster than the fastest output edge of the library (INV_1 falling, about 0.56 ns
* from rail to rail at ff_125). Give BIASGEN 20 us after each edge, twice the time in which its loop
* settled at tt_27 with the drawn decoupling; vgg_unsettled shows where that is too short.
.param edge=0.5n settle=20u

* Feed BIASGEN
Vvddx vddx 0 {vddx}
Iiref vddx iref {iref}
Xbias vddx 0 iref vdd vgg 0 BIASGEN

* Switch the rated load's B between VSS and BIASGEN's VDD
Vramp ramp 0 pulse(0 1 {settle} {edge} {edge} {settle - edge} 1)
Bb b 0 V = v(vdd) * v(ramp)
Xload vdd 0 vgg 0 vdd b 0 RATED_LOAD

* Park one MAJ3_1 and one INV_1 with every port on VSS, where they carry no current, because signoff
* supplies only the cells that the deck itself instantiates, and RATED_LOAD instantiates them inside
* its own file
Xparked 0 0 0 parked_y 0 0 0 0 MAJ3_1
Xparked_inverter parked_y parked_out 0 0 0 0 INV_1

* Measure against the corner's target bias
Vtarget_vdd target_vdd 0 {vdd}
Vtarget_vgg target_vgg 0 {vgg}

* Carry the settle time into the control section on a source, because a .param is not visible there
Vtimes times 0 {settle}

.control
set num_threads=1
set numdgt=10

* Take the operating point and the bench's times
op
let vdd_offset = v(vdd) - v(target_vdd)
let vgg_offset = v(vgg) - v(target_vgg)
print vdd_offset vgg_offset
let fall_value = v(times)
let rise_value = 2 * fall_value
let stop_value = 3 * fall_value
set fall_start = "$&fall_value"
set rise_start = "$&rise_value"
set stop = "$&stop_value"

* Switch the load once each way
tran 10n $stop
meas tran before_fall find v(vgg) at=$fall_start
meas tran before_rise find v(vgg) at=$rise_start
meas tran fall_high max v(vgg) from=$fall_start to=$rise_start
meas tran fall_low min v(vgg) from=$fall_start to=$rise_start
meas tran rise_high max v(vgg) from=$rise_start to=$stop
meas tran rise_low min v(vgg) from=$rise_start to=$stop
meas tran vdd_before_fall find v(vdd) at=$fall_start
meas tran vdd_before_rise find v(vdd) at=$rise_start
meas tran vdd_fall_high max v(vdd) from=$fall_start to=$rise_start
meas tran vdd_fall_low min v(vdd) from=$fall_start to=$rise_start
meas tran vdd_rise_high max v(vdd) from=$rise_start to=$stop
meas tran vdd_rise_low min v(vdd) from=$rise_start to=$stop

* Give each edge's larger deviation either way, as (a + b + |a - b|) / 2, since ngspice has no such
* function of scalars
let fall_up = fall_high - before_fall
let fall_down = before_fall - fall_low
let rise_up = rise_high - before_rise
let rise_down = before_rise - rise_low
let vgg_kick_fall = (fall_up + fall_down + abs(fall_up - fall_down)) / 2
let vgg_kick_rise = (rise_up + rise_down + abs(rise_up - rise_down)) / 2
print vgg_kick_fall vgg_kick_rise

* Give VDD's deviation the same way, since VGG follows VDD through the replica
let vdd_fall_up = vdd_fall_high - vdd_before_fall
let vdd_fall_down = vdd_before_fall - vdd_fall_low
let vdd_rise_up = vdd_rise_high - vdd_before_rise
let vdd_rise_down = vdd_before_rise - vdd_rise_low
let vdd_step_fall = (vdd_fall_up + vdd_fall_down + abs(vdd_fall_up - vdd_fall_down)) / 2
let vdd_step_rise = (vdd_rise_up + vdd_rise_down + abs(vdd_rise_up - vdd_rise_down)) / 2
print vdd_step_fall vdd_step_rise

* Tell how far VGG ends from where it started, so that a settle time too short shows
let end_vgg = v(vgg)[length(v(vgg)) - 1]
let vgg_unsettled = abs(end_vgg - before_fall)
print vgg_unsettled
.endc

.end
