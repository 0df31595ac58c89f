`timescale 1ns / 1ps
// Self-checking unit testbench of pll_ctrl around the behavioural stand-in
module unit_test;
  logic        clk_ref = 1'b0, pclk = 1'b0;
  logic        rst_n = 1'b1, presetn = 1'b1;
  logic        clk_cnt, clk_div, ring_div, amp_hi, phase_ok, fll_act;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [3:0]  band, pw, thr;
  logic        en, preset, fll_en, ss_en, cal, sel, lock, lol, irq;

  pll_ctrl dut (.*);
  analog_stub stub (.*);

  localparam logic [7:0] CTRL = 8'h00, STATUS = 8'h04, BAND = 8'h08, TRIM = 8'h0c, COUNT = 8'h10,
                         TNOM = 8'h18;
  localparam logic [31:0] RUN = 32'h0000_0701;
  localparam logic [3:0] LOCKED_STATE = 4'd9, FAIL_STATE = 4'd15;
  localparam real COLD_START_US = 30.0;
  localparam real FLAG_US = 2.0;

  int  checks = 0, failed = 0;
  bit  ref_running = 1'b1;
  real run_ns;

  // 50 MHz APB clock; the reference from the stub's frequency
  always #10.0 pclk = ~pclk;
  initial forever begin
    #(500.0 / stub.fref_mhz);
    if (ref_running) clk_ref = ~clk_ref;
  end

  // time spent in each sequencer state since the last start
  real state_ns [16];
  real entered_ns;
  logic [3:0] last_state = 4'd0;
  always @(dut.state) begin
    state_ns[last_state] += $realtime - entered_ns;
    entered_ns = $realtime;
    last_state = dut.state;
  end

  function automatic string steps();
    steps = $sformatf("preset %0.2f, band %0.2f, helper %0.2f, reads %0.2f, trim %0.2f, qualify %0.2f us",
                      state_ns[1] / 1.0e3, state_ns[2] / 1.0e3, state_ns[3] / 1.0e3,
                      (state_ns[4] + state_ns[5]) / 1.0e3, state_ns[6] / 1.0e3,
                      (state_ns[7] + state_ns[8]) / 1.0e3);
  endfunction

  // both pumps never at once
  always @(fll_en or ss_en)
    if (fll_en && ss_en) begin
      failed++;
      $display("FAIL fll_en and ss_en both high at %0t", $time);
    end

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) failed++;
    $display("%s %s: %s", ok ? "ok  " : "FAIL", name, detail);
  endtask

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(posedge pclk);
    psel <= 1'b1;
    pwrite <= 1'b1;
    paddr <= address;
    pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0;
    penable <= 1'b0;
    pwrite <= 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(posedge pclk);
    psel <= 1'b1;
    paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    data = prdata;
    psel <= 1'b0;
    penable <= 1'b0;
  endtask

  // fresh part: both resets, stand-in at its defaults
  task automatic power_up(input real fref_mhz);
    stub.fref_mhz = fref_mhz;
    stub.kvco_mhz_v = 100.0;
    stub.amplitude_v = 0.95;
    stub.width_scale = 1.0;
    stub.osc_on = 1'b1;
    stub.vctrl = 0.85;
    stub.search_offset_mhz = 0.0;
    stub.phase_misses = 0;
    for (int code = 0; code < 16; code++) stub.band_shift_mhz[code] = 0.0;
    ref_running = 1'b1;
    rst_n = 1'b0;
    presetn = 1'b0;
    #100;
    rst_n = 1'b1;
    presetn = 1'b1;
    #100;
  endtask

  task automatic start();
    apb_write(CTRL, RUN);
    run_ns = $realtime;
    for (int index = 0; index < 16; index++) state_ns[index] = 0.0;
    entered_ns = $realtime;
  endtask

  // poll STATUS until its state field reads one of two values or the time is up
  task automatic wait_state(input logic [3:0] wanted, input logic [3:0] other, input real limit_us,
                            output logic [31:0] status);
    do begin
      #200;
      apb_read(STATUS, status);
    end while (status[11:8] != wanted && status[11:8] != other
               && $realtime - run_ns < limit_us * 1.0e3);
  endtask

  task automatic lock_case(input real fref_mhz);
    logic [31:0] status, band_word;
    string label;
    label = $sformatf("lock at %0.0f MHz", fref_mhz);
    power_up(fref_mhz);
    start();
    wait_state(LOCKED_STATE, FAIL_STATE, COLD_START_US + 5.0, status);
    apb_read(BAND, band_word);
    check(label, status[0] && status[11:8] == LOCKED_STATE && !status[1],
          $sformatf("STATUS %h, band %0d, pw %0d, cold start %0.2f us", status, band_word[3:0],
                    pw, ($realtime - run_ns) / 1.0e3));
    check({label, ", within the cold-start time"}, ($realtime - run_ns) / 1.0e3 < COLD_START_US,
          $sformatf("%0.2f us to the STATUS read (%s)", ($realtime - run_ns) / 1.0e3, steps()));
  endtask

  // the searched band's preset point 35 MHz above the target at 98 MHz; with the lower gain
  // vctrl settles in an outer bin and one band retry must follow
  task automatic search_error_case(input real kvco_mhz_v, input int retries);
    logic [31:0] status, band_word, trim_word;
    string label;
    label = $sformatf("target 35 MHz below the searched band, Kvco %0.0f MHz/V", kvco_mhz_v);
    power_up(98.0);
    stub.kvco_mhz_v = kvco_mhz_v;
    for (int code = 0; code < 16; code++) stub.band_shift_mhz[code] = 11.0;
    stub.search_offset_mhz = -35.0;
    start();
    wait_state(LOCKED_STATE, FAIL_STATE, COLD_START_US + 5.0, status);
    apb_read(BAND, band_word);
    apb_read(TRIM, trim_word);
    check(label, status[0] && status[11:8] == LOCKED_STATE && status[13:12] == retries
          && band_word[3:0] == 4'd9 + retries[3:0] && ($realtime - run_ns) / 1.0e3 < COLD_START_US,
          $sformatf("STATUS %h, band %0d, vctrl code %0d, %0d retries, %0.2f us (%s)", status,
                    band_word[3:0], trim_word[15:12], status[13:12], ($realtime - run_ns) / 1.0e3,
                    steps()));
  endtask

  // a 120 MHz hole in the bank around the target: one retry, then CAL_FAIL
  task automatic bank_gap_case();
    logic [31:0] status;
    power_up(100.0);
    for (int code = 0; code < 8; code++) stub.band_shift_mhz[code] = 60.0;
    for (int code = 8; code < 16; code++) stub.band_shift_mhz[code] = -60.0;
    start();
    wait_state(FAIL_STATE, LOCKED_STATE, 40.0, status);
    check("calibration that cannot succeed ends in CAL_FAIL",
          status[11:8] == FAIL_STATE && status[2] && status[13:12] == 2'd1 && irq && !lock,
          $sformatf("STATUS %h after %0.2f us, irq %b", status, ($realtime - run_ns) / 1.0e3, irq));
  endtask

  task automatic amplitude_case();
    logic [31:0] status;
    power_up(100.0);
    stub.amplitude_v = 0.45;
    start();
    wait_state(FAIL_STATE, LOCKED_STATE, 40.0, status);
    check("amplitude below its floor ends in CAL_FAIL", status[11:8] == FAIL_STATE && status[2],
          $sformatf("STATUS %h", status));
  endtask

  // target as a multiple of one code's ring-measured width
  task automatic trim_case(input int code, input real factor, input int expected,
                           input bit out_of_range);
    logic [31:0] status, trim_word, count_word;
    real width_units, target_units, measured_error;
    power_up(100.0);
    width_units = 4096.0 * stub.width_ns(code[3:0]) * stub.fref_mhz / 1.0e3;
    target_units = factor * width_units;
    apb_write(TNOM, $rtoi(target_units + 0.5));
    start();
    wait_state(LOCKED_STATE, FAIL_STATE, COLD_START_US + 5.0, status);
    apb_read(TRIM, trim_word);
    apb_read(COUNT, count_word);
    measured_error = count_word[31:16]
                     / (4096.0 * stub.width_ns(trim_word[3:0]) * stub.fref_mhz / 1.0e3) - 1.0;
    check($sformatf("trim to %0.2f x W(%0d)", factor, code),
          trim_word[3:0] == expected && status[3] == out_of_range
          && trim_word[31:16] == $rtoi(target_units + 0.5)
          && measured_error < 0.04 && measured_error > -0.04,
          $sformatf("pw %0d (expected %0d), trim-range %b (expected %b), T %0d, W %0d (%+0.1f%%)",
                    trim_word[3:0], expected, status[3], out_of_range, trim_word[31:16],
                    count_word[31:16], 100.0 * measured_error));
  endtask

  // lock read low and lol high over APB within 2 us of the event
  task automatic flag_case(input bit stop_reference);
    logic [31:0] status;
    real stop_ns;
    string label;
    label = stop_reference ? "reference stopped in lock" : "oscillator stopped, reference running";
    power_up(100.0);
    start();
    wait_state(LOCKED_STATE, FAIL_STATE, COLD_START_US + 5.0, status);
    if (!status[0]) begin
      check(label, 1'b0, "never locked");
    end else begin
      #500;
      stop_ns = $realtime;
      if (stop_reference) ref_running = 1'b0;
      else stub.osc_on = 1'b0;
      do apb_read(STATUS, status);
      while ((status[0] || !status[1]) && $realtime - stop_ns < 3.0e3);
      check(label, !status[0] && status[1] && irq && !lock && $realtime - stop_ns < FLAG_US * 1.0e3,
            $sformatf("lock %b, lol %b, irq %b read %0.3f us after the stop, lock pin %b",
                      status[0], status[1], irq, ($realtime - stop_ns) / 1.0e3, lock));

      // restored after 3 us, the sequence restarts at the helper and locks again
      #3000;
      ref_running = 1'b1;
      stub.osc_on = 1'b1;
      run_ns = $realtime;
      #1000;
      wait_state(LOCKED_STATE, FAIL_STATE, COLD_START_US, status);
      check({label, ", then restored"}, status[0] && status[11:8] == LOCKED_STATE && lock,
            $sformatf("STATUS %h %0.2f us after the restore", status,
                      ($realtime - run_ns) / 1.0e3));
    end
  endtask

  // phase_ok missed for some cycles in lock: three are tolerated, four are a loss of lock
  task automatic phase_miss_case(input int misses);
    logic [31:0] status;
    string label;
    label = $sformatf("phase_ok low %0d cycles in lock", misses);
    power_up(100.0);
    start();
    wait_state(LOCKED_STATE, FAIL_STATE, COLD_START_US + 5.0, status);
    @(posedge clk_ref);
    stub.phase_misses = misses;
    #3000;
    wait_state(LOCKED_STATE, FAIL_STATE, 60.0, status);
    check(label, status[0] && status[1] == (misses >= 4),
          $sformatf("lock %b, lol %b once settled again", status[0], status[1]));
  endtask

  initial begin
    string name;
    if (!$value$plusargs("case=%s", name)) name = "all";

    if (name == "all" || name == "lock") begin
      lock_case(98.0);
      lock_case(102.0);
    end
    if (name == "all" || name == "retry") begin
      search_error_case(100.0, 0);
      search_error_case(80.0, 1);
    end
    if (name == "all" || name == "fail") begin
      bank_gap_case();
      amplitude_case();
    end
    if (name == "all" || name == "trim") begin
      trim_case(5, 1.02, 5, 1'b0);
      trim_case(11, 0.98, 11, 1'b0);
      trim_case(15, 1.03, 15, 1'b0);
      trim_case(0, 0.97, 0, 1'b0);
      trim_case(15, 1.30, 15, 1'b1);
      trim_case(0, 0.70, 0, 1'b1);
    end
    if (name == "all" || name == "phase") begin
      phase_miss_case(3);
      phase_miss_case(4);
    end
    if (name == "all" || name == "flags") begin
      flag_case(1'b1);
      flag_case(1'b0);
    end

    $display("checks = %0d", checks);
    $display("failed_checks = %0d", failed);
    $finish;
  end
endmodule
