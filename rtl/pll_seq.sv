`timescale 1ns / 1ps
// Start-up sequencer
//
// Reset holds the oscillator enabled with vctrl preset. A synchronised run starts the
// sequence: preset wait, band search, helper until quiet, vctrl read with one band retry,
// amplitude read, pulse-width trim, handover to the sampling pump and lock qualification.
// Loss of lock restarts at the helper step. The analog enables are registered decodes of the
// state, and a state with both pumps off sits between helper and sampling pump either way,
// so fll_en and ss_en are never high together.
module pll_seq (
  input  logic       clk_ref,
  input  logic       rst_ref_n,
  input  logic       run,
  input  logic [3:0] vctrl_low,
  input  logic [3:0] vctrl_high,
  input  logic [3:0] amp_floor,
  input  logic [1:0] retry_limit,
  input  logic       amp_hi,
  input  logic       fll_act,
  input  logic       band_done,
  input  logic [3:0] band,
  input  logic       trim_done,
  input  logic       trim_fail,
  input  logic       window_done,
  input  logic       window_good,
  input  logic       loss,
  output logic       band_start,
  output logic       band_up,
  output logic       band_down,
  output logic       trim_start,
  output logic       align,
  output logic       locked,
  output logic       en,
  output logic       preset,
  output logic       fll_en,
  output logic       ss_en,
  output logic       cal,
  output logic       sel,
  output logic [3:0] thr,
  output logic [3:0] state,
  output logic [1:0] retries,
  output logic [3:0] vctrl_code,
  output logic [3:0] amp_code
);
  localparam logic [3:0] IDLE     = 4'd0;
  localparam logic [3:0] PRESET   = 4'd1;
  localparam logic [3:0] BAND     = 4'd2;
  localparam logic [3:0] HELPER   = 4'd3;
  localparam logic [3:0] VCHECK   = 4'd4;
  localparam logic [3:0] AMP      = 4'd5;
  localparam logic [3:0] TRIM     = 4'd6;
  localparam logic [3:0] HANDOVER = 4'd7;
  localparam logic [3:0] QUALIFY  = 4'd8;
  localparam logic [3:0] LOCKED   = 4'd9;
  localparam logic [3:0] RELOCK   = 4'd10;
  localparam logic [3:0] FAIL     = 4'd15;

  localparam logic [10:0] PRESET_CYCLES = 11'd150;
  localparam logic [10:0] HELPER_TIMEOUT = 11'd500;
  localparam logic [6:0]  QUIET_CYCLES = 7'd68;
  localparam logic [2:0]  COMPARE_CYCLES = 3'd6;
  localparam logic [4:0]  QUALIFY_WINDOWS = 5'd16;

  logic        amp_s, act_s, run_d;
  logic [10:0] timer;
  logic [6:0]  quiet;
  logic        fll_clear;
  logic [3:0]  sar, sar_bit;
  logic [2:0]  compare;
  logic [2:0]  good_windows;
  logic [4:0]  windows;
  logic        vctrl_out;

  sync_bit u_amp (.clk(clk_ref), .rst_n(rst_ref_n), .d(amp_hi),  .q(amp_s));
  sync_bit u_act (.clk(clk_ref), .rst_n(rst_ref_n), .d(fll_act), .q(act_s));

  assign vctrl_out = vctrl_code < vctrl_low || vctrl_code > vctrl_high;

  // state and step counters
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state        <= IDLE;
      run_d        <= 1'b0;
      timer        <= '0;
      quiet        <= '0;
      fll_clear    <= 1'b0;
      sar          <= '0;
      sar_bit      <= '0;
      compare      <= '0;
      thr          <= '0;
      vctrl_code   <= '0;
      amp_code     <= '0;
      retries      <= '0;
      good_windows <= '0;
      windows      <= '0;
      band_start   <= 1'b0;
      band_up      <= 1'b0;
      band_down    <= 1'b0;
      trim_start   <= 1'b0;
      align        <= 1'b0;
    end else begin
      run_d      <= run;
      band_start <= 1'b0;
      band_up    <= 1'b0;
      band_down  <= 1'b0;
      trim_start <= 1'b0;
      align      <= 1'b0;
      fll_clear  <= 1'b0;

      if (!run) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE: begin
            if (!run_d) begin
              timer   <= '0;
              retries <= '0;
              state   <= PRESET;
            end
          end

          // the filter's R*C1 is 0.6 us, so vctrl settles on the preset before the first count
          PRESET: begin
            timer <= timer + 11'd1;
            if (timer == PRESET_CYCLES - 11'd1) begin
              band_start <= 1'b1;
              state      <= BAND;
            end
          end

          BAND: begin
            if (band_done) begin
              timer       <= '0;
              quiet       <= '0;
              state       <= HELPER;
            end
          end

          // quiet once fll_act stays low for 64 cycles after a clear; a clear drops fll_en
          // for one cycle, and the synchronised flag is ignored while the clear goes round
          HELPER: begin
            timer <= timer + 11'd1;
            if (act_s && quiet >= 7'd4) begin
              fll_clear <= 1'b1;
              quiet     <= '0;
            end else begin
              quiet <= quiet + 7'd1;
            end
            // A time-out goes on to the vctrl read like a quiet helper. By then the helper holds
            // the frequency and only fires at its zone edge while C1 settles, so a band step
            // would move a good lock point away.
            if (quiet == QUIET_CYCLES || timer == HELPER_TIMEOUT) begin
              sar         <= '0;
              sar_bit     <= 4'b1000;
              thr         <= 4'b1000;
              compare     <= '0;
              state       <= VCHECK;
            end
          end

          // four comparisons each of vctrl and then of the amplitude against the ladder
          VCHECK, AMP: begin
            compare <= compare + 3'd1;
            if (compare == COMPARE_CYCLES - 3'd1) begin
              compare <= '0;
              if (sar_bit == 4'b0001) begin
                if (state == VCHECK) begin
                  vctrl_code <= amp_s ? thr : sar;
                  sar        <= '0;
                  sar_bit    <= 4'b1000;
                  thr        <= 4'b1000;
                  state      <= AMP;
                end else begin
                  amp_code <= amp_s ? thr : sar;
                  state    <= TRIM;
                end
              end else begin
                sar     <= amp_s ? thr : sar;
                sar_bit <= sar_bit >> 1;
                thr     <= (amp_s ? thr : sar) | (sar_bit >> 1);
              end
            end

            // a band retry steps toward the middle of the vctrl range
            if (state == AMP && compare == '0 && sar_bit == 4'b1000 && vctrl_out) begin
              if (retries == retry_limit
                  || (vctrl_code >= 4'd8 && band == 4'd0)
                  || (vctrl_code < 4'd8 && band == 4'd15)) begin
                state <= FAIL;
              end else begin
                retries     <= retries + 2'd1;
                band_down   <= vctrl_code >= 4'd8;
                band_up     <= vctrl_code < 4'd8;
                timer       <= '0;
                quiet       <= '0;
                state       <= HELPER;
              end
            end
          end

          TRIM: begin
            if (amp_code < amp_floor) begin
              state <= FAIL;
            end else if (!trim_start && !cal) begin
              trim_start <= 1'b1;
            end else if (trim_done) begin
              state <= trim_fail ? FAIL : HANDOVER;
            end
          end

          // both pumps off for this cycle, then the sampling pump and fresh windows
          HANDOVER: begin
            align        <= 1'b1;
            good_windows <= '0;
            windows      <= '0;
            state        <= QUALIFY;
          end

          QUALIFY: begin
            if (window_done) begin
              windows <= windows + 5'd1;
              if (!window_good)
                good_windows <= '0;
              else if (good_windows == 3'd3)
                state <= LOCKED;
              else
                good_windows <= good_windows + 3'd1;
              if (windows == QUALIFY_WINDOWS - 5'd1 && !(window_good && good_windows == 3'd3))
                state <= RELOCK;
            end
          end

          LOCKED: begin
            if (loss)
              state <= RELOCK;
          end

          RELOCK: begin
            timer       <= '0;
            quiet       <= '0;
            retries     <= '0;
            state       <= HELPER;
          end

          FAIL: ;

          default: state <= FAIL;
        endcase
      end
    end

  // registered analog controls
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      en     <= 1'b1;
      preset <= 1'b1;
      fll_en <= 1'b0;
      ss_en  <= 1'b0;
      cal    <= 1'b0;
      sel    <= 1'b0;
      locked <= 1'b0;
    end else begin
      en     <= 1'b1;
      preset <= state == IDLE || state == PRESET || state == BAND || state == FAIL;
      fll_en <= (state == HELPER || state == VCHECK || state == AMP || state == TRIM) && !fll_clear;
      ss_en  <= state == QUALIFY || state == LOCKED;
      cal    <= state == TRIM && !trim_done;
      sel    <= state == VCHECK;
      locked <= state == LOCKED && !loss;
    end
endmodule
