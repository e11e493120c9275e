* BIASGEN rated load with its drivers

* The rated load as it is used: 64 MAJ3_1 gates, each driving one INV_1, and each of their inputs
* driven by an INV_1 on the same VDD. DRIVEN_LOAD simulates one gate with its three drivers and its
* inverter on copies of VDD, VGG and VBB, and draws the copy's current on each of them gates times
* from the real net into VSS, as RATED_LOAD of benches/biasgen/rated_load.lib does. A driver on VDD
* returns to VDD the charge that its input pMOS's gate took, which an ideal source at the gate's input
* would put into VDD instead.

* Ports
*   VDD VSS VGG VBB  rails and bias nets that the load draws on
*   DA DB DC         the drivers' inputs; each gate input is the complement of its driver's input
* Parameter
*   gates            number of gates, 64 for the rated load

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

.ends
