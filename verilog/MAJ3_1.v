// MAJ3_1 function, with specify delays from build/lib/tt_27/censusgate_tt_27.lib
// Written by python -m censusgate.char --corners tt_27 ss_125 ff_125 ss_m40 --cells INV_1 INV_2 TIEHI TIELO MAJ3_1 FA_1 TAP FILL --out build/lib from cells/MAJ3_1.v; do not edit
`timescale 1ns/1ps

module MAJ3_1 (
    input  A,
    input  B,
    input  C,
    output Y
);
    assign Y = (A & B) | (B & C) | (A & C);
    specify
        (A => Y) = (43.7640, 48.2980);
        (B => Y) = (43.5391, 48.1930);
        (C => Y) = (45.1744, 48.9590);
    endspecify
endmodule
