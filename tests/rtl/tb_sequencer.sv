// Self-checking test of the sequencer against responders that stand in for the other blocks.
module tb_sequencer;

  logic       clk = 0;
  logic       rst_n = 1;
  logic       run = 1;
  logic       forced = 0;
  logic       rerun_enable = 1;
  logic       rat_busy = 0, rat_done = 0, search_done = 0, no_div = 0, locked = 0;
  logic       measure_done = 0, learn_done = 0;
  logic [3:0] state;
  logic       hold, acquire, measure, track, searching, watch;
  logic [1:0] learn;
  logic       rat_enable, rat_start, rat_rerun, search_enable, search_start;
  logic       band_update, gain_update, step_update, no_div_flag;
  logic       dcc_start;

  int errors = 0;

  sequencer #(.RERUN_BITS(9)) dut (.*);

  always #4 clk = ~clk;

  localparam int IDLE = 0, BIAS = 1, RAT = 2, BAND = 3, RELEASE = 4, ACQUIRE = 5, MEASURE = 6;
  localparam int LEARN_AWAY = 7, LEARN_BACK = 8, LEARN_END = 9, TRACK = 10, LOCKED = 11;
  localparam int LOAD = 12, HALT = 13;

  function automatic bit among(input logic [3:0] code, input int set);
    return set[code];
  endfunction

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      $display("FAIL %s at %0t (state %0d)", what, $time, state);
      errors++;
    end
  endtask

  // RESPONDERS
  // The tuning search takes 40 cycles, the band search 300, the gain
  // measurement 90 and the learning handshake 3.
  logic responders_on = 1;

  always @(posedge clk) begin
    if (rat_start && rat_enable) begin
      rat_busy <= 1;
      rat_done <= 0;
      fork
        begin
          repeat (40) @(posedge clk);
          rat_busy <= 0;
          rat_done <= 1;
        end
      join_none
    end
    if (search_start) begin
      search_done <= 0;
      fork
        begin
          repeat (300) @(posedge clk);
          search_done <= 1;
        end
      join_none
    end
  end

  always @(posedge clk) begin
    if (!measure) measure_done <= 0;
    else if (responders_on && dut.elapsed == 90) measure_done <= 1;
    if (learn != 2'b10) learn_done <= 0;
    else if (responders_on && dut.elapsed == 3) learn_done <= 1;
  end

  // LEVELS BY STATE
  int entered [16];
  int strobes_band = 0, strobes_gain = 0, strobes_step = 0, rat_starts = 0, reruns = 0, dcc_starts = 0;
  logic [1:0] learn_seen = 2'b00;

  always @(negedge clk) begin
    if (rst_n) begin
      check(hold == !among(state, 1 << ACQUIRE | 1 << MEASURE | 1 << LEARN_AWAY | 1 << LEARN_BACK | 1 << LEARN_END | 1 << TRACK | 1 << LOCKED),
            "hold level");
      check(acquire == among(state, 1 << BAND | 1 << RELEASE | 1 << ACQUIRE), "acquire level");
      check(measure == (state == MEASURE), "measure level");
      check(track == among(state, 1 << TRACK | 1 << LOCKED), "track level");
      check(searching == among(state, 1 << BAND | 1 << RELEASE), "search words");
      check(search_enable == (state == BAND), "search enable");
      check(rat_enable == among(state, 1 << RAT | 1 << TRACK | 1 << LOCKED), "tuning enable");
      check(watch == !among(state, 1 << IDLE | 1 << BIAS | 1 << RAT | 1 << LOAD | 1 << HALT), "NO_DIV armed");
      check(learn == (state == LEARN_AWAY ? 2'b01 : state == LEARN_BACK ? 2'b11 :
                      state == LEARN_END ? 2'b10 : 2'b00), "learn phase");
      check((learn ^ learn_seen) != 2'b11, "learn phase moves one bit at a time");
    end
    learn_seen = learn;
  end

  always @(posedge clk) begin
    if (band_update) strobes_band++;
    if (dcc_start) begin
      dcc_starts++;
      check(state == LOCKED, "duty trim starts in LOCKED");
    end
    if (gain_update) strobes_gain++;
    if (step_update) strobes_step++;
    if (rat_start) begin
      rat_starts++;
      if (rat_rerun) reruns++;
    end
  end

  always @(state) entered[state] = $time;

  task automatic reset_all();
    rst_n = 0;
    #0.5;
    check(state == IDLE && hold && !acquire && !measure && learn == 2'b00 && !track && !watch &&
          !rat_enable && !search_enable && !no_div_flag, "reset outputs");
    #10;
    @(negedge clk) rst_n = 1;
  endtask

  initial begin
    // FULL SEQUENCE
    #1 reset_all();
    wait (state == TRACK);
    repeat (2) @(negedge clk);
    check(entered[RAT] - entered[BIAS] == 128 * 8, "bias settle of 128 cycles");
    check(entered[RELEASE] - entered[BAND] == 301 * 8 || entered[RELEASE] - entered[BAND] == 302 * 8,
          "band search waits for its done");
    check(entered[ACQUIRE] - entered[RELEASE] == 4 * 8, "release of 4 cycles");
    check(entered[MEASURE] - entered[ACQUIRE] == 375 * 8, "acquisition of 375 cycles");
    check(entered[LEARN_BACK] - entered[LEARN_AWAY] == 187 * 8, "first learning hop of 187 cycles");
    check(entered[LEARN_END] - entered[LEARN_BACK] == 187 * 8, "second learning hop of 187 cycles");
    check(entered[TRACK] - entered[LEARN_END] == 9 * 8,
          $sformatf("LEARN_END of 9 cycles with a quick handshake, %0d", (entered[TRACK] - entered[LEARN_END]) / 8));
    check(strobes_band == 1 && strobes_gain == 1 && strobes_step == 1,
          $sformatf("one copy of each result, %0d %0d %0d", strobes_band, strobes_gain, strobes_step));
    check(rat_starts == 1 && reruns == 0, "one first tuning search");
    $display("bias %0d, rat %0d, band %0d, acquire %0d, measure %0d, learn %0d REF cycles",
             (entered[RAT] - entered[BIAS]) / 8, (entered[BAND] - entered[RAT]) / 8,
             (entered[ACQUIRE] - entered[BAND]) / 8, (entered[MEASURE] - entered[ACQUIRE]) / 8,
             (entered[LEARN_AWAY] - entered[MEASURE]) / 8, (entered[TRACK] - entered[LEARN_AWAY]) / 8);

    // LOCK AND RERUNS
    locked = 1;
    @(negedge clk);
    @(negedge clk);
    check(state == LOCKED, "LOCKED follows lock");
    repeat (3 * 512) @(negedge clk);
    check(reruns == 3, $sformatf("a rerun every 512 cycles, %0d", reruns));
    rerun_enable = 0;
    repeat (600) @(negedge clk);
    check(reruns == 3, "no rerun when disabled");
    rerun_enable = 1;
    locked = 0;
    @(negedge clk);
    @(negedge clk);
    check(state == TRACK, "TRACK when lock falls");
    locked = 1;
    repeat (4) @(negedge clk);
    locked = 0;
    repeat (4) @(negedge clk);
    check(dcc_starts == 1, $sformatf("one duty trim at the first lock only, %0d", dcc_starts));

    // NO_DIV
    no_div = 1;
    @(negedge clk);
    @(negedge clk);
    check(state == HALT && no_div_flag && hold, "HALT on NO_DIV");
    no_div = 0;
    repeat (10) @(negedge clk);
    check(state == HALT, "HALT holds");
    run = 0;
    @(negedge clk);
    @(negedge clk);
    check(state == IDLE && no_div_flag, "RUN low goes idle");
    run = 1;
    @(negedge clk);
    @(negedge clk);
    check(state == BIAS && !no_div_flag, "restart clears NO_DIV");
    no_div = 1;
    repeat (150) @(negedge clk);
    check(state == BAND || state == RAT, "NO_DIV ignored before the band search");
    wait (state == BAND);
    @(negedge clk);
    @(negedge clk);
    check(state == HALT, "NO_DIV in the band search");
    no_div = 0;

    // FORCE
    forced = 1;
    @(negedge clk);
    @(negedge clk);
    check(state == LOAD && hold && !no_div_flag, "FORCE loads");
    repeat (4) @(negedge clk);
    check(state == TRACK && !hold, "FORCE tracks after 4 cycles");
    rat_starts = 0;
    repeat (1100) @(negedge clk);
    check(rat_starts == 0, "no rerun under FORCE");
    forced = 0;

    // TIMEOUTS
    responders_on = 0;
    run = 0;
    @(negedge clk) run = 1;
    wait (state == MEASURE);
    wait (state == LEARN_AWAY);
    check(($time - entered[MEASURE]) / 8 == 2001, "measurement gives up after 2000 cycles");
    wait (state == TRACK);
    #1;
    check((entered[TRACK] - entered[LEARN_END]) / 8 == 64,
          $sformatf("learning handshake gives up after 64 cycles, %0d", (entered[TRACK] - entered[LEARN_END]) / 8));
    responders_on = 1;

    // RESET IN EVERY PHASE
    for (int phase = BIAS; phase <= HALT; phase++) begin
      reset_all();
      if (phase == LOAD) begin
        forced = 1;
      end else if (phase == HALT) begin
        wait (state == BAND);
        no_div = 1;
      end
      if (phase == LOCKED) locked = 1;
      wait (state == phase);
      repeat (2) @(negedge clk);
      #1 reset_all();
      forced = 0;
      locked = 0;
      no_div = 0;
      repeat (3) @(negedge clk);
      check(state == BIAS, $sformatf("sequence restarts after a reset in state %0d", phase));
    end

    if (errors == 0) $display("PASS tb_sequencer");
    else $display("FAIL tb_sequencer: %0d errors", errors);
    $finish;
  end

  initial begin
    #400000;
    $display("FAIL tb_sequencer: watchdog");
    $finish;
  end

endmodule
