* BIASGEN loop gain

* python -m censusgate.biasgen fills in the corner, VDDX and the load, and includes BIASGEN's
* schematic opened at VDD (BIASGEN_OPEN): the pass device's drain and the compensation capacitor
* leave on VDDP, and the regulating node Q is a port. The loop is closed again through Vinj for
* the operating point, and Middlebrook's two injections at VDD give the return ratio.
* A plain operating point of this loop can fail every gmin and source step. The runner therefore
* runs the deck twice: with settle = 1 it raises VDDX by a ramp and writes every node's voltage,
* and with settle = 0 it starts from those voltages as nodesets.

.lib cornerMOSlv.lib mos_@process@
.lib cornerCAP.lib cap_typ
.temp @temperature@
.include cells.spice

.param vddx=@vddx@ load=@load@ iref=100n

* Rated load: 64 MAJ3_1, each driving one INV_1, in lockstep
* Keep this copy equal to benches/biasgen/rated_load.lib, which a test checks.
@rated_load@

* Supply, reference and the opened BIASGEN, with VBB tied to VSS
Vramp ramp 0 1
Bvddx vddx_source 0 V = {vddx} * v(ramp)
Vvddx vddx_source vddx 0
Iiref 0 iref {iref}
Vvbb vbb 0 0
XDUT vddx 0 iref vdd vgg vbb vddp q BIASGEN_OPEN

* Close the loop through the injection sources, which carry no DC
Vinj vdd vddp dc 0 ac 0
Iinj 0 vdd dc 0 ac 0

* Hold Q and VDD through resistors that the control section switches, open until the stage gains are taken
Vhold hold 0 dc 0
Rhold hold q 1e15
Vhold_vdd hold_vdd 0 dc 0
Rhold_vdd hold_vdd vdd 1e15

* Load the rails with the rated load, at the input count of the largest static current
XLOAD vdd 0 vgg vbb vdd 0 0 RATED_LOAD gates={64*load}

* Start Newton from the settled voltages
@nodeset@

.control
set num_threads=1
set numdgt=10
set settle = @settle@
set stage_gains = @stage_gains@

* Settle by a ramp of VDDX from a quarter of its value, and write every node's voltage
if $settle
dc Vramp 0.25 1 0.01
wrnodev nodes.txt
else

* Solve the closed loop
op
let vdd_closed = v(vdd)
let q_closed = v(q)
print vdd_closed q_closed
set q_closed_value = "$&q_closed"

* Inject a voltage at VDD
alter @Vinj[acmag] = 1
ac dec 20 0.1 100meg
let voltage_ratio = -v(vddp) / v(vdd)
set voltage_plot = $curplot

* Inject a current at VDD
alter @Vinj[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 20 0.1 100meg
let current_ratio = i(Vinj) / (1 - i(Vinj))

* Combine the two into the return ratio, and write it for the reader
let voltage_first = {$voltage_plot}.voltage_ratio
let loop = (voltage_first * current_ratio - 1) / (voltage_first + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let loop_real = real(loop[0])
print loop_real
wrdata loop.txt loop_db loop_phase

* Take the stage gains when asked, with reltol tightened tenfold
* The default reltol of 1e-3 allows 0.45 mV at VDD, near the nudges. The operating point above
* keeps the default, because a tighter reltol can fail every gmin step of this loop at ss_m40.
if $stage_gains
option reltol=1e-4 abstol=1e-15

* Hold Q at its operating point and take the sense stage's gain from VDD to Q's current
* Nudge VDD with 20 nA into it, which moves it by about a millivolt, small against kT/q.
* Keep each figure as a number, because every analysis makes a new plot.
set q_value = "$q_closed_value"
alter Vhold dc = $q_value
alter Rhold = 1e-3
op
let hold_now = i(Vhold)
let vdd_now = v(vdd)
set hold_base = "$&hold_now"
set vdd_base = "$&vdd_now"
alter Iinj dc = 20n
op
let sense_conductance = (i(Vhold) - $hold_base) / (v(vdd) - $vdd_base)
set sense_value = "$&sense_conductance"
alter Iinj dc = 0

* Nudge Q by 1 mV and take the pass stage's gain
let q_nudged = $q_value + 1e-3
set q_nudged_value = "$&q_nudged"
alter Vhold dc = $q_nudged_value
op
let pass_gain = -(v(vdd) - $vdd_base) / 1e-3
set pass_value = "$&pass_gain"

* Hold VDD too, nudge Q by 10 mV and take Q's own conductance from the change of its current
* Nudge further here, because Q's conductance is some 300 times smaller than the sense stage's.
set vdd_value = "$vdd_base"
alter Vhold_vdd dc = $vdd_value
alter Rhold_vdd = 1e-3
let q_nudged = $q_value + 1e-2
set q_nudged_value = "$&q_nudged"
alter Vhold dc = $q_nudged_value
op
let sense_conductance = $sense_value
let pass_gain = $pass_value
let q_conductance = -(i(Vhold) - $hold_base) / 1e-2
print sense_conductance q_conductance pass_gain
end
end

.endc

.end
