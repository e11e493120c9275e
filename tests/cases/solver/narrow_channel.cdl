* Two row-filling devices leave one Metal1 track for three nets
.SUBCKT NARROW_CHANNEL VDD VSS VGG VBB
*.PININFO VDD:B VSS:B VGG:B VBB:B
MN0 D G B VSS sg13_lv_nmos w=3.12u l=0.13u
MP0 D G B VDD sg13_lv_pmos w=1.54u l=0.13u
.ENDS
