// FA_1 function, with specify delays from build/lib/tt_27/censusgate_tt_27.lib
// Written by python -m censusgate.char --corners tt_27 ss_125 ff_125 ss_m40 --cells INV_1 INV_2 TIEHI TIELO MAJ3_1 FA_1 TAP FILL --out build/lib from cells/FA_1.v; do not edit
`timescale 1ns/1ps

module FA_1 (
    input  A,
    input  B,
    input  CI,
    output S,
    output CO
);
    assign S = A ^ B ^ CI;
    assign CO = (A & B) | (B & CI) | (A & CI);
    specify
        if ((!B & !CI) | (B & CI)) (A => S) = (97.8741, 105.4300);
        if ((!B & CI) | (B & !CI)) (A => S) = (150.2110, 151.9839);
        if ((!A & !CI) | (A & CI)) (B => S) = (97.5198, 105.2660);
        if ((!A & CI) | (A & !CI)) (B => S) = (150.0310, 151.6137);
        if ((!A & !B) | (A & B)) (CI => S) = (58.9321, 57.1070);
        if ((!A & B) | (A & !B)) (CI => S) = (156.9500, 156.8960);
        (A => CO) = (55.1836, 59.7670);
        (B => CO) = (54.8124, 59.5930);
        (CI => CO) = (56.7649, 60.5060);
    endspecify
endmodule
