* MAJ3_1 devices at a reported operating point

* tests/test_sizing.py fills in the sizes and voltages. The devices are written again here, not
* taken from benches/maj3_sizing, so that a wrong size, finger count or multiplier there shows.

.lib cornerMOSlv.lib mos_tt
.temp 27

* Name the sizes
.param threshold_w=@threshold_width@ threshold_l=@nmos_length@
.param inverter_pw=@inverter_pmos_width@ inverter_pl=@inverter_pmos_length@
.param inverter_nw=@inverter_nmos_width@ inverter_nl=@inverter_nmos_length@

* Drive the threshold device at VGG with its drain on the sum level of no input high
Vgate vgg 0 @vgg@
Vthreshold threshold_drain 0 @level@
XMT threshold_drain vgg 0 0 sg13_lv_nmos w={threshold_w} l={threshold_l} ng=3 m=1

* Drive the inverter pMOS from VDD, gate on that sum level and drain on the output level
Vsupply vdd 0 @vdd@
Vinverter_drain inverter_drain 0 @output@
XMP inverter_drain threshold_drain vdd vdd sg13_lv_pmos w={inverter_pw} l={inverter_pl} ng=1 m=1

* Drive a lone inverter at the reported threshold and 10 mV either side of it
Vthreshold_input threshold_in 0 @threshold@
XIPT threshold_out threshold_in vdd vdd sg13_lv_pmos w={inverter_pw} l={inverter_pl} ng=1 m=1
XINT threshold_out threshold_in 0 0 sg13_lv_nmos w={inverter_nw} l={inverter_nl} ng=1 m=1
Vbelow_input below_in 0 @threshold_below@
XIPB below_out below_in vdd vdd sg13_lv_pmos w={inverter_pw} l={inverter_pl} ng=1 m=1
XINB below_out below_in 0 0 sg13_lv_nmos w={inverter_nw} l={inverter_nl} ng=1 m=1
Vabove_input above_in 0 @threshold_above@
XIPA above_out above_in vdd vdd sg13_lv_pmos w={inverter_pw} l={inverter_pl} ng=1 m=1
XINA above_out above_in 0 0 sg13_lv_nmos w={inverter_nw} l={inverter_nl} ng=1 m=1

.control
set num_threads=1
set numdgt=10
op
let threshold_current = -i(Vthreshold)
let inverter_current = i(Vinverter_drain)
let output_at_threshold = v(threshold_out)
let output_below = v(below_out)
let output_above = v(above_out)
print threshold_current
print inverter_current
print output_at_threshold
print output_below
print output_above
.endc

.end
