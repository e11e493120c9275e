* Array current bench

* censusgate/corners.py fills in the process, the temperature and the three drive voltages, writes
* BIASGEN's schematic beside the deck as biasgen.sp, and runs the deck in its own folder. At the solved
* VDD and VGG it checks the array bias bench, and at the single unit's targets it gives the corner study's
* array currents.

.lib cornerMOSlv.lib mos_@process@
.temp @temperature@

* Take the arrays from BIASGEN's schematic
.include biasgen.sp

* Keep the array bias bench's tolerances
.options reltol=1e-6 vntol=1e-9 itl1=200

* Drive the pMOS array at its source, gate at 0, its drain held by a source of its own
Vpmos pmos_source 0 @pmos_source@
Vpmos_drain pmos_drain 0 @pmos_drain@
XPDRIVE pmos_drain 0 pmos_source pmos_source BIASGEN_PARRAY

* Drive the diode-connected nMOS array
Vnmos nmos_gate 0 @nmos_gate@
XNDRIVE nmos_gate nmos_gate 0 0 BIASGEN_NARRAY

.control
set num_threads=1
set numdgt=10
op

* Give the pMOS array's current at its source and at its drain; the gate takes the difference
let pmos_current = -i(Vpmos)
let pmos_drain_current = i(Vpmos_drain)
let nmos_current = -i(Vnmos)
print pmos_current
print pmos_drain_current
print nmos_current
.endc

.end
