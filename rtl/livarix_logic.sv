// Livarix logic

`timescale 1ps / 1ps

module livarix_logic (
  input  logic [3:0]   lclk,
  input  logic         rst_n,
  input  logic [767:0] coef,
  input  logic         trim_ext,
  input  logic [23:0]  trim_in,
  input  logic         cmp_q,
  output logic [123:0] en,
  output logic [19:0]  dm,
  output logic [3:0]   sign,
  output logic [3:0]   tx,
  output logic [23:0]  trim,
  output logic         join_closed,
  output logic         cmp_clk,
  output logic         cmp_swap,
  output logic         cal_tone,
  output logic [23:0]  trim_out,
  output logic         cal_done,
  output logic         cal_fail
);

  logic       released;
  logic [3:0] start;
  logic [3:0] start_in;
  logic [3:0] start_clk;

  // Stop the start flops of a lane once it runs
  for (genvar k = 0; k < 4; k++) begin : gate
    livarix_clock_gate start_gate (
      .clk   (lclk[k]),
      .enable(!tx[k]),
      .gated (start_clk[k])
    );
  end

  // Synchronise the release to lane 0
  livarix_sync release_sync (
    .clk     (start_clk[0]),
    .rst_n   (rst_n),
    .released(released)
  );

  // Pass the start flag in the order 0, 3, 2, 1
  // Each hop leaves 750 ps from the launching clock to the capturing one.
  assign start_in = {start[0], start[3], start[2], released};

  // Run one lane per sampler
  for (genvar k = 0; k < 4; k++) begin : lane
    livarix_lane #(
      .LANE(k),
      .HOLD(k == 0 ? 2 : k - 1)
    ) sequencer (
      .clk      (lclk[k]),
      .start_clk(start_clk[k]),
      .rst_n    (rst_n),
      .start_in (start_in[k]),
      .coef     (coef),
      .start    (start[k]),
      .en       (en[31 * k +: 31]),
      .dm       (dm[5 * k +: 5]),
      .sign     (sign[k]),
      .tx       (tx[k])
    );
  end

  // Hold calibration idle
  assign join_closed = 1'b1;
  assign cmp_clk     = 1'b0;
  assign cmp_swap    = 1'b0;
  assign cal_tone    = 1'b0;
  assign cal_done    = 1'b0;
  assign cal_fail    = 1'b0;

  // Select the trims
  assign trim     = trim_ext ? trim_in : {4{6'd32}};
  assign trim_out = trim;

endmodule
