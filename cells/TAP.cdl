* TAP: well tap to VDD and substrate tap to VSS
.SUBCKT TAP VDD VSS VGG VBB
*.PININFO VDD:B VSS:B VGG:B VBB:B
.ENDS
