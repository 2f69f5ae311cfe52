// Self-checking testbench of the trim decoder
`timescale 1ns / 1ps

module culvref_trim_tb;

  localparam int RESET_CODE = 32;
  localparam time SETTLE = 10ns;

  logic [5:0] trim;
  logic       rst_n;
  logic [5:0] ctrim;
  logic [7:0] sel_hi;
  logic [7:0] sel_lo;
  logic [5:0] sel_c;

  int checks = 0;
  int failures = 0;

  culvref_trim dut (
      .TRIM  (trim),
      .RST_N (rst_n),
      .CTRIM (ctrim),
      .SEL_HI(sel_hi),
      .SEL_LO(sel_lo),
      .SEL_C (sel_c)
  );

  // Reference: the tap index counts groups of eight from the bottom of the string, so the
  // group is the quotient and the tap within it the remainder. The CTAT weight code passes as
  // a binary number, bit k to leg k.
  function automatic logic [21:0] expected(input int code, input int weight);
    logic [7:0] group_select;
    logic [7:0] tap_select;
    logic [5:0] leg_select;
    group_select = '0;
    tap_select   = '0;
    for (int line = 0; line < 8; line++) begin
      group_select[line] = (code / 8 == line);
      tap_select[line]   = (code % 8 == line);
    end
    for (int leg = 0; leg < 6; leg++) leg_select[leg] = (weight >> leg) % 2 == 1;
    return {group_select, tap_select, leg_select};
  endfunction

  // Icarus 13 can read $isunknown of a concatenation as 1 after an operand has gone from x to a
  // known value, so we look at every bit ourselves.
  function automatic bit unknown(input logic [21:0] lines);
    for (int line = 0; line < 22; line++) if (lines[line] !== 1'b0 && lines[line] !== 1'b1) return 1;
    return 0;
  endfunction

  task automatic check(input string label, input int code, input int weight);
    logic [21:0] want;
    want = expected(code, weight);
    checks++;
    if (unknown({sel_hi, sel_lo, sel_c})) begin
      failures++;
      $display("FAIL %s: unknown output SEL_HI=%b SEL_LO=%b SEL_C=%b", label, sel_hi, sel_lo,
               sel_c);
    end else if ({sel_hi, sel_lo, sel_c} !== want) begin
      failures++;
      $display("FAIL %s: SEL_HI=%b SEL_LO=%b SEL_C=%b, expected %b %b %b", label, sel_hi, sel_lo,
               sel_c, want[21:14], want[13:6], want[5:0]);
    end
  endtask

  initial begin
    // reset with both codes undriven, then unknown
    rst_n = 1'b0;
    trim  = 6'bz;
    ctrim = 6'bz;
    #SETTLE check("reset, TRIM and CTRIM floating", RESET_CODE, RESET_CODE);
    trim  = 6'bx;
    ctrim = 6'bx;
    #SETTLE check("reset, TRIM and CTRIM unknown", RESET_CODE, RESET_CODE);

    // every code held in reset, CTRIM running the other way
    for (int code = 0; code < 64; code++) begin
      trim  = code[5:0];
      ctrim = 6'(63 - code);
      #SETTLE check($sformatf("reset, TRIM=%0d CTRIM=%0d", code, 63 - code), RESET_CODE,
                    RESET_CODE);
    end

    // every code released; CTRIM takes every code too, in an order of its own (37 is odd, so
    // the map is one to one), so that a SEL_C taken from TRIM or a reversed bus is caught
    rst_n = 1'b1;
    for (int code = 0; code < 64; code++) begin
      int weight;
      weight = (37 * code + 11) % 64;
      trim   = code[5:0];
      ctrim  = weight[5:0];
      #SETTLE check($sformatf("TRIM=%0d CTRIM=%0d", code, weight), code, weight);
    end

    // back into reset from the far ends
    rst_n = 1'b0;
    #SETTLE check($sformatf("reset after TRIM=63 CTRIM=%0d", ctrim), RESET_CODE, RESET_CODE);

    $display("culvref_trim_tb: checks = %0d, failures = %0d", checks, failures);
    $finish;
  end

endmodule
