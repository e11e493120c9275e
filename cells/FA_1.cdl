* FA_1: full adder of three majority gates and two inverters
* CARRY = MAJ(A, B, CI), S = MAJ(NOT CARRY, CI, MAJ(A, B, NOT CARRY)), CO = NOT(NOT CARRY), after the
* full adder of the paper on threshold-logic gates of subthreshold MOSFET circuits (section 4). The first
* majority gate drives only the inverter of NOT CARRY, and CO leaves through its own inverter, so the inner
* gates see only their own loads. The generator draws each instance as the solved layout of its cell.
.SUBCKT FA_1 A B CI S CO VDD VSS VGG VBB
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B VGG:B VBB:B
XCARRY A B CI CARRY VDD VSS VGG VBB MAJ3_1
XNOT CARRY NOT_CARRY VDD VSS VGG VBB INV_1
XINNER A B NOT_CARRY INNER VDD VSS VGG VBB MAJ3_1
XSUM NOT_CARRY CI INNER S VDD VSS VGG VBB MAJ3_1
XOUT NOT_CARRY CO VDD VSS VGG VBB INV_1
.ENDS
