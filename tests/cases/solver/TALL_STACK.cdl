* Threshold device of seven nMOS unit fingers: as the unit is drawn, a stack of seven strips, one more than the nMOS row holds
.SUBCKT TALL_STACK Y VDD VSS VGG VBB
*.PININFO Y:O VDD:B VSS:B VGG:B VBB:B
MN0 Y VGG VSS VSS sg13_lv_nmos w=2.1u l=6.36u ng=7
MP0 Y Y VDD VDD sg13_lv_pmos w=0.3u l=0.5u
.ENDS
