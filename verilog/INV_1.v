// INV_1 function, with specify delays from build/lib/tt_27/censusgate_tt_27.lib
// Written by python -m censusgate.char --corners tt_27 ss_125 ff_125 ss_m40 --cells INV_1 INV_2 TIEHI TIELO MAJ3_1 FA_1 TAP FILL --out build/lib from cells/INV_1.v; do not edit
`timescale 1ns/1ps

module INV_1 (
    input  A,
    output Y
);
    assign Y = ~A;
    specify
        (A => Y) = (14.4390, 12.5163);
    endspecify
endmodule
