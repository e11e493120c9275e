* Inverter whose nMOS width is off the 5 nm grid
.SUBCKT OFFGRID A Y VDD VSS VGG VBB
*.PININFO A:I Y:O VDD:B VSS:B VGG:B VBB:B
MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.5u
MN0 Y A VSS VSS sg13_lv_nmos w=0.302u l=0.5u
.ENDS
