// TIELO function

module TIELO (
    output Y
);
    assign Y = 1'b0;
endmodule
