// Self-checking test of gain_cal with pi_filter and a sampled phase model of the DCO and TDC.
`timescale 1ns / 1ps
module tb_gain_cal;

  logic              clk = 0;
  logic              rst_n = 1;
  logic              enable = 0;
  logic              load = 1;
  logic        [7:0] load_gain = 8'd64;
  logic        [5:0] ones = 6'd16;
  logic              ramp;
  logic signed [5:0] offset;
  logic        [7:0] gain;
  logic              done;
  logic       [31:0] q;
  logic        [8:0] fine, integ_code;
  logic        [8:0] preset = 9'd300;

  int errors = 0;

  gain_cal dut (.*);

  pi_filter u_filter (
    .clk        (clk),
    .rst_n      (rst_n),
    .q          (q),
    .gain       (gain),
    .acquire    (1'b0),
    .freeze     (1'b0),
    .load       (load),
    .preset     (preset),
    .ramp       (ramp),
    .offset     (offset),
    .shift_en   (1'b0),
    .shift      (9'sd0),
    .fine       (fine),
    .integ_code (integ_code)
  );

  assign q = 32'hffffffff >> (32 - ones);  // thermometer word

  always #4 clk = ~clk;

  // PHASE MODEL
  // DIV moves earlier by code_ps for each fine code above lock_fine. The word
  // captured on one edge reaches the logic on the next.
  real step_ps = 7.0;
  real code_ps = 0.3;
  real lock_fine = 300.4;
  real drift_ps = 0.0;     // extra lateness per cycle during the ramps
  real phase_ps = 3.0;     // lateness against the lock point between 16 and 17 ones
  int  lowest = 32, highest = 0;

  function automatic int tdc(input real lateness);
    int value;
    value = $rtoi($floor(lateness / step_ps + 1000.0)) - 1000 + 17;
    return value < 0 ? 0 : (value > 32 ? 32 : value);
  endfunction

  always @(posedge clk) begin
    int captured;
    captured = tdc(phase_ps);
    #1;
    phase_ps = phase_ps - (fine - lock_fine) * code_ps + (ramp ? drift_ps : 0.0);
    ones <= 6'(captured);
    if (ramp) begin
      if (captured < lowest) lowest = captured;
      if (captured > highest) highest = captured;
    end
  end

  // MEASUREMENT
  task automatic measure(input real step, input real per_code, input real drift, input real tolerance);
    real expected;
    int  cycles;
    step_ps = step;
    code_ps = per_code;
    drift_ps = drift;
    lowest = 32;
    highest = 0;

    // Settle in lock at the nominal gain before the measurement.
    @(negedge clk) load = 1;
    @(negedge clk) load = 0;
    repeat (400) @(negedge clk);
    enable = 1;
    cycles = 0;
    while (!done && cycles < 2000) begin
      @(negedge clk);
      cycles++;
    end
    expected = 64.0 * (0.3 / 7.0) / (per_code / step);
    $display("step %.1f ps, %.2f ps a code, drift %.2f ps: gain word %0d, expected %.1f, %0d cycles, ones %0d to %0d",
             step, per_code, drift, gain, expected, cycles, lowest, highest);
    if (!done || $abs(gain - expected) > tolerance * expected + 0.5) begin
      $display("FAIL gain word %0d against %.1f", gain, expected);
      errors++;
    end
    if (lowest >= dut.LOWER || highest < dut.UPPER || lowest == 0 || highest == 32) begin
      $display("FAIL ramp spanned ones %0d to %0d", lowest, highest);
      errors++;
    end
    @(negedge clk) enable = 0;
    @(negedge clk);
    if (ramp || done) begin
      $display("FAIL ramp or done left high");
      errors++;
    end
    load_gain = gain;
  endtask

  initial begin
    #1 rst_n = 0;
    #1;
    if (gain !== 8'd64 || ramp !== 0 || done !== 0) begin
      $display("FAIL reset state");
      errors++;
    end
    #10 rst_n = 1;

    // ARITHMETIC
    // round(N * 48 D / (35 S)) for every count, clamped to 1..255
    for (int n = 1; n < 1024; n++) begin
      longint want, scale, span;
      scale = 48 * dut.OFFSET;
      span  = 35 * (dut.UPPER - dut.LOWER);
      force dut.cycles = 10'(n - 1);
      #0.1;
      want = (2 * scale * n + span) / (2 * span);
      want = want < 1 ? 1 : (want > 255 ? 255 : want);
      if (dut.measured !== 8'(want)) begin
        $display("FAIL N=%0d gives %0d, expected %0d", n, dut.measured, want);
        errors++;
      end
    end
    release dut.cycles;

    // BOTH ENDS OF THE TDC STEP, AND THE FINE STEP
    // 0.3 ps a code is 150 kHz at 4 GHz; 0.38 ps is 190 kHz and 0.23 ps 115 kHz.
    measure(7.0, 0.3, 0.0, 0.03);
    measure(4.5, 0.3, 0.0, 0.05);
    measure(11.0, 0.3, 0.0, 0.03);
    measure(4.5, 0.38, 0.0, 0.05);
    measure(11.0, 0.23, 0.0, 0.03);

    // RESIDUAL FREQUENCY ERROR
    // A held integrator half a code off shortens one ramp and lengthens the
    // other, which cancels to first order.
    measure(7.0, 0.3, 0.15, 0.03);
    measure(7.0, 0.3, -0.15, 0.03);

    // NO RAMP
    // With no DCO gain the measurement gives up and keeps the gain word.
    load_gain = 8'd70;
    code_ps = 0.0;
    @(negedge clk) load = 1;
    @(negedge clk) load = 0;
    enable = 1;
    wait (done);
    @(negedge clk);
    if (gain !== 8'd70 || ramp) begin
      $display("FAIL no ramp: gain %0d", gain);
      errors++;
    end
    enable = 0;

    if (errors == 0) $display("PASS tb_gain_cal");
    else $display("FAIL tb_gain_cal: %0d errors", errors);
    $finish;
  end

  initial begin
    #200000;
    $display("FAIL tb_gain_cal: watchdog");
    $finish;
  end

endmodule
