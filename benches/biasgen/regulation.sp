* BIASGEN regulation

* signoff runs this deck on BIASGEN at each corner and prints its regulation figures. The deck names
* only BIASGEN, the kit's devices and the rated load of benches/biasgen/rated_load.lib, so it runs
* unchanged on the schematic and on the extracted netlist. vdd and vgg are the corner's targets,
* vdd_limit and vgg_limit the millivolts that 5% of current allows there. vddx is the external
* supply, and load is 0 for no rail load or 1 for the rated load.

.param vddx=1.2 load=0 iref=100n
.param unit_pmos_w=0.3u unit_pmos_l=2.295u

* Accept pivots down to 1e-20, because at ss_m40 ngspice's default of 1e-13 rejects pivots of the arrays,
* and Sparse then reorders the matrix into fifty times the fill-in. The threshold bounds no error, since
* each point still converges to ngspice's default reltol, vntol and abstol.
.options pivtol=1e-20

* Rated load: 64 MAJ3_1, each driving one INV_1, in lockstep
* Keep this copy equal to benches/biasgen/rated_load.lib, which a test checks. signoff supplies
* only the cells that a deck names, so each deck carries the subcircuit itself.
.subckt RATED_LOAD VDD VSS VGG VBB A B C gates=64

* Copy the rails and the bias nets, each through an ammeter
Bvdd vdd_copy VSS V = v(VDD, VSS)
Bvgg vgg_copy VSS V = v(VGG, VSS)
Bvbb vbb_copy VSS V = v(VBB, VSS)
Vsense_vdd vdd_copy vdd_one 0
Vsense_vgg vgg_copy vgg_one 0
Vsense_vbb vbb_copy vbb_one 0

* Place one gate and its inverter on the copies
XG A B C y vdd_one VSS vgg_one vbb_one MAJ3_1
XI y out vdd_one VSS vgg_one vbb_one INV_1

* Draw the copy's current gates times from each real net into VSS
Fvdd VDD VSS Vsense_vdd {gates}
Fvgg VGG VSS Vsense_vgg {gates}
Fvbb VBB VSS Vsense_vbb {gates}

.ends

* Supply, reference and BIASGEN, with VBB tied to VSS as in the routed block
* Raise VDDX by a ramp from three quarters of its value, because a plain operating point of this loop
* can fail every gmin and source step and leave ngspice's transient fallback in an unsettled state.
Vramp ramp 0 1
Bvddx vddx_source 0 V = {vddx} * v(ramp)
Vvddx vddx_source vddx 0
Iiref 0 iref {iref}
Vvbb vbb 0 0
XDUT vddx 0 iref vdd vgg vbb BIASGEN

* Load the rails with the rated load, at the input count of the largest static current
XLOAD vdd 0 vgg vbb vdd 0 0 RATED_LOAD gates={64*load}

* Probe a unit pMOS on the rails, gate and drain at VSS as the corner study's unit is
Vprobe probe_d 0 0
XMPROBE probe_d 0 vdd vdd sg13_lv_pmos w={unit_pmos_w} l={unit_pmos_l} ng=1 m=1

* Read the targets, their limits and the temperature as node voltages for the control section
Btarget_vdd target_vdd 0 V = {vdd}
Btarget_vgg target_vgg 0 V = {vgg}
Blimit_vdd limit_vdd 0 V = {vdd_limit}
Blimit_vgg limit_vgg 0 V = {vgg_limit}
Btemperature temperature 0 V = temper

.control
set num_threads=1
set numdgt=10

* Raise VDDX to its value and keep the last point
dc Vramp 0.75 1 0.01
let last = length(v(vdd)) - 1

* Compare the outputs with the targets and their limits
let vdd_out = v(vdd)[last]
let vgg_out = v(vgg)[last]
let vdd_error = v(vdd)[last] - v(target_vdd)[last]
let vgg_error = v(vgg)[last] - v(target_vgg)[last]
let vdd_error_share = vdd_error / v(limit_vdd)[last]
let vgg_error_share = vgg_error / v(limit_vgg)[last]

* Take the probe's current against Iref, the 4 kT/q slacks and the current from VDDX
let i0_error = i(Vprobe)[last] / @Iiref[dc] - 1
let floor = 4 * 1.380649e-23 * (v(temperature)[last] + 273.15) / 1.602176634e-19
let vgg_over_floor = v(vgg)[last] - floor
let headroom_over_floor = v(vdd)[last] - v(vgg)[last] - floor
let supply_current = i(Vvddx)[last]
print vdd_out vgg_out vdd_error vgg_error vdd_error_share vgg_error_share
print i0_error vgg_over_floor headroom_over_floor supply_current
.endc

.end
