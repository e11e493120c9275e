* Inverter whose nMOS is wider than the nMOS row
.SUBCKT WIDE_NMOS A Y VDD VSS VGG VBB
*.PININFO A:I Y:O VDD:B VSS:B VGG:B VBB:B
MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.5u
MN0 Y A VSS VSS sg13_lv_nmos w=3.2u l=0.5u
.ENDS
