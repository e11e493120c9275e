* A block with no BIASGEN subcircuit
.SUBCKT OTHER VDDX VDD
MPASS VDD VDD VDDX VDDX sg13_lv_pmos w=2u l=1u
.ENDS
