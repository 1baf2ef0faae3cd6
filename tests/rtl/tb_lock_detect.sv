// Self-checking test of lock_detect: directed sequences and a model over random ones.
module tb_lock_detect;

  logic              clk = 0;
  logic              rst_n = 1;
  logic              clear = 1;
  logic              lol_clear = 0;
  logic        [5:0] ones = 6'd20;
  logic signed [6:0] error;
  logic        [8:0] fine = 9'd256;
  logic              lock, lol;

  int errors = 0;
  int seed = 3;

  lock_detect dut (.*);

  assign error = 7'(2 * ones - 33);

  always #4 clk = ~clk;

  // MODEL
  int   lock_run = 0, end_run = 0, rail_run = 0;
  logic model_lock = 0, model_lol = 0, model_armed = 0;

  always @(posedge clk) begin
    int  e;
    logic loss;
    e = 2 * ones - 33;
    if (clear) begin
      lock_run = 0;
      end_run = 0;
      rail_run = 0;
      loss = 0;
    end else begin
      lock_run = (e >= -2 && e <= 2) ? lock_run + 1 : 0;
      end_run  = (ones == 0 || ones == 32) ? end_run + 1 : 0;
      rail_run = (fine == 0 || fine == 511) ? rail_run + 1 : 0;
      loss = end_run >= 16 || rail_run >= 64;
    end
    if (lol_clear)
      model_lol = 0;
    else if (loss && (model_armed || model_lock))
      model_lol = 1;
    if (clear) begin
      model_armed = 0;
      model_lock = 0;
    end else begin
      if (model_lock) model_armed = 1;
      if (loss) model_lock = 0;
      else if (lock_run >= 64) model_lock = 1;
    end
    #1;
    if (lock !== model_lock || lol !== model_lol) begin
      $display("FAIL t=%0t ones=%0d fine=%0d lock=%b lol=%b, model %b %b", $time, ones, fine, lock, lol,
               model_lock, model_lol);
      errors++;
    end
  end

  task automatic cycles(input int count, input int value, input int code);
    repeat (count) begin
      @(negedge clk);
      ones = 6'(value);
      fine = 9'(code);
    end
  endtask

  task automatic expect_flags(input logic want_lock, input logic want_lol, input string what);
    @(negedge clk);
    @(negedge clk);
    if (lock !== want_lock || lol !== want_lol) begin
      $display("FAIL %s: lock=%b lol=%b", what, lock, lol);
      errors++;
    end
  endtask

  initial begin
    #1 rst_n = 0;
    #1;
    if (lock !== 0 || lol !== 0) begin
      $display("FAIL reset state");
      errors++;
    end
    #10 rst_n = 1;
    @(negedge clk) clear = 0;

    // LOCK AFTER 64 CYCLES
    cycles(63, 16, 256);
    cycles(1, 18, 256);
    cycles(63, 17, 256);
    if (lock) begin
      $display("FAIL lock before 64 consecutive cycles");
      errors++;
    end
    cycles(1, 16, 256);
    expect_flags(1, 0, "lock after 64 cycles");

    // LOSS AT THE TDC ENDS
    cycles(15, 0, 256);
    cycles(1, 16, 256);
    expect_flags(1, 0, "15 cycles at an end");
    cycles(8, 0, 256);
    cycles(8, 32, 256);
    expect_flags(0, 1, "16 cycles at either end");

    // STICKY THROUGH A RESTART, CLEARED BY A REQUEST
    @(negedge clk) clear = 1;
    cycles(4, 16, 256);
    @(negedge clk) clear = 0;
    expect_flags(0, 1, "LOL kept through a clear");
    @(negedge clk) lol_clear = 1;
    @(negedge clk) lol_clear = 0;
    expect_flags(0, 0, "LOL cleared");

    // NOT ARMED BEFORE LOCK
    cycles(40, 32, 256);
    expect_flags(0, 0, "loss before lock");

    // FINE RAILED
    cycles(70, 17, 300);
    cycles(63, 17, 511);
    cycles(1, 16, 300);
    expect_flags(1, 0, "63 cycles railed");
    cycles(64, 16, 0);
    expect_flags(0, 1, "64 cycles railed");
    @(negedge clk) lol_clear = 1;
    @(negedge clk) lol_clear = 0;

    // RANDOM
    for (int block = 0; block < 400; block++) begin
      int kind, length;
      kind = {$random(seed)} % 6;
      length = {$random(seed)} % 90;
      if (kind == 5) begin
        @(negedge clk) begin
          clear = ($random(seed) & 1) == 0;
          lol_clear = ($random(seed) & 1) == 0;
        end
        @(negedge clk) lol_clear = 0;
      end else begin
        clear = 0;
        cycles(length, kind == 0 ? 0 : kind == 1 ? 32 : kind == 2 ? 15 + {$random(seed)} % 4 :
                       kind == 3 ? 16 : {$random(seed)} % 33,
               kind == 4 ? (($random(seed) & 1) ? 511 : 0) : 9'($random(seed)) | 9'd1);
      end
    end

    if (errors == 0) $display("PASS tb_lock_detect");
    else $display("FAIL tb_lock_detect: %0d errors", errors);
    $finish;
  end

endmodule
