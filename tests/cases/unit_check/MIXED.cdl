* MIXED: a pMOS unit and a pMOS of another size on one gate between one pair of nets
.SUBCKT MIXED A Y VDD VSS VGG VBB
*.PININFO A:I Y:O VDD:B VSS:B VGG:B VBB:B
MPU Y A VDD VDD sg13_lv_pmos w=0.3u l=2.295u
MPO Y A VDD VDD sg13_lv_pmos w=1u l=0.5u
MN0 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.5u
.ENDS
