* A block whose instance is multiplied by zero
.SUBCKT LEAF A B
MN1 A B B B sg13_lv_nmos w=0.6u l=6.36u ng=2
.ENDS
.SUBCKT TOP A B
XL A B LEAF m=0
.ENDS
