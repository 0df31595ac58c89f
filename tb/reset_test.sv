`timescale 1ns / 1ps
// Reset test: pll_ctrl outputs while reset is asserted with the oscillator clocks stopped
module reset_test;
  logic        clk_ref = 1'b0, clk_cnt = 1'b0, clk_div = 1'b0, ring_div = 1'b0, pclk = 1'b0;
  logic        rst_n = 1'b1, presetn = 1'b1;
  logic        amp_hi = 1'bx, phase_ok = 1'bx, fll_act = 1'bx;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [3:0]  band, pw, thr;
  logic        en, preset, fll_en, ss_en, cal, sel, lock, lol, irq;
  logic        ref_running = 1'b0, pclk_running = 1'b0;

  pll_ctrl dut (.*);

  localparam int OUTPUT_BITS = 55;
  logic [OUTPUT_BITS-1:0] outputs, unknown;
  assign outputs = {prdata, pready, pslverr, band, pw, thr, en, preset, fll_en, ss_en, cal, sel,
                    lock, lol, irq};

  // the reference and APB clocks can run or stop; the oscillator clocks never start
  always #5.0  if (ref_running)  clk_ref = ~clk_ref;
  always #10.0 if (pclk_running) pclk = ~pclk;

  task automatic check(input string phase);
    for (int index = 0; index < OUTPUT_BITS; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
        if (!unknown[index])
          $display("unknown output bit %0d in phase '%s' at %0t", index, phase, $time);
        unknown[index] = 1'b1;
      end
  endtask

  task automatic watch(input string phase, input int steps);
    repeat (steps) begin
      #50;
      check(phase);
    end
  endtask

  task automatic apb_read(input logic [7:0] address);
    @(posedge pclk);
    psel <= 1'b1;
    paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0;
    penable <= 1'b0;
  endtask

  initial begin
    unknown = '0;

    // everything stopped, analog inputs unknown, both resets asserted
    #10;
    rst_n = 1'b0;
    presetn = 1'b0;
    watch("all clocks stopped", 4);

    // reference and pclk running under reset
    ref_running = 1'b1;
    pclk_running = 1'b1;
    watch("clk_ref and pclk running", 40);

    // stopped again mid-cycle
    ref_running = 1'b0;
    pclk_running = 1'b0;
    watch("clk_ref and pclk stopped", 4);

    // released with the oscillator clocks still stopped
    amp_hi = 1'b0;
    phase_ok = 1'b0;
    fll_act = 1'b0;
    ref_running = 1'b1;
    pclk_running = 1'b1;
    #13 presetn = 1'b1;
    #17 rst_n = 1'b1;
    watch("released, oscillator clocks stopped", 20);
    apb_read(8'h04);
    apb_read(8'h00);
    watch("released, oscillator clocks stopped", 40);

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end
endmodule
