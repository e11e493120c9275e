* A BIASGEN with a line the reader cannot take
.SUBCKT BIASGEN VDDX VSS IREF VDD VGG VBB
*.PININFO VDDX:B VSS:B IREF:I VDD:O VGG:O VBB:B
MPASS VDD Q VDDX VDDX sg13_lv_pmos w=2u l=garbled
.ENDS
