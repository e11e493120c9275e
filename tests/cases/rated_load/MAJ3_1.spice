* Copied from build/extracted/MAJ3_1.spice, which signoff extract signoff/central.toml MAJ3_1 INV_1 wrote
* MAJ3_1, extracted by Magic
.subckt MAJ3_1 A B C Y VDD VSS VGG VBB
X0 VDD sum Y VDD sg13_lv_pmos ad=0.3077p pd=2.49u as=0.3077p ps=2.49u w=0.905u l=0.5u pre_layout=0
X1 VSS sum Y VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.5u pre_layout=0
X2 VSS VGG sum VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=6.36u pre_layout=0
X3 VSS VGG sum VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=6.36u pre_layout=0
X4 VDD B sum VDD sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=2.295u pre_layout=0
X5 VDD C sum VDD sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=2.295u pre_layout=0
X6 sum A VDD VDD sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=2.295u pre_layout=0
X7 VSS VGG sum VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=6.36u pre_layout=0
Cw0 A B 5.978e-17
Cw1 A C 4.239e-17
Cw2 A VBB 5.505e-17
Cw3 A VDD 1.3217e-16
Cw4 A VDD 5.0239e-16
Cw5 A VGG 2.635e-17
Cw6 A VSS 1.6709e-16
Cw7 A sum 2.0667e-16
Cw8 B VBB 5.495e-17
Cw9 B VDD 1.3522e-16
Cw10 B VDD 5.1298e-16
Cw11 B VGG 1.609e-17
Cw12 B VSS 1.7688e-16
Cw13 B sum 2.1705e-16
Cw14 C VBB 4.765e-17
Cw15 C VDD 1.277e-16
Cw16 C VDD 4.5698e-16
Cw17 C VGG 2.102e-17
Cw18 C VSS 5.66e-18
Cw19 C VSS 1.5465e-16
Cw20 C sum 5.825e-17
Cw21 VBB VDD 3.579e-17
Cw22 VBB VDD 1.8413e-16
Cw23 VBB VGG 1.1005e-16
Cw24 VBB VSS 4.0057e-16
Cw25 VBB Y 1.273e-17
Cw26 VBB sum 6.299e-17
Cw27 VDD VGG 4.67e-18
Cw28 VDD VGG 2.174e-17
Cw29 VDD VSS 5.07e-18
Cw30 VDD VSS 1.529e-17
Cw31 VDD VSS 4.6989e-16
Cw32 VDD Y 3.196e-17
Cw33 VDD Y 5.382e-17
Cw34 VDD sum 2.5669e-16
Cw35 VDD sum 2.721e-16
Cw36 VGG VSS 5.4645e-16
Cw37 VGG VSS 2.21992e-15
Cw38 VGG Y 1.532e-17
Cw39 VGG sum 1.7974e-16
Cw40 VSS Y 5.141e-17
Cw41 VSS Y 2.6779e-16
Cw42 VSS sum 1.3969e-16
Cw43 VSS sum 8.7477e-16
Cw44 Y sum 1.9869e-16
.ends MAJ3_1
