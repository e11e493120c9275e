// TIEHI function

module TIEHI (
    output Y
);
    assign Y = 1'b1;
endmodule
