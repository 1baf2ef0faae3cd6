// Self-checking test of rat_ctrl against a slow replica and a clocked comparator.
`timescale 1ns / 1ps
module tb_rat_ctrl;

  logic       clk = 0;
  logic       rst_n = 1;
  logic       enable = 1;
  logic       start = 0;
  logic       rerun = 0;
  logic       cmp = 0;
  logic       write = 0;
  logic [3:0] write_code = '0;
  logic [3:0] replica, rat;
  logic       search, busy, done, cal_fail;

  int  errors = 0;
  real spread;

  rat_ctrl dut (.*);

  always #4 clk = ~clk;

  // REPLICA AND COMPARATOR
  // The edge model decides on the third REF rising edge after a change of
  // the code or SEARCH, the latest rising edge that rat_ctrl uses, so a
  // controller that reads CMP one cycle early picks the wrong code. The
  // delayed model lets the replica follow its code after replica_delay and
  // decides at every falling REF edge, as the clock gate of the comparator
  // does. Both hold CMP while busy is low.
  logic [3:0] replica_seen [3];
  logic       search_seen [3];
  bit         delayed = 0;
  real        replica_delay = 0.0;
  logic [3:0] replica_late = 4'd8;
  logic       search_late = 0;

  function automatic real resistance(int code, int leg);
    return (0.823 + 0.025 * code + 0.0127 * leg) * (1.0 + spread);
  endfunction

  always @(replica or search) begin
    replica_late <= #(replica_delay) replica;
    search_late  <= #(replica_delay) search;
  end

  always @(negedge clk) begin
    if (delayed && busy)
      cmp <= #0.3 resistance(replica_late, search_late) > 1.0;
  end

  always @(posedge clk) begin
    if (busy && !delayed)
      cmp <= #1 resistance(replica_seen[1], search_seen[1]) > 1.0;
    replica_seen[2] <= replica_seen[1];
    search_seen[2]  <= search_seen[1];
    replica_seen[1] <= replica_seen[0];
    search_seen[1]  <= search_seen[0];
    replica_seen[0] <= replica;
    search_seen[0]  <= search;
  end

  // EXPECTED RESULT
  task automatic expect_search(output int code, output logic fail);
    fail = 0;
    if (resistance(8, 1) > 1.0) begin
      code = 8;
      while (code > 0 && resistance(code - 1, 1) > 1.0) code--;
      if (code == 0 && resistance(0, 1) > 1.0) fail = resistance(0, 0) > 1.0;
    end else begin
      code = 9;
      while (code < 15 && resistance(code, 1) < 1.0) code++;
      fail = resistance(15, 1) < 1.0;
    end
  endtask

  // One search. The interpolator code must stay put until the search ends,
  // and busy must cover every comparison. With tally set, a wrong result is
  // counted in wrong_codes instead of failing.
  bit tally = 0;
  int wrong_codes = 0;

  task automatic run_search(input real value, input logic is_rerun);
    int         code, cycles;
    logic       fail;
    logic [3:0] old_rat, final_rat;
    spread = value;
    expect_search(code, fail);
    old_rat = rat;
    @(negedge clk) begin
      start = 1;
      rerun = is_rerun;
    end
    @(negedge clk) start = 0;
    cycles = 0;
    while (!done && cycles < 200) begin
      if (!search && cycles > 0 && !(code == 0 && replica == 0) && !tally) begin
        $display("FAIL spread %f: SEARCH low during the search at code %0d", value, replica);
        errors++;
      end
      if (!busy || rat !== old_rat) begin
        $display("FAIL spread %f: busy=%b or the interpolator moved during the search", value, busy);
        errors++;
      end
      @(negedge clk);
      cycles++;
    end
    repeat (2) @(negedge clk);
    final_rat = (fail && is_rerun) ? old_rat : 4'(code);
    if (tally) begin
      if (!done || busy || search !== 0) begin
        $display("FAIL spread %f: search did not end, done=%b busy=%b", value, done, busy);
        errors++;
      end
      if (replica !== 4'(code) || rat !== final_rat || cal_fail !== fail)
        wrong_codes++;
    end else if (!done || busy || replica !== 4'(code) || rat !== final_rat || cal_fail !== fail || search !== 0) begin
      $display("FAIL spread %f: done=%b busy=%b replica=%0d rat=%0d cal_fail=%b, expected %0d, %0d, %b",
               value, done, busy, replica, rat, cal_fail, code, final_rat, fail);
      errors++;
    end else if (!fail && (resistance(code, 0) - 1.0) ** 2 > (0.0127 * (1.0 + value)) ** 2 + 1e-9) begin
      // The search leg of the resistor as it is, 1.46 % at +15 %
      $display("FAIL spread %f: residual %f beyond half a step", value, resistance(code, 0) - 1.0);
      errors++;
    end
  endtask

  initial begin
    for (int k = 0; k < 3; k++) begin
      replica_seen[k] = 4'd8;
      search_seen[k] = 0;
    end
    spread = 0.0;
    #1 rst_n = 0;
    #1;
    if (rat !== 4'b1000 || replica !== 4'b1000 || search !== 0 || busy !== 0 || done !== 0 ||
        cal_fail !== 0) begin
      $display("FAIL reset state");
      errors++;
    end
    #20 rst_n = 1;

    // SPREAD SWEEP
    // Steps of 0.0047 land on no exact tie of the comparison.
    for (int k = 0; k <= 100; k++)
      run_search(-0.2203 + 0.0047 * k, 0);

    // FAILURES AT BOTH RAILS
    run_search(-0.20, 0);
    if (cal_fail !== 1 || rat !== 4'd15) begin
      $display("FAIL resistor 20 %% low not flagged");
      errors++;
    end
    run_search(0.25, 0);
    if (cal_fail !== 1 || rat !== 4'd0) begin
      $display("FAIL resistor 25 %% high not flagged");
      errors++;
    end

    // LAST COMPARISON AT 0000 WITHOUT THE LEG
    run_search(0.2050, 0);
    if (cal_fail !== 0 || rat !== 4'd0) begin
      $display("FAIL code 0000 within half a step flagged or moved");
      errors++;
    end

    // RERUNS
    // A failed rerun keeps the interpolator code and raises CAL_FAIL; the
    // next good rerun clears it and moves the code once.
    run_search(0.05, 1);
    run_search(-0.20, 1);
    if (cal_fail !== 1 || rat !== 4'd5) begin
      $display("FAIL failed rerun: rat=%0d cal_fail=%b", rat, cal_fail);
      errors++;
    end
    run_search(0.25, 1);
    if (cal_fail !== 1 || rat !== 4'd5 || replica !== 4'd0) begin
      $display("FAIL failed rerun at 0000: rat=%0d replica=%0d", rat, replica);
      errors++;
    end
    run_search(-0.05, 1);
    if (cal_fail !== 0 || rat !== 4'd9) begin
      $display("FAIL good rerun after a failure: rat=%0d cal_fail=%b", rat, cal_fail);
      errors++;
    end

    // RESTART DURING A SEARCH
    spread = -0.1;
    @(negedge clk) start = 1;
    @(negedge clk) start = 0;
    repeat (20) @(negedge clk);
    run_search(0.05, 0);

    // DISABLE DURING A SEARCH
    spread = 0.1;
    @(negedge clk) start = 1;
    @(negedge clk) start = 0;
    repeat (9) @(negedge clk);
    enable = 0;
    @(negedge clk);
    if (busy || search || rat !== 4'd5) begin
      $display("FAIL disable: busy=%b search=%b rat=%0d", busy, search, rat);
      errors++;
    end
    repeat (20) @(negedge clk);
    if (done !== 0 || rat !== 4'd5) begin
      $display("FAIL disabled search finished");
      errors++;
    end
    enable = 1;

    // BUS WRITES
    @(negedge clk) begin
      write = 1;
      write_code = 4'd12;
    end
    @(negedge clk) write = 0;
    if (rat !== 4'd12 || replica !== 4'd12) begin
      $display("FAIL write while idle: rat=%0d replica=%0d", rat, replica);
      errors++;
    end
    spread = 0.0;
    @(negedge clk) start = 1;
    @(negedge clk) start = 0;
    repeat (3) @(negedge clk);
    @(negedge clk) begin
      write = 1;
      write_code = 4'd3;
    end
    @(negedge clk) write = 0;
    if (rat !== 4'd3 || replica !== 4'd8) begin
      $display("FAIL write during a search: rat=%0d replica=%0d", rat, replica);
      errors++;
    end
    wait (done);
    @(negedge clk);
    if (rat !== replica) begin
      $display("FAIL search after a write: rat=%0d replica=%0d", rat, replica);
      errors++;
    end

    // DELAYED REPLICA
    // The decision used is the one at the falling REF edge 3.5 cycles (28 ns)
    // after the code changes. A replica 27.5 ns late must give the right code
    // at every spread, and one 28.5 ns late must give a wrong one somewhere.
    delayed = 1;
    replica_delay = 27.5;
    for (int k = 0; k <= 100; k++)
      run_search(-0.2203 + 0.0047 * k, 0);
    replica_delay = 28.5;
    tally = 1;
    for (int k = 0; k <= 100; k++)
      run_search(-0.2203 + 0.0047 * k, 0);
    tally = 0;
    $display("replica 28.5 ns late: %0d of 101 searches end on another code", wrong_codes);
    if (wrong_codes == 0) begin
      $display("FAIL every search right with the replica 28.5 ns late");
      errors++;
    end
    delayed = 0;

    if (errors == 0) $display("PASS tb_rat_ctrl");
    else $display("FAIL tb_rat_ctrl: %0d errors", errors);
    $finish;
  end

endmodule
