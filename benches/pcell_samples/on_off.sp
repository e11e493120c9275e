* PCELL_SAMPLES on and off currents

* signoff runs this deck at each corner on the extracted block, with vdd from the corner.
* One instance has every gate on and one has every gate off. Each drain runs through its own
* 0 V source, and the deck prints each device's on current over its off current.

Vsupply supply 0 {vdd}

* Every gate on
Xon 0 supply d_ns_on supply 0 d_nl_on supply 0 d_ps_on 0 supply d_pl_on 0 supply d_is_on supply 0 0
+ supply d_il_on supply 0 0 supply supply d_fa_on supply 0 0 supply d_fb_on supply 0 0
+ d_sn2_on supply 0 d_sn6_on supply 0 d_sp2_on 0 supply d_sp6_on 0 supply PCELL_SAMPLES
Vd_ns_on supply d_ns_on 0
Vd_nl_on supply d_nl_on 0
Vd_is_on supply d_is_on 0
Vd_il_on supply d_il_on 0
Vd_fa_on supply d_fa_on 0
Vd_fb_on supply d_fb_on 0
Vd_sn2_on supply d_sn2_on 0
Vd_sn6_on supply d_sn6_on 0
Vd_ps_on 0 d_ps_on 0
Vd_pl_on 0 d_pl_on 0
Vd_sp2_on 0 d_sp2_on 0
Vd_sp6_on 0 d_sp6_on 0

* Every gate off
Xoff 0 supply d_ns_off 0 0 d_nl_off 0 0 d_ps_off supply supply d_pl_off supply supply d_is_off 0 0 0
+ supply d_il_off 0 0 0 supply supply d_fa_off 0 0 0 supply d_fb_off 0 0 0
+ d_sn2_off 0 0 d_sn6_off 0 0 d_sp2_off supply supply d_sp6_off supply supply PCELL_SAMPLES
Vd_ns_off supply d_ns_off 0
Vd_nl_off supply d_nl_off 0
Vd_is_off supply d_is_off 0
Vd_il_off supply d_il_off 0
Vd_fa_off supply d_fa_off 0
Vd_fb_off supply d_fb_off 0
Vd_sn2_off supply d_sn2_off 0
Vd_sn6_off supply d_sn6_off 0
Vd_ps_off 0 d_ps_off 0
Vd_pl_off 0 d_pl_off 0
Vd_sp2_off 0 d_sp2_off 0
Vd_sp6_off 0 d_sp6_off 0

.control
set num_threads=1
op
let on_off_ns = abs(i(Vd_ns_on)) / abs(i(Vd_ns_off))
let on_off_nl = abs(i(Vd_nl_on)) / abs(i(Vd_nl_off))
let on_off_is = abs(i(Vd_is_on)) / abs(i(Vd_is_off))
let on_off_il = abs(i(Vd_il_on)) / abs(i(Vd_il_off))
let on_off_fa = abs(i(Vd_fa_on)) / abs(i(Vd_fa_off))
let on_off_fb = abs(i(Vd_fb_on)) / abs(i(Vd_fb_off))
let on_off_ps = abs(i(Vd_ps_on)) / abs(i(Vd_ps_off))
let on_off_pl = abs(i(Vd_pl_on)) / abs(i(Vd_pl_off))
let on_off_sn2 = abs(i(Vd_sn2_on)) / abs(i(Vd_sn2_off))
let on_off_sn6 = abs(i(Vd_sn6_on)) / abs(i(Vd_sn6_off))
let on_off_sp2 = abs(i(Vd_sp2_on)) / abs(i(Vd_sp2_off))
let on_off_sp6 = abs(i(Vd_sp6_on)) / abs(i(Vd_sp6_off))
print on_off_ns
print on_off_nl
print on_off_is
print on_off_il
print on_off_fa
print on_off_fb
print on_off_ps
print on_off_pl
print on_off_sn2
print on_off_sn6
print on_off_sp2
print on_off_sp6
.endc

.end
