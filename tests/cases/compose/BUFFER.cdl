* BUFFER: two inverters in series, composed of INV_1 blocks
.SUBCKT BUFFER A Y VDD VSS VGG VBB
*.PININFO A:I Y:O VDD:B VSS:B VGG:B VBB:B
XFIRST A MIDDLE VDD VSS VGG VBB INV_1
XSECOND MIDDLE Y VDD VSS VGG VBB INV_1
.ENDS
