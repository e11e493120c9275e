* BIASGEN: regulated supply and bias generator
* The pMOS-regulated supply of the paper on threshold-logic gates of subthreshold MOSFET
* circuits (section 3.2, Fig. 6). The loop sets VDD so that the monitor carries Iref, and a
* replica of the monitor makes VGG in a diode-connected nMOS array. doc/biasgen.rst gives
* each device's size and the bound that sets it.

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
.SUBCKT BIASGEN_PARRAY D G S B
XS1 D G S B BIASGEN_PSTRING
XS2 D G S B BIASGEN_PSTRING
XS3 D G S B BIASGEN_PSTRING
XS4 D G S B BIASGEN_PSTRING
XS5 D G S B BIASGEN_PSTRING
XS6 D G S B BIASGEN_PSTRING
XS7 D G S B BIASGEN_PSTRING
XS8 D G S B BIASGEN_PSTRING
.ENDS

* Eight nMOS strings in parallel
.SUBCKT BIASGEN_NARRAY D G S B
XS1 D G S B BIASGEN_NSTRING
XS2 D G S B BIASGEN_NSTRING
XS3 D G S B BIASGEN_NSTRING
XS4 D G S B BIASGEN_NSTRING
XS5 D G S B BIASGEN_NSTRING
XS6 D G S B BIASGEN_NSTRING
XS7 D G S B BIASGEN_NSTRING
XS8 D G S B BIASGEN_NSTRING
.ENDS

.SUBCKT BIASGEN VDDX VSS IREF VDD VGG VBB
*.PININFO VDDX:B VSS:B IREF:I VDD:O VGG:O VBB:B

* Pass device from VDDX to VDD, with the compensation capacitor from gate to drain
* The 10 pF is two cmim devices in parallel, because MIM.g allows at most 5625 um2 a device.
MPASS VDD Q VDDX VDDX sg13_lv_pmos w=2u l=1u
XCC1 Q VDD cap_cmim w=57.7u l=57.7u
XCC2 Q VDD cap_cmim w=57.7u l=57.7u

* Drain Iref from the regulating node: IREF into a diode array, mirrored onto Q
XNREF IREF IREF VSS VSS BIASGEN_NARRAY
XNSINK Q IREF VSS VSS BIASGEN_NARRAY

* Monitor on VDD, gate on VSS, into a diode array
XPMON MON VSS VDD VDD BIASGEN_PARRAY
XNMON MON MON VSS VSS BIASGEN_NARRAY

* Feed I0 back into Q through an nMOS mirror and a pMOS mirror from VDDX
XNMIR KP MON VSS VSS BIASGEN_NARRAY
XPDIODE KP KP VDDX VDDX BIASGEN_PARRAY
XPSRC Q KP VDDX VDDX BIASGEN_PARRAY

* Replica of the monitor into the VGG diode array
XPREP VGG VSS VDD VDD BIASGEN_PARRAY
XNVGG VGG VGG VSS VSS BIASGEN_NARRAY

* Decouple VGG for the rated load's kick, 51.5 pF in seven cmim devices, and VBB with 5 pF
XCVGG1 VGG VSS cap_cmim w=70u l=70u
XCVGG2 VGG VSS cap_cmim w=70u l=70u
XCVGG3 VGG VSS cap_cmim w=70u l=70u
XCVGG4 VGG VSS cap_cmim w=70u l=70u
XCVGG5 VGG VSS cap_cmim w=70u l=70u
XCVGG6 VGG VSS cap_cmim w=70u l=70u
XCVGG7 VGG VSS cap_cmim w=70u l=70u
XCVBB VBB VSS cap_cmim w=57.7u l=57.7u
.ENDS
