* TIELO: constant 0
.SUBCKT TIELO Y VDD VSS VGG VBB
*.PININFO Y:O VDD:B VSS:B VGG:B VBB:B
MP0 HIGH HIGH VDD VDD sg13_lv_pmos w=1u l=0.5u
MN0 Y HIGH VSS VSS sg13_lv_nmos w=0.3u l=0.5u
.ENDS
