// FA_1 function with a stray operator in the sum

module FA_1 (
    input  A,
    input  B,
    input  CI,
    output S,
    output CO
);
    assign S = A ^ ^ B ^ CI;
    assign CO = (A & B) | (B & CI) | (A & CI);
endmodule
