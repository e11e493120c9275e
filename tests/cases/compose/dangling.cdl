* DANGLING: an inner net that reaches only one pin
.SUBCKT DANGLING A Y VDD VSS VGG VBB
*.PININFO A:I Y:O VDD:B VSS:B VGG:B VBB:B
XFIRST A MIDDLE VDD VSS VGG VBB INV_1
XSECOND A Y VDD VSS VGG VBB INV_1
.ENDS
