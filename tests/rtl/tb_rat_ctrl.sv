// Self-checking test of rat_ctrl against a slow replica and a clocked comparator.
module tb_rat_ctrl;

  logic       clk = 0;
  logic       rst_n = 1;
  logic       start = 0;
  logic       cmp = 0;
  logic [3:0] rat;
  logic       search, done, cal_fail;

  int  errors = 0;
  real spread;

  rat_ctrl dut (.*);

  always #4 clk = ~clk;

  // REPLICA AND COMPARATOR
  // The comparator decides on the third REF edge after a change of RAT or
  // SEARCH, the latest that rat_ctrl allows, so a controller that reads CMP
  // one cycle early picks the wrong code.
  logic [3:0] rat_seen [3];
  logic       search_seen [3];

  function automatic real replica(int code, int leg);
    return (0.823 + 0.025 * code + 0.0127 * leg) * (1.0 + spread);
  endfunction

  always @(posedge clk) begin
    cmp <= #1 replica(rat_seen[1], search_seen[1]) > 1.0;
    rat_seen[2]    <= rat_seen[1];
    search_seen[2] <= search_seen[1];
    rat_seen[1]    <= rat_seen[0];
    search_seen[1] <= search_seen[0];
    rat_seen[0]    <= rat;
    search_seen[0] <= search;
  end

  // EXPECTED RESULT
  task automatic expect_search(output int code, output logic fail);
    fail = 0;
    if (replica(8, 1) > 1.0) begin
      code = 8;
      while (code > 0 && replica(code - 1, 1) > 1.0) code--;
      if (code == 0 && replica(0, 1) > 1.0) fail = replica(0, 0) > 1.0;
    end else begin
      code = 9;
      while (code < 15 && replica(code, 1) < 1.0) code++;
      fail = replica(15, 1) < 1.0;
    end
  endtask

  task automatic run_search(input real value);
    int   code, cycles;
    logic fail;
    spread = value;
    expect_search(code, fail);
    @(negedge clk) start = 1;
    @(negedge clk) start = 0;
    cycles = 0;
    while (!done && cycles < 200) begin
      if (!search && cycles > 0 && !(code == 0 && rat == 0)) begin
        $display("FAIL spread %f: SEARCH low during the search at code %0d", value, rat);
        errors++;
      end
      @(negedge clk);
      cycles++;
    end
    repeat (2) @(negedge clk);
    if (!done || rat !== 4'(code) || cal_fail !== fail || search !== 0) begin
      $display("FAIL spread %f: done=%b rat=%0d cal_fail=%b search=%b, expected rat=%0d cal_fail=%b",
               value, done, rat, cal_fail, search, code, fail);
      errors++;
    end else if (!fail && (replica(code, 0) - 1.0) ** 2 > (0.0127 * (1.0 + value)) ** 2 + 1e-9) begin
      // The search leg of the resistor as it is, 1.46 % at +15 %
      $display("FAIL spread %f: residual %f beyond half a step", value, replica(code, 0) - 1.0);
      errors++;
    end
  endtask

  initial begin
    for (int k = 0; k < 3; k++) begin
      rat_seen[k] = 4'd8;
      search_seen[k] = 0;
    end
    spread = 0.0;
    #1 rst_n = 0;
    #1;
    if (rat !== 4'b1000 || search !== 0 || done !== 0 || cal_fail !== 0) begin
      $display("FAIL reset state");
      errors++;
    end
    #20 rst_n = 1;

    // SPREAD SWEEP
    // Steps of 0.0047 land on no exact tie of the comparison.
    for (int k = 0; k <= 100; k++)
      run_search(-0.2203 + 0.0047 * k);

    // FAILURES AT BOTH RAILS
    run_search(-0.20);
    if (cal_fail !== 1 || rat !== 4'd15) begin
      $display("FAIL resistor 20 %% low not flagged");
      errors++;
    end
    run_search(0.25);
    if (cal_fail !== 1 || rat !== 4'd0) begin
      $display("FAIL resistor 25 %% high not flagged");
      errors++;
    end

    // LAST COMPARISON AT 0000 WITHOUT THE LEG
    run_search(0.2050);
    if (cal_fail !== 0 || rat !== 4'd0) begin
      $display("FAIL code 0000 within half a step flagged or moved");
      errors++;
    end

    // RESTART DURING A SEARCH
    spread = -0.1;
    @(negedge clk) start = 1;
    @(negedge clk) start = 0;
    repeat (20) @(negedge clk);
    run_search(0.05);

    if (errors == 0) $display("PASS tb_rat_ctrl");
    else $display("FAIL tb_rat_ctrl: %0d errors", errors);
    $finish;
  end

endmodule
