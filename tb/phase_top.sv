`timescale 1ns / 1ps
// pll_ctrl and its APB master for the phase-domain model in d_cosim
//
// The ports are one input and two output vectors because vlnggen lists a Verilated top's ports
// in its own order, and the model deck names each bit.
module phase_top (
  input  logic [8:0]  pins,
  output logic [17:0] controls,
  output logic [17:0] status
);
  logic clk_ref, clk_cnt, clk_div, ring_div, amp_hi, phase_ok, fll_act, pclk, rst_n;
  assign {clk_ref, clk_cnt, clk_div, ring_div, amp_hi, phase_ok, fll_act, pclk, rst_n} = pins;

  logic        psel, penable, pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata;
  logic        pready;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0] prdata;
  logic        pslverr;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [3:0]  band, pw, thr;
  logic        en, preset, fll_en, ss_en, cal, sel, lock, lol, irq;

  pll_ctrl dut (
    .clk_ref, .clk_cnt, .clk_div, .ring_div, .rst_n, .amp_hi, .phase_ok, .fll_act,
    .pclk, .presetn(rst_n), .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .band, .pw, .thr, .en, .preset, .fll_en, .ss_en, .cal, .sel, .lock, .lol, .irq
  );

  localparam logic [7:0]  CTRL = 8'h00, STATUS = 8'h04, LAST = 8'hff;
  localparam logic [31:0] RUN = 32'h0000_0701;
  localparam int WRITES = 64;

  // write list, ended by address ff
  logic [39:0] writes [WRITES];
  initial begin
    for (int index = 0; index < WRITES; index++) writes[index] = {LAST, 32'd0};
    $readmemh("apb_writes.hex", writes);
  end

  typedef enum logic [1:0] {SETUP, ACCESS, DONE} phase_t;

  phase_t      phase;
  logic [6:0]  entry;
  logic        running, reading, starting;
  logic [9:0]  word;

  // the write list, the start, then STATUS back to back, three pclk cycles a transfer
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      phase   <= SETUP;
      entry   <= '0;
      running <= 1'b0;
      reading <= 1'b0;
      starting <= 1'b0;
      psel    <= 1'b0;
      penable <= 1'b0;
      pwrite  <= 1'b0;
      paddr   <= '0;
      pwdata  <= '0;
      word    <= '0;
    end else begin
      case (phase)
        SETUP: begin
          psel    <= 1'b1;
          penable <= 1'b0;
          if (reading) begin
            pwrite <= 1'b0;
            paddr  <= STATUS;
          end else if (!entry[6] && writes[entry[5:0]][39:32] != LAST) begin
            pwrite <= 1'b1;
            paddr  <= writes[entry[5:0]][39:32];
            pwdata <= writes[entry[5:0]][31:0];
          end else begin
            starting <= 1'b1;
            pwrite <= 1'b1;
            paddr  <= CTRL;
            pwdata <= RUN;
          end
          phase <= ACCESS;
        end

        ACCESS: begin
          penable <= 1'b1;
          phase   <= DONE;
        end

        DONE: if (pready) begin
          psel    <= 1'b0;
          penable <= 1'b0;
          pwrite  <= 1'b0;
          if (reading)
            word <= {prdata[13:8], prdata[3:0]};
          else if (starting) begin
            running <= 1'b1;
            reading <= 1'b1;
          end else
            entry <= entry + 7'd1;
          phase <= SETUP;
        end

        default: phase <= SETUP;
      endcase
    end

  // the sequencer's state as it is, then the STATUS fields as read: retries, state, trim
  // range, cal_fail, lol, lock
  assign controls = {band, pw, thr, en, preset, fll_en, ss_en, cal, sel};
  assign status = {dut.state, lock, lol, irq, running, word};
endmodule
