// TAP function
// Written by python -m censusgate.char --corners tt_27 ss_125 ff_125 ss_m40 --cells INV_1 INV_2 TIEHI TIELO MAJ3_1 FA_1 TAP FILL --out build/lib from cells/TAP.v; do not edit
`timescale 1ns/1ps

module TAP ();
endmodule
