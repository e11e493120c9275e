* Inverter whose nMOS line lacks its model
.SUBCKT SHORT_DEVICE A Y VDD VSS VGG VBB
*.PININFO A:I Y:O VDD:B VSS:B VGG:B VBB:B
MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.5u
MN0 Y A VSS VSS
.ENDS
