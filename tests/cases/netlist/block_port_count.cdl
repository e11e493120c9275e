* A block whose instance has one net fewer than its subcircuit's ports
.SUBCKT LEAF D G S B
MN1 D G S B sg13_lv_nmos w=0.6u l=6.36u ng=2
.ENDS
.SUBCKT TOP A B
XONE A B B LEAF
.ENDS
