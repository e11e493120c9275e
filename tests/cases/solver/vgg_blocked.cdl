* Row-filling devices leave a wire track but no via track for the VGG gate
.SUBCKT VGG_BLOCKED VDD VSS VGG VBB
*.PININFO VDD:B VSS:B VGG:B VBB:B
MN0 D G B VSS sg13_lv_nmos w=3.12u l=0.13u
MP0 D G B VDD sg13_lv_pmos w=1.54u l=0.13u
MN1 D VGG VSS VSS sg13_lv_nmos w=0.3u l=1u
.ENDS
