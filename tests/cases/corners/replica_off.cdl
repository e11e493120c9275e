* BIASGEN whose replica has its bulk on VSS, unlike its monitor

.SUBCKT BIASGEN_PARRAY D G S B
MP1 D G S B sg13_lv_pmos w=0.3u l=2.295u
.ENDS

.SUBCKT BIASGEN_NARRAY D G S B
MN1 D G S B sg13_lv_nmos w=0.6u l=6.36u ng=2
.ENDS

.SUBCKT BIASGEN VDDX VSS IREF VDD VGG VBB
*.PININFO VDDX:B VSS:B IREF:I VDD:O VGG:O VBB:B
XPMON MON VSS VDD VDD BIASGEN_PARRAY
XNMON MON MON VSS VSS BIASGEN_NARRAY
XPREP VGG VSS VDD VSS BIASGEN_PARRAY
XNVGG VGG VGG VSS VSS BIASGEN_NARRAY
.ENDS
