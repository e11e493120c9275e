* UNHELD: a port that no block holds
.SUBCKT UNHELD A B Y VDD VSS VGG VBB
*.PININFO A:I B:I Y:O VDD:B VSS:B VGG:B VBB:B
XFIRST A Y VDD VSS VGG VBB INV_1
.ENDS
