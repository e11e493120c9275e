* A BIASGEN that the loops open, with no capacitor from VDD to VSS for the decoupling study to redraw
.SUBCKT LEAF D G S B
MP1 D G S B sg13_lv_pmos w=0.3u l=2.295u
.ENDS
.SUBCKT BIASGEN VDDX VSS IREF VDD VGG VBB
*.PININFO VDDX:B VSS:B IREF:I VDD:O VGG:O VBB:B
MPASS VDD Q VDDX VDDX sg13_lv_pmos w=2u l=1u
MCG Q R VDD VSS sg13_lv_nmos w=8u l=2u ng=2
XPE R E VDDX VDDX LEAF
XCR R VSS cap_cmim w=57.7u l=57.7u
XCVGG VGG VSS cap_cmim w=70u l=70u
.ENDS
