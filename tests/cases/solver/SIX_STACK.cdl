* Threshold device of six nMOS unit fingers: a stack of six strips, as many as the nMOS row holds
.SUBCKT SIX_STACK Y VDD VSS VGG VBB
*.PININFO Y:O VDD:B VSS:B VGG:B VBB:B
MN0 Y VGG VSS VSS sg13_lv_nmos w=1.8u l=6.36u ng=6
MP0 Y Y VDD VDD sg13_lv_pmos w=0.3u l=0.5u
.ENDS
