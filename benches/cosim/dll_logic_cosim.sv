`timescale 1ps / 1ps

// dll_logic as the loop bench loads it into d_cosim, with the manual band written after reset
module dll_logic_cosim #(parameter int BAND = 0) (
  input  logic clk_div, rst_n, early, lock_miss,
  output logic preset, cp_en, sel_corr, out_en, pwcl_en, miss_clr, band0, band1, band2, ready
);

  logic [2:0] band;
  logic [7:0] rdata;
  logic       arm, missing_clr, written;

  // register write on the first clk_div edge after reset, before the flush ends
  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) written <= 1'b0;
    else        written <= 1'b1;

  // missing, duty_flag and phase_flag have no detector in the core yet
  dll_logic logic_core (
    .clk_div, .rst_n, .early, .lock_miss,
    .missing(1'b0), .duty_flag(1'b0), .phase_flag(1'b0),
    .addr(2'd0), .wdata({4'd0, 3'(BAND), 1'b1}), .we(rst_n && !written), .rdata,
    .band, .preset, .cp_en, .sel_corr, .out_en, .pwcl_en, .arm, .missing_clr, .miss_clr, .ready
  );

  assign {band2, band1, band0} = band;

endmodule
