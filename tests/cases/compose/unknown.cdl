* UNKNOWN: an instance of a cell that the cells folder does not hold
.SUBCKT UNKNOWN A Y VDD VSS VGG VBB
*.PININFO A:I Y:O VDD:B VSS:B VGG:B VBB:B
XFIRST A Y VDD VSS VGG VBB INV_9
.ENDS
