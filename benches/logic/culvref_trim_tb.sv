// Self-checking testbench of the trim decoder
`timescale 1ns / 1ps

module culvref_trim_tb;

  localparam int RESET_CODE = 32;
  localparam time SETTLE = 10ns;

  logic [5:0] trim;
  logic       rst_n;
  logic [7:0] sel_hi;
  logic [7:0] sel_lo;

  int checks = 0;
  int failures = 0;

  culvref_trim dut (
      .TRIM  (trim),
      .RST_N (rst_n),
      .SEL_HI(sel_hi),
      .SEL_LO(sel_lo)
  );

  // Reference: the tap index counts groups of eight from the bottom of the string, so the
  // group is the quotient and the tap within it the remainder.
  function automatic logic [15:0] expected(input int code);
    logic [7:0] group_select;
    logic [7:0] tap_select;
    group_select = '0;
    tap_select   = '0;
    for (int line = 0; line < 8; line++) begin
      group_select[line] = (code / 8 == line);
      tap_select[line]   = (code % 8 == line);
    end
    return {group_select, tap_select};
  endfunction

  // Icarus 13 can read $isunknown of a concatenation as 1 after an operand has gone from x to a
  // known value, so we look at every bit ourselves.
  function automatic bit unknown(input logic [15:0] lines);
    for (int line = 0; line < 16; line++) if (lines[line] !== 1'b0 && lines[line] !== 1'b1) return 1;
    return 0;
  endfunction

  task automatic check(input string label, input int code);
    logic [15:0] want;
    want = expected(code);
    checks++;
    if (unknown({sel_hi, sel_lo})) begin
      failures++;
      $display("FAIL %s: unknown output SEL_HI=%b SEL_LO=%b", label, sel_hi, sel_lo);
    end else if ({sel_hi, sel_lo} !== want) begin
      failures++;
      $display("FAIL %s: SEL_HI=%b SEL_LO=%b, expected %b %b", label, sel_hi, sel_lo, want[15:8],
               want[7:0]);
    end
  endtask

  initial begin
    // reset with the trim code undriven, then unknown
    rst_n = 1'b0;
    trim  = 6'bz;
    #SETTLE check("reset, TRIM floating", RESET_CODE);
    trim = 6'bx;
    #SETTLE check("reset, TRIM unknown", RESET_CODE);

    // every code held in reset
    for (int code = 0; code < 64; code++) begin
      trim = code[5:0];
      #SETTLE check($sformatf("reset, TRIM=%0d", code), RESET_CODE);
    end

    // every code released
    rst_n = 1'b1;
    for (int code = 0; code < 64; code++) begin
      trim = code[5:0];
      #SETTLE check($sformatf("TRIM=%0d", code), code);
    end

    // back into reset from the far end of the string
    rst_n = 1'b0;
    #SETTLE check("reset after TRIM=63", RESET_CODE);

    $display("culvref_trim_tb: checks = %0d, failures = %0d", checks, failures);
    $finish;
  end

endmodule
