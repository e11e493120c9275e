* Two-finger devices: pMOS fingers of 1.0 um (INV_2's), too tall to stack in the pMOS row, and fingers of 0.3 um, which stack
.SUBCKT FINGER_PAIRS A B Y Z VDD VSS VGG VBB
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B VGG:B VBB:B
MPW Y A VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2
MNW Y A VSS VSS sg13_lv_nmos w=0.6u l=0.5u ng=2
MPN Z B VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=2
MPU Z B VDD VDD sg13_lv_pmos w=0.6u l=2.295u ng=2
.ENDS
