// ----------------------------------------------------------------------------
// albiq_reset_tb.sv : unknown outputs of albiq_ctrl after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module albiq_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n, standby, pre, early, late, cmp, above;
  logic       psel, penable, pwrite;
  logic [2:0] paddr;
  logic [7:0] pwdata;
  logic [7:0] prdata;
  logic       pready, pslverr;
  logic       bias_en, vco_en, cp_en, preset, pfd_rst, div_rst, run;
  logic [3:0] bank;
  logic [4:0] trim;
  logic [4:0] keep;
  logic       mon_en, chop, strobe, locked, irq;

  albiq_ctrl dut (.*);

  always #5 clk = ~clk;

  // ---------------------------------------------------------------- output bits
  // Bits unknown at any check, one mask per output in port order.
  logic [7:0] masks [18];
  int         total;

  initial foreach (masks[i]) masks[i] = '0;

  function automatic logic [7:0] unknown_mask(input logic [7:0] value, input int width);
    logic [7:0] mask = '0;
    for (int i = 0; i < width; i++) mask[i] = $isunknown(value[i]);
    return mask;
  endfunction

  task automatic mark(input int index, input string name, input logic [7:0] value, input int width);
    logic [7:0] mask = unknown_mask(value, width);
    if (mask != 0) $display("unknown: %s, bits %b", name, mask);
    masks[index] |= mask;
    total += $countones(mask);
  endtask

  task automatic look(input string when);
    total = 0;
    mark(0,  "prdata",  prdata,  8);
    mark(1,  "pready",  pready,  1);
    mark(2,  "pslverr", pslverr, 1);
    mark(3,  "bias_en", bias_en, 1);
    mark(4,  "vco_en",  vco_en,  1);
    mark(5,  "cp_en",   cp_en,   1);
    mark(6,  "preset",  preset,  1);
    mark(7,  "pfd_rst", pfd_rst, 1);
    mark(8,  "div_rst", div_rst, 1);
    mark(9,  "bank",    bank,    4);
    mark(10, "trim",    trim,    5);
    mark(11, "keep",    keep,    5);
    mark(12, "mon_en",  mon_en,  1);
    mark(13, "chop",    chop,    1);
    mark(14, "strobe",  strobe,  1);
    mark(15, "locked",  locked,  1);
    mark(16, "irq",     irq,     1);
    mark(17, "run",     run,     1);
    $display("check %s: %0d unknown output bits", when, total);
  endtask

  // ---------------------------------------------------------------- stimulus
  // The bus is idle in reset, and every other input is left unknown until
  // the last checks.
  initial begin
    rst_n   = 1'b0;
    psel    = 1'b0;
    penable = 1'b0;

    repeat (3) @(posedge clk);
    #1 look("in reset");

    @(negedge clk) rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #1 look("20 cycles after reset, inputs unknown");

    @(negedge clk) {standby, pre, early, late, cmp, above, pwrite, paddr, pwdata} = '0;
    repeat (5) @(posedge clk);
    #1 look("inputs low");

    // enable through the bus, then run into the bank search
    @(negedge clk) {psel, pwrite, paddr, pwdata} = {1'b1, 1'b1, 3'h0, 8'h01};
    @(negedge clk) penable = 1'b1;
    @(negedge clk) {psel, penable, pwrite} = '0;
    repeat (200) @(posedge clk);
    #1 look("200 cycles after enable");

    total = 0;
    foreach (masks[i]) total += $countones(masks[i]);
    $display("reset_unknown_outputs = %0d", total);
    $finish;
  end

endmodule
