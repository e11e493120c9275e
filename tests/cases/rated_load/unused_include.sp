* Deck that includes the rated load and uses neither it nor MAJ3_1

* tests/test_rated_load.py fills in the path of benches/biasgen/rated_load.lib. No cell is defined, so
* the deck fails if ngspice reads the rated load's instances where no instance names RATED_LOAD.

.lib cornerMOSlv.lib mos_tt
.include "@rated_load@"

V1 supply 0 1
R1 supply 0 1k

.control
set num_threads=1
set numdgt=10
op
let current = -i(V1)
print current
.endc

.end
