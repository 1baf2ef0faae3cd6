// Self-checking test of pi_filter against a real-valued model.
module tb_pi_filter;

  logic              clk = 0;
  logic              rst_n = 1;
  logic signed [6:0] error = -7'sd1;  // 2*ones - 33, always odd
  logic       [31:0] q = 32'h0000ffff;
  logic        [7:0] gain = 8'd64;
  logic              acquire = 0;
  logic              freeze = 0;
  logic              load = 1;
  logic        [8:0] preset = 9'd256;
  logic              ramp = 0;
  logic signed [5:0] offset = '0;
  logic              shift_en = 0;
  logic signed [8:0] shift = '0;
  logic        [8:0] fine, fine_next;
  logic        [8:0] integ_code;

  int  errors = 0;
  int  seed = 11;
  real integ;           // model integrator in fine codes
  real kp0, ki0;        // coefficients the RTL holds, per unit gain word
  real top = 512.0 - 2.0 ** -18;

  pi_filter dut (.*);

  always #4 clk = ~clk;

  // MODEL
  // The gain word reaches the coefficients one edge late, acquire at once.
  function automatic int clamp_code(input real value);
    real code;
    code = $floor(value);
    return code < 0 ? 0 : (code > 511 ? 511 : int'(code));
  endfunction

  task automatic model_edge(output int expected);
    real base, kp, ki;
    kp = kp0 * (acquire ? 4.0 : 1.0);
    ki = ki0 * (acquire ? 16.0 : 1.0);
    if (load) begin
      integ    = preset;
      expected = preset;
    end else if (freeze) begin
      expected = fine;
    end else if (ramp) begin
      expected = clamp_code(clamp_code(integ + 0.5) + offset);
    end else begin
      base     = integ + (shift_en ? shift : 0);
      expected = clamp_code(base + kp * error + 0.5);
      integ    = base + ki * error;
      if (integ < 0) integ = 0;
      if (integ > top) integ = top;
    end
    kp0 = 43.0 * gain / 4096.0;
    ki0 = 28.0 * gain / 262144.0;
  endtask

  // A word with the ones of the error at random places.
  function automatic logic [31:0] word_for(input logic signed [6:0] value);
    logic [31:0] word = '0;
    int count = 0;
    while (count < (value + 33) / 2) begin
      int place = {$random(seed)} % 32;
      if (!word[place]) begin
        word[place] = 1'b1;
        count++;
      end
    end
    return word;
  endfunction

  task automatic set_error(input logic signed [6:0] value);
    if (value % 2 == 0) begin
      $display("FAIL even error %0d has no TDC word", value);
      errors++;
    end
    error = value;
    q     = word_for(value);
  endtask

  task automatic step(input logic signed [6:0] value);
    int expected;
    set_error(value);
    @(negedge clk);
    model_edge(expected);
    if (fine_next !== 9'(expected)) begin
      $display("FAIL t=%0t fine_next=%0d before the edge, expected %0d", $time, fine_next, expected);
      errors++;
    end
    @(posedge clk);
    #1;
    if (fine !== 9'(expected) || integ_code !== 9'(clamp_code(integ + 0.5))) begin
      $display("FAIL t=%0t e=%0d gain=%0d acquire=%b freeze=%b load=%b ramp=%b fine=%0d expected %0d",
               $time, value, gain, acquire, freeze, load, ramp, fine, expected);
      errors++;
    end
  endtask

  function automatic logic signed [6:0] random_error();
    return 7'(2 * ({$random(seed)} % 33) - 33);
  endfunction

  // ONE CYCLE OF ERROR
  // Integrator step and proportional term, in 2^-18 codes, after one edge of
  // error 7 from a loaded state.
  task automatic one_cycle(input logic [7:0] word, input logic boost, output longint integ_step,
                           output longint proportional);
    longint integ_before;
    load = 1;
    gain = word;
    acquire = 0;
    preset = 9'd200;
    set_error(-7'sd1);
    repeat (2) @(posedge clk);
    @(negedge clk);
    load = 0;
    acquire = boost;
    set_error(7'sd7);
    #1;
    integ_before = dut.integ;
    proportional = longint'(dut.fine_sum) - longint'(dut.integ) - (longint'(1) << 17);
    @(posedge clk);
    #1;
    integ_step = longint'(dut.integ) - integ_before;
    acquire = 0;
    set_error(-7'sd1);
  endtask

  longint step64, step128, step_acquire, p64, p128, p_acquire;

  initial begin
    // RESET AND LOAD
    #1 rst_n = 0;
    #1;
    if (fine !== 9'd256 || integ_code !== 9'd256) begin
      $display("FAIL reset state fine=%0d", fine);
      errors++;
    end
    #10 rst_n = 1;
    kp0 = 43.0 * 64 / 4096.0;
    ki0 = 28.0 * 64 / 262144.0;
    repeat (3) step(-7'sd1);

    // GAINS SCALED ALIKE
    // Doubling the gain word doubles both the integrator step and the
    // proportional term; acquisition multiplies them by 16 and by 4.
    one_cycle(8'd64, 0, step64, p64);
    one_cycle(8'd128, 0, step128, p128);
    one_cycle(8'd64, 1, step_acquire, p_acquire);
    $display("integrator step %0d, %0d, %0d; proportional %0d, %0d, %0d (2^-18 codes)",
             step64, step128, step_acquire, p64, p128, p_acquire);
    if (step64 != 28 * 64 * 7 || step128 != 2 * step64 || step_acquire != 16 * step64) begin
      $display("FAIL integrator steps at gain 64, 128 and in acquisition");
      errors++;
    end
    if (p64 != 43 * 64 * 7 * 64 || p128 != 2 * p64 || p_acquire != 4 * p64) begin
      $display("FAIL proportional terms at gain 64, 128 and in acquisition");
      errors++;
    end

    // STEP RESPONSE
    load = 1;
    gain = 8'd64;
    preset = 9'd256;
    repeat (2) step(-7'sd1);
    load = 0;
    repeat (40) step(7'sd7);
    repeat (40) step(-7'sd7);

    // RANDOM ERRORS, GAINS AND MODES
    for (int block = 0; block < 80; block++) begin
      gain     = 8'($random(seed));
      acquire  = ($random(seed) & 3) == 0;
      freeze   = ($random(seed) & 7) == 0;
      load     = ($random(seed) & 15) == 0;
      ramp     = ($random(seed) & 7) == 0;
      offset   = 6'($random(seed));
      preset   = 9'($random(seed));
      repeat (30) begin
        shift_en = ($random(seed) & 15) == 0;
        shift    = 9'($random(seed));
        step(random_error());
      end
    end
    shift_en = 0;
    freeze = 0;
    ramp = 0;

    // CLAMPS AND NO WIND-UP
    load = 1;
    acquire = 0;
    gain = 8'd255;
    preset = 9'd400;
    repeat (2) step(-7'sd1);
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
    repeat (700) step(-7'sd33);
    if (fine !== 9'd0) begin
      $display("FAIL fine did not rail at 0");
      errors++;
    end

    // RAMP OFFSETS AT THE RAILS
    ramp = 1;
    offset = -6'sd8;
    repeat (2) step(-7'sd1);
    if (fine !== 9'd0) begin
      $display("FAIL ramp below 0 not clamped, %0d", fine);
      errors++;
    end
    ramp = 0;

    // SMALL GAIN KEEPS ITS FRACTION
    // At gain 2, Ki is 56/2^18 code per half code, so 31 half codes for 400
    // cycles must move the integrator by 2.65 codes.
    load = 1;
    gain = 8'd2;
    preset = 9'd100;
    repeat (2) step(-7'sd1);
    load = 0;
    repeat (400) step(7'sd31);
    if (integ_code !== 9'd103) begin
      $display("FAIL small-gain integration, integrator code %0d", integ_code);
      errors++;
    end

    if (errors == 0) $display("PASS tb_pi_filter");
    else $display("FAIL tb_pi_filter: %0d errors", errors);
    $finish;
  end

endmodule
