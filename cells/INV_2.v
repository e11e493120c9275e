// INV_2 function

module INV_2 (
    input  A,
    output Y
);
    assign Y = ~A;
endmodule
