// FILL function, no logic

module FILL ();
endmodule
