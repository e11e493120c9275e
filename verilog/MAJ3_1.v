// MAJ3_1 function, with specify delays from build/lib/tt_27/censusgate_tt_27.lib
// Written by python -m censusgate.char --corners tt_27 ss_125 ff_125 ss_m40 --cells INV_1 INV_2 TIEHI TIELO MAJ3_1 TAP FILL --out build/lib from cells/MAJ3_1.v; do not edit
`timescale 1ns/1ps

module MAJ3_1 (
    input  A,
    input  B,
    input  C,
    output Y
);
    assign Y = (A & B) | (B & C) | (A & C);
    specify
        (A => Y) = (45.7350, 46.2560);
        (B => Y) = (45.7968, 46.2840);
        (C => Y) = (44.8355, 45.8490);
    endspecify
endmodule
