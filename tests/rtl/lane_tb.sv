// Lane testbench

`timescale 1ps / 1ps

module lane_tb;

  localparam int QUARTER = 250;
  localparam int CYCLE = 1000;
  localparam int GUARD = 100;
  localparam int ENTRIES = 128;
  localparam int CHECKED = 3 * ENTRIES;
  localparam int START_LIMIT = 12 * CYCLE;
  localparam int FIRST_EARLIEST = 5250;
  localparam int FIRST_LATEST = 6250;
  localparam int SHOWN = 40;

  logic [3:0]   phase = '0;
  logic [3:0]   lclk;
  logic         rst_n;
  logic [767:0] coef = '0;
  logic         trim_ext = 1'b0;
  logic [23:0]  trim_in = '0;
  logic         cmp_q = 1'b0;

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

  logic [5:0]   lut [ENTRIES];
  int           failures = 0;
  bit           started;
  int           expected;
  int           checked;
  time          release_time;
  time          first_time;
  time          last_change [4];
  time          last_share [4];
  time          last_clock [4];

  livarix_logic dut (.*);

  // Rotate the phases
  // ph0 first rises at 1 ns and then at every multiple of 1 ns, so a cycle is counted from ph0.
  initial begin
    #CYCLE phase = 4'b0001;
    forever #QUARTER phase = {phase[2:0], phase[3]};
  end

  // Derive the lane clocks
  // lclk[k] is high through ph[k] and ph[k+1], the track and share phases of sampler k.
  for (genvar k = 0; k < 4; k++) begin : clocks
    assign lclk[k] = phase[k] | phase[(k + 1) % 4];
  end

  function automatic void fail(string message);
    failures++;
    if (failures <= SHOWN)
      $display("FAIL at %0t ps: %s", $time, message);
  endfunction

  function automatic logic [30:0] thermometer(logic [4:0] magnitude);
    for (int i = 0; i < 31; i++)
      thermometer[i] = i < magnitude;
  endfunction

  function automatic bit idle(int k);
    return en[31 * k +: 31] == '0 && dm[5 * k +: 5] == '1 && !sign[k] && !tx[k];
  endfunction

  wire [205:0] outputs = {en, dm, sign, tx, trim, join_closed, cmp_clk, cmp_swap, cal_tone,
                          trim_out, cal_done, cal_fail};

  function automatic bit unknown_output();
    return $isunknown(outputs);
  endfunction

  // Check one share edge
  task automatic capture(int k);
    int entry;

    last_share[k] = $time;
    if (unknown_output())
      fail($sformatf("unknown output at the share edge of sampler %0d", k));
    if (rst_n && $time - last_change[k] < GUARD)
      fail($sformatf("lane %0d changed %0t ps before its share edge", k, $time - last_change[k]));

    if (!started) begin
      if (!tx[k]) begin
        if (!idle(k))
          fail($sformatf("lane %0d not idle before start", k));
        return;
      end
      if (k != 0) begin
        fail($sformatf("sampler %0d transferred first", k));
        return;
      end
      started    = 1;
      expected   = 0;
      first_time = $time;
      if ($time - release_time < FIRST_EARLIEST || $time - release_time > FIRST_LATEST)
        fail($sformatf("entry 0 captured %0t ps after release, outside %0d to %0d ps",
                       $time - release_time, FIRST_EARLIEST, FIRST_LATEST));
    end

    entry = expected % ENTRIES;
    if (k != expected % 4)
      fail($sformatf("sampler %0d captured where sampler %0d was due", k, expected % 4));
    else if (!tx[k] || sign[k] !== lut[entry][5] || en[31 * k +: 31] !== thermometer(lut[entry][4:0])
             || dm[5 * k +: 5] !== ~lut[entry][4:0])
      fail($sformatf("sampler %0d captured sign %b en %h dm %b tx %b, entry %0d is %h",
                     k, sign[k], en[31 * k +: 31], dm[5 * k +: 5], tx[k], entry, lut[entry]));
    expected++;
    checked++;
  endtask

  // Watch the share edges and the lane outputs
  for (genvar k = 0; k < 4; k++) begin : samplers
    always @(posedge phase[(k + 1) % 4])
      capture(k);

    always @(posedge lclk[k])
      last_clock[k] = $time;

    always @(en[31 * k +: 31], dm[5 * k +: 5], sign[k], tx[k])
      if (rst_n) begin
        last_change[k] = $time;
        if (started && $time - last_share[k] < GUARD)
          fail($sformatf("lane %0d changed %0t ps after its share edge", k, $time - last_share[k]));
        if ($time - last_clock[k] > GUARD)
          fail($sformatf("lane %0d changed %0t ps after its clock edge", k, $time - last_clock[k]));
      end
  end

  // Load a table into coef
  task automatic load(string path);
    for (int j = 0; j < ENTRIES; j++)
      lut[j] = 'x;
    $readmemh(path, lut);
    for (int j = 0; j < ENTRIES; j++) begin
      if ($isunknown(lut[j]))
        $fatal(1, "%s: entry %0d missing", path, j);
      coef[6 * j +: 6] = lut[j];
    end
  endtask

  // Reset, release at an offset into the cycle and check the sequence
  task automatic run(string path, int offset, int entries);
    rst_n = 1'b0;
    #1;
    for (int k = 0; k < 4; k++)
      if (!idle(k))
        fail($sformatf("lane %0d not idle 1 ps into reset", k));
    started = 0;
    checked = 0;
    load(path);

    #(4 * CYCLE - $time % CYCLE + offset);
    rst_n = 1'b1;
    release_time = $time;
    wait (checked >= entries || $time - release_time > START_LIMIT + entries * QUARTER + CYCLE);
    if (checked < entries)
      fail($sformatf("%0d of %0d entries captured", checked, entries));
    $display("%s, release %0d ps into the cycle: entry 0 captured %0d ps later, %0d entries checked, failures so far %0d",
             path, offset, first_time - release_time, checked, failures);

    #(CYCLE / 2 + 37);
  endtask

  string tables [4] = '{"lut_lo7.hex", "lut_minus0.hex", "lut_plus31.hex", "lut_alternate31.hex"};
  int    positions [3] = '{1, QUARTER / 2, QUARTER - 1};
  string cases;
  string single;
  string vcd;
  int    offset;
  int    periods;

  initial begin
    for (int k = 0; k < 4; k++) begin
      last_change[k] = 0;
      last_share[k]  = 0;
      last_clock[k]  = 0;
    end
    #10 rst_n = 1'b0;

    if ($value$plusargs("vcd=%s", vcd)) begin
      // Record one steady run for the power estimate
      if (!$value$plusargs("lut=%s", single))
        $fatal(1, "+vcd needs +lut");
      if (!$value$plusargs("offset=%d", offset))
        offset = QUARTER / 2;
      if (!$value$plusargs("periods=%d", periods))
        periods = 4;
      fork
        run(single, offset, (periods + 2) * ENTRIES);
      join_none
      wait (started);
      #(ENTRIES * QUARTER - $time % CYCLE);
      $display("recording %0d LUT periods from %0t ps into %s", periods, $time, vcd);
      $dumpfile(vcd);
      $dumpvars(0, dut);
      #(periods * ENTRIES * QUARTER);
      if (checked < (periods + 1) * ENTRIES - 4)
        fail($sformatf("%0d entries captured by the end of the recording", checked));
    end else begin
      // Sweep the tables and the release point
      if (!$value$plusargs("cases=%s", cases))
        $fatal(1, "give +cases=<folder of LUT files> or +lut= with +vcd=");
      foreach (tables[n])
        for (int quarter = 0; quarter < 4; quarter++)
          foreach (positions[w])
            run({cases, "/", tables[n]}, quarter * QUARTER + positions[w], CHECKED);
    end

    $display("failures = %0d", failures);
    $display("lane test: %s", failures == 0 ? "pass" : "FAIL");
    if (failures != 0)
      $fatal(1, "lane test failed");
    $finish;
  end

endmodule
