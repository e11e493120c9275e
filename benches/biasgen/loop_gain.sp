* BIASGEN loop gain

* python -m censusgate.biasgen fills in the corner, VDDX and the load, and includes BIASGEN's
* schematic opened twice (BIASGEN_OPEN). The pass device's drain leaves on VDDP, and the common
* gate's gate leaves on RG, away from the reference node R. Q and R are ports too. Both loops are
* closed again through injection sources for the operating point. Middlebrook's two injections at
* VDD give the return ratio of both loops at VDD, and his two injections at R give the outer
* loop's return ratio with the inner loop closed.
* A plain operating point of this loop can fail every gmin and source step. The runner therefore
* runs the deck twice: with settle = 1 it raises VDDX by a ramp and writes every node's voltage,
* and with settle = 0 it starts from those voltages as nodesets.

.lib cornerMOSlv.lib mos_@process@
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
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
XDUT vddx 0 iref vdd vgg vbb vddp q r rg BIASGEN_OPEN

* Close both loops through their injection sources, which carry no DC
Vinj_vdd vdd vdd_break dc 0 ac 0
Rbreak vdd_break vddp 1e-3
Iinj_vdd 0 vdd dc 0 ac 0
Vinj_r rg r dc 0 ac 0
Iinj_r 0 rg dc 0 ac 0

* Hold Q, VDD, RG and VDDP through resistors that the control section switches, open until the stage gains are taken
Vhold hold 0 dc 0
Rhold hold q 1e15
Vhold_vdd hold_vdd 0 dc 0
Rhold_vdd hold_vdd vdd 1e15
Vhold_r hold_r 0 dc 0
Rhold_r hold_r rg 1e15
Vhold_vddp hold_vddp 0 dc 0
Rhold_vddp hold_vddp vddp 1e15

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

* Solve the closed loops
op
let vdd_closed = v(vdd)
let q_closed = v(q)
let r_closed = v(r)
print vdd_closed q_closed r_closed
set q_closed_value = "$&q_closed"
set r_closed_value = "$&r_closed"

* Inject a voltage at VDD
alter @Vinj_vdd[acmag] = 1
ac dec 20 0.1 100meg
let voltage_ratio = -v(vdd_break) / v(vdd)
set voltage_plot = $curplot

* Inject a current at VDD
alter @Vinj_vdd[acmag] = 0
alter @Iinj_vdd[acmag] = 1
ac dec 20 0.1 100meg
let current_ratio = i(Vinj_vdd) / (1 - i(Vinj_vdd))

