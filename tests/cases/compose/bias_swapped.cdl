* SWAPPED: a block whose VGG is put on VBB
.SUBCKT SWAPPED A Y VDD VSS VGG VBB
*.PININFO A:I Y:O VDD:B VSS:B VGG:B VBB:B
XFIRST A Y VDD VSS VBB VGG INV_1
.ENDS
