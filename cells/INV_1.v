// INV_1 function

module INV_1 (
    input  A,
    output Y
);
    assign Y = ~A;
endmodule
