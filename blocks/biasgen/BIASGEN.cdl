* BIASGEN: regulated supply and bias generator
* The pMOS-regulated supply of the paper on threshold-logic gates of subthreshold MOSFET
* circuits (section 3.2, Fig. 6), with an inner loop that moves the pass device's gate as
* fast as the rated load steps. The outer loop sets the inner loop's reference R so that the
* monitor carries Iref, and a replica of the monitor makes VGG in a diode-connected nMOS
* array. doc/biasgen.rst gives each device's size and the bound that sets it.

* Eight pMOS units in series, the library's pMOS unit
.SUBCKT BIASGEN_PSTRING D G S B
MP1 N1 G S B sg13_lv_pmos w=0.3u l=2.295u
MP2 N2 G N1 B sg13_lv_pmos w=0.3u l=2.295u
MP3 N3 G N2 B sg13_lv_pmos w=0.3u l=2.295u
MP4 N4 G N3 B sg13_lv_pmos w=0.3u l=2.295u
MP5 N5 G N4 B sg13_lv_pmos w=0.3u l=2.295u
MP6 N6 G N5 B sg13_lv_pmos w=0.3u l=2.295u
MP7 N7 G N6 B sg13_lv_pmos w=0.3u l=2.295u
MP8 D G N7 B sg13_lv_pmos w=0.3u l=2.295u
.ENDS

* Eight nMOS units in series, the library's nMOS unit of two stacked fingers
.SUBCKT BIASGEN_NSTRING D G S B
MN1 N1 G S B sg13_lv_nmos w=0.6u l=6.36u ng=2
MN2 N2 G N1 B sg13_lv_nmos w=0.6u l=6.36u ng=2
MN3 N3 G N2 B sg13_lv_nmos w=0.6u l=6.36u ng=2
MN4 N4 G N3 B sg13_lv_nmos w=0.6u l=6.36u ng=2
MN5 N5 G N4 B sg13_lv_nmos w=0.6u l=6.36u ng=2
MN6 N6 G N5 B sg13_lv_nmos w=0.6u l=6.36u ng=2
MN7 N7 G N6 B sg13_lv_nmos w=0.6u l=6.36u ng=2
MN8 D G N7 B sg13_lv_nmos w=0.6u l=6.36u ng=2
.ENDS

* Eight pMOS strings in parallel: the unit's W/L, averaged over 64 units
* Write the eight equal strings as one instance with m=8, which ngspice simulates about four times faster
* than eight instances and with the same currents.
.SUBCKT BIASGEN_PARRAY D G S B
XS D G S B BIASGEN_PSTRING m=8
.ENDS

* Eight nMOS strings in parallel
.SUBCKT BIASGEN_NARRAY D G S B
XS D G S B BIASGEN_NSTRING m=8
.ENDS

.SUBCKT BIASGEN VDDX VSS IREF VDD VGG VBB
*.PININFO VDDX:B VSS:B IREF:I VDD:O VGG:O VBB:B

* Outer loop: drain Iref from the error node E
XNREF IREF IREF VSS VSS BIASGEN_NARRAY
XNSINK E IREF VSS VSS BIASGEN_NARRAY

* Outer loop: monitor on VDD, gate on VSS, its current I0 fed into E through an nMOS and a pMOS mirror
XPMON MON VSS VDD VDD BIASGEN_PARRAY
XNMON MON MON VSS VSS BIASGEN_NARRAY
XNMIR KP MON VSS VSS BIASGEN_NARRAY
XPDIODE KP KP VDDX VDDX BIASGEN_PARRAY
XPSRC E KP VDDX VDDX BIASGEN_PARRAY

* Integrate the difference of I0 and Iref on E, 12.5 pF to VDDX in three cmim devices
XCE1 E VDDX cap_cmim w=52.7u l=52.7u
XCE2 E VDDX cap_cmim w=52.7u l=52.7u
XCE3 E VDDX cap_cmim w=52.7u l=52.7u

