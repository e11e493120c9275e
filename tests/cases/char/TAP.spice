* Copied from build/extracted/TAP.spice, which signoff extract signoff/central.toml TAP wrote
* TAP, extracted by Magic
.subckt TAP VDD VSS VGG VBB
Cw0 VBB VDD 4.065e-17
Cw1 VBB VGG 8.18e-18
Cw2 VBB VSS 5.444e-17
Cw3 VDD VGG 4.11e-18
Cw4 VDD VSS 1.0489e-16
Cw5 VGG VSS 8.726e-17
.ends TAP
