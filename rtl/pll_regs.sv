`timescale 1ns / 1ps
// APB register block on its own clock
//
// Configuration registers feed the reference domain as static values and can be written only
// while the sequencer is idle. Status from the reference domain is copied through a toggle
// handshake, so a stopped reference leaves the last copy in place. Slow toggles from the
// reference and div domains are watched here, and a stall over the WDOG count (1 us at the
// 50 MHz default) sets lol. lol is also set when the synchronised lock falls while running.
module pll_regs (
  input  logic         pclk,
  input  logic         rst_p_n,
  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0]   paddr,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic [31:0]  pwdata,
  output logic [31:0]  prdata,
  output logic         pready,
  output logic         pslverr,

  input  logic         clk_ref,
  input  logic         rst_ref_n,
  input  logic [3:0]   state,
  input  logic [3:0]   band,
  input  logic [3:0]   pw,
  input  logic [3:0]   amp_code,
  input  logic [3:0]   vctrl_code,
  input  logic [1:0]   retries,
  input  logic         trim_range,
  input  logic [15:0]  target,
  input  logic [15:0]  width,
  input  logic [13:0]  count,
  input  logic         lock,
  input  logic         ref_tog64,
  input  logic         div_tog64,

  output logic         run,
  output logic [3:0]   vctrl_low,
  output logic [3:0]   vctrl_high,
  output logic [3:0]   amp_floor,
  output logic [1:0]   retry_limit,
  output logic [15:0]  tnom,
  output logic [7:0]   amp_ref,
  output logic [7:0]   kvco_ref,
  output logic [7:0]   kvco,
  output logic         stall,
  output logic         lol,
  output logic         irq
);
  localparam logic [5:0] CTRL    = 6'h00;
  localparam logic [5:0] STATUS  = 6'h01;
  localparam logic [5:0] BAND    = 6'h02;
  localparam logic [5:0] TRIM    = 6'h03;
  localparam logic [5:0] COUNT   = 6'h04;
  localparam logic [5:0] LOCKCFG = 6'h05;
  localparam logic [5:0] TNOM    = 6'h06;
  localparam logic [5:0] TCONST  = 6'h07;
  localparam logic [3:0] IDLE_STATE = 4'd0;
  localparam logic [3:0] FAIL_STATE = 4'd15;
  localparam int SNAPSHOT_BITS = 69;

  // status copy, reference side
  logic                     req_tog, req_s, ack_tog, ack_s;
  logic [SNAPSHOT_BITS-1:0] live, shadow, copy;

  assign live = {state, band, pw, amp_code, vctrl_code, retries, trim_range, target, width, count};

  sync_bit u_req (.clk(clk_ref), .rst_n(rst_ref_n), .d(req_tog), .q(req_s));

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      ack_tog <= 1'b0;
      shadow  <= '0;
    end else if (req_s != ack_tog) begin
      shadow  <= live;
      ack_tog <= req_s;
    end

  // status copy, pclk side
  sync_bit u_ack (.clk(pclk), .rst_n(rst_p_n), .d(ack_tog), .q(ack_s));

  logic [3:0]  s_state, s_band, s_pw, s_amp, s_vctrl;
  logic [1:0]  s_retries;
  logic        s_range;
  logic [15:0] s_target, s_width;
  logic [13:0] s_count;

  assign {s_state, s_band, s_pw, s_amp, s_vctrl, s_retries, s_range, s_target, s_width, s_count} = copy;

  // watchdogs on the slow toggles
  logic       ref_s, ref_d, div_s, div_d, lock_s, lock_d;
  logic [7:0] ref_quiet, div_quiet, wdog;
  logic       ref_stall, div_stall;

  sync_bit u_ref  (.clk(pclk), .rst_n(rst_p_n), .d(ref_tog64), .q(ref_s));
  sync_bit u_div  (.clk(pclk), .rst_n(rst_p_n), .d(div_tog64), .q(div_s));
  sync_bit u_lock (.clk(pclk), .rst_n(rst_p_n), .d(lock),      .q(lock_s));

  // registers
  logic         irq_lol, irq_fail, irq_range;
  logic         lol_sticky, fail_sticky, range_sticky, fail_prev, range_prev;
  logic [31:0]  kvco_table [16];
  logic         busy, write, read;
  logic [5:0]   word;
  logic [31:0]  status_word, read_word;

  assign word  = paddr[7:2];
  assign write = psel && penable && pwrite;
  assign read  = psel && !penable && !pwrite;
  assign busy  = run || s_state != IDLE_STATE;

  assign pready  = 1'b1;
  assign pslverr = 1'b0;
  assign lol     = lol_sticky;

  // gain of the searched band at the settled vctrl, one byte a vctrl quarter
  logic [31:0] kvco_word;
  assign kvco_word = kvco_table[band];
  assign kvco = kvco_word[{vctrl_code[3:2], 3'b000} +: 8];

  // read data
  logic [31:0] table_word;
  logic        table_hit;
  assign table_word = kvco_table[word[3:0]];
  assign table_hit  = word[5:4] == 2'b01;
  assign status_word = {18'd0, s_retries, s_state, 2'd0, div_stall, ref_stall,
                        range_sticky, fail_sticky, lol_sticky, lock_s && !ref_stall && !div_stall};
  always_comb
    case (word)
      CTRL:    read_word = {21'd0, irq_range, irq_fail, irq_lol, 7'd0, run};
      STATUS:  read_word = status_word;
      BAND:    read_word = {28'd0, s_band};
      TRIM:    read_word = {s_target, s_vctrl, s_amp, 4'd0, s_pw};
      COUNT:   read_word = {s_width, 2'd0, s_count};
      LOCKCFG: read_word = {8'd0, wdog, 2'd0, retry_limit, amp_floor, vctrl_high, vctrl_low};
      TNOM:    read_word = {16'd0, tnom};
      TCONST:  read_word = {16'd0, kvco_ref, amp_ref};
      default: read_word = table_hit ? table_word : 32'd0;
    endcase

  always_ff @(posedge pclk or negedge rst_p_n)
    if (!rst_p_n) begin
      req_tog   <= 1'b0;
      copy      <= '0;
      ref_d     <= 1'b0;
      div_d     <= 1'b0;
      lock_d    <= 1'b0;
      ref_quiet <= '0;
      div_quiet <= '0;
      ref_stall <= 1'b0;
      div_stall <= 1'b0;
      stall     <= 1'b0;
    end else begin
      if (ack_s == req_tog) begin
        copy    <= shadow;
        req_tog <= ~req_tog;
      end

      ref_d <= ref_s;
      if (ref_s != ref_d) begin
        ref_quiet <= '0;
        ref_stall <= 1'b0;
      end else if (ref_quiet >= wdog) begin
        ref_stall <= 1'b1;
      end else begin
        ref_quiet <= ref_quiet + 8'd1;
      end

      div_d <= div_s;
      if (div_s != div_d) begin
        div_quiet <= '0;
        div_stall <= 1'b0;
      end else if (div_quiet >= wdog) begin
        div_stall <= 1'b1;
      end else begin
        div_quiet <= div_quiet + 8'd1;
      end

      stall  <= ref_stall || div_stall;
      lock_d <= lock_s;
    end

  always_ff @(posedge pclk or negedge rst_p_n)
    if (!rst_p_n) begin
      run          <= 1'b0;
      irq_lol      <= 1'b1;
      irq_fail     <= 1'b1;
      irq_range    <= 1'b1;
      vctrl_low    <= 4'd2;
      vctrl_high   <= 4'd13;
      retry_limit  <= 2'd1;
      wdog         <= 8'd50;
      // trim constants, written by benches/trim_constants.py
      amp_floor    <= 4'd3;
      tnom         <= 16'd240;
      amp_ref      <= 8'd22;
      kvco_ref     <= 8'd100;
      kvco_table[0] <= 32'h65757470;
      kvco_table[1] <= 32'h6372726e;
      kvco_table[2] <= 32'h62716f6c;
      kvco_table[3] <= 32'h5f6f6c6a;
      kvco_table[4] <= 32'h5e6c6967;
      kvco_table[5] <= 32'h5b6a6766;
      kvco_table[6] <= 32'h5a686464;
      kvco_table[7] <= 32'h59656262;
      kvco_table[8] <= 32'h5763605f;
      kvco_table[9] <= 32'h55625d5d;
      kvco_table[10] <= 32'h535f5b5b;
      kvco_table[11] <= 32'h525d595a;
      kvco_table[12] <= 32'h505b5758;
      kvco_table[13] <= 32'h50595556;
      kvco_table[14] <= 32'h4e585354;
      kvco_table[15] <= 32'h4d565253;
      // end of trim constants
      lol_sticky   <= 1'b0;
      fail_sticky  <= 1'b0;
      fail_prev    <= 1'b0;
      range_prev   <= 1'b0;
      range_sticky <= 1'b0;
      irq          <= 1'b0;
      prdata       <= '0;
    end else begin
      // sticky flags, set after a write-one-to-clear in the same cycle
      if (write && word == STATUS) begin
        if (pwdata[1]) lol_sticky   <= 1'b0;
        if (pwdata[2]) fail_sticky  <= 1'b0;
        if (pwdata[3]) range_sticky <= 1'b0;
      end
      if (run && (ref_stall || div_stall || (lock_d && !lock_s)))
        lol_sticky <= 1'b1;
      fail_prev  <= s_state == FAIL_STATE;
      range_prev <= s_range;
      if (run && s_state == FAIL_STATE && !fail_prev)
        fail_sticky <= 1'b1;
      if (run && s_range && !range_prev)
        range_sticky <= 1'b1;

      if (write) begin
        case (word)
          CTRL: begin
            run       <= pwdata[0];
            irq_lol   <= pwdata[8];
            irq_fail  <= pwdata[9];
            irq_range <= pwdata[10];
          end
          LOCKCFG: if (!busy) begin
            vctrl_low   <= pwdata[3:0];
            vctrl_high  <= pwdata[7:4];
            amp_floor   <= pwdata[11:8];
            retry_limit <= pwdata[13:12];
            wdog        <= pwdata[23:16];
          end
          TNOM: if (!busy) tnom <= pwdata[15:0];
          TCONST: if (!busy) begin
            amp_ref  <= pwdata[7:0];
            kvco_ref <= pwdata[15:8];
          end
          default: if (!busy && word[5:4] == 2'b01) kvco_table[word[3:0]] <= pwdata;
        endcase
      end

      irq <= (lol_sticky && irq_lol) || (fail_sticky && irq_fail) || (range_sticky && irq_range);

      if (read)
        prdata <= read_word;
    end
endmodule
