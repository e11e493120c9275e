* Rated load of BIASGEN
.subckt RATED_LOAD VDD VSS VGG VBB A B C gates=64
Bvdd vdd_copy VSS V = v(VDD, VSS)
Bvgg vgg_copy VSS V = v(VGG, VSS)
Bvbb vbb_copy VSS V = v(VBB, VSS)
Vsense_vdd vdd_copy vdd_one 0
Vsense_vgg vgg_copy vgg_one 0
Vsense_vbb vbb_copy vbb_one 0
XG A B C y vdd_one VSS vgg_one vbb_one MAJ3_1
XI y out vdd_one VSS vgg_one vbb_one INV_1
Fvdd VDD VSS Vsense_vdd {gates}
Fvgg VGG VSS Vsense_vgg {gates}
Fvbb VBB VSS Vsense_vbb {gates}
.ends
