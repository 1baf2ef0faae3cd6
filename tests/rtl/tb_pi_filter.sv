// Self-checking test of pi_filter against a real-valued model.
module tb_pi_filter;

  logic              clk = 0;
  logic              rst_n = 0;
  logic signed [6:0] error = '0;
  logic        [7:0] gain = 8'd64;
  logic              acquire = 0;
  logic              hold = 0;
  logic              load = 1;
  logic        [8:0] preset = 9'd256;
  logic        [8:0] fine;

  int  errors = 0;
  int  seed = 11;
  real integ, kp, ki;  // model state and the coefficients the RTL holds

  pi_filter dut (.*);

  always #4 clk = ~clk;

  // MODEL
  // Coefficients are registered, so they lag gain and acquire by one edge.
  function automatic real scale_now();
    return (acquire ? 4.0 * gain : 1.0 * gain) / 64.0;
  endfunction

  task automatic model_edge(output int expected);
    real sum;
    if (load) begin
      integ    = preset;
      expected = preset;
    end else if (hold) begin
      expected = fine;
    end else begin
      sum      = $floor(integ + kp * error + 0.5);
      expected = sum < 0 ? 0 : (sum > 511 ? 511 : int'(sum));
      integ    = integ + ki * error;
      if (integ < 0) integ = 0;
      if (integ > 512.0 - 2.0 ** -24) integ = 512.0 - 2.0 ** -24;
    end
    kp = 56.0 / 64.0 * scale_now();
    ki = 1.0 / 64.0 * scale_now() ** 2;
  endtask

  task automatic step(input logic signed [6:0] value);
    int expected;
    error = value;
    @(negedge clk);
    model_edge(expected);
    @(posedge clk);
    #1;
    if (fine !== 9'(expected)) begin
      $display("FAIL t=%0t e=%0d gain=%0d acquire=%b hold=%b load=%b fine=%0d expected %0d",
               $time, value, gain, acquire, hold, load, fine, expected);
      errors++;
    end
  endtask

  function automatic logic signed [6:0] random_error();
    return 7'({$random(seed)} % 65 - 33);
  endfunction

  initial begin
    // RESET AND LOAD
    #1;
    if (fine !== preset) begin
      $display("FAIL preset not passed through during load");
      errors++;
    end
    #10 rst_n = 1;
    kp = 0;
    ki = 0;
    repeat (3) step(7'sd0);

    // STEP RESPONSE
    load = 0;
    repeat (40) step(7'sd7);
    repeat (40) step(-7'sd7);

    // RANDOM ERRORS, GAINS AND MODES
    for (int block = 0; block < 60; block++) begin
      gain    = 8'($random(seed));
      acquire = ($random(seed) & 3) == 0;
      hold    = ($random(seed) & 7) == 0;
      load    = ($random(seed) & 15) == 0;
      preset  = 9'($random(seed));
      repeat (30) step(random_error());
    end

    // CLAMPS AND NO WIND-UP
    load = 1;
    hold = 0;
    acquire = 0;
    gain = 8'd255;
    preset = 9'd400;
    step(7'sd0);
    load = 0;
    repeat (100) step(7'sd31);
    if (fine !== 9'd511) begin
      $display("FAIL fine did not rail at 511");
      errors++;
    end
    repeat (3) step(-7'sd33);
    if (fine > 9'd480) begin
      $display("FAIL fine stuck near the top after the error turned, %0d", fine);
      errors++;
    end
    repeat (100) step(-7'sd33);
    if (fine !== 9'd0) begin
      $display("FAIL fine did not rail at 0");
      errors++;
    end

    // SMALL GAIN KEEPS ITS FRACTION
    // At gain 4, Ki is 2^-14 code per half code, so 31 half codes for 600 cycles
    // must move FINE by about one code.
    load = 1;
    gain = 8'd4;
    preset = 9'd100;
    step(7'sd0);
    step(7'sd0);
    load = 0;
    repeat (600) step(7'sd31);
    if (fine !== 9'd103) begin
      $display("FAIL small-gain integration, fine=%0d", fine);
      errors++;
    end

    if (errors == 0) $display("PASS tb_pi_filter");
    else $display("FAIL tb_pi_filter: %0d errors", errors);
    $finish;
  end

endmodule
