* BIASGEN lowest supply

* signoff runs this deck on BIASGEN at each corner. It raises VDDX from 0.3 V to 1.32 V in 5 mV
* steps and prints the lowest VDDX above which a unit pMOS probe on the rails carries Iref within
* 5%. load is 0 for no rail load or 1 for the rated load.

.param load=0 iref=100n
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

* Supply, reference and BIASGEN, with VBB tied to VSS
Vvddx vddx 0 1.32
Iiref 0 iref {iref}
Vvbb vbb 0 0
XDUT vddx 0 iref vdd vgg vbb BIASGEN

* Load the rails with the rated load, at the input count of the largest static current
XLOAD vdd 0 vgg vbb vdd 0 0 RATED_LOAD gates={64*load}

* Probe a unit pMOS on the rails, gate and drain at VSS as the corner study's unit is
Vprobe probe_d 0 0
XMPROBE probe_d 0 vdd vdd sg13_lv_pmos w={unit_pmos_w} l={unit_pmos_l} ng=1 m=1

.control
set num_threads=1
set numdgt=10

* Raise VDDX from a state with every device off, as the regulation deck does, and take the probe's error
dc Vvddx 0.3 1.32 0.005
let iref_value = @Iiref[dc]
let i0_error = i(Vprobe) / iref_value - 1

* Take the highest VDDX where the error crosses the edge of the 5% band
* Report 9.99 V instead where the error lies outside the band already at 1.32 V, because the last
* crossing then marks where the error entered the band from below, not where it left it.
let outside = abs(i0_error) gt 0.05
meas dc band_edge find v(vddx) when outside = 0.5 cross=last
let error_at_top = i0_error[length(i0_error) - 1]
let outside_at_top = outside[length(outside) - 1]
let vddx_lowest = band_edge * (1 - outside_at_top) + 9.99 * outside_at_top
print vddx_lowest error_at_top
.endc

.end
