* A BIASGEN whose pass device has no capacitor from its gate to VDD
.SUBCKT BIASGEN VDDX VSS IREF VDD VGG VBB
*.PININFO VDDX:B VSS:B IREF:I VDD:O VGG:O VBB:B
MPASS VDD Q VDDX VDDX sg13_lv_pmos w=2u l=1u
XCVGG VGG VSS cap_cmim w=57.7u l=57.7u
.ENDS
