* MIXED: a device beside an instance
.SUBCKT MIXED A Y VDD VSS VGG VBB
*.PININFO A:I Y:O VDD:B VSS:B VGG:B VBB:B
XFIRST A Y VDD VSS VGG VBB INV_1
MN0 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.5u
.ENDS
