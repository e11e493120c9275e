* DRIVEN_LOAD against explicit gates

* tests/test_driven_load.py fills in the placeholders. Two copies of BIASGEN's schematic at tt_27, each fed
* from VDDX = 1.08 V with Iref = 100 nA and VBB tied to VSS, supply one side each: DRIVEN_LOAD with
* gates=@gates@, and explicit copies each of three INV_1 drivers, a MAJ3_1 and its INV_1. Ideal sources drive
* each side's drivers between VSS and that side's VDD as benches/biasgen/steps.sp's pair 1: A high, C low,
* and B falling at 2 us in 1 ns. The deck prints the greatest difference of the two sides' VDD and of their
* VGG over the run, and each side's VDD at the step with its extremes after it.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.include cells.sp
.include "@driven_load@"

* Accept pivots down to 1e-20 and hold the truncation error to its plain bound, as steps.sp does
.options pivtol=1e-20 trtol=1

* Feed both copies of BIASGEN
Vvddx vddx 0 1.08
Iiref_model 0 iref_model 100n
Iiref_explicit 0 iref_explicit 100n
Xbias_model vddx 0 iref_model vdd_model vgg_model 0 BIASGEN
Xbias_explicit vddx 0 iref_explicit vdd_explicit vgg_explicit 0 BIASGEN

* Drive each side's drivers, each the complement of its gate input
Vmove move 0 pwl(0 0 2u 0 2.001u 1)
Bda_model da_model 0 V = 0
Bdb_model db_model 0 V = v(vdd_model) * v(move)
Bdc_model dc_model 0 V = v(vdd_model)
Bda_explicit da_explicit 0 V = 0
Bdb_explicit db_explicit 0 V = v(vdd_explicit) * v(move)
Bdc_explicit dc_explicit 0 V = v(vdd_explicit)

* Place the model and the explicit gates
Xload vdd_model 0 vgg_model 0 da_model db_model dc_model DRIVEN_LOAD gates=@gates@
@explicit@

.control
set num_threads=1
set numdgt=10

* Run 8 us past the step, long enough for the inner loop's answer and the start of the outer loop's
tran 20n 10u

* Take the greatest differences over the run
let vdd_difference = vecmax(abs(v(vdd_model) - v(vdd_explicit)))
let vgg_difference = vecmax(abs(v(vgg_model) - v(vgg_explicit)))
print vdd_difference vgg_difference

* Take each side's VDD at the step and its extremes after it
meas tran found_start_model find v(vdd_model) at=2u
meas tran found_high_model max v(vdd_model) from=2u to=10u
meas tran found_low_model min v(vdd_model) from=2u to=10u
meas tran found_start_explicit find v(vdd_explicit) at=2u
meas tran found_high_explicit max v(vdd_explicit) from=2u to=10u
meas tran found_low_explicit min v(vdd_explicit) from=2u to=10u
let vdd_start_model = found_start_model
let vdd_high_model = found_high_model
let vdd_low_model = found_low_model
let vdd_start_explicit = found_start_explicit
let vdd_high_explicit = found_high_explicit
let vdd_low_explicit = found_low_explicit
print vdd_start_model vdd_high_model vdd_low_model vdd_start_explicit vdd_high_explicit vdd_low_explicit
.endc

.end
