// ----------------------------------------------------------------------------
// albiq_cosim.v : albiq_ctrl on one input and one output vector
// ----------------------------------------------------------------------------
// vlnggen reorders ports, so d_cosim sees only these vectors, most
// significant bit first. Its shim handles at most 32 bits a port and out_vec
// is full, so run has a port of its own. Verilator declares that byte-wide
// port ahead of the word, so run is the first node of the instance's outputs. pready (always high), pslverr and irq stay inside.
// irq drives no analog pin, and the lost_lock bit behind it can be read
// through prdata. The start-up waits can be shortened with -G for a run that
// starts from preset operating points.

module albiq_cosim #(
  parameter int BIAS_WAIT_CYCLES = albiq_ctrl_defaults::BIAS_WAIT_CYCLES,
  parameter int VCO_WAIT_CYCLES  = albiq_ctrl_defaults::VCO_WAIT_CYCLES,
  parameter int PUMP_WAIT_CYCLES = albiq_ctrl_defaults::PUMP_WAIT_CYCLES
) (
  input  wire [21:0] in_vec,
  output wire [31:0] out_vec,
  output wire        out_run
);

  wire       clk, rst_n, standby, pre, early, late, cmp, above, psel, penable, pwrite;
  wire [2:0] paddr;
  wire [7:0] pwdata, prdata;
  wire       unused_pready, unused_pslverr;
  wire       bias_en, vco_en, cp_en, preset, pfd_rst, div_rst, run;
  wire [3:0] bank;
  wire [4:0] keep;
  wire [4:0] trim;
  wire       mon_en, chop, strobe, locked, unused_irq;

  assign {clk, rst_n, standby, pre, early, late, cmp, above, psel, penable, pwrite, paddr, pwdata} = in_vec;

  assign out_vec = {bias_en, vco_en, cp_en, preset, pfd_rst, div_rst, bank, trim, keep,
                    mon_en, chop, strobe, locked, prdata};
  assign out_run = run;

  albiq_ctrl #(
    .BIAS_WAIT_CYCLES (BIAS_WAIT_CYCLES),
    .VCO_WAIT_CYCLES  (VCO_WAIT_CYCLES),
    .PUMP_WAIT_CYCLES (PUMP_WAIT_CYCLES)
  ) ctrl (
    .clk, .rst_n, .standby, .pre, .early, .late, .cmp, .above,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
    .pready (unused_pready), .pslverr (unused_pslverr),
    .bias_en, .vco_en, .cp_en, .preset, .pfd_rst, .div_rst, .run,
    .bank, .trim, .keep, .mon_en, .chop, .strobe, .locked, .irq (unused_irq));

endmodule
