* Copied from build/extracted/INV_1.spice, which signoff extract signoff/central.toml MAJ3_1 INV_1 wrote
* INV_1, extracted by Magic
.subckt INV_1 A Y VDD VSS VGG VBB
X0 Y A VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.5u pre_layout=0
Cw0 A VBB 1.785e-17
Cw1 A VDD 5.122e-17
Cw2 A VDD 1.5073e-16
Cw3 A VGG 1.883e-17
Cw4 A VSS 4.062e-17
Cw5 A VSS 5.3566e-16
Cw6 A Y 1.5522e-16
Cw7 VBB VDD 1.662e-17
Cw8 VBB VDD 4.073e-17
Cw9 VBB VGG 1.636e-17
Cw10 VBB VSS 8.758e-17
Cw11 VBB Y 1.725e-17
Cw12 VDD VGG 4.44e-18
Cw13 VDD VSS 3.17e-18
Cw14 VDD VSS 6.77e-18
Cw15 VDD VSS 1.5049e-16
Cw16 VDD Y 4.189e-17
Cw17 VDD Y 8.269e-17
Cw18 VGG VSS 3.573e-17
Cw19 VGG VSS 1.0165e-16
Cw20 VGG Y 1.741e-17
Cw21 VSS Y 5.355e-17
Cw22 VSS Y 3.1907e-16
.ends INV_1
