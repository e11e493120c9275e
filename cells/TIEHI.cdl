* TIEHI: constant 1 on the regulated VDD
.SUBCKT TIEHI Y VDD VSS VGG VBB
*.PININFO Y:O VDD:B VSS:B VGG:B VBB:B
MN0 LOW LOW VSS VSS sg13_lv_nmos w=0.3u l=0.5u
MP0 Y LOW VDD VDD sg13_lv_pmos w=1u l=0.5u
.ENDS
