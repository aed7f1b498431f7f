`timescale 1ps / 1ps

// dll_logic as the loop bench loads it into d_cosim. The run starts near lock, so the core is held in
// acquisition with the band written from time 0 and preset is high while rst_n is low. The registers
// take over at the first falling clk_div edge after that, so the next rising edge is the first one
// after release, as when ACQ_PRESET ends. The core's own preset, which its reset sets, is held low
// until then, so preset falls with rst_n here and not at the first clk_div edge.
module dll_logic_cosim #(parameter int BAND = 0) (
  input  logic clk_div, rst_n, early, lock_miss,
  output logic preset, cp_en, sel_corr, out_en, pwcl_en, miss_clr, band0, band1, band2, ready
);

  logic [2:0] band;
  logic [7:0] rdata;
  logic       arm, missing_clr, core_preset;
  logic       core_rst_n;

  // missing, duty_flag and phase_flag have no detector in the core yet
  dll_logic logic_core (
    .clk_div, .rst_n(core_rst_n), .early, .lock_miss,
    .missing(1'b0), .duty_flag(1'b0), .phase_flag(1'b0),
    .addr(2'd0), .wdata(8'd0), .we(1'b0), .rdata,
    .band, .preset(core_preset), .cp_en, .sel_corr, .out_en, .pwcl_en, .arm, .missing_clr, .miss_clr, .ready
  );

  // The core gets its own reset edge at time 0, because d_cosim may hand rst_n over already low
  // or unknown.
  initial begin
    core_rst_n = 1'b0;
    force logic_core.state       = logic_core.ACQUIRE;
    force logic_core.band        = 3'(BAND);
    force logic_core.manual      = 1'b1;
    force logic_core.manual_band = 3'(BAND);
    force logic_core.cp_en       = 1'b1;
    force logic_core.count       = '0;
    force logic_core.preset      = 1'b0;
    wait (rst_n === 1'b1);
    core_rst_n = 1'b1;
    @(negedge clk_div);
    release logic_core.state;
    release logic_core.band;
    release logic_core.manual;
    release logic_core.manual_band;
    release logic_core.cp_en;
    release logic_core.count;
    release logic_core.preset;
  end

  assign preset = core_preset | !core_rst_n;
  assign {band2, band1, band0} = band;

endmodule
