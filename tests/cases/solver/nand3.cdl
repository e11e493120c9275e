* Three-input NAND, six devices
.SUBCKT NAND3 A B C Y VDD VSS VGG VBB
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B VGG:B VBB:B
MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.5u
MP1 Y B VDD VDD sg13_lv_pmos w=1u l=0.5u
MP2 Y C VDD VDD sg13_lv_pmos w=1u l=0.5u
MN0 Y A N1 VSS sg13_lv_nmos w=0.3u l=0.5u
MN1 N1 B N2 VSS sg13_lv_nmos w=0.3u l=0.5u
MN2 N2 C VSS VSS sg13_lv_nmos w=0.3u l=0.5u
.ENDS