* Combine the two into the return ratio at VDD, and write it for the reader
let voltage_first = {$voltage_plot}.voltage_ratio
let loop = (voltage_first * current_ratio - 1) / (voltage_first + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let loop_vdd_real = real(loop[0])
print loop_vdd_real
wrdata loop_vdd.txt loop_db loop_phase
alter @Iinj_vdd[acmag] = 0

* Inject a voltage at R
alter @Vinj_r[acmag] = 1
ac dec 20 0.1 100meg
let voltage_ratio = -v(r) / v(rg)
set voltage_plot = $curplot

* Inject a current at R
alter @Vinj_r[acmag] = 0
alter @Iinj_r[acmag] = 1
ac dec 20 0.1 100meg
let current_ratio = i(Vinj_r) / (1 - i(Vinj_r))

* Combine the two into the return ratio at R, and write it for the reader
let voltage_first = {$voltage_plot}.voltage_ratio
let loop = (voltage_first * current_ratio - 1) / (voltage_first + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let loop_r_real = real(loop[0])
print loop_r_real
wrdata loop_r.txt loop_db loop_phase
alter @Iinj_r[acmag] = 0

* Take the inner loop's stage gains when asked, with reltol tightened tenfold
* The default reltol of 1e-3 allows 0.45 mV at VDD, near the nudges. The operating point above
* keeps the default, because a tighter reltol can fail every gmin step of this loop at ss_m40.
* Take each gain from a nudge up and a nudge down, which cancels the curvature that one nudge adds,
* and from the nodes' solved voltages and currents, which the printed nudges only round. Print each
* figure as it comes, because every analysis makes a new plot.
if $stage_gains
option reltol=1e-4 abstol=1e-15

* Hold RG at its operating point, which opens the outer loop and holds R through Vinj_r
set r_value = "$r_closed_value"
alter Vhold_r dc = $r_value
alter Rhold_r = 1e-3

* Take the inner loop's return ratio at VDD at 0.1 Hz
alter @Vinj_vdd[acmag] = 1
ac dec 1 0.1 1
let voltage_ratio = -v(vdd_break) / v(vdd)
set voltage_plot = $curplot
alter @Vinj_vdd[acmag] = 0
alter @Iinj_vdd[acmag] = 1
ac dec 1 0.1 1
let current_ratio = i(Vinj_vdd) / (1 - i(Vinj_vdd))
let voltage_first = {$voltage_plot}.voltage_ratio
let loop = (voltage_first * current_ratio - 1) / (voltage_first + current_ratio + 2)
let inner_real = real(loop[0])
print inner_real
alter @Iinj_vdd[acmag] = 0

* Hold Q at its operating point
set q_value = "$q_closed_value"
alter Vhold dc = $q_value
alter Rhold = 1e-3

* Push 30 nA into VDD and pull it out, and take the common gate's gain from VDD to Q's current
alter Iinj_vdd dc = 30n
op
let hold_current = i(Vhold)
let vdd_now = v(vdd)
set up_plot = $curplot
alter Iinj_vdd dc = -30n
op
let sense_conductance = ({$up_plot}.hold_current - i(Vhold)) / ({$up_plot}.vdd_now - v(vdd))
print sense_conductance
alter Iinj_vdd dc = 0

* Hold VDD at its operating point too
op
let vdd_now = v(vdd)
set vdd_value = "$&vdd_now"
alter Vhold_vdd dc = $vdd_value
alter Rhold_vdd = 1e-3

* Nudge Q by 5 mV each way, and take Q's own conductance and the pass device's transconductance
* Nudge Q further than VDD, because Q's conductance is some thirty times smaller than the common gate's.
let q_nudged = $q_value + 5e-3
set q_nudged_value = "$&q_nudged"
alter Vhold dc = $q_nudged_value
op
let hold_current = i(Vhold)
let pass_current = -i(Vinj_vdd)
let q_now = v(q)
set up_plot = $curplot
let q_nudged = $q_value - 5e-3
set q_nudged_value = "$&q_nudged"
alter Vhold dc = $q_nudged_value
op
let q_conductance = -({$up_plot}.hold_current - i(Vhold)) / ({$up_plot}.q_now - v(q))
let pass_transconductance = -({$up_plot}.pass_current + i(Vinj_vdd)) / ({$up_plot}.q_now - v(q))
print q_conductance pass_transconductance

* Free Q and VDD, break the pass device's drain from VDD, and hold the drain at VDD's operating point
* Feed VDD with the pass device's current from Iinj_vdd instead, so that VDD stays near where it was.
alter Vhold dc = $q_value
op
let pass_current = -i(Vinj_vdd)
set pass_value = "$&pass_current"
alter Rhold = 1e15
alter Rhold_vdd = 1e15
alter Rbreak = 1e15
alter Vhold_vddp dc = $vdd_value
alter Rhold_vddp = 1e-3

* Feed 5 nA more and 5 nA less, and take VDD's resistance with the pass device's current held
let fed = $pass_value + 5n
set fed_up = "$&fed"
let fed = $pass_value - 5n
set fed_down = "$&fed"
alter Iinj_vdd dc = $fed_up
op
let vdd_now = v(vdd)
set up_plot = $curplot
alter Iinj_vdd dc = $fed_down
op
let vdd_resistance = ({$up_plot}.vdd_now - v(vdd)) / ($fed_up - $fed_down)
print vdd_resistance
end
end

.endc

.end
