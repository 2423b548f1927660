// ----------------------------------------------------------------------------
// pll_ctrl.sv  Sequencer, band search, lock detector and trim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module pll_ctrl #(
    parameter int PROBE_LOG2 = 14
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       refok,
    input  logic       arb,
    input  logic       inwin,
    input  logic       whi,
    input  logic       wlo,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       wr,
    output logic [7:0] rdata,
    output logic [2:0] band,
    output logic [3:0] dac,
    output logic       lock,
    output logic       en_bias,
    output logic       en_vco,
    output logic       en_div,
    output logic       en_pfd,
    output logic       en_cp,
    output logic       en_cmp,
    output logic       en_buf
);

  typedef enum logic [2:0] {
    OFF     = 3'd0,
    BIAS    = 3'd1,
    VCO     = 3'd2,
    SEARCH  = 3'd3,
    ACQUIRE = 3'd4,
    TRIM    = 3'd5,
    HOLD    = 3'd6,
    LOCKED  = 3'd7
  } state_t;

  localparam logic [2:0] START_BAND    = 3'd4;
  localparam logic [3:0] MAX_STEPS     = 4'd8;
  localparam logic [7:0] BIAS_LAST     = 8'd63;
  localparam logic [7:0] VCO_LAST      = 8'd15;
  localparam logic [7:0] WAIT_LAST     = 8'd127;
  localparam logic [7:0] LOCK_LAST     = 8'd127;
  localparam logic [7:0] PERSIST       = 8'd128;
  localparam int         LOSS_MISSES   = 8;
  localparam logic [3:0] MID_CODE      = 4'd8;

  // ==========================================================================
  // Reset and synchronisers
  // ==========================================================================

  logic reset_n;

  reset_sync release_sync (.clk(clk), .rst_n(rst_n), .reset_n(reset_n));

  logic [3:0] meta, synced;
  logic       whi_s, wlo_s, inwin_s, refok_s;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      meta   <= 4'b0000;
      synced <= 4'b0000;
    end else begin
      meta   <= {refok, inwin, wlo, whi};
      synced <= meta;
    end

  assign {refok_s, inwin_s, wlo_s, whi_s} = synced;

  // ==========================================================================
  // Register block
  // ==========================================================================

  logic       enable, fallback, band_override, dac_override, restart;
  logic [2:0] band_ovr;
  logic [3:0] dac_ovr;
  logic [7:0] trim_cfg;
  logic [7:0] lol_count;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      {dac_override, band_override, fallback, enable} <= 4'b0000;
      restart   <= 1'b0;
      band_ovr  <= START_BAND;
      dac_ovr   <= MID_CODE;
      trim_cfg  <= 8'h10;
    end else begin
      restart   <= 1'b0;
      if (wr)
        case (addr)
          3'd0: begin
            {dac_override, band_override, fallback, enable} <= wdata[3:0];
            restart <= wdata[4];
          end
          3'd1:    band_ovr  <= wdata[2:0];
          3'd2:    dac_ovr   <= wdata[3:0];
          3'd3:    trim_cfg  <= wdata;
          default: ;
        endcase
    end

  // ==========================================================================
  // Trim
  // ==========================================================================

  state_t     state;
  logic [3:0] code;
  logic       saturated, settled, stepped;
  logic       trim_restart;

  trim #(.PROBE_LOG2(PROBE_LOG2)) trim_core (
      .clk         (clk),
      .rst_n       (rst_n),
      .enable      ((state == TRIM || state == LOCKED) && !dac_override),
      .fallback    (fallback),
      .restart     (trim_restart),
      .block_len   ({trim_cfg[5:0], 2'b00}),
      .probe_select(trim_cfg[7:6]),
      .preset_code (MID_CODE),
      .arb         (arb),
      .code        (code),
      .saturated   (saturated),
      .settled     (settled),
      .stepped     (stepped)
  );

  // ==========================================================================
  // Sequencer
  // ==========================================================================

  logic [7:0]  count, inwin_run, whi_run, wlo_run;
  logic [3:0]  steps;
  logic [2:0]  band_reg;
  logic [15:0] window;
  logic        search_failed, ref_lost, locked;

  state_t      state_next;
  logic [7:0]  count_next, inwin_run_next, whi_run_next, wlo_run_next, lol_count_next;
  logic [3:0]  steps_next;
  logic [2:0]  band_next;
  logic [15:0] window_next;
  logic        failed_next, lock_set, lock_clear, trim_restart_next;
  logic [4:0]  misses;
  logic        in_lock, after_search;

  // REFOK sets the flag with CLK75 stopped, because REF drives CLK75. The
  // set is released asynchronously, which is safe because the flag holds
  // until REFOK has passed the synchroniser.
  logic lost_set_n;
  assign lost_set_n = reset_n & refok;

  always_ff @(posedge clk or negedge lost_set_n)
    if (!lost_set_n)   ref_lost <= 1'b1;
    else if (refok_s)  ref_lost <= 1'b0;

  always_comb begin
    state_next        = state;
    count_next        = count;
    steps_next        = steps;
    band_next         = band_reg;
    inwin_run_next    = inwin_run;
    whi_run_next      = 8'd0;
    wlo_run_next      = 8'd0;
    window_next       = window;
    failed_next       = search_failed;
    lol_count_next    = (wr && addr == 3'd7) ? 8'd0 : lol_count;
    lock_set          = 1'b0;
    lock_clear        = 1'b0;
    trim_restart_next = restart;
    misses            = '0;

    // states
    case (state)
      OFF:
        if (enable) begin
          state_next = BIAS;
          count_next = 8'd0;
        end

      BIAS:
        if (count == BIAS_LAST) begin
          state_next = VCO;
          count_next = 8'd0;
        end else count_next = count + 8'd1;

      VCO:
        if (count == VCO_LAST) begin
          state_next  = SEARCH;
          count_next  = 8'd0;
          steps_next  = 4'd0;
          band_next   = START_BAND;
          failed_next = 1'b0;
        end else count_next = count + 8'd1;

      SEARCH:
        if (band_override) begin
          state_next     = ACQUIRE;
          inwin_run_next = 8'd0;
        end else if (!search_failed) begin
          if (count != WAIT_LAST) count_next = count + 8'd1;
          else begin
            count_next = 8'd0;
            if (!whi_s && !wlo_s) begin
              state_next     = ACQUIRE;
              inwin_run_next = 8'd0;
            end else if (steps == MAX_STEPS || (whi_s && band_reg == 3'd7)
                         || (!whi_s && band_reg == 3'd0)) begin
              failed_next = 1'b1;
            end else begin
              band_next  = whi_s ? band_reg + 3'd1 : band_reg - 3'd1;
              steps_next = steps + 4'd1;
            end
          end
        end

      ACQUIRE:
        if (!inwin_s) inwin_run_next = 8'd0;
        else if (inwin_run == LOCK_LAST) begin
          lock_set    = 1'b1;
          window_next = '1;
          if (fallback) state_next = HOLD;
          else          state_next = TRIM;
        end else inwin_run_next = inwin_run + 8'd1;

      default: begin
        window_next = {window[14:0], inwin_s};
        for (int i = 0; i < 16; i++) misses = misses + {4'd0, !window_next[i]};
        if (misses >= 5'(LOSS_MISSES)) begin
          lock_clear     = 1'b1;
          state_next     = ACQUIRE;
          inwin_run_next = 8'd0;
          if (lol_count_next != 8'hff) lol_count_next = lol_count_next + 8'd1;
        end else if (fallback) state_next = HOLD;
        else if (settled || saturated) state_next = LOCKED;
        else state_next = TRIM;
      end
    endcase

    // re-band on a WHI or WLO that persists after the search
    after_search = state == ACQUIRE || state == TRIM || state == HOLD || state == LOCKED;
    if (after_search && !band_override) begin
      whi_run_next = !whi_s ? 8'd0 : (whi_run == PERSIST) ? PERSIST : whi_run + 8'd1;
      wlo_run_next = !wlo_s ? 8'd0 : (wlo_run == PERSIST) ? PERSIST : wlo_run + 8'd1;
      if ((whi_run_next == PERSIST || wlo_run_next == PERSIST) && !search_failed) begin
        whi_run_next = 8'd0;
        wlo_run_next = 8'd0;
        if ((whi_s && band_reg == 3'd7) || (!whi_s && band_reg == 3'd0))
          failed_next = 1'b1;
        else begin
          if (state_next == TRIM || state_next == HOLD || state_next == LOCKED)
            if (lol_count_next != 8'hff) lol_count_next = lol_count_next + 8'd1;
          band_next         = whi_s ? band_reg + 3'd1 : band_reg - 3'd1;
          state_next        = ACQUIRE;
          inwin_run_next    = 8'd0;
          lock_clear        = 1'b1;
          trim_restart_next = 1'b1;
        end
      end
    end

    // reference lost while CLK75 stood
    in_lock = state_next == TRIM || state_next == HOLD || state_next == LOCKED;
    if (ref_lost && in_lock) begin
      lock_clear     = 1'b1;
      state_next     = ACQUIRE;
      inwin_run_next = 8'd0;
      if (lol_count_next != 8'hff) lol_count_next = lol_count_next + 8'd1;
    end

    // disable and restart
    if (!enable) begin
      state_next = OFF;
      lock_clear = 1'b1;
    end else if (restart) begin
      state_next  = BIAS;
      count_next  = 8'd0;
      failed_next = 1'b0;
      lock_clear  = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state         <= OFF;
      count         <= 8'd0;
      steps         <= 4'd0;
      band_reg      <= START_BAND;
      inwin_run     <= 8'd0;
      whi_run       <= 8'd0;
      wlo_run       <= 8'd0;
      window        <= '1;
      search_failed <= 1'b0;
      lol_count     <= 8'd0;
      trim_restart  <= 1'b0;
    end else begin
      state         <= state_next;
      count         <= count_next;
      steps         <= steps_next;
      band_reg      <= band_next;
      inwin_run     <= inwin_run_next;
      whi_run       <= whi_run_next;
      wlo_run       <= wlo_run_next;
      window        <= window_next;
      search_failed <= failed_next;
      lol_count     <= lol_count_next;
      trim_restart  <= trim_restart_next;
    end

  // REFOK clears LOCK at once
  logic lock_reset_n;
  assign lock_reset_n = reset_n & refok;

  always_ff @(posedge clk or negedge lock_reset_n)
    if (!lock_reset_n)   locked <= 1'b0;
    else if (lock_clear) locked <= 1'b0;
    else if (lock_set)   locked <= 1'b1;

  // ==========================================================================
  // Outputs
  // ==========================================================================

  assign lock    = locked;
  assign band    = band_override ? band_ovr : band_reg;
  assign dac     = dac_override ? dac_ovr : code;
  assign en_bias = state != OFF;
  assign en_vco  = state != OFF && state != BIAS;
  assign en_div  = en_vco;
  assign en_cmp  = en_vco;
  assign en_buf  = en_vco;
  assign en_pfd  = state >= SEARCH;
  assign en_cp   = state >= SEARCH;

  always_comb
    case (addr)
      3'd0:    rdata = {4'd0, dac_override, band_override, fallback, enable};
      3'd1:    rdata = {5'd0, band_ovr};
      3'd2:    rdata = {4'd0, dac_ovr};
      3'd3:    rdata = trim_cfg;
      3'd4:    rdata = {1'b0, state, search_failed, settled, saturated, locked};
      3'd5:    rdata = {5'd0, band};
      3'd6:    rdata = {4'd0, dac};
      default: rdata = lol_count;
    endcase

endmodule
