* Copied from build/extracted/MAJ3_1.spice, which signoff extract signoff/central.toml MAJ3_1 wrote
* Changed: X2 (MPC) given m=1, which Magic does not write
* MAJ3_1, extracted by Magic
.subckt MAJ3_1 A B C Y VDD VSS VGG VBB
X0 VSS VGG sum VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=6.36u pre_layout=0
X1 Y sum VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.5u pre_layout=0
X2 sum C VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=2.295u m=1 pre_layout=0
X3 Y sum VDD VDD sg13_lv_pmos ad=0.3077p pd=2.49u as=0.3077p ps=2.49u w=0.905u l=0.5u pre_layout=0
X4 VDD B sum VDD sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=2.295u pre_layout=0
X5 VSS VGG sum VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=6.36u pre_layout=0
X6 sum A VDD VDD sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=2.295u pre_layout=0
X7 sum VGG VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=6.36u pre_layout=0
Cw0 A B 1.1015e-16
Cw1 A VBB 7.356e-17
Cw2 A VDD 1.3838e-16
Cw3 A VDD 5.0752e-16
Cw4 A VGG 6.471e-17
Cw5 A VSS 6.2767e-16
Cw6 A sum 1.7351e-16
Cw7 B VBB 7.356e-17
Cw8 B VDD 1.3861e-16
Cw9 B VDD 5.3694e-16
Cw10 B VGG 1.1576e-16
Cw11 B VSS 5.9678e-16
Cw12 B sum 1.4352e-16
Cw13 C VBB 7.356e-17
Cw14 C VDD 1.3886e-16
Cw15 C VDD 5.7695e-16
Cw16 C VGG 1.19e-16
Cw17 C VSS 6.3494e-16
Cw18 C sum 1.5084e-16
Cw19 VBB VDD 2.2987e-16
Cw20 VBB VDD 3.7921e-16
Cw21 VBB VGG 2.1462e-16
Cw22 VBB VSS 8.5594e-16
Cw23 VBB Y 1.306e-17
Cw24 VBB sum 6.364e-17
Cw25 VDD VGG 8.986e-17
Cw26 VDD VGG 1.5092e-16
Cw27 VDD VSS 2.58e-18
Cw28 VDD VSS 4.74e-18
Cw29 VDD VSS 1.04346e-15
Cw30 VDD Y 5.241e-17
Cw31 VDD Y 5.324e-17
Cw32 VDD sum 1.7597e-16
Cw33 VDD sum 3.1376e-16
Cw34 VGG VSS 1.01056e-15
Cw35 VGG VSS 4.85518e-15
Cw36 VGG Y 2.362e-17
Cw37 VGG sum 3.5787e-15
Cw38 VSS Y 5.185e-17
Cw39 VSS Y 2.6378e-16
Cw40 VSS sum 9.2979e-16
Cw41 VSS sum 1.20002e-15
Cw42 Y sum 1.6741e-16
.ends MAJ3_1
