// Coefficient lane

`timescale 1ps / 1ps

module livarix_lane #(
  parameter int LANE = 0,
  parameter int HOLD = 0
) (
  input  logic         clk,
  input  logic         start_clk,
  input  logic         rst_n,
  input  logic         start_in,
  input  logic [767:0] coef,
  output logic         start,
  output logic [30:0]  en,
  output logic [4:0]   dm,
  output logic         sign,
  output logic         tx
);

  logic [HOLD:0]      ready;
  logic               run;
  logic [4:0]         index;
  logic               odd;
  logic               upper;
  logic               upper_clk;
  logic [15:0]        pair;
  logic [1:0][5:0]    candidate;
  logic               negative;
  logic [4:0]         magnitude;
  logic [31:0][5:0]   entries;

  // Gather the entries of this lane
  // Entry i is stored under its Gray code, the value of the index when it is due.
  for (genvar i = 0; i < 32; i++) begin : gather
    localparam logic [4:0] CODE = 5'(i ^ (i >> 1));
    assign entries[CODE] = coef[6 * (4 * i + LANE) +: 6];
  end

  // Delay the start flag
  // HOLD aligns the lanes, whose flags arrive 750 ps apart in the order 0, 3, 2, 1,
  // so that they launch their first entries 250 ps apart in the order 0, 1, 2, 3.
  // Every flop below keeps its reset value until the flag arrives, so rst_n may be
  // released at any point of this clock without upsetting the lane. start_clk stops
  // once tx is set, since none of these flops changes again before the next reset.
  always_ff @(posedge start_clk or negedge rst_n)
    if (!rst_n) begin
      ready <= '0;
      tx    <= 1'b0;
    end else begin
      ready[0] <= start_in;
      for (int i = 1; i <= HOLD; i++)
        ready[i] <= ready[i - 1];
      tx <= run;
    end

  assign start = ready[0];
  assign run   = ready[HOLD];

  // Step the Gray index
  // Bit 0 moves in the cycles of even parity, bit 1 in the odd ones with bit 0 set, and one
  // of bits 2 to 4 in the odd ones with bit 0 clear. Bits 2 to 4 therefore run from a clock
  // that passes one edge in four.
  assign odd   = ^index;
  assign upper = odd && !index[0];

  livarix_clock_gate upper_gate (
    .clk   (clk),
    .enable(upper),
    .gated (upper_clk)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      index[1:0] <= '0;
    else if (run && !odd)
      index[0] <= !index[0];
    else if (odd && index[0])
      index[1] <= !index[1];

  always_ff @(posedge upper_clk or negedge rst_n)
    if (!rst_n)
      index[4:2] <= '0;
    else if (index[1])
      index[2] <= !index[2];
    else if (index[2])
      index[3] <= !index[3];
    else
      index[4] <= !index[4];

  // Select the entry
  // Bits 4 to 1 of the index pick one of 16 pairs through AND-OR terms, and bit 0, the
  // busiest, picks within the pair at the last level, where its load is smallest. Against a
  // binary index into a mux tree, the Gray index saved 1.7 mW with lut_lo7.hex and this form
  // of the select 0.5 mW more.
  assign pair = 16'b1 << index[4:1];

  always_comb
    for (int half = 0; half < 2; half++) begin
      candidate[half] = '0;
      for (int j = 0; j < 16; j++)
        candidate[half] |= {6{pair[j]}} & entries[2 * j + half];
    end

  // An idle lane holds entry +0, which decodes to en = 0, dm = 11111 and sign = 0, and
  // with tx low this is a +0 coefficient with the transfer disabled.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      {negative, magnitude} <= '0;
    else if (run)
      {negative, magnitude} <= candidate[index[0]];

  // Decode the bits
  // The thermometer is decoded after the select register instead of in launch flops of its
  // own, which would clock 144 more flops at 1 GHz for a few mW. The decode settles within
  // a few hundred ps of the lane's clock edge, long before the share edge 500 ps later.
  always_comb
    for (int i = 0; i < 31; i++)
      en[i] = 5'(i) < magnitude;

  assign dm   = ~magnitude;
  assign sign = negative;

endmodule
