* A block whose PININFO names a port it does not have
.SUBCKT BLOCK A Y
*.PININFO A:I Y:O Z:O
MN0 Y A VSS B sg13_lv_nmos w=0.3u l=0.13u
.ENDS
