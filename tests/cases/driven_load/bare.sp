* Capacitance of BIASGEN's VDD without its decoupling

* tests/test_driven_load.py runs this deck on BIASGEN_BARE, BIASGEN's schematic without VDD's cmim devices,
* at tt_27, fed from VDDX = 1.08 V with Iref = 100 nA, VBB tied to VSS and no load. A test current into VDD
* gives the rest of VDD's capacitance at 1 GHz, far above the loop: a sweep of this deck found it within
* 0.2% of its value at 316 MHz, and 8% less at 100 MHz, where the loop still shows. The deck prints it.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.include cells.sp

* Feed the bare copy, with a test current into its VDD
Vvddx vddx 0 1.08
Iiref 0 iref 100n
Iac 0 vdd dc 0 ac 1
XBARE vddx 0 iref vdd vgg 0 BIASGEN_BARE

.control
set num_threads=1
set numdgt=10

* Take the capacitance from the imaginary part of VDD's admittance
op
ac lin 1 1g 1g
let bare_capacitance = imag(1 / v(vdd)) / (2 * pi * real(frequency))
print bare_capacitance
.endc

.end
