* A block whose last subcircuit is never closed
.SUBCKT TOP A B
MN1 A B B B sg13_lv_nmos w=0.6u l=6.36u ng=2
