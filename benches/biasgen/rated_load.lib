* BIASGEN rated load

* BIASGEN is rated for 64 MAJ3_1 gates, each driving one INV_1, all switching together. RATED_LOAD
* simulates one gate and its inverter on copies of VDD, VGG and VBB, and draws the copy's current on
* each of them gates times from the real net into VSS. It is exact while the gates are identical and
* switch in lockstep. The inputs A, B and C drive the one copy, so they carry a single gate's input
* current, not 64 times it.

* ngspice expands a subcircuit only where an instance names it, so a deck that includes this file
* and uses neither RATED_LOAD nor MAJ3_1 runs as before.

* Ports
*   VDD VSS VGG VBB  rails and bias nets that the load draws on
*   A B C            inputs of every gate; with A at VDD and C at VSS, B moves each sum line through
*                    its full swing
* Parameter
*   gates            number of gates, 64 for the rated load

.subckt RATED_LOAD VDD VSS VGG VBB A B C gates=64

* Copy the rails and the bias nets, each through an ammeter
Bvdd vdd_copy VSS V = v(VDD, VSS)
Bvgg vgg_copy VSS V = v(VGG, VSS)
Bvbb vbb_copy VSS V = v(VBB, VSS)
Vsense_vdd vdd_copy vdd_one 0
Vsense_vgg vgg_copy vgg_one 0
Vsense_vbb vbb_copy vbb_one 0

* Place one gate and its inverter on the copies
XG A B C y vdd_one VSS vgg_one vbb_one MAJ3_1
XI y out vdd_one VSS vgg_one vbb_one INV_1

* Draw the copy's current gates times from each real net into VSS
Fvdd VDD VSS Vsense_vdd {gates}
Fvgg VGG VSS Vsense_vgg {gates}
Fvbb VBB VSS Vsense_vbb {gates}

.ends
