// MAJ3_1 function

module MAJ3_1 (
    input  A,
    input  B,
    input  C,
    output Y
);
    assign Y = (A & B) | (B & C) | (A & C);
endmodule
