* PCELL_SAMPLES: every PCell of the library censusgate at its smallest and at a large size
* The stacked MOS samples have the library units' finger, with two and six fingers.
* Each MOS has its own gate, drain and source ports. Taps are wires, and the ring ports R_ and VDD_
* reach only an NWell, so they have no device here.
.SUBCKT PCELL_SAMPLES VSS VDD D_NS G_NS S_NS D_NL G_NL S_NL D_PS G_PS S_PS D_PL G_PL S_PL
+ D_IS G_IS S_IS B_IS R_IS D_IL G_IL S_IL B_IL R_IL VDD_A D_FA G_FA S_FA B_FA VDD_B D_FB G_FB S_FB B_FB
+ D_SN2 G_SN2 S_SN2 D_SN6 G_SN6 S_SN6 D_SP2 G_SP2 S_SP2 D_SP6 G_SP6 S_SP6
*.PININFO VSS:B VDD:B D_NS:B G_NS:I S_NS:B D_NL:B G_NL:I S_NL:B D_PS:B G_PS:I S_PS:B D_PL:B G_PL:I S_PL:B
*.PININFO D_IS:B G_IS:I S_IS:B B_IS:B R_IS:B D_IL:B G_IL:I S_IL:B B_IL:B R_IL:B
*.PININFO VDD_A:B D_FA:B G_FA:I S_FA:B B_FA:B VDD_B:B D_FB:B G_FB:I S_FB:B B_FB:B
*.PININFO D_SN2:B G_SN2:I S_SN2:B D_SN6:B G_SN6:I S_SN6:B D_SP2:B G_SP2:I S_SP2:B D_SP6:B G_SP6:I S_SP6:B
MNS D_NS G_NS S_NS VSS sg13_lv_nmos w=0.3u l=0.13u
MNL D_NL G_NL S_NL VSS sg13_lv_nmos w=8u l=4u ng=4
MPS D_PS G_PS S_PS VDD sg13_lv_pmos w=0.3u l=0.13u
MPL D_PL G_PL S_PL VDD sg13_lv_pmos w=8u l=4u ng=4
MIS D_IS G_IS S_IS B_IS sg13_lv_nmos w=0.3u l=0.13u
MIL D_IL G_IL S_IL B_IL sg13_lv_nmos w=8u l=4u ng=4
MFA D_FA G_FA S_FA B_FA sg13_lv_nmos w=1u l=6.36u ng=2
MFB D_FB G_FB S_FB B_FB sg13_lv_nmos w=1u l=6.36u ng=2
MSN2 D_SN2 G_SN2 S_SN2 VSS sg13_lv_nmos w=0.6u l=6.36u ng=2
MSN6 D_SN6 G_SN6 S_SN6 VSS sg13_lv_nmos w=1.8u l=6.36u ng=6
MSP2 D_SP2 G_SP2 S_SP2 VDD sg13_lv_pmos w=0.6u l=2.295u ng=2
MSP6 D_SP6 G_SP6 S_SP6 VDD sg13_lv_pmos w=1.8u l=2.295u ng=6
.ENDS
