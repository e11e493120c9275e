* Array currents at a given bias

* tests/test_corners.py fills in the voltages. The arrays are written again here, 8 parallel strings of 8 units
* in series, not taken from BIASGEN's schematic, so that a wrong array or bias in the bench shows as a wrong current.

.lib cornerMOSlv.lib mos_tt
.temp 27

* Write the arrays again
.SUBCKT PSTRING D G S B
XMP1 N1 G S B sg13_lv_pmos w=0.3u l=2.295u ng=1 m=1
XMP2 N2 G N1 B sg13_lv_pmos w=0.3u l=2.295u ng=1 m=1
XMP3 N3 G N2 B sg13_lv_pmos w=0.3u l=2.295u ng=1 m=1
XMP4 N4 G N3 B sg13_lv_pmos w=0.3u l=2.295u ng=1 m=1
XMP5 N5 G N4 B sg13_lv_pmos w=0.3u l=2.295u ng=1 m=1
XMP6 N6 G N5 B sg13_lv_pmos w=0.3u l=2.295u ng=1 m=1
XMP7 N7 G N6 B sg13_lv_pmos w=0.3u l=2.295u ng=1 m=1
XMP8 D G N7 B sg13_lv_pmos w=0.3u l=2.295u ng=1 m=1
.ENDS
.SUBCKT NSTRING D G S B
XMN1 N1 G S B sg13_lv_nmos w=0.6u l=6.36u ng=2 m=1
XMN2 N2 G N1 B sg13_lv_nmos w=0.6u l=6.36u ng=2 m=1
XMN3 N3 G N2 B sg13_lv_nmos w=0.6u l=6.36u ng=2 m=1
XMN4 N4 G N3 B sg13_lv_nmos w=0.6u l=6.36u ng=2 m=1
XMN5 N5 G N4 B sg13_lv_nmos w=0.6u l=6.36u ng=2 m=1
XMN6 N6 G N5 B sg13_lv_nmos w=0.6u l=6.36u ng=2 m=1
XMN7 N7 G N6 B sg13_lv_nmos w=0.6u l=6.36u ng=2 m=1
XMN8 D G N7 B sg13_lv_nmos w=0.6u l=6.36u ng=2 m=1
.ENDS
.SUBCKT PARRAY D G S B
XS1 D G S B PSTRING
XS2 D G S B PSTRING
XS3 D G S B PSTRING
XS4 D G S B PSTRING
XS5 D G S B PSTRING
XS6 D G S B PSTRING
XS7 D G S B PSTRING
XS8 D G S B PSTRING
.ENDS
.SUBCKT NARRAY D G S B
XS1 D G S B NSTRING
XS2 D G S B NSTRING
XS3 D G S B NSTRING
XS4 D G S B NSTRING
XS5 D G S B NSTRING
XS6 D G S B NSTRING
XS7 D G S B NSTRING
XS8 D G S B NSTRING
.ENDS

* Drive two pMOS arrays at their sources, gate at 0, each drain on a diode-connected nMOS array as in BIASGEN
Vpmos_a pmos_a_source 0 @pmos_a@
XPA pmos_a_drain 0 pmos_a_source pmos_a_source PARRAY
XPAL pmos_a_drain pmos_a_drain 0 0 NARRAY
Vpmos_b pmos_b_source 0 @pmos_b@
XPB pmos_b_drain 0 pmos_b_source pmos_b_source PARRAY
XPBL pmos_b_drain pmos_b_drain 0 0 NARRAY

* Drive two diode-connected nMOS arrays
Vnmos_a nmos_a_gate 0 @nmos_a@
XNA nmos_a_gate nmos_a_gate 0 0 NARRAY
Vnmos_b nmos_b_gate 0 @nmos_b@
XNB nmos_b_gate nmos_b_gate 0 0 NARRAY

.control
set num_threads=1
set numdgt=10
op
let pmos_a = -i(Vpmos_a)
let pmos_b = -i(Vpmos_b)
let nmos_a = -i(Vnmos_a)
let nmos_b = -i(Vnmos_b)
print pmos_a
print pmos_b
print nmos_a
print nmos_b
.endc

.end
