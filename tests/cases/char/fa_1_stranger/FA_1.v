// FA_1 function whose sum names C, which is no input

module FA_1 (
    input  A,
    input  B,
    input  CI,
    output S,
    output CO
);
    assign S = A ^ B ^ C;
    assign CO = (A & B) | (B & CI) | (A & CI);
endmodule
