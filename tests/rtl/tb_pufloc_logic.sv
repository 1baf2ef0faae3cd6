// Self-checking test of pufloc_logic: reset, RAT search, filter latency and unknown outputs.
module tb_pufloc_logic;

  logic        ref_clk = 0;
  logic        div_clk = 0;
  logic        rst_n = 1;
  logic        cmp = 0;
  logic [31:0] q = 32'h0000ffff;
  logic [5:0]  band_preset = 6'd45;
  logic [8:0]  fine_preset = 9'd300;
  logic [7:0]  gain = 8'd80;
  logic [3:0]  rat_preset = 4'd3;
  logic        run_rat = 1;
  logic [5:0]  band;
  logic [8:0]  fine;
  logic [30:0] ft;
  logic [3:0]  fb;
  logic [3:0]  rat;
  logic        search, cal_fail, rat_done;

  int  errors = 0;
  int  unknown = 0;
  int  seed = 5;
  real spread = 0.046;

  pufloc_logic dut (.*);

  // CLOCKS
  // DIV lags REF by 2 and Q changes 3 after each DIV edge, as the samplers' outputs do.
  always #4 ref_clk = ~ref_clk;
  initial begin
    #2;
    forever #4 div_clk = ~div_clk;
  end

  // REPLICA AND COMPARATOR
  logic [3:0] rat_seen [2];
  logic       search_seen [2];

  always @(posedge ref_clk) begin
    cmp <= #1 (0.823 + 0.025 * rat_seen[1] + 0.0127 * search_seen[1]) * (1.0 + spread) > 1.0;
    rat_seen[1]    <= rat_seen[0];
    search_seen[1] <= search_seen[0];
    rat_seen[0]    <= rat;
    search_seen[0] <= search;
  end

  // UNKNOWN OUTPUTS
  // Each output is tested alone, because Icarus 13 can report a concatenation
  // of three or more known vectors as unknown.
  always @(negedge ref_clk) begin
    if (!$isunknown(rst_n) && ($isunknown(band) || $isunknown(fine) || $isunknown(ft) ||
        $isunknown(fb) || $isunknown(rat) || $isunknown(search) || $isunknown(cal_fail) ||
        $isunknown(rat_done))) begin
      $display("FAIL unknown output at %0t: band=%b fine=%b rat=%b search=%b cal_fail=%b rat_done=%b",
               $time, band, fine, rat, search, cal_fail, rat_done);
      unknown++;
    end
  end

  // FILTER MODEL
  real integ;
  int  updates = 0;
  logic model_on = 0;

  always @(posedge div_clk) begin
    int  expected;
    real kp, ki, sum;
    int  error;
    error = 2 * $countones(q) - 33;
    #1;
    if (model_on) begin
      kp = 56.0 / 64.0 * gain / 64.0;
      ki = 1.0 / 64.0 * (gain / 64.0) ** 2;
      sum = $floor(integ + kp * error + 0.5);
      expected = sum < 0 ? 0 : (sum > 511 ? 511 : int'(sum));
      integ = integ + ki * error;
      updates++;
      if (fine !== 9'(expected)) begin
        $display("FAIL t=%0t fine=%0d expected %0d", $time, fine, expected);
        errors++;
      end
    end
  end

  always @(posedge div_clk) begin
    #3 q = $random(seed) & $random(seed) | 32'h00000fff;
  end

  task automatic check_preset_state(input string where);
    if (band !== band_preset || fine !== fine_preset || rat !== rat_preset ||
        search !== 0 || cal_fail !== 0 || rat_done !== 0) begin
      $display("FAIL %s: band=%0d fine=%0d rat=%0d search=%b cal_fail=%b rat_done=%b",
               where, band, fine, rat, search, cal_fail, rat_done);
      errors++;
    end
    if (ft !== 31'((1 << fine_preset[8:4]) - 1) || fb !== fine_preset[3:0]) begin
      $display("FAIL %s: decode of the fine preset", where);
      errors++;
    end
  endtask

  // The filter loads on the DIV edge that releases it and updates from the next.
  task automatic follow_filter();
    @(posedge rat_done);
    repeat (2) @(posedge div_clk);
    #2;
    if (fine !== fine_preset) begin
      $display("FAIL fine left the preset before the filter ran");
      errors++;
    end
    integ = fine_preset;
    model_on = 1;
  endtask

  initial begin
    for (int k = 0; k < 2; k++) begin
      rat_seen[k] = 4'd8;
      search_seen[k] = 0;
    end

    // RESET
    #1 rst_n = 0;
    #1 check_preset_state("at reset");
    #48 check_preset_state("in reset");
    rst_n = 1;

    // SEARCH, THEN THE FILTER
    fork
      follow_filter();
    join_none
    wait (rat_done);
    #1;
    if (rat !== 4'd5 || cal_fail !== 0 || search !== 0) begin
      $display("FAIL search ended at rat=%0d cal_fail=%b search=%b", rat, cal_fail, search);
      errors++;
    end
    repeat (200) @(posedge div_clk);
    if (updates < 190) begin
      $display("FAIL only %0d filter updates", updates);
      errors++;
    end

    // RESET DURING A RUN
    @(negedge div_clk);
    #1 rst_n = 0;
    model_on = 0;
    #0.5 check_preset_state("reset during a run");
    #30 rst_n = 1;

    // NO SEARCH
    run_rat = 0;
    rat_preset = 4'd11;
    rst_n = 0;
    #10 rst_n = 1;
    repeat (3) @(posedge ref_clk);
    #1;
    if (rat_done !== 1 || rat !== 4'd11 || search !== 0) begin
      $display("FAIL without search: rat_done=%b rat=%0d search=%b", rat_done, rat, search);
      errors++;
    end

    // RESISTOR 20 % LOW
    run_rat = 1;
    spread = -0.20;
    rst_n = 0;
    #10 rst_n = 1;
    wait (rat_done);
    #1;
    if (cal_fail !== 1 || rat !== 4'd15) begin
      $display("FAIL resistor 20 %% low: cal_fail=%b rat=%0d", cal_fail, rat);
      errors++;
    end

    $display("unknown outputs: %0d", unknown);
    if (errors == 0 && unknown == 0) $display("PASS tb_pufloc_logic");
    else $display("FAIL tb_pufloc_logic: %0d errors, %0d unknown", errors, unknown);
    $finish;
  end

  initial begin
    #100000;
    $display("FAIL tb_pufloc_logic: watchdog");
    $finish;
  end

endmodule
