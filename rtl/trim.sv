// ----------------------------------------------------------------------------
// trim.sv  Sign-driven trim of the pump's UP current DAC
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim #(
    parameter int PROBE_LOG2 = 14
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       fallback,
    input  logic       restart,
    input  logic [7:0] block_len,
    input  logic [1:0] probe_select,
    input  logic [3:0] preset_code,
    input  logic       arb,
    output logic [3:0] code,
    output logic       saturated,
    output logic       settled,
    output logic       stepped
);

  localparam logic [3:0] MID_CODE = 4'd8;

  // ==========================================================================
  // Synchronisers
  // ==========================================================================

  logic reset_n;

  reset_sync release_sync (.clk(clk), .rst_n(rst_n), .reset_n(reset_n));

  // The ARB pair has no reset. It fills during the two release cycles, so the
  // first decision the trim takes is a real one and not a reset value.
  logic [1:0] arb_sync;

  always_ff @(posedge clk) arb_sync <= {arb_sync[0], arb};

  // ==========================================================================
  // Block sum
  // ==========================================================================

  logic        [7:0]  length;
  logic        [6:0]  skip_length;
  logic signed [8:0]  next_sum;
  logic        [8:0]  magnitude;
  logic               asks, ask_up;

  logic        [3:0]  preset;
  logic               starting;
  logic        [7:0]  count;
  logic signed [8:0]  sum;
  logic        [6:0]  skip;
  logic               block_end;

  // lengths below 4 are raised to 4 so the skip covers the ARB latency
  assign length      = (block_len < 8'd4) ? 8'd4 : block_len;
  assign skip_length = length[7:1];

  assign next_sum  = sum + (arb_sync[1] ? 9'sd1 : -9'sd1);
  assign magnitude = next_sum[8] ? 9'(-next_sum) : 9'(next_sum);
  assign asks      = {2'b00, magnitude, 2'b00} >= 13'(3 * length);
  assign ask_up    = !next_sum[8];
  assign block_end = (skip == 7'd0) && (count >= length - 8'd1);

  // ==========================================================================
  // Trim state
  // ==========================================================================

  logic                  last_valid, last_up;
  logic                  bracket_valid, bracket_up;
  logic [2:0]            away_run;
  logic                  away_up;
  logic [2:0]            quiet_run;
  logic [1:0]            end_run;
  logic [PROBE_LOG2-1:0] probe_count;

  logic [3:0]            code_next, preset_next;
  logic                  starting_next, saturated_next, settled_next, stepped_next;
  logic [7:0]            count_next;
  logic signed [8:0]     sum_next;
  logic [6:0]            skip_next;
  logic                  last_valid_next, last_up_next;
  logic                  bracket_valid_next, bracket_up_next;
  logic [2:0]            away_run_next;
  logic                  away_up_next;
  logic [2:0]            quiet_run_next;
  logic [1:0]            end_run_next;
  logic [PROBE_LOG2-1:0] probe_count_next;

  logic                  clear, at_end, away, take_step;
  logic [PROBE_LOG2-1:0] probe_mask;
  logic                  probe_due;

  // probe every 2^(PROBE_LOG2 - 2 probe_select) settled blocks
  assign probe_mask = {PROBE_LOG2{1'b1}} >> {probe_select, 1'b0};
  assign probe_due  = &(probe_count | ~probe_mask);

  always_comb begin
    code_next          = code;
    preset_next        = preset;
    starting_next      = 1'b0;
    saturated_next     = saturated;
    settled_next       = settled;
    stepped_next       = 1'b0;
    count_next         = count;
    sum_next           = sum;
    skip_next          = skip;
    last_valid_next    = last_valid;
    last_up_next       = last_up;
    bracket_valid_next = bracket_valid;
    bracket_up_next    = bracket_up;
    away_run_next      = away_run;
    away_up_next       = away_up;
    quiet_run_next     = quiet_run;
    end_run_next       = end_run;
    probe_count_next   = probe_count;
    clear              = 1'b0;
    at_end             = 1'b0;
    away               = 1'b0;
    take_step          = 1'b0;

    // mode
    if (starting || restart) begin
      code_next      = preset_code;
      preset_next    = preset_code;
      saturated_next = 1'b0;
      clear          = 1'b1;
    end else if (fallback) begin
      code_next = MID_CODE;
      clear     = 1'b1;
    end else if (!enable) begin
      code_next = preset;
      clear     = 1'b1;
    end else if (saturated) begin
      code_next = MID_CODE;

    // skip after a step
    end else if (skip != 7'd0) begin
      skip_next = skip - 7'd1;

    // accumulate
    end else if (!block_end) begin
      count_next = count + 8'd1;
      sum_next   = next_sum;

    // block decision
    end else begin
      count_next   = 8'd0;
      sum_next     = 9'sd0;
      at_end       = asks && (ask_up ? (code == 4'd15) : (code == 4'd0));
      end_run_next = at_end ? end_run + 2'd1 : 2'd0;

      if (at_end && end_run == 2'd3) begin
        saturated_next = 1'b1;
        code_next      = MID_CODE;
        clear          = 1'b1;

      end else if (settled && probe_due) begin
        // probe: trim afresh from the held code, which lets one step toward
        // c' happen, because a sign taken at c cannot show the zero moving there
        settled_next     = 1'b0;
        last_valid_next  = 1'b0;
        away_run_next    = 3'd0;
        quiet_run_next   = 3'd0;
        probe_count_next = '0;

      end else if (settled) begin
        probe_count_next = probe_count + 1'b1;
        away = asks && !(bracket_valid && ask_up == bracket_up);
        if (!away)
          away_run_next = 3'd0;
        else if (away_run != 3'd0 && ask_up != away_up)
          away_run_next = 3'd1;
        else
          away_run_next = away_run + 3'd1;
        away_up_next = ask_up;
        if (away && away_run_next == 3'd4) begin
          settled_next  = 1'b0;
          away_run_next = 3'd0;
          take_step     = !at_end;
        end

      end else if (!asks) begin
        quiet_run_next = quiet_run + 3'd1;
        if (quiet_run == 3'd7) begin
          settled_next       = 1'b1;
          bracket_valid_next = 1'b0;
          quiet_run_next     = 3'd0;
          away_run_next      = 3'd0;
          probe_count_next   = '0;
        end

      end else begin
        quiet_run_next = 3'd0;
        take_step      = !at_end;
      end

      // step
      if (take_step) begin
        code_next       = ask_up ? code + 4'd1 : code - 4'd1;
        stepped_next    = 1'b1;
        skip_next       = skip_length;
        last_valid_next = 1'b1;
        last_up_next    = ask_up;
        quiet_run_next  = 3'd0;
        if (last_valid && last_up != ask_up) begin
          settled_next       = 1'b1;
          bracket_valid_next = 1'b1;
          bracket_up_next    = last_up;
          away_run_next      = 3'd0;
          probe_count_next   = '0;
        end
      end
    end

    // fresh entry
    if (clear) begin
      settled_next       = 1'b0;
      count_next         = 8'd0;
      sum_next           = 9'sd0;
      skip_next          = 7'd0;
      last_valid_next    = 1'b0;
      last_up_next       = 1'b0;
      bracket_valid_next = 1'b0;
      bracket_up_next    = 1'b0;
      away_run_next      = 3'd0;
      away_up_next       = 1'b0;
      quiet_run_next     = 3'd0;
      end_run_next       = 2'd0;
      probe_count_next   = '0;
    end
  end

  // ==========================================================================
  // Registers
  // ==========================================================================

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code          <= MID_CODE;
      preset        <= MID_CODE;
      starting      <= 1'b1;
      saturated     <= 1'b0;
      settled       <= 1'b0;
      stepped       <= 1'b0;
      count         <= 8'd0;
      sum           <= 9'sd0;
      skip          <= 7'd0;
      last_valid    <= 1'b0;
      last_up       <= 1'b0;
      bracket_valid <= 1'b0;
      bracket_up    <= 1'b0;
      away_run      <= 3'd0;
      away_up       <= 1'b0;
      quiet_run     <= 3'd0;
      end_run       <= 2'd0;
      probe_count   <= '0;
    end else begin
      code          <= code_next;
      preset        <= preset_next;
      starting      <= starting_next;
      saturated     <= saturated_next;
      settled       <= settled_next;
      stepped       <= stepped_next;
      count         <= count_next;
      sum           <= sum_next;
      skip          <= skip_next;
      last_valid    <= last_valid_next;
      last_up       <= last_up_next;
      bracket_valid <= bracket_valid_next;
      bracket_up    <= bracket_up_next;
      away_run      <= away_run_next;
      away_up       <= away_up_next;
      quiet_run     <= quiet_run_next;
      end_run       <= end_run_next;
      probe_count   <= probe_count_next;
    end

endmodule
