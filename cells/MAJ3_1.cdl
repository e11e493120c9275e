* MAJ3_1: three-input majority threshold gate, Y = at least two of A, B, C
* Sizes from the MAJ3_1 sizing page: three input pMOS units, a threshold nMOS of 1.5 units
* on VGG (three fingers of the nMOS unit's finger), and a skewed output inverter.
.SUBCKT MAJ3_1 A B C Y VDD VSS VGG VBB
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B VGG:B VBB:B
MPA SUM A VDD VDD sg13_lv_pmos w=0.3u l=2.295u
MPB SUM B VDD VDD sg13_lv_pmos w=0.3u l=2.295u
MPC SUM C VDD VDD sg13_lv_pmos w=0.3u l=2.295u
MNT SUM VGG VSS VSS sg13_lv_nmos w=0.9u l=6.36u ng=3
MPI Y SUM VDD VDD sg13_lv_pmos w=0.905u l=0.5u
MNI Y SUM VSS VSS sg13_lv_nmos w=0.3u l=0.5u
.ENDS
