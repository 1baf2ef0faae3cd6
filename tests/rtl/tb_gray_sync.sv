// Self-checking test of gray_sync between two unrelated clocks.
`timescale 1ns / 1ps
module tb_gray_sync;

  logic       src_clk = 0;
  logic       dst_clk = 0;
  logic       src_rst_n = 1;
  logic       dst_rst_n = 1;
  logic [9:0] src_value = '0;
  logic [9:0] dst_value;

  int errors = 0;
  int seed = 9;
  int up = 1;

  gray_sync #(.WIDTH(10)) dut (.*);

  always #3.65 src_clk = ~src_clk;
  always #4 dst_clk = ~dst_clk;

  // SOURCE
  // Counts up, then wanders up and down by one, as a band does when it hops.
  always @(posedge src_clk) begin
    if (src_rst_n) begin
      if (up > 0) src_value <= src_value + 1'b1;
      else if (($random(seed) & 3) == 0) src_value <= src_value + (($random(seed) & 1) ? 10'd1 : 10'h3ff);
    end
  end

  // DESTINATION
  // Every value read must be one the source held within the last three
  // destination cycles.
  logic [9:0] history [$];

  always @(posedge src_clk) begin
    history.push_back(src_value);
    if (history.size() > 8) void'(history.pop_front());
  end

  always @(posedge dst_clk) begin
    #0.1;
    if (dst_rst_n && $time > 100) begin
      bit found;
      found = 0;
      foreach (history[k]) if (history[k] == dst_value) found = 1;
      if (!found) begin
        $display("FAIL t=%0t read %0d, source held %0d", $time, dst_value, src_value);
        errors++;
      end
    end
  end

  initial begin
    #1 begin
      src_rst_n = 0;
      dst_rst_n = 0;
    end
    #1;
    if (dst_value !== 10'd0) begin
      $display("FAIL reset value %0d", dst_value);
      errors++;
    end
    #20 begin
      src_rst_n = 1;
      dst_rst_n = 1;
    end
    #20000 up = 0;
    #20000;
    if (errors == 0) $display("PASS tb_gray_sync");
    else $display("FAIL tb_gray_sync: %0d errors", errors);
    $finish;
  end

endmodule
