* Inverter with a two-finger pMOS written over two lines
.SUBCKT FINGERS A Y VDD VSS VGG VBB
*.PININFO A:I Y:O VDD:B VSS:B VGG:B VBB:B
MP0 Y A VDD VDD sg13_lv_pmos
+ w=2u l=0.5u ng=2
MN0 Y A VSS VSS sg13_lv_nmos w=300n l=0.13u
.ENDS
