// Trim decoder for the culvref tap mux and the CTAT weight legs.
// The 6-bit TRIM code picks one tap of the interpolating string: the upper three bits
// select one of eight groups (SEL_HI) and the lower three bits the tap within the
// group (SEL_LO), both one-hot. CTRIM passes to the leg switches as it is (SEL_C).
// With RST_N low both codes are 32, the one-trim mode. It is combinational, so every
// DC operating point of the macro is unique.
module culvref_trim (
    input  logic [5:0] TRIM,
    input  logic       RST_N,
    input  logic [5:0] CTRIM,
    output logic [7:0] SEL_HI,
    output logic [7:0] SEL_LO,
    output logic [5:0] SEL_C
);

  logic [5:0] code;

  assign code  = RST_N ? TRIM : 6'd32;
  assign SEL_C = RST_N ? CTRIM : 6'd32;

  always_comb begin
    SEL_HI = 8'd0;
    SEL_LO = 8'd0;
    SEL_HI[code[5:3]] = 1'b1;
    SEL_LO[code[2:0]] = 1'b1;
  end

endmodule
