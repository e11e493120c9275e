* Schematic without BIASGEN
.SUBCKT BIASGEN_PART VDDX VSS VDD
MPASS VDD Q VDDX VDDX sg13_lv_pmos w=20u l=0.5u ng=4
XCV1 VDD VSS cap_cmim w=70u l=70u
.ENDS
