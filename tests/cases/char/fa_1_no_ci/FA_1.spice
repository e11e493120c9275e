* FA_1 of tests/cases/char/FA_1.spice without the port CI, which the inner nets still use
.subckt FA_1 A B S CO VDD VSS VGG VBB
X0 xcarry_sum A VDD VDD sg13_lv_pmos w=0.3u l=2.295u
X1 xcarry_sum B VDD VDD sg13_lv_pmos w=0.3u l=2.295u
X2 xcarry_sum CI VDD VDD sg13_lv_pmos w=0.3u l=2.295u
X3 xcarry_sum VGG VSS VSS sg13_lv_nmos w=0.3u l=6.36u
X4 xcarry_sum VGG VSS VSS sg13_lv_nmos w=0.3u l=6.36u
X5 xcarry_sum VGG VSS VSS sg13_lv_nmos w=0.3u l=6.36u
X6 carry xcarry_sum VDD VDD sg13_lv_pmos w=0.905u l=0.5u
X7 carry xcarry_sum VSS VSS sg13_lv_nmos w=0.3u l=0.5u
X8 not_carry carry VDD VDD sg13_lv_pmos w=1.5u l=0.18u
X9 not_carry carry VDD VDD sg13_lv_pmos w=1.5u l=0.18u
X10 not_carry carry VSS VSS sg13_lv_nmos w=0.3u l=0.5u
X11 xinner_sum A VDD VDD sg13_lv_pmos w=0.3u l=2.295u
X12 xinner_sum B VDD VDD sg13_lv_pmos w=0.3u l=2.295u
X13 xinner_sum not_carry VDD VDD sg13_lv_pmos w=0.3u l=2.295u
X14 xinner_sum VGG VSS VSS sg13_lv_nmos w=0.3u l=6.36u
X15 xinner_sum VGG VSS VSS sg13_lv_nmos w=0.3u l=6.36u
X16 xinner_sum VGG VSS VSS sg13_lv_nmos w=0.3u l=6.36u
X17 inner xinner_sum VDD VDD sg13_lv_pmos w=0.905u l=0.5u
X18 inner xinner_sum VSS VSS sg13_lv_nmos w=0.3u l=0.5u
X19 xsum_sum not_carry VDD VDD sg13_lv_pmos w=0.3u l=2.295u
X20 xsum_sum CI VDD VDD sg13_lv_pmos w=0.3u l=2.295u
X21 xsum_sum inner VDD VDD sg13_lv_pmos w=0.3u l=2.295u
X22 xsum_sum VGG VSS VSS sg13_lv_nmos w=0.3u l=6.36u
X23 xsum_sum VGG VSS VSS sg13_lv_nmos w=0.3u l=6.36u
X24 xsum_sum VGG VSS VSS sg13_lv_nmos w=0.3u l=6.36u
X25 S xsum_sum VDD VDD sg13_lv_pmos w=0.905u l=0.5u
X26 S xsum_sum VSS VSS sg13_lv_nmos w=0.3u l=0.5u
X27 CO not_carry VDD VDD sg13_lv_pmos w=1.5u l=0.18u
X28 CO not_carry VDD VDD sg13_lv_pmos w=1.5u l=0.18u
X29 CO not_carry VSS VSS sg13_lv_nmos w=0.3u l=0.5u
.ends FA_1
