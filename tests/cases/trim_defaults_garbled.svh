// Trim constants for the parser's test, Tnom garbled: band b, quarter q holds 60 + b + 10q.
localparam logic [15:0] TNOM_RESET = 16'hx2c;
localparam logic [7:0] AMP_REF_RESET = 8'd25;
localparam logic [7:0] KVCO_REF_RESET = 8'd100;
localparam logic [3:0] AMP_FLOOR_RESET = 4'd4;
localparam logic [511:0] KVCO_TABLE_RESET = {
  32'h695f554b,  // band 15
  32'h685e544a,  // band 14
  32'h675d5349,  // band 13
  32'h665c5248,  // band 12
  32'h655b5147,  // band 11
  32'h645a5046,  // band 10
  32'h63594f45,  // band 9
  32'h62584e44,  // band 8
  32'h61574d43,  // band 7
  32'h60564c42,  // band 6
  32'h5f554b41,  // band 5
  32'h5e544a40,  // band 4
  32'h5d53493f,  // band 3
  32'h5c52483e,  // band 2
  32'h5b51473d,  // band 1
  32'h5a50463c   // band 0
};
