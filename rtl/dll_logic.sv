`timescale 1ns / 1ps

// Start-up and recovery sequencer of the DLL on clk_div, with its register block and self-test.
// After reset we flush the line, search the band from the MSB with vctrl at vsearch and acquire from vpreset.
// Lock is counted here from lockdet's sticky miss flag, which we sample and clear once a cycle: two clean
// cycles hand the detector over to the corrected clock, and the output opens once a sample taken after the
// hand-off is clean. A loss of lock or a missing reference closes the output and runs the whole search again,
// and a second failed attempt in a row parks the logic in cal_fail until reset.
module dll_logic (
  input  logic       clk_div, rst_n,
  input  logic       early, lock_miss, missing, duty_flag, phase_flag,
  input  logic [1:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic [2:0] band,
  output logic       preset, cp_en, sel_corr, out_en, pwcl_en, arm, missing_clr, miss_clr, ready
);

  typedef enum logic [3:0] {
    START        = 4'd0,
    FLUSH        = 4'd1,
    TRIAL_PRESET = 4'd2,
    TRIAL_WAIT   = 4'd3,
    ACQ_PRESET   = 4'd4,
    ACQUIRE      = 4'd5,
    HANDOFF      = 4'd6,
    RUN          = 4'd7,
    DROP         = 4'd8,
    CAL_FAIL     = 4'd9
  } state_t;

  localparam logic [5:0] ACQUIRE_CYCLES = 6'd48;
  localparam logic [5:0] STALE_SAMPLES  = 6'd3;

  // analog flags
  logic early_s, miss_s, missing_s, duty_s, phase_s;

  sync2 sync_early   (.clk(clk_div), .rst_n, .d(early),      .q(early_s));
  sync2 sync_miss    (.clk(clk_div), .rst_n, .d(lock_miss),  .q(miss_s));
  sync2 sync_missing (.clk(clk_div), .rst_n, .d(missing),    .q(missing_s));
  sync2 sync_duty    (.clk(clk_div), .rst_n, .d(duty_flag),  .q(duty_s));
  sync2 sync_phase   (.clk(clk_div), .rst_n, .d(phase_flag), .q(phase_s));

  // lock_miss clear
  // miss_clr is clk_div's high phase. lockdet clears its flag on the rising edge, just after each
  // sample, so every sample covers one whole cycle. The enable changes on the falling edge to keep
  // the pulse whole.
  logic clear_en;

  always_ff @(negedge clk_div or negedge rst_n)
    if (!rst_n) clear_en <= 1'b0;
    else        clear_en <= 1'b1;

  assign miss_clr = clk_div && clear_en;

  // control register
  logic       manual;
  logic [2:0] manual_band;
  logic       test_start;

  assign test_start = we && addr == 2'd0 && wdata[4];

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      manual      <= 1'b0;
      manual_band <= 3'd0;
    end else if (we && addr == 2'd0) begin
      manual      <= wdata[0];
      manual_band <= wdata[3:1];
    end

  // sequencer
  state_t     state, state_next;
  logic [5:0] count, count_next;
  logic [2:0] band_next;
  logic [1:0] index, index_next;
  logic       zero_check, zero_next;
  logic       retry, retry_next;
  logic       cal_fail, failed;
  logic [1:0] lock_count, lock_next;
  logic [2:0] loss_count, loss_next;
  logic [3:0] quiet_count, quiet_next;
  logic [2:0] trial;
  logic       fresh;

  // The samples seen on the first three edges after a release or a hand-off were taken before it or
  // in the cycle where it happened, so neither count takes them. count is 3 on the fourth edge.
  always_comb begin
    fresh      = count >= STALE_SAMPLES;
    lock_next  = (state == ACQUIRE && fresh && !miss_s) ? lock_count + 2'd1 : 2'd0;
    loss_next  = (((state == HANDOFF && fresh) || state == RUN) && miss_s) ? loss_count + 3'd1 : 3'd0;
    quiet_next = (state == RUN && !duty_s) ? ((quiet_count == 4'd8) ? 4'd8 : quiet_count + 4'd1) : 4'd0;
  end

  always_comb begin
    state_next = state;
    count_next = count + 6'd1;
    band_next  = band;
    index_next = index;
    zero_next  = zero_check;
    retry_next = retry;
    failed     = 1'b0;
    trial      = band;

    case (state)
      START: begin
        state_next = FLUSH;
        count_next = 6'd0;
        band_next  = 3'd0;
      end

      FLUSH:
        if (count == 6'd1) begin
          count_next = 6'd0;
          if (manual) begin
            band_next  = manual_band;
            state_next = ACQ_PRESET;
          end else begin
            band_next  = 3'b100;
            index_next = 2'd2;
            zero_next  = 1'b0;
            state_next = TRIAL_PRESET;
          end
        end

      TRIAL_PRESET: begin
        count_next = 6'd0;
        state_next = TRIAL_WAIT;
      end

      // Decide on the third edge after release. On the second the synchronizer still
      // returns early as it was under preset, which would fail every trial.
      TRIAL_WAIT:
        if (count == 6'd2) begin
          count_next = 6'd0;
          if (zero_check) begin
            if (early_s)
              state_next = ACQ_PRESET;
            else
              failed = 1'b1;
          end else begin
            if (!early_s)
              trial[index] = 1'b0;
            band_next = trial;
            if (index != 2'd0) begin
              index_next            = index - 2'd1;
              band_next[index - 1]  = 1'b1;
              state_next            = TRIAL_PRESET;
            end else if (trial == 3'd0) begin
              zero_next  = 1'b1;
              state_next = TRIAL_PRESET;
            end else begin
              state_next = ACQ_PRESET;
            end
          end
        end

      ACQ_PRESET:
        if (count == 6'd1) begin
          count_next = 6'd0;
          state_next = ACQUIRE;
        end

      // early is checked again after this release, so a band too slow at vpreset fails the attempt
      ACQUIRE:
        if (lock_next == 2'd2) begin
          count_next = 6'd0;
          retry_next = 1'b0;
          state_next = HANDOFF;
        end else if ((count == 6'd2 && !early_s) || count == ACQUIRE_CYCLES - 6'd1) begin
          failed = 1'b1;
        end

      // The third sample is the first taken after sel_corr rose. The output opens on the first clean
      // one from there, so a miss while the multiplexer switches keeps it shut.
      HANDOFF:
        if (loss_next == 3'd4) begin
          state_next = DROP;
        end else if (count >= STALE_SAMPLES - 6'd1 && !miss_s) begin
          count_next = 6'd0;
          if (missing_s)
            state_next = DROP;
          else
            state_next = RUN;
        end

      RUN: begin
        count_next = 6'd0;
        if (loss_next == 3'd4 || missing_s)
          state_next = DROP;
      end

      DROP: begin
        count_next = 6'd0;
        band_next  = 3'd0;
        state_next = FLUSH;
      end

      CAL_FAIL:
        count_next = 6'd0;

      default: begin
        count_next = 6'd0;
        state_next = START;
      end
    endcase

    // a failed attempt searches once more, then gives up
    if (failed) begin
      count_next = 6'd0;
      band_next  = 3'd0;
      if (retry) begin
        state_next = CAL_FAIL;
      end else begin
        retry_next = 1'b1;
        state_next = FLUSH;
      end
    end
  end

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      state       <= START;
      count       <= 6'd0;
      band        <= 3'd0;
      index       <= 2'd2;
      zero_check  <= 1'b0;
      retry       <= 1'b0;
      cal_fail    <= 1'b0;
      lock_count  <= 2'd0;
      loss_count  <= 3'd0;
      quiet_count <= 4'd0;
    end else begin
      state       <= state_next;
      count       <= count_next;
      band        <= band_next;
      index       <= index_next;
      zero_check  <= zero_next;
      retry       <= retry_next;
      cal_fail    <= state_next == CAL_FAIL;
      lock_count  <= lock_next;
      loss_count  <= loss_next;
      quiet_count <= quiet_next;
    end

  // registered outputs
  // preset comes up one cycle after out_en falls (DROP), so the output gate is shut before the line is cleared.
  // rst_n sets it at once and it stays up through the flush, because clk_div may not run at all
  // before the reference arrives and the core must not start from whatever the supply ramp left.
  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      preset      <= 1'b1;
      cp_en       <= 1'b0;
      sel_corr    <= 1'b0;
      out_en      <= 1'b0;
      pwcl_en     <= 1'b0;
      arm         <= 1'b0;
      missing_clr <= 1'b0;
      ready       <= 1'b0;
    end else begin
      preset      <= state_next == FLUSH || state_next == TRIAL_PRESET || state_next == ACQ_PRESET ||
                     state_next == CAL_FAIL;
      cp_en       <= state_next == ACQ_PRESET || state_next == ACQUIRE || state_next == HANDOFF ||
                     state_next == RUN || state_next == DROP;
      sel_corr    <= state_next == HANDOFF || state_next == RUN || state_next == DROP;
      out_en      <= state_next == RUN;
      // the duty pump starts a cycle after the output gate, once clk_out is running
      pwcl_en     <= state == RUN && state_next == RUN;
      arm         <= state_next == RUN;
      missing_clr <= state == ACQUIRE && state_next == HANDOFF && missing_s;
      ready       <= state_next == RUN && (ready || quiet_next == 4'd8);
    end

  // self-test: duty, phase and missing flags in turn, 8 samples each
  logic [4:0] test_count;
  logic       test_busy, test_done;
  logic [2:0] test_result;

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      test_count  <= 5'd0;
      test_busy   <= 1'b0;
      test_done   <= 1'b0;
      test_result <= 3'd0;
    end else if (test_start) begin
      test_count  <= 5'd0;
      test_busy   <= 1'b1;
      test_done   <= 1'b0;
      test_result <= 3'd0;
    end else if (test_busy) begin
      case (test_count[4:3])
        2'd0:    test_result[0] <= test_result[0] | duty_s;
        2'd1:    test_result[1] <= test_result[1] | phase_s;
        default: test_result[2] <= test_result[2] | missing_s;
      endcase
      test_count <= test_count + 5'd1;
      if (test_count == 5'd23) begin
        test_busy <= 1'b0;
        test_done <= 1'b1;
      end
    end

  // register read
  logic locked;

  assign locked = state == HANDOFF || state == RUN;

  always_comb
    case (addr)
      2'd0:    rdata = {4'd0, manual_band, manual};
      2'd1:    rdata = {retry, band, missing_s, cal_fail, locked, ready};
      2'd2:    rdata = {test_done, test_busy, 3'd0, test_result};
      default: rdata = {phase_s, duty_s, miss_s, early_s, state};
    endcase

endmodule
