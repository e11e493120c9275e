* A block whose instance names a subcircuit that is not in the file
.SUBCKT TOP A B
XONE A B MISSING
.ENDS
