// TAP function, no logic

module TAP ();
endmodule
