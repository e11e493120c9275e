* BIASGEN without VDD decoupling
.SUBCKT BIASGEN VDDX VSS IREF VDD VGG VBB
*.PININFO VDDX:B VSS:B IREF:I VDD:O VGG:O VBB:B
MPASS VDD Q VDDX VDDX sg13_lv_pmos w=20u l=0.5u ng=4
XCVGG1 VGG VSS cap_cmim w=70u l=70u
XCQ Q VDD cap_cmim w=20u l=20u
.ENDS
