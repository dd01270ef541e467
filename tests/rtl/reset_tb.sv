// Reset testbench

`timescale 1ps / 1ps

module reset_tb;

  localparam int QUARTER = 250;
  localparam int CYCLE = 1000;

  logic [3:0]   phase = '0;
  logic [3:0]   lclk;
  logic         rst_n;
  logic [767:0] coef;
  logic         trim_ext;
  logic [23:0]  trim_in;
  logic         cmp_q;

  logic [123:0] en;
  logic [19:0]  dm;
  logic [3:0]   sign;
  logic [3:0]   tx;
  logic [23:0]  trim;
  logic         join_closed;
  logic         cmp_clk;
  logic         cmp_swap;
  logic         cal_tone;
  logic [23:0]  trim_out;
  logic         cal_done;
  logic         cal_fail;

  wire [205:0] outputs = {en, dm, sign, tx, trim, join_closed, cmp_clk, cmp_swap, cal_tone,
                          trim_out, cal_done, cal_fail};
  wire [205:0] unknown;
  logic [205:0] ever_unknown = '0;
  int failures = 0;
  bit clocks_on = 0;
  bit watching = 0;

  livarix_logic dut (.*);

  for (genvar i = 0; i < 206; i++) begin : bits
    assign unknown[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
  end

  // Watch every output from the first reset on
  // The watch opens 1 ps after rst_n first falls, once the asynchronous reset has acted.
  initial begin
    wait (rst_n === 1'b0);
    #1 watching = 1;
  end

  always @(unknown or watching)
    if (watching && unknown != '0) begin
      if ((unknown & ~ever_unknown) != '0)
        $display("FAIL at %0t ps: %0d output bits unknown", $time, $countones(unknown));
      ever_unknown |= unknown;
    end

  // Rotate the phases once the clocks run
  always begin
    wait (clocks_on);
    phase = phase == '0 ? 4'b0001 : {phase[2:0], phase[3]};
    #QUARTER;
  end

  for (genvar k = 0; k < 4; k++) begin : clocks
    assign lclk[k] = phase[k] | phase[(k + 1) % 4];
  end

  function automatic void expect_equal(string name, logic [255:0] value, logic [255:0] wanted);
    if (value !== wanted) begin
      failures++;
      $display("FAIL at %0t ps: %s is %h, expected %h", $time, name, value, wanted);
    end
  endfunction

  // Count unknown bits and check the idle values
  task automatic check(string stage, logic [3:0] wanted_tx);
    ever_unknown |= unknown;
    $display("%s: %0d unknown output bits", stage, $countones(unknown));
    expect_equal({stage, " tx"}, tx, wanted_tx);
    if (wanted_tx == '0) begin
      expect_equal({stage, " en"}, en, '0);
      expect_equal({stage, " dm"}, dm, {20{1'b1}});
      expect_equal({stage, " sign"}, sign, '0);
    end
    expect_equal({stage, " join"}, join_closed, 1'b1);
    expect_equal({stage, " cmp_clk"}, cmp_clk, 1'b0);
    expect_equal({stage, " cmp_swap"}, cmp_swap, 1'b0);
    expect_equal({stage, " cal_tone"}, cal_tone, 1'b0);
    expect_equal({stage, " cal_done"}, cal_done, 1'b0);
    expect_equal({stage, " cal_fail"}, cal_fail, 1'b0);
    expect_equal({stage, " trim"}, trim, trim_ext ? trim_in : {4{6'd32}});
    expect_equal({stage, " trim_out"}, trim_out, trim);
  endtask

  initial begin
    coef     = {128{6'h2a}};
    trim_ext = 1'b0;
    trim_in  = 24'h9a_5c_3f;
    cmp_q    = 1'b0;

    // Assert reset with the clocks stopped
    #100 rst_n = 1'b0;
    #100 check("reset, clocks stopped", 4'b0000);

    // Run the clocks in reset
    clocks_on = 1;
    #(3 * CYCLE + 10) check("reset, clocks running", 4'b0000);
    trim_ext = 1'b1;
    #10 check("reset, trim_ext high", 4'b0000);
    trim_ext = 1'b0;

    // Release and run
    #(CYCLE + 60) rst_n = 1'b1;
    #(20 * CYCLE) check("running", 4'b1111);
    expect_equal("sign while running", sign, 4'b1111);
    expect_equal("dm while running", dm, {4{5'b10101}});

    // Reassert reset while running
    rst_n = 1'b0;
    #1 check("reset again", 4'b0000);

    $display("reset_unknowns = %0d", $countones(ever_unknown));
    $display("failures = %0d", failures);
    $display("reset test: %s", failures == 0 && ever_unknown == '0 ? "pass" : "FAIL");
    if (failures != 0 || ever_unknown != '0)
      $fatal(1, "reset test failed");
    $finish;
  end

endmodule
