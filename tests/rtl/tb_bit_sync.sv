// Self-checking test of bit_sync: reset level and two-edge latency.
module tb_bit_sync;

  logic clk = 0;
  logic rst_n = 1;
  logic d = 0;
  logic q_low, q_high;

  int errors = 0;

  bit_sync u_low (.clk(clk), .rst_n(rst_n), .d(d), .q(q_low));
  bit_sync #(.RESET(1'b1)) u_high (.clk(clk), .rst_n(rst_n), .d(d), .q(q_high));

  always #4 clk = ~clk;

  task automatic expect_levels(input logic low, input logic high, input string what);
    if (q_low !== low || q_high !== high) begin
      $display("FAIL %s: %b %b", what, q_low, q_high);
      errors++;
    end
  endtask

  initial begin
    #1 rst_n = 0;
    #1 expect_levels(0, 1, "reset levels");
    #10 rst_n = 1;
    @(negedge clk) d = 1;
    @(negedge clk) expect_levels(0, 0, "one edge after a rise");
    @(negedge clk) expect_levels(1, 1, "two edges after a rise");
    d = 0;
    @(negedge clk) expect_levels(1, 1, "one edge after a fall");
    @(negedge clk) expect_levels(0, 0, "two edges after a fall");
    d = 1;
    @(negedge clk);
    #1 rst_n = 0;
    #1 expect_levels(0, 1, "asynchronous clear");

    if (errors == 0) $display("PASS tb_bit_sync");
    else $display("FAIL tb_bit_sync: %0d errors", errors);
    $finish;
  end

endmodule
