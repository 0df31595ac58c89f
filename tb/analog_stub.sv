`timescale 1ns / 1ps
// Event-driven stand-in for the oscillator, dividers, helper, comparator and pulse ring
module analog_stub (
  input  logic       clk_ref,
  input  logic [3:0] band,
  input  logic [3:0] pw,
  input  logic [3:0] thr,
  input  logic       en,
  input  logic       preset,
  input  logic       fll_en,
  input  logic       ss_en,
  input  logic       cal,
  input  logic       sel,
  output logic       clk_cnt,
  output logic       clk_div,
  output logic       ring_div,
  output logic       amp_hi,
  output logic       phase_ok,
  output logic       fll_act
);
  // set by the test
  real fref_mhz = 100.0;
  real kvco_mhz_v = 100.0;
  real amplitude_v = 0.95;
  real width_scale = 1.0;
  real band_shift_mhz [16];
  real search_offset_mhz = 0.0;
  bit  osc_on = 1'b1;
  int  phase_misses = 0;

  localparam real PRESET_V = 0.85;
  localparam real VCTRL_MIN = 0.3;
  localparam real VCTRL_MAX = 1.4;
  localparam real HELPER_TAU_NS = 500.0;
  localparam real QUIET_MHZ = 2.0;
  localparam real PULL_IN_MHZ = 3.0;
  localparam real DIV_DELAY_NS = 0.2;

  real vctrl = PRESET_V;
  real last_ref_ns = 0.0;
  bit  locked = 1'b0;

  initial begin
    foreach (band_shift_mhz[index]) band_shift_mhz[index] = 0.0;
    clk_cnt = 1'b0;
    clk_div = 1'b0;
    ring_div = 1'b0;
    amp_hi = 1'b0;
    phase_ok = 1'b0;
    fll_act = 1'b0;
  end

  // 40 MHz a band code, a higher code lower; search_offset_mhz moves the band-search counts only
  function automatic real frequency_mhz();
    frequency_mhz = 3200.0 + 40.0 * (8.0 - band) + band_shift_mhz[band]
                    + kvco_mhz_v * (vctrl - PRESET_V) + (preset ? search_offset_mhz : 0.0);
  endfunction

  function automatic real tap_v(input logic [3:0] code);
    tap_v = 0.35 + 0.07 * code;
  endfunction

  // pulse width of a code, 0.25 to 1.5 ns in geometric steps
  function automatic real width_ns(input logic [3:0] code);
    width_ns = width_scale * 0.25 * (6.0 ** (code / 15.0));
  endfunction

  // loop filter, helper and sampling loop, once a reference cycle
  always @(posedge clk_ref) begin
    real error_mhz, period_ns;
    period_ns = 1.0e3 / fref_mhz;
    last_ref_ns = $realtime;
    error_mhz = frequency_mhz() - 32.0 * fref_mhz;
    if (!en || !osc_on) begin
      locked = 1'b0;
    end else if (preset) begin
      vctrl = vctrl + (PRESET_V - vctrl) * period_ns / 300.0;
      locked = 1'b0;
    end else if (ss_en) begin
      if (!locked && error_mhz < PULL_IN_MHZ && error_mhz > -PULL_IN_MHZ)
        locked = 1'b1;
    end else begin
      locked = 1'b0;
      if (fll_en)
        vctrl = vctrl - error_mhz / kvco_mhz_v * period_ns / HELPER_TAU_NS;
    end
    if (vctrl < VCTRL_MIN) vctrl = VCTRL_MIN;
    if (vctrl > VCTRL_MAX) vctrl = VCTRL_MAX;

    // clocked comparator, window comparator and helper activity
    amp_hi <= #1 (sel ? vctrl : amplitude_v) > tap_v(thr);
    phase_ok <= #3 (locked || !osc_on) && phase_misses == 0;
    if (phase_misses > 0)
      phase_misses--;
    if (!fll_en)
      fll_act <= #1 1'b0;
    else if (error_mhz > QUIET_MHZ || error_mhz < -QUIET_MHZ || !osc_on || !en)
      fll_act <= #1 1'b1;
  end

  always @(negedge fll_en) fll_act <= 1'b0;

  // in lock the divided clocks follow the reference
  always @(posedge clk_ref)
    if (locked) begin
      real quarter_ns;
      quarter_ns = 250.0 / fref_mhz;
      clk_cnt <= #(DIV_DELAY_NS) 1'b1;
      clk_div <= #(DIV_DELAY_NS) 1'b1;
      clk_cnt <= #(DIV_DELAY_NS + quarter_ns) 1'b0;
      clk_cnt <= #(DIV_DELAY_NS + 2.0 * quarter_ns) 1'b1;
      clk_div <= #(DIV_DELAY_NS + 2.0 * quarter_ns) 1'b0;
      clk_cnt <= #(DIV_DELAY_NS + 3.0 * quarter_ns) 1'b0;
    end

  // a stopped reference unlocks the loop
  initial forever begin
    #(2.0e3 / fref_mhz);
    if (locked && $realtime - last_ref_ns > 1.5e3 / fref_mhz)
      locked = 1'b0;
  end

  // out of lock the divided clocks run free
  initial forever begin
    wait (en && osc_on && !locked);
    #(8.0e3 / frequency_mhz());
    if (en && osc_on && !locked) begin
      clk_cnt = ~clk_cnt;
      if (clk_cnt)
        clk_div = ~clk_div;
    end
  end

  // pulse ring divided by 16
  initial forever begin
    wait (cal);
    while (cal) begin
      #(16.0 * width_ns(pw));
      if (cal)
        ring_div = ~ring_div;
    end
    ring_div = 1'b0;
  end
endmodule
