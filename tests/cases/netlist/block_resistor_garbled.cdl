* A block whose resistor has no length
.SUBCKT TOP A B
XR A B B rhigh w=0.5u
.ENDS
