* A BIASGEN whose only pMOS to VDD comes from VSS, so that it has no pass device
.SUBCKT BIASGEN VDDX VSS IREF VDD VGG VBB
*.PININFO VDDX:B VSS:B IREF:I VDD:O VGG:O VBB:B
MPASS VDD Q VSS VDDX sg13_lv_pmos w=2u l=1u
MCG Q R VDD VSS sg13_lv_nmos w=8u l=2u ng=2
XCR R VSS cap_cmim w=57.7u l=57.7u
.ENDS
