* FILL: one-site filler
.SUBCKT FILL VDD VSS VGG VBB
*.PININFO VDD:B VSS:B VGG:B VBB:B
.ENDS
