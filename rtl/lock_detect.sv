`timescale 1ns / 1ps
// Lock qualification and loss-of-lock detection
//
// The reference domain cuts 64-cycle windows and sends each boundary to the div domain as a
// toggle, where the div edges between synchronised boundaries are counted. A window qualifies
// when exactly 64 div edges fell in it and phase_ok was seen at every reference edge. Once
// locked, a window with the wrong count, phase_ok low four cycles running, a div-domain
// watchdog that sees no reference edge for 8 div cycles, a reference-domain watchdog on a
// div/64 toggle, or a stall flagged by the pclk watchdogs is a loss of lock, so a single missed
// phase_ok is tolerated in lock. lock clears asynchronously from the flags of the domains that
// survive a stopped clock, so it never outlives the clock that set it.
module lock_detect (
  input  logic clk_ref,
  input  logic rst_ref_n,
  input  logic clk_div,
  input  logic rst_div_n,
  input  logic phase_ok,
  input  logic align,
  input  logic locked,
  input  logic stall,
  output logic window_done,
  output logic window_good,
  output logic loss,
  output logic lock,
  output logic ref_tog64,
  output logic div_tog64
);
  localparam logic [5:0] CHECK_CYCLE = 6'd8;
  localparam logic [6:0] DIV_TIMEOUT = 7'd100;

  // div domain
  logic       boundary_s, boundary_d, ref_half_s, ref_half_d;
  logic [6:0] div_edges;
  logic [5:0] div_phase;
  logic [2:0] quiet;
  logic [1:0] seen;
  logic       good_tog, no_ref;
  logic       ref_half;

  sync_fall u_boundary (.clk(clk_div), .rst_n(rst_div_n), .d(ref_tog64), .q(boundary_s));
  sync_fall u_ref_half (.clk(clk_div), .rst_n(rst_div_n), .d(ref_half), .q(ref_half_s));

  always_ff @(posedge clk_div or negedge rst_div_n)
    if (!rst_div_n) begin
      boundary_d <= 1'b0;
      div_edges  <= '0;
      good_tog   <= 1'b0;
      div_phase  <= '0;
      div_tog64  <= 1'b0;
      ref_half_d <= 1'b0;
      quiet      <= '0;
      seen       <= '0;
      no_ref     <= 1'b0;
    end else begin
      // div edges in each reference window
      boundary_d <= boundary_s;
      if (boundary_s != boundary_d) begin
        if (div_edges == 7'd63)
          good_tog <= ~good_tog;
        div_edges <= '0;
      end else if (div_edges != 7'd127) begin
        div_edges <= div_edges + 7'd1;
      end

      // div/64 toggle for the other watchdogs
      div_phase <= div_phase + 6'd1;
      if (div_phase == 6'd63)
        div_tog64 <= ~div_tog64;

      // reference watchdog, cleared after four reference edges in a row
      ref_half_d <= ref_half_s;
      if (ref_half_s != ref_half_d) begin
        quiet <= '0;
        if (seen == 2'd3)
          no_ref <= 1'b0;
        else
          seen <= seen + 2'd1;
      end else begin
        seen <= '0;
        if (quiet == 3'd7)
          no_ref <= 1'b1;
        else
          quiet <= quiet + 3'd1;
      end
    end

  // reference domain
  logic       good_s, good_seen, phase_s, phase_all, phase_window;
  logic       no_ref_s, stall_s, div_tog_s, div_tog_d, no_div;
  logic [5:0] window_cycle;
  logic [1:0] phase_low;
  logic [6:0] div_quiet;
  logic       phase_lost, armed, realign, count_good;

  sync_bit u_good  (.clk(clk_ref), .rst_n(rst_ref_n), .d(good_tog),  .q(good_s));
  sync_bit u_phase (.clk(clk_ref), .rst_n(rst_ref_n), .d(phase_ok),  .q(phase_s));
  sync_bit u_noref (.clk(clk_ref), .rst_n(rst_ref_n), .d(no_ref),    .q(no_ref_s));
  sync_bit u_stall (.clk(clk_ref), .rst_n(rst_ref_n), .d(stall),     .q(stall_s));
  sync_bit u_divtog(.clk(clk_ref), .rst_n(rst_ref_n), .d(div_tog64), .q(div_tog_s));

  assign realign = armed && phase_s;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      ref_half     <= 1'b0;
      ref_tog64    <= 1'b0;
      window_cycle <= '0;
      phase_all    <= 1'b0;
      phase_window <= 1'b0;
      good_seen    <= 1'b0;
      window_done  <= 1'b0;
      window_good  <= 1'b0;
      count_good   <= 1'b0;
      phase_low    <= '0;
      phase_lost   <= 1'b0;
      div_tog_d    <= 1'b0;
      div_quiet    <= '0;
      no_div       <= 1'b0;
      armed        <= 1'b0;
    end else begin
      ref_half <= ~ref_half;

      // windows restart at the first phase_ok after handover, so the first full one can count
      if (align)
        armed <= 1'b1;
      else if (realign)
        armed <= 1'b0;
      if (realign || window_cycle == 6'd63) begin
        ref_tog64    <= ~ref_tog64;
        window_cycle <= '0;
        phase_window <= phase_all && phase_s && !realign;
        phase_all    <= 1'b1;
      end else begin
        window_cycle <= window_cycle + 6'd1;
        phase_all    <= phase_all && phase_s;
      end

      // result of the last window, once the div domain has answered
      window_done <= 1'b0;
      if (window_cycle == CHECK_CYCLE && !realign) begin
        window_done <= 1'b1;
        window_good <= (good_s != good_seen) && phase_window;
        count_good  <= good_s != good_seen;
        good_seen   <= good_s;
      end

      // phase_ok low four cycles running
      if (phase_s) begin
        phase_low  <= '0;
        phase_lost <= 1'b0;
      end else if (phase_low == 2'd3) begin
        phase_lost <= 1'b1;
      end else begin
        phase_low <= phase_low + 2'd1;
      end

      // div watchdog
      div_tog_d <= div_tog_s;
      if (div_tog_s != div_tog_d) begin
        div_quiet <= '0;
        no_div    <= 1'b0;
      end else if (div_quiet == DIV_TIMEOUT) begin
        no_div <= 1'b1;
      end else begin
        div_quiet <= div_quiet + 7'd1;
      end
    end

  assign loss = phase_lost || no_div || no_ref_s || stall_s || (window_done && !count_good);

  // lock, cleared at once by the watchdogs of the surviving domains
  logic lock_clear_n;
  assign lock_clear_n = rst_ref_n && !no_ref && !stall;

  always_ff @(posedge clk_ref or negedge lock_clear_n)
    if (!lock_clear_n) lock <= 1'b0;
    else               lock <= locked && !loss;
endmodule
