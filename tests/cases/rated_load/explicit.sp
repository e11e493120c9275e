* Rated load against explicit gates

* tests/test_rated_load.py fills in the placeholders. The explicit gates and two RATED_LOAD instances,
* one of as many gates and one of the default 64, each sit on their own ideal VDD and VGG sources and
* share the inputs. The deck prints each side's VDD current at every input count, and the charge that
* each side pushes into its VGG source over one falling and one rising sum-line edge.

.lib cornerMOSlv.lib mos_tt
.temp 27
.include "@cells@"
.include "@rated_load@"
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18 itl1=200 itl4=100

.param vdd_level=0.4475 vgg_level=0.2564

* Hold each side's rails
Vvdd_explicit vdd_explicit 0 {vdd_level}
Vvgg_explicit vgg_explicit 0 {vgg_level}
Vvdd_model vdd_model 0 {vdd_level}
Vvgg_model vgg_model 0 {vgg_level}
Vvdd_rated vdd_rated 0 {vdd_level}
Vvgg_rated vgg_rated 0 {vgg_level}

* Share the inputs: A, C and B's level at DC from the control section, B's edges from a ramp
Va a 0 0
Vc c 0 0
Vb_level b_level 0 0
Vramp ramp 0 pulse(0 1 500n 0.5n 0.5n 499.5n 1)
Bb b 0 V = v(b_level) + {vdd_level} * v(ramp)

* Place the explicit gates and the two models
@explicit_gates@
Xmodel vdd_model 0 vgg_model 0 a b c RATED_LOAD gates=@count@
Xrated vdd_rated 0 vgg_rated 0 a b c RATED_LOAD

.control
set num_threads=1
set numdgt=10

* Take each side's VDD current at each input count
op
let explicit_0 = -i(Vvdd_explicit)
let model_0 = -i(Vvdd_model)
let rated_0 = -i(Vvdd_rated)
print explicit_0 model_0 rated_0
alter Va dc = 0.4475
op
let explicit_1 = -i(Vvdd_explicit)
let model_1 = -i(Vvdd_model)
let rated_1 = -i(Vvdd_rated)
print explicit_1 model_1 rated_1
alter Vb_level dc = 0.4475
op
let explicit_2 = -i(Vvdd_explicit)
let model_2 = -i(Vvdd_model)
let rated_2 = -i(Vvdd_rated)
print explicit_2 model_2 rated_2
alter Vc dc = 0.4475
op
let explicit_3 = -i(Vvdd_explicit)
let model_3 = -i(Vvdd_model)
let rated_3 = -i(Vvdd_rated)
print explicit_3 model_3 rated_3

* Switch B up at 500 ns and down at 1000 ns, with A at VDD and C at VSS
alter Vb_level dc = 0
alter Vc dc = 0
tran 1n 1510n
let explicit = integ(i(Vvgg_explicit))
let model = integ(i(Vvgg_model))
let rated = integ(i(Vvgg_rated))
meas tran explicit_start find explicit at=500n
meas tran explicit_middle find explicit at=1000n
meas tran explicit_end find explicit at=1500n
meas tran model_start find model at=500n
meas tran model_middle find model at=1000n
meas tran model_end find model at=1500n
meas tran rated_start find rated at=500n
meas tran rated_middle find rated at=1000n
meas tran rated_end find rated at=1500n
let explicit_fall = explicit_middle - explicit_start
let explicit_rise = explicit_end - explicit_middle
let model_fall = model_middle - model_start
let model_rise = model_end - model_middle
let rated_fall = rated_middle - rated_start
let rated_rise = rated_end - rated_middle
print explicit_fall explicit_rise model_fall model_rise rated_fall rated_rise
.endc

.end
