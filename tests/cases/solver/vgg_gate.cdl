* Threshold sink on VGG beside an inverter
.SUBCKT VGG_GATE A Y VDD VSS VGG VBB
*.PININFO A:I Y:O VDD:B VSS:B VGG:B VBB:B
MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.5u
MN0 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.5u
MN1 Y VGG VSS VSS sg13_lv_nmos w=0.6u l=1u ng=2
.ENDS
