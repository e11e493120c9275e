* Two nets that each hold both ends or both middles of two two-finger devices: one must cross the other
.SUBCKT BRIDGE VDD VSS VGG VBB
*.PININFO VDD:B VSS:B VGG:B VBB:B
MN0 W G S VSS sg13_lv_nmos w=0.6u l=0.5u ng=2
MP0 W G S VDD sg13_lv_pmos w=0.6u l=0.5u ng=2
.ENDS
