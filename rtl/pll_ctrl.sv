`timescale 1ns / 1ps
// DIASP control logic
//
// Five clocks meet here: clk_ref, clk_cnt (div16), clk_div, ring_div and the APB pclk. Each
// domain gets its own reset, asserted at once from rst_n (presetn for pclk) and released
// on its own clock, so every output is known while the oscillator clocks are stopped. The
// sequencer, band search, pulse trim and lock detection run on clk_ref with their counters in
// the oscillator domains, and the register block runs on pclk.
module pll_ctrl (
  input  logic        clk_ref,
  input  logic        clk_cnt,
  input  logic        clk_div,
  input  logic        ring_div,
  input  logic        rst_n,
  input  logic        amp_hi,
  input  logic        phase_ok,
  input  logic        fll_act,

  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic [3:0]  band,
  output logic [3:0]  pw,
  output logic [3:0]  thr,
  output logic        en,
  output logic        preset,
  output logic        fll_en,
  output logic        ss_en,
  output logic        cal,
  output logic        sel,
  output logic        lock,
  output logic        lol,
  output logic        irq
);
  // domain resets
  logic rst_ref_n, rst_cnt_n, rst_div_n, rst_ring_n, rst_p_n;

  reset_sync u_rst_ref  (.clk(clk_ref),  .rst_n(rst_n),   .rst_out_n(rst_ref_n));
  reset_sync u_rst_cnt  (.clk(clk_cnt),  .rst_n(rst_n),   .rst_out_n(rst_cnt_n));
  reset_sync u_rst_div  (.clk(clk_div),  .rst_n(rst_n),   .rst_out_n(rst_div_n));
  reset_sync u_rst_ring (.clk(ring_div), .rst_n(rst_n),   .rst_out_n(rst_ring_n));
  reset_sync u_rst_p    (.clk(pclk),     .rst_n(presetn), .rst_out_n(rst_p_n));

  // configuration, static while the sequencer runs
  logic        run, run_s, stall;
  logic [3:0]  vctrl_low, vctrl_high, amp_floor;
  logic [1:0]  retry_limit;
  logic [15:0] tnom;
  logic [7:0]  amp_ref, kvco_ref, kvco;

  sync_bit u_run (.clk(clk_ref), .rst_n(rst_ref_n), .d(run), .q(run_s));

  // reference-domain links
  logic        band_start, band_up, band_down, band_done;
  logic [13:0] band_count;
  logic        trim_start, trim_done, trim_fail, trim_range;
  logic [15:0] trim_target, trim_width;
  logic        align, locked, window_done, window_good, loss;
  logic        ref_tog64, div_tog64;
  logic [3:0]  state, vctrl_code, amp_code;
  logic [1:0]  retries;

  pll_seq u_seq (
    .clk_ref, .rst_ref_n, .run(run_s),
    .vctrl_low, .vctrl_high, .amp_floor, .retry_limit,
    .amp_hi, .fll_act,
    .band_done, .band, .trim_done, .trim_fail,
    .window_done, .window_good, .loss,
    .band_start, .band_up, .band_down, .trim_start, .align, .locked,
    .en, .preset, .fll_en, .ss_en, .cal, .sel, .thr,
    .state, .retries, .vctrl_code, .amp_code
  );

  band_search u_band (
    .clk_ref, .rst_ref_n, .clk_cnt, .rst_cnt_n,
    .start(band_start), .cancel(!run_s), .step_up(band_up), .step_down(band_down),
    .band, .done(band_done), .count(band_count)
  );

  pw_trim u_trim (
    .clk_ref, .rst_ref_n, .ring_div, .rst_ring_n,
    .start(trim_start), .cancel(!run_s), .tnom, .amp_ref, .kvco_ref, .amp_code, .kvco,
    .pw, .done(trim_done), .fail(trim_fail), .out_of_range(trim_range),
    .target(trim_target), .width(trim_width)
  );

  lock_detect u_lock (
    .clk_ref, .rst_ref_n, .clk_div, .rst_div_n,
    .phase_ok, .align, .locked, .stall,
    .window_done, .window_good, .loss, .lock,
    .ref_tog64, .div_tog64
  );

  pll_regs u_regs (
    .pclk, .rst_p_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .clk_ref, .rst_ref_n,
    .state, .band, .pw, .amp_code, .vctrl_code, .retries, .trim_range,
    .target(trim_target), .width(trim_width), .count(band_count),
    .lock, .ref_tog64, .div_tog64,
    .run, .vctrl_low, .vctrl_high, .amp_floor, .retry_limit, .tnom, .amp_ref, .kvco_ref, .kvco,
    .stall, .lol, .irq
  );
endmodule
