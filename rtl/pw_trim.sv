`timescale 1ns / 1ps
// Pump pulse-width trim against the ring-measured width of each code
//
// The target width is T = Tnom*A0*Kvco0/(A*K) in units of Tref/4096. In cal mode pulse_gen
// runs as a ring divided by 16, and ring_div is timed by reciprocal counting: reference
// cycles between two observed edges of a ring_div/4 toggle, at least 36 cycles (350 ns at
// 102 MHz), give W = 128*n_ref/n_ring. A binary search over the 16 codes takes four
// measurements, plus code 0 when every probe was too long, and keeps the nearer of the two
// bracketing codes. A target more than half a step beyond either end raises out_of_range.
module pw_trim (
  input  logic        clk_ref,
  input  logic        rst_ref_n,
  input  logic        ring_div,
  input  logic        rst_ring_n,
  input  logic        start,
  input  logic        cancel,
  input  logic [15:0] tnom,
  input  logic [7:0]  amp_ref,
  input  logic [7:0]  kvco_ref,
  input  logic [3:0]  amp_code,
  input  logic [7:0]  kvco,
  output logic [3:0]  pw,
  output logic        done,
  output logic        fail,
  output logic        out_of_range,
  output logic [15:0] target,
  output logic [15:0] width
);
  localparam logic [3:0] PRESET_CODE = 4'd8;
  localparam logic [7:0] MIN_CYCLES = 8'd36;
  localparam logic [7:0] EDGE_TIMEOUT = 8'd128;
  localparam logic [2:0] FLUSH_CYCLES = 3'd4;

  typedef enum logic [2:0] {IDLE, FLUSH, ARM, GATE, DECIDE, FINISH} step_t;

  // ring domain: one toggle every two ring_div periods
  logic ring_half, ring_tog;

  always_ff @(posedge ring_div or negedge rst_ring_n)
    if (!rst_ring_n) begin
      ring_half <= 1'b0;
      ring_tog  <= 1'b0;
    end else begin
      ring_half <= ~ring_half;
      if (ring_half)
        ring_tog <= ~ring_tog;
    end

  // ring edges seen in the reference domain
  logic ring_s, ring_d, ring_edge;

  sync_bit u_ring (.clk(clk_ref), .rst_n(rst_ref_n), .d(ring_tog), .q(ring_s));
  assign ring_edge = ring_s != ring_d;

  // shared divider, one quotient bit a cycle, saturating at 16 bits
  logic [31:0] div_num;
  logic [15:0] div_den, quotient;
  logic [15:0] remainder;
  logic [4:0]  div_bits;
  logic        div_busy, div_load, div_to_target;
  logic [16:0] shifted;

  assign shifted = {remainder, div_num[31]};

  // reference domain
  step_t       step;
  logic [7:0]  timer, n_ref, n_ring;
  logic [2:0]  flush;
  logic [3:0]  result, bit_mask, probe;
  logic        fifth;
  logic        lo_valid, hi_valid;
  logic [3:0]  lo_code, hi_code;
  logic [15:0] lo_width, hi_width, prev_lo_width, prev_hi_width;
  logic        pending_target, pending_lo, pending_hi;
  logic        probe_short;
  logic [6:0]  amp_weight;
  logic [31:0] numerator;
  logic [15:0] denominator;

  // amplitude in half ladder units from ground, the middle of the comparator bin
  assign amp_weight = {2'b00, amp_code, 1'b0} + 7'd11;
  assign numerator = tnom * amp_ref * kvco_ref;
  assign denominator = amp_weight * kvco;

  // W <= T, from floor(128*n_ref/n_ring) < T + 1 without dividing
  logic [24:0] scaled_ref, scaled_ring;
  assign scaled_ref  = {10'd0, n_ref, 7'd0};
  assign scaled_ring = ({9'd0, target} + 25'd1) * {17'd0, n_ring};
  assign probe_short = scaled_ref < scaled_ring;

  // half a step beyond either end
  logic [18:0] twice_target, below_end, above_end;
  assign twice_target = {2'b00, target, 1'b0};
  assign below_end = {3'd0, hi_width} * 19'd3 - {3'd0, prev_hi_width};
  assign above_end = {3'd0, lo_width} * 19'd3 - {3'd0, prev_lo_width};

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      div_num   <= '0;
      div_den   <= '0;
      quotient  <= '0;
      remainder <= '0;
      div_bits  <= '0;
      div_busy  <= 1'b0;
    end else if (div_load) begin
      div_den   <= div_to_target ? denominator : {8'd0, n_ring};
      div_num   <= div_to_target ? numerator : {17'd0, n_ref, 7'd0};
      quotient  <= '0;
      remainder <= '0;
      div_bits  <= 5'd0;
      div_busy  <= 1'b1;
    end else if (div_busy) begin
      if (div_bits == 5'd0) begin
        // the upper half holds the integer part above 16 bits, so it saturates here
        if (div_den == 16'd0 || div_num[31:16] >= div_den) begin
          quotient <= 16'hffff;
          div_busy <= 1'b0;
        end else begin
          remainder <= div_num[31:16];
          div_num   <= {div_num[15:0], 16'd0};
          div_bits  <= 5'd16;
        end
      end else begin
        if (shifted >= {1'b0, div_den}) begin
          remainder <= shifted[15:0] - div_den;
          quotient  <= {quotient[14:0], 1'b1};
        end else begin
          remainder <= shifted[15:0];
          quotient  <= {quotient[14:0], 1'b0};
        end
        div_num  <= {div_num[30:0], 1'b0};
        div_bits <= div_bits - 5'd1;
        if (div_bits == 5'd1)
          div_busy <= 1'b0;
      end
    end

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      step           <= IDLE;
      pw             <= PRESET_CODE;
      done           <= 1'b0;
      fail           <= 1'b0;
      out_of_range   <= 1'b0;
      target         <= '0;
      width          <= '0;
      ring_d         <= 1'b0;
      timer          <= '0;
      n_ref          <= '0;
      n_ring         <= '0;
      flush          <= '0;
      result         <= '0;
      bit_mask       <= '0;
      probe          <= '0;
      fifth          <= 1'b0;
      lo_valid       <= 1'b0;
      hi_valid       <= 1'b0;
      lo_code        <= '0;
      hi_code        <= '0;
      lo_width       <= '0;
      hi_width       <= '0;
      prev_lo_width  <= '0;
      prev_hi_width  <= '0;
      pending_target <= 1'b0;
      pending_lo     <= 1'b0;
      pending_hi     <= 1'b0;
      div_load       <= 1'b0;
      div_to_target  <= 1'b0;
    end else begin
      ring_d   <= ring_s;
      done     <= 1'b0;
      div_load <= 1'b0;

      // quotients land where they were asked for
      if (!div_busy && !div_load) begin
        if (pending_target) begin
          target         <= quotient;
          pending_target <= 1'b0;
        end else if (pending_lo) begin
          lo_width   <= quotient;
          pending_lo <= 1'b0;
        end else if (pending_hi) begin
          hi_width   <= quotient;
          pending_hi <= 1'b0;
        end
      end

      if (cancel) begin
        step <= IDLE;
      end else case (step)
        IDLE: begin
          if (start) begin
            fail           <= 1'b0;
            out_of_range   <= 1'b0;
            result         <= 4'd0;
            bit_mask       <= 4'b1000;
            probe          <= 4'b1000;
            pw             <= 4'b1000;
            fifth          <= 1'b0;
            lo_valid       <= 1'b0;
            hi_valid       <= 1'b0;
            div_load       <= 1'b1;
            div_to_target  <= 1'b1;
            pending_target <= 1'b1;
            flush          <= '0;
            step           <= FLUSH;
          end
        end

        // edges already in the synchroniser belong to the previous code
        FLUSH: begin
          flush <= flush + 3'd1;
          timer <= '0;
          if (flush == FLUSH_CYCLES - 3'd1)
            step <= ARM;
        end

        ARM: begin
          timer <= timer + 8'd1;
          n_ref  <= '0;
          n_ring <= '0;
          if (ring_edge)
            step <= GATE;
          else if (timer == EDGE_TIMEOUT) begin
            fail <= 1'b1;
            done <= 1'b1;
            step <= IDLE;
          end
        end

        GATE: begin
          if (n_ref != 8'hff)
            n_ref <= n_ref + 8'd1;
          if (ring_edge && n_ring < 8'hfe)
            n_ring <= n_ring + 8'd2;
          if (ring_edge && n_ref >= MIN_CYCLES - 8'd1) begin
            step <= DECIDE;
          end else if (n_ref == 8'hff) begin
            fail <= 1'b1;
            done <= 1'b1;
            step <= IDLE;
          end
        end

        // target and previous quotient are ready long before a measurement ends
        DECIDE: begin
          if (!pending_target && !div_busy && !pending_lo && !pending_hi) begin
            div_load      <= 1'b1;
            div_to_target <= 1'b0;
            if (probe_short) begin
              prev_lo_width <= lo_width;
              lo_valid      <= 1'b1;
              lo_code       <= probe;
              pending_lo    <= 1'b1;
            end else begin
              prev_hi_width <= hi_width;
              hi_valid      <= 1'b1;
              hi_code       <= probe;
              pending_hi    <= 1'b1;
            end

            if (!fifth && bit_mask != 4'b0001) begin
              result   <= probe_short ? probe : result;
              bit_mask <= bit_mask >> 1;
              probe    <= (probe_short ? probe : result) | (bit_mask >> 1);
              pw       <= (probe_short ? probe : result) | (bit_mask >> 1);
              flush    <= '0;
              step     <= FLUSH;
            end else if (!fifth && !probe_short && result == 4'd0 && !lo_valid) begin
              // every probe was too long: time code 0 as well
              fifth <= 1'b1;
              probe <= 4'd0;
              pw    <= 4'd0;
              flush <= '0;
              step  <= FLUSH;
            end else begin
              step <= FINISH;
            end
          end
        end

        FINISH: begin
          if (!div_busy && !div_load && !pending_lo && !pending_hi) begin
            if (!lo_valid) begin
              pw           <= 4'd0;
              width        <= hi_width;
              out_of_range <= twice_target < below_end;
            end else if (!hi_valid) begin
              pw           <= 4'd15;
              width        <= lo_width;
              out_of_range <= twice_target > above_end;
            end else if (target - lo_width <= hi_width - target) begin
              pw    <= lo_code;
              width <= lo_width;
            end else begin
              pw    <= hi_code;
              width <= hi_width;
            end
            done <= 1'b1;
            step <= IDLE;
          end
        end

        default: step <= IDLE;
      endcase
    end
endmodule
