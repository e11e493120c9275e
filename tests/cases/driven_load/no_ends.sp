* DRIVEN_LOAD copy without its .ends

.subckt DRIVEN_LOAD VDD VSS VGG VBB DA DB DC gates=64

* Copy the rails and the bias nets, each through an ammeter
Bvdd vdd_copy VSS V = v(VDD, VSS)
Bvgg vgg_copy VSS V = v(VGG, VSS)
Bvbb vbb_copy VSS V = v(VBB, VSS)
Vsense_vdd vdd_copy vdd_one 0
Vsense_vgg vgg_copy vgg_one 0
Vsense_vbb vbb_copy vbb_one 0

* Place the three drivers, one gate and its inverter on the copies
XDA DA a vdd_one VSS vgg_one vbb_one INV_1
XDB DB b vdd_one VSS vgg_one vbb_one INV_1
XDC DC c vdd_one VSS vgg_one vbb_one INV_1
XG a b c y vdd_one VSS vgg_one vbb_one MAJ3_1
XI y out vdd_one VSS vgg_one vbb_one INV_1

* Draw the copy's current gates times from each real net into VSS
Fvdd VDD VSS Vsense_vdd {gates}
Fvgg VGG VSS Vsense_vgg {gates}
Fvbb VBB VSS Vsense_vbb {gates}

.control
op
.endc

.end
