`timescale 1ns / 1ps
// Band search by counting div16 against the reference
//
// A 4-bit binary search counts div16 over 128 reference cycles for each trial code, then the
// chosen code and its neighbour are counted over 256 cycles each and the nearer one is kept.
// On target div16 runs at twice the reference, so the targets are 256 and 512 counts. A higher
// band code adds bank capacitance and lowers the frequency, so a count above target keeps the
// trial bit. The count itself runs in the clk_cnt domain between synchronised gate edges.
module band_search (
  input  logic        clk_ref,
  input  logic        rst_ref_n,
  input  logic        clk_cnt,
  input  logic        rst_cnt_n,
  input  logic        start,
  input  logic        cancel,
  input  logic        step_up,
  input  logic        step_down,
  output logic [3:0]  band,
  output logic        done,
  output logic [13:0] count
);
  localparam logic [3:0]  PRESET_BAND = 4'd8;
  localparam logic [8:0]  SEARCH_CYCLES = 9'd128;
  localparam logic [8:0]  FINAL_CYCLES = 9'd256;
  localparam logic [5:0]  RESULT_TIMEOUT = 6'd40;
  localparam logic [13:0] COUNT_MAX = 14'h3fff;

  typedef enum logic [2:0] {IDLE, GATE, WAIT, NEXT, FIRST} step_t;

  // clk_cnt domain: count between synchronised gate edges
  logic        gate, gate_s, gate_d, done_tog;
  logic [13:0] cnt_value;

  sync_bit u_gate (.clk(clk_cnt), .rst_n(rst_cnt_n), .d(gate), .q(gate_s));

  always_ff @(posedge clk_cnt or negedge rst_cnt_n)
    if (!rst_cnt_n) begin
      gate_d    <= 1'b0;
      cnt_value <= '0;
      done_tog  <= 1'b0;
    end else begin
      gate_d <= gate_s;
      if (gate_s && !gate_d)
        cnt_value <= 14'd1;
      else if (gate_s && cnt_value != COUNT_MAX)
        cnt_value <= cnt_value + 14'd1;
      if (!gate_s && gate_d)
        done_tog <= ~done_tog;
    end

  // reference domain
  logic        done_s, done_seen;
  step_t       step;
  logic [8:0]  timer;
  logic [3:0]  result, bit_mask, chosen, neighbour, kept;
  logic        final_pass;
  logic [13:0] measured, first_count, target;

  sync_bit u_done (.clk(clk_ref), .rst_n(rst_ref_n), .d(done_tog), .q(done_s));

  // distance of a count from target
  function automatic logic [13:0] distance(input logic [13:0] value, input logic [13:0] goal);
    distance = (value > goal) ? value - goal : goal - value;
  endfunction

  assign target = final_pass ? 14'd512 : 14'd256;

  // too fast at the trial code: keep the bit, so the code rises and the frequency falls
  assign kept = (measured > target) ? (result | bit_mask) : result;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      step        <= IDLE;
      band        <= PRESET_BAND;
      gate        <= 1'b0;
      timer       <= '0;
      result      <= '0;
      bit_mask    <= '0;
      chosen      <= '0;
      neighbour   <= '0;
      final_pass  <= 1'b0;
      measured    <= '0;
      first_count <= '0;
      count       <= '0;
      done_seen   <= 1'b0;
      done        <= 1'b0;
    end else begin
      done <= 1'b0;
      if (cancel) begin
        step <= IDLE;
        gate <= 1'b0;
      end else case (step)
        IDLE: begin
          if (start) begin
            result     <= 4'd0;
            bit_mask   <= 4'b1000;
            band       <= 4'b1000;
            final_pass <= 1'b0;
            gate       <= 1'b1;
            timer      <= '0;
            done_seen  <= done_s;
            step       <= GATE;
          end else if (step_up && band != 4'd15) begin
            band <= band + 4'd1;
          end else if (step_down && band != 4'd0) begin
            band <= band - 4'd1;
          end
        end

        GATE: begin
          timer <= timer + 9'd1;
          if (timer == (final_pass ? FINAL_CYCLES : SEARCH_CYCLES) - 9'd1) begin
            gate  <= 1'b0;
            timer <= '0;
            step  <= WAIT;
          end
        end

        // a stopped oscillator never answers and reads as a zero count
        WAIT: begin
          timer <= timer + 9'd1;
          if (done_s != done_seen) begin
            done_seen <= done_s;
            measured  <= cnt_value;
            step      <= NEXT;
          end else if (timer == {3'd0, RESULT_TIMEOUT}) begin
            measured <= '0;
            step     <= NEXT;
          end
        end

        NEXT: begin
          timer <= '0;
          if (!final_pass) begin
            result <= kept;
            if (bit_mask == 4'b0001) begin
              chosen     <= kept;
              neighbour  <= (kept == 4'd15) ? 4'd14 : kept + 4'd1;
              band       <= kept;
              final_pass <= 1'b1;
              step       <= FIRST;
            end else begin
              bit_mask  <= bit_mask >> 1;
              band      <= kept | (bit_mask >> 1);
              done_seen <= done_s;
              step      <= GATE;
            end
            gate <= (bit_mask != 4'b0001);
          end else if (band == chosen) begin
            first_count <= measured;
            band        <= neighbour;
            gate        <= 1'b1;
            done_seen   <= done_s;
            step        <= GATE;
          end else begin
            if (distance(first_count, target) <= distance(measured, target)) begin
              band  <= chosen;
              count <= first_count;
            end else begin
              count <= measured;
            end
            done <= 1'b1;
            step <= IDLE;
          end
        end

        FIRST: begin
          gate      <= 1'b1;
          done_seen <= done_s;
          step      <= GATE;
        end

        default: step <= IDLE;
      endcase
    end
endmodule
