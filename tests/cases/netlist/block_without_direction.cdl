* A block with a port that has no direction
.SUBCKT BLOCK A Y B
*.PININFO A:I Y:O
MN0 Y A VSS B sg13_lv_nmos w=0.3u l=0.13u
.ENDS
