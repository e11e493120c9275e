// MAJ3 yardstick function

module maj3 (
    input  A,
    input  B,
    input  C,
    output Y
);
    assign Y = (A & B) | (B & C) | (A & C);
endmodule
