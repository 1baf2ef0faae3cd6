// Self-checking test of dcc_trim against a duty plant with the detector's 20 ns lag.
`timescale 1ns / 1ps
module tb_dcc_trim;

  logic       clk = 0;
  logic       rst_n = 1;
  logic       start = 0;
  logic       lock_start = 0;
  logic       stop = 0;
  logic       cmp = 0;
  logic       write = 0;
  logic [4:0] write_code = '0;
  logic [4:0] code;
  logic       cmp_en, busy, done, range_hit;

  int errors = 0;

  dcc_trim dut (.*);

  always #4 clk = ~clk;

  // DUTY PLANT
  // The duty moves 0.5 % a code. The detector follows it with a 20 ns time
  // constant, stepped each nanosecond, and the comparator decides on every
  // falling edge while cmp_en is high, otherwise it holds.
  real offset = 0.0;
  real filtered = 50.0;

  function automatic real duty(input logic [4:0] value);
    return 50.0 + offset + 0.5 * (real'(value) - 16.0);
  endfunction

  always #1 filtered = filtered + (duty(code) - filtered) * (1.0 - $exp(-1.0 / 20.0));

  always @(negedge clk)
    if (cmp_en)
      cmp <= filtered > 50.0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      errors++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  // One search from an offset; the code must end on one of the two codes
  // around 50 % and then stay within one step of them while tracking.
  task automatic trim(input real error);
    int best_low, seen_low, seen_high;
    offset = error;
    best_low = $floor(16.0 - 2.0 * error);
    if (best_low < 0) best_low = 0;
    if (best_low > 31) best_low = 31;
    @(posedge clk) start <= 1;
    @(posedge clk) start <= 0;
    #1 check(busy && cmp_en && code == 5'd16, "search starts at 16 with the comparator on");
    wait (done);
    @(posedge clk);
    $display("offset %5.2f %%: search ends at %0d, duty %5.2f %%", error, code, duty(code));
    check(code >= best_low - 1 && code <= best_low + 2, "search ends within a step of 50 %");
    seen_low = 31;
    seen_high = 0;
    repeat (200) begin
      @(posedge clk);
      if (code < seen_low) seen_low = code;
      if (code > seen_high) seen_high = code;
    end
    $display("  tracking between %0d and %0d", seen_low, seen_high);
    check(seen_low >= best_low - 1 && seen_high <= best_low + 2 && seen_high - seen_low <= 2,
          "tracking stays on the codes around 50 %");
    check(!busy && done && cmp_en, "tracking keeps the comparator on");
    check(!range_hit, "no range flag inside the range");
  endtask

  initial begin
    // RESET
    #1 rst_n = 0;
    #20;
    check(code == 5'd16 && !cmp_en && !busy && !done, "reset levels");
    rst_n = 1;
    repeat (3) @(posedge clk);

    // SEARCHES
    trim(3.2);
    trim(-3.2);
    trim(6.9);
    trim(-6.9);
    trim(0.1);
    trim(-0.1);

    // RAILS
    offset = 12.0;
    repeat (400) @(posedge clk);
    check(code == 5'd0 && range_hit, "tracking stops at code 0 with the range flag");
    @(posedge clk) lock_start <= 1;
    @(posedge clk) lock_start <= 0;
    #1 check(busy && !range_hit, "a lock restarts the trim and clears the range flag");
    offset = -12.0;
    wait (done);
    repeat (200) @(posedge clk);
    check(code == 5'd31 && range_hit, "tracking stops at code 31 with the range flag");

    // STOP AND WRITE
    @(posedge clk) stop <= 1;
    @(posedge clk) stop <= 0;
    #1 check(!cmp_en && !busy, "stop turns the comparator off");
    @(posedge clk) begin write <= 1; write_code <= 5'd7; end
    @(posedge clk) write <= 0;
    @(posedge clk);
    check(code == 5'd7, "a write sets the code while idle");
    offset = 5.0;
    repeat (50) @(posedge clk);
    check(code == 5'd7, "the code holds while idle");

    // MANUAL CODE THROUGH A LOCK
    @(posedge clk) lock_start <= 1;
    @(posedge clk) lock_start <= 0;
    repeat (50) @(posedge clk);
    check(code == 5'd7 && !busy && !cmp_en, "a written code survives the next lock");
    @(posedge clk) start <= 1;
    @(posedge clk) start <= 0;
    #1 check(busy && code == 5'd16, "the trim command restarts the search");
    wait (done);
    @(posedge clk) stop <= 1;
    @(posedge clk) stop <= 0;
    @(posedge clk) lock_start <= 1;
    @(posedge clk) lock_start <= 0;
    #1 check(!busy && !cmp_en, "a held code survives the next lock");

    // RESET DURING A SEARCH
    @(posedge clk) start <= 1;
    @(posedge clk) start <= 0;
    repeat (25) @(posedge clk);
    #1 rst_n = 0;
    #1 check(code == 5'd16 && !cmp_en && !busy && !done, "reset during a search");
    rst_n = 1;

    if (errors == 0) $display("PASS tb_dcc_trim");
    else $display("FAIL tb_dcc_trim: %0d errors", errors);
    $finish;
  end

  initial begin
    #200000;
    $display("FAIL tb_dcc_trim: watchdog");
    $finish;
  end

endmodule
