* FA_1, extracted by Magic, with one finger of XINNER's threshold device 5 nm longer than in the extraction
.subckt FA_1 A B CI S CO VDD VSS VGG VBB
X0 VDD B xcarry_sum VDD sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=2.295u pre_layout=0
X1 xsum_sum VGG VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=6.36u pre_layout=0
X2 xsum_sum CI VDD VDD sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=2.295u pre_layout=0
X3 xinner_sum VGG VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=6.365u pre_layout=0
X4 xsum_sum VGG VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=6.36u pre_layout=0
X5 xinner_sum B VDD VDD sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=2.295u pre_layout=0
X6 VDD xcarry_sum carry VDD sg13_lv_pmos ad=0.3077p pd=2.49u as=0.3077p ps=2.49u w=0.905u l=0.5u pre_layout=0
X7 VSS VGG xcarry_sum VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=6.36u pre_layout=0
X8 VSS xcarry_sum carry VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.5u pre_layout=0
X9 inner xinner_sum VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.5u pre_layout=0
X10 VSS VGG xcarry_sum VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=6.36u pre_layout=0
X11 VSS not_carry CO VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.5u pre_layout=0
X12 VDD not_carry CO VDD sg13_lv_pmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.18u pre_layout=0
X13 VDD carry not_carry VDD sg13_lv_pmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.18u pre_layout=0
X14 xsum_sum VGG VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=6.36u pre_layout=0
X15 xcarry_sum A VDD VDD sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=2.295u pre_layout=0
X16 VDD A xinner_sum VDD sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=2.295u pre_layout=0
X17 VDD CI xcarry_sum VDD sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=2.295u pre_layout=0
X18 inner xinner_sum VDD VDD sg13_lv_pmos ad=0.3077p pd=2.49u as=0.3077p ps=2.49u w=0.905u l=0.5u pre_layout=0
X19 CO not_carry VDD VDD sg13_lv_pmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.18u pre_layout=0
X20 VSS carry not_carry VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.5u pre_layout=0
X21 xsum_sum inner VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=2.295u pre_layout=0
X22 S xsum_sum VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.5u pre_layout=0
X23 not_carry carry VDD VDD sg13_lv_pmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.18u pre_layout=0
X24 xinner_sum not_carry VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=2.295u pre_layout=0
X25 VDD not_carry xsum_sum VDD sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=2.295u pre_layout=0
X26 xinner_sum VGG VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=6.36u pre_layout=0
X27 xinner_sum VGG VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=6.36u pre_layout=0
X28 S xsum_sum VDD VDD sg13_lv_pmos ad=0.3077p pd=2.49u as=0.3077p ps=2.49u w=0.905u l=0.5u pre_layout=0
X29 VSS VGG xcarry_sum VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=6.36u pre_layout=0
Cw0 A B 9.527e-16
Cw1 A CI 7.6656e-16
Cw2 A VBB 4.734e-17
Cw3 A VDD 2.6594e-16
Cw4 A VDD 9.2838e-16
Cw5 A VGG 1.3498e-16
Cw6 A VSS 2.9489e-16
Cw7 A inner 1.97e-18
Cw8 A not_carry 1.7488e-16
Cw9 A xcarry_sum 1.4148e-16
Cw10 A xinner_sum 1.4172e-16
Cw11 B CI 8.071e-17
Cw12 B VBB 4.665e-17
Cw13 B VDD 2.6552e-16
Cw14 B VDD 1.06364e-15
Cw15 B VGG 6.701e-17
Cw16 B VSS 2.153e-17
Cw17 B VSS 4.4249e-16
Cw18 B not_carry 1.0676e-16
Cw19 B xcarry_sum 7.833e-17
Cw20 B xinner_sum 7.833e-17
Cw21 CI VBB 4.17901e-15
Cw22 CI VDD 3.3647e-16
Cw23 CI VDD 1.13375e-15
Cw24 CI VGG 1.5871e-16
Cw25 CI VSS 1.591e-17
Cw26 CI VSS 6.6994e-16
Cw27 CI carry 2.336e-17
Cw28 CI inner 1.7164e-16
Cw29 CI not_carry 3.0894e-16
Cw30 CI xcarry_sum 4.2156e-16
Cw31 CI xinner_sum 8.006e-17
Cw32 CI xsum_sum 8.084e-17
Cw33 CO VBB 1.459e-17
Cw34 CO VDD 3.461e-17
Cw35 CO VDD 2.687e-16
Cw36 CO VGG 1.699e-17
Cw37 CO VSS 5.44e-17
Cw38 CO VSS 2.5987e-16
Cw39 CO carry 1.65e-18
Cw40 CO not_carry 4.3897e-16
Cw41 S VBB 1.318e-17
Cw42 S VDD 3.364e-17
Cw43 S VDD 5.535e-17
Cw44 S VGG 1.535e-17
Cw45 S VSS 5.087e-17
Cw46 S VSS 2.4145e-16
Cw47 S xsum_sum 2.3331e-16
Cw48 VBB VDD 1.0375e-16
Cw49 VBB VDD 7.0893e-16
Cw50 VBB VGG 8.984e-17
Cw51 VBB VSS 1.15e-18
Cw52 VBB VSS 1.20889e-15
Cw53 VBB carry 9.043e-17
Cw54 VBB inner 1.6039e-16
Cw55 VBB not_carry 1.7062e-16
Cw56 VBB xcarry_sum 5.521e-17
Cw57 VBB xinner_sum 3.493e-17
Cw58 VBB xsum_sum 6.31e-17
Cw59 VDD VGG 1.021e-17
Cw60 VDD VGG 5.85e-17
Cw61 VDD VSS 1.39e-17
Cw62 VDD VSS 5.687e-17
Cw63 VDD VSS 1.6222e-15
Cw64 VDD carry 1.6989e-16
Cw65 VDD carry 1.9734e-16
Cw66 VDD inner 1.9787e-16
Cw67 VDD inner 6.0524e-16
Cw68 VDD not_carry 6.5875e-16
Cw69 VDD not_carry 1.25487e-15
Cw70 VDD xcarry_sum 2.7965e-16
Cw71 VDD xcarry_sum 2.8291e-16
Cw72 VDD xinner_sum 2.7963e-16
Cw73 VDD xinner_sum 2.8014e-16
Cw74 VDD xsum_sum 2.7095e-16
Cw75 VDD xsum_sum 2.7759e-16
Cw76 VGG VSS 1.75817e-15
Cw77 VGG VSS 6.74145e-15
Cw78 VGG carry 8.746e-17
Cw79 VGG inner 2.8221e-16
Cw80 VGG not_carry 2.7111e-16
Cw81 VGG xcarry_sum 1.9331e-16
Cw82 VGG xinner_sum 2.0002e-16
Cw83 VGG xsum_sum 1.9102e-16
Cw84 VSS carry 1.3388e-16
Cw85 VSS carry 7.8107e-16
Cw86 VSS inner 8.331e-17
Cw87 VSS inner 6.7233e-16
Cw88 VSS not_carry 1.7266e-16
Cw89 VSS not_carry 2.85809e-15
Cw90 VSS xcarry_sum 1.5738e-16
Cw91 VSS xcarry_sum 6.5859e-16
Cw92 VSS xinner_sum 1.5769e-16
Cw93 VSS xinner_sum 6.7738e-16
Cw94 VSS xsum_sum 1.5684e-16
Cw95 VSS xsum_sum 7.1324e-16
Cw96 carry not_carry 9.5646e-16
Cw97 carry xcarry_sum 2.7744e-16
Cw98 inner not_carry 1.8202e-16
Cw99 inner xinner_sum 2.5159e-16
Cw100 inner xsum_sum 4.2523e-16
Cw101 not_carry xcarry_sum 4.819e-17
Cw102 not_carry xinner_sum 4.3391e-16
Cw103 not_carry xsum_sum 1.2983e-16
Cw104 xcarry_sum xinner_sum 8.95e-18
.ends FA_1
