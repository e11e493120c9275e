* A BIASGEN whose common gate's gate no array drives, so that it is not the outer loop's node
.SUBCKT BIASGEN VDDX VSS IREF VDD VGG VBB
*.PININFO VDDX:B VSS:B IREF:I VDD:O VGG:O VBB:B
MPASS VDD Q VDDX VDDX sg13_lv_pmos w=2u l=1u
MCG Q R VDD VSS sg13_lv_nmos w=8u l=2u ng=2
XCR R VSS cap_cmim w=57.7u l=57.7u
.ENDS
