* A block whose capacitor has no length
.SUBCKT TOP A B
XC1 A B cap_cmim w=10u
.ENDS
