* Gate charge of one threshold finger over the sum line's swing

* tests/test_rated_load.py fills in the placeholders. One finger of MAJ3_1's threshold device, as the
* extracted netlist draws it, holds its gate on VGG while its drain is swept over the sum line's swing.
* The deck integrates the model's gate-drain capacitance over the sweep, once with the channel's part
* and once with the overlap alone.

.lib cornerMOSlv.lib mos_@process@
.temp @temperature@

Vvgg vgg 0 @vgg@
Vsum sum 0 @low@
Xfinger 0 vgg sum 0 sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=6.36u pre_layout=0

.control
set num_threads=1
set numdgt=10
save @n.xfinger.nsg13_lv_nmos[cgd] @n.xfinger.nsg13_lv_nmos[cgdol]

* Sweep the drain in 1 mV steps, a small part of kT/q
dc Vsum @low@ @high@ 0.001
let whole = integ(@n.xfinger.nsg13_lv_nmos[cgd] + @n.xfinger.nsg13_lv_nmos[cgdol])
let overlap = integ(@n.xfinger.nsg13_lv_nmos[cgdol])
let finger_charge = whole[length(whole) - 1]
let overlap_charge = overlap[length(overlap) - 1]
print finger_charge overlap_charge
.endc

.end
