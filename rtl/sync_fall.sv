`timescale 1ns / 1ps
// Synchroniser whose first stage samples on the falling edge
//
// In lock the divided clock rises within a few hundred ps of the reference, so a signal
// launched by clk_ref changes right at the rising div edge. Sampling it half a div period
// later keeps the first stage clear of that edge and makes the count deterministic.
module sync_fall (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);
  logic meta;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) meta <= 1'b0;
    else        meta <= d;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 1'b0;
    else        q <= meta;
endmodule
