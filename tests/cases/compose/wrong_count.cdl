* COUNT: an instance with one net too few
.SUBCKT COUNT A Y VDD VSS VGG VBB
*.PININFO A:I Y:O VDD:B VSS:B VGG:B VBB:B
XFIRST A VDD VSS VGG VBB INV_1
.ENDS
