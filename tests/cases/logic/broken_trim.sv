module culvref_trim (
    input  logic [5:0] TRIM,
    input  logic       RST_N,
    output logic [7:0] SEL_HI,
    output logic [7:0] SEL_LO
);
  assign SEL_HI = 8'd1 << TRIM[5:3]
  assign SEL_LO = 8'd1 << TRIM[2:0];
endmodule
