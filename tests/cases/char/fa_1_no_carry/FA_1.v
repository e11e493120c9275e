// FA_1 function without the carry's assign

module FA_1 (
    input  A,
    input  B,
    input  CI,
    output S,
    output CO
);
    assign S = A ^ B ^ CI;
endmodule