* Turn E into the reference R: a pMOS array from VDDX into a replica of the monitor over a replica of the
* common gate, so that R sits one monitor VSG and one common-gate VGS above VSS when E carries Iref
XPE R E VDDX VDDX BIASGEN_PARRAY
XPRR R1 R1 R R BIASGEN_PARRAY
MRN R1 R1 VSS VSS sg13_lv_nmos w=0.8u l=2u

* Hold R for the inner loop's frequencies, 1.5 pF
XCR1 R VSS cap_cmim w=31.6u l=31.6u

* Inner loop: an nMOS common gate from VDD to Q, its gate on R, so that VDD sits one VGS below R
MCG Q R VDD VSS sg13_lv_nmos w=8u l=2u ng=2

* Pull Q up with about 10 Iref from VDDX, mirrored from Iref through one unit of each type
* Take the pull-up from Iref, not from the monitor's mirror KP, because a pull-up that grows with I0 makes MCG
* push more current into VDD as VDD rises, and the inner loop alone then feeds back positively.
MNPULL KB IREF VSS VSS sg13_lv_nmos w=0.6u l=6.36u ng=2
MPDIODE KB KB VDDX VDDX sg13_lv_pmos w=0.3u l=2.295u
MPULL Q KB VDDX VDDX sg13_lv_pmos w=3u l=2.295u ng=10

* Pass device from VDDX to VDD, with Q's zero: 200 kOhm in rhigh and 2.3 pF to VDDX
MPASS VDD Q VDDX VDDX sg13_lv_pmos w=20u l=0.5u ng=4
XRZ Q QZ VSS rhigh w=0.5u l=62u
XCZ QZ VDDX cap_cmim w=39.2u l=39.2u

* Bleed about 30 Iref from VDD, mirrored from XNREF, so that the pass device carries current with no rail load
MBLEED VDD IREF VSS VSS sg13_lv_nmos w=18u l=6.36u ng=60

* Decouple VDD with 51.5 pF in seven cmim devices, because MIM.g allows at most 5625 um2 a device
XCV1 VDD VSS cap_cmim w=70u l=70u
XCV2 VDD VSS cap_cmim w=70u l=70u
XCV3 VDD VSS cap_cmim w=70u l=70u
XCV4 VDD VSS cap_cmim w=70u l=70u
XCV5 VDD VSS cap_cmim w=70u l=70u
XCV6 VDD VSS cap_cmim w=70u l=70u
XCV7 VDD VSS cap_cmim w=70u l=70u

* Replica of the monitor into the VGG diode array
XPREP VGG VSS VDD VDD BIASGEN_PARRAY
XNVGG VGG VGG VSS VSS BIASGEN_NARRAY

* Decouple VGG for the rated load's kick from none to three inputs high, 110 pF in fifteen cmim devices,
* and VBB with 5 pF
XCVGG1 VGG VSS cap_cmim w=70u l=70u
XCVGG2 VGG VSS cap_cmim w=70u l=70u
XCVGG3 VGG VSS cap_cmim w=70u l=70u
XCVGG4 VGG VSS cap_cmim w=70u l=70u
XCVGG5 VGG VSS cap_cmim w=70u l=70u
XCVGG6 VGG VSS cap_cmim w=70u l=70u
XCVGG7 VGG VSS cap_cmim w=70u l=70u
XCVGG8 VGG VSS cap_cmim w=70u l=70u
XCVGG9 VGG VSS cap_cmim w=70u l=70u
XCVGG10 VGG VSS cap_cmim w=70u l=70u
XCVGG11 VGG VSS cap_cmim w=70u l=70u
XCVGG12 VGG VSS cap_cmim w=70u l=70u
XCVGG13 VGG VSS cap_cmim w=70u l=70u
XCVGG14 VGG VSS cap_cmim w=70u l=70u
XCVGG15 VGG VSS cap_cmim w=70u l=70u
XCVBB VBB VSS cap_cmim w=57.7u l=57.7u
.ENDS
