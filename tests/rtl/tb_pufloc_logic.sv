// Self-checking test of pufloc_logic closed around a behavioural DCO, divider, TDC and replica.
`timescale 1ns / 1fs
module tb_pufloc_logic;

  logic        ref_clk = 0;
  logic        div_clk = 0;
  logic        rst_n = 1;
  logic        cmp = 0;
  logic        dcc_cmp = 0;
  logic [31:0] q = 32'h0000ffff;
  logic        q_ref = 1;         // the DIV edges stay in REF's high half
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_we = 0;
  logic [7:0]  reg_rdata;
  logic [5:0]  band;
  logic [8:0]  fine;
  logic [30:0] ft;
  logic [3:0]  fb, rat, replica;
  logic        search, cmp_en, lock, lol, cal_fail, running;
  logic [4:0]  dcc;
  logic        dcc_cmp_en;

  int errors = 0;

  pufloc_logic dut (.*);

  // A rerun every 2^12 REF cycles keeps the run short.
  defparam dut.u_sequencer.RERUN_BITS = 12;

  // STATES
  localparam int BIAS = 1, RAT = 2, BAND = 3, RELEASE = 4, ACQUIRE = 5, MEASURE = 6;
  localparam int LEARN_AWAY = 7, LEARN_BACK = 8, LEARN_END = 9, TRACK = 10, LOCKED = 11;
  localparam int LOAD = 12, HALT = 13;

  // REF
  // Rising edges at 4 + 8k ns.
  always #4 ref_clk = ~ref_clk;

  // DCO, DIVIDER AND TDC
  // FINE acts from the DIV edge on which it changes, BAND from the next one
  // through the retiming flop beside the bank. The TDC reads ones = 17 when
  // DIV lags REF by 2 ns to 2 ns + step, and saturates outside its range.
  real  f_base   = 3.96e9;   // BAND 32, FINE 256
  real  band_hz  = 16.0e6;
  real  fine_hz  = 150.0e3;
  real  drift_hz = 0.0;      // per ns from drift_start
  real  drift_start = 0.0;
  real  step_ns  = 0.007;
  real  spread   = 0.046;    // resistor spread seen by the replica
  logic dco_on   = 1;
  real  phase_ps [$];        // DIV lateness at each edge

  logic [5:0] band_bank = 6'd32;
  real        t_div = 22.0;

  function automatic int tdc_ones(input real t);
    real x;
    int  value;
    x = t - 4.0 - 8.0 * $floor((t - 2.0) / 8.0) - 2.0;
    value = $rtoi($floor(x / step_ns + 1000.0)) - 1000 + 17;
    return value < 0 ? 0 : (value > 32 ? 32 : value);
  endfunction

  function automatic real dco_hz();
    return f_base + drift_hz * ($realtime - drift_start) + (band_bank - 32.0) * band_hz + (fine - 256.0) * fine_hz;
  endfunction

  initial begin
    real period, x;
    int  ones;
    forever begin
      wait (dco_on);
      if ($realtime > t_div) t_div = $realtime + 0.5;
      #(t_div - $realtime);
      band_bank = band;
      div_clk = 1;
      ones = tdc_ones(t_div);
      x = t_div - 4.0 - 8.0 * $floor((t_div - 2.0) / 8.0) - 2.0;
      phase_ps.push_back(x * 1000.0);
      if (phase_ps.size() > 4096) void'(phase_ps.pop_front());
      #0.1;
      period = 32.0e9 / dco_hz();
      #0.9;
      q = ones == 0 ? '0 : 32'(64'hffffffff >> (32 - ones));
      #(period / 2 - 1.0);
      div_clk = 0;
      t_div = t_div + period;
    end
  end

  // REPLICA AND COMPARATOR
  // The comparator decides on the third REF edge after a code or SEARCH change.
  logic [3:0] replica_seen [2];
  logic       search_seen [2];

  initial begin
    replica_seen[0] = 4'd8;
    replica_seen[1] = 4'd8;
    search_seen[0] = 0;
    search_seen[1] = 0;
  end

  always @(posedge ref_clk) begin
    if (cmp_en)
      cmp <= #1 (0.823 + 0.025 * replica_seen[1] + 0.0127 * search_seen[1]) * (1.0 + spread) > 1.0;
    replica_seen[1] <= replica_seen[0];
    search_seen[1]  <= search_seen[0];
    replica_seen[0] <= replica;
    search_seen[0]  <= search;
  end

  function automatic int expected_rat(input real value);
    int code;
    real r;
    r = 1.0 + value;
    if ((0.823 + 0.025 * 8 + 0.0127) * r > 1.0) begin
      code = 8;
      while (code > 0 && (0.823 + 0.025 * (code - 1) + 0.0127) * r > 1.0) code--;
    end else begin
      code = 9;
      while (code < 15 && (0.823 + 0.025 * code + 0.0127) * r < 1.0) code++;
    end
    return code;
  endfunction

  // UNKNOWN OUTPUTS
  // Each output is tested alone, because Icarus 13 can report a concatenation
  // of three or more known vectors as unknown.
  int unknown = 0;

  always @(negedge ref_clk) begin
    if ($isunknown(band) || $isunknown(fine) || $isunknown(ft) || $isunknown(fb) ||
        $isunknown(rat) || $isunknown(replica) || $isunknown(search) || $isunknown(cmp_en) ||
        $isunknown(lock) || $isunknown(lol) || $isunknown(cal_fail) || $isunknown(reg_rdata) ||
        $isunknown(dcc) || $isunknown(dcc_cmp_en)) begin
      if (unknown < 5)
        $display("FAIL unknown output at %0t: band=%b fine=%b rat=%b replica=%b", $time, band, fine, rat, replica);
      unknown++;
    end
  end

  // FINE BANK LINES
  // FT and FB leave their own flops and must decode FINE after every DIV edge.
  int decode_errors = 0;

  always @(negedge div_clk) begin
    logic [30:0] lines;
    for (int k = 0; k < 31; k++) lines[k] = k < fine[8:4];
    if (!$isunknown(fine) && (ft !== lines || fb !== fine[3:0])) begin
      if (decode_errors < 5)
        $display("FAIL FT %h and FB %0d against FINE %0d at %0t", ft, fb, fine, $time);
      decode_errors++;
    end
  end

  // CHECKS
  task automatic check(input bit condition, input string what);
    if (!condition) begin
      $display("FAIL %s at %0t", what, $realtime);
      errors++;
    end
  endtask

  // cmp_en must be high while SEARCH is and never while no search runs.
  always @(negedge ref_clk) begin
    if (search && !cmp_en) begin
      $display("FAIL SEARCH high with CMPEN low at %0t", $time);
      errors++;
    end
  end

  // BUS
  task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1;
    @(negedge ref_clk);
    reg_we = 0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #1 data = reg_rdata;
  endtask

  task automatic reset_chip();
    rst_n = 0;
    #20;
    @(negedge ref_clk);
    rst_n = 1;
    repeat (2) @(negedge ref_clk);
  endtask

  function automatic real peak_phase(input int last);
    real peak = 0;
    for (int k = phase_ps.size() - last; k < phase_ps.size(); k++)
      if ($abs(phase_ps[k]) > peak) peak = $abs(phase_ps[k]);
    return peak;
  endfunction

  // Filled in by the first cold start
  int phase_time [16];
  int lock_ns;

  always @(dut.u_sequencer.state) phase_time[dut.u_sequencer.state] = $time;

  // COLD START
  task automatic cold_start(input real base, input real step, input real resistor, output int lock_at);
    int start;
    f_base = base;
    step_ns = step;
    spread = resistor;
    reset_chip();
    start = $time;
    lock_at = -1;
    fork
      begin
        wait (lock);
        lock_at = $time - start;
      end
      #25000;
    join_any
    disable fork;
  endtask

  logic [7:0] value;
  int         lock_at, gain_word, band_before, hops;
  real        expected_gain, peak;

  initial begin
    $timeformat(-9, 1, " ns", 12);

    // RESET STATE
    #0.5 rst_n = 0;
    #0.5;
    check(band === 6'd32 && fine === 9'd256 && rat === 4'd8 && replica === 4'd8, "reset codes");
    check(search === 0 && cmp_en === 0 && lock === 0 && lol === 0 && cal_fail === 0, "reset flags");

    // COLD START AT TYPICAL
    // BAND 32 gives 3.96 GHz, so 4.000 GHz needs BAND 34 with FINE near 309.
    cold_start(3.96e9, 0.007, 0.046, lock_at);
    $display("lock after %0d ns; bias %0d, rat %0d, band %0d, acquire %0d, measure %0d, learn %0d ns",
             lock_at, phase_time[RAT] - phase_time[BIAS], phase_time[BAND] - phase_time[RAT],
             phase_time[ACQUIRE] - phase_time[BAND], phase_time[MEASURE] - phase_time[ACQUIRE],
             phase_time[LEARN_AWAY] - phase_time[MEASURE], phase_time[TRACK] - phase_time[LEARN_AWAY]);
    check(lock_at > 0 && lock_at < 20000, "lock within 20 us");
    check(phase_time[TRACK] - phase_time[LEARN_END] == 9 * 8, "LEARN_END of 9 cycles");
    check(rat === 4'(expected_rat(0.046)) && replica === rat && !cal_fail, "tuned code");
    // A search can end one band either side of the nearest, within FINE's reach.
    check((band === 6'd34 || band === 6'd35) && fine > 9'd63 && fine < 9'd448, "band after the search");
    read_reg(4'h1, value);
    gain_word = value;
    $display("gain word %0d, learnt steps up %0d down %0d, fine %0d", gain_word,
             dut.u_band_ctrl.step_up, dut.u_band_ctrl.step_down, fine);
    check(gain_word >= 61 && gain_word <= 67, "gain word near 64 at 7 ps and 150 kHz");
    read_reg(4'h7, value);
    check(value >= 104 && value <= 110, "learnt step up near 107");
    read_reg(4'h8, value);
    check(value >= 104 && value <= 110, "learnt step down near 107");
    read_reg(4'h2, value);
    check(value === {4'(LOCKED), 4'b0001}, "STATUS in lock");
    read_reg(4'h9, value);
    check(value === {2'b00, band}, "BAND_LIVE");

    // TEMPERATURE RAMP WITH HOPS AND RERUNS
    // The DCO falls 0.4 MHz a microsecond, so FINE climbs and hops the band up.
    band_before = band;
    drift_start = $realtime;
    drift_hz = -0.4e6 / 1000.0;
    fork
      begin
        repeat (25) begin
          #10000;
          check(lock && !lol, "lock held through the ramp");
        end
      end
      forever begin
        @(band);
        hops++;
        #3000;
        peak = peak_phase(300);
        $display("hop to band %0d at %0t, peak phase error %.1f ps", band, $realtime, peak);
        check(peak < 25.0, "phase error across a hop below 25 ps");
      end
    join_any
    disable fork;
    check(hops >= 2 && band > band_before, "band hops up during the ramp");
    f_base = f_base + drift_hz * ($realtime - drift_start);
    drift_hz = 0.0;

    // RERUN FAILURE KEEPS THE CODE
    begin
      logic [3:0] code_before;
      code_before = rat;
      spread = -0.20;
      wait (search);
      wait (!cmp_en);
      #1;
      check(cal_fail && rat === code_before && replica === 4'd15, "failed rerun keeps the interpolator code");
      check(lock && !lol, "lock held through a failed rerun");
      spread = 0.0;
      wait (search);
      wait (!cmp_en);
      #1;
      check(!cal_fail && rat === 4'(expected_rat(0.0)), "rerun moves the code once at the end");
    end

    // LOSS OF LOCK
    // A 2 ns phase step holds the TDC at its end for far more than 16 cycles.
    t_div = t_div + 2.0;
    #500;
    check(lol && !lock, "LOL after a phase step");
    band_before = band;
    #20000;
    read_reg(4'h2, value);
    check(value[1] && lock, "LOL sticky after the loop locks again");
    check(band === band_before, "no hop on a phase transient");
    write_reg(4'h2, 8'h02);
    #100;
    read_reg(4'h2, value);
    check(!value[1] && !lol && lock, "LOL cleared by a write");

    // DCO WITHOUT EDGES
    dco_on = 0;
    #1000;
    read_reg(4'h2, value);
    check(value[3] && value[7:4] == 4'(HALT) && !lock, "NO_DIV and a halted sequence");
    dco_on = 1;

    // FORCED START
    // BAND 35 and FINE 203 give 4.000 GHz; the preset is two codes off.
    f_base = 3.96e9;
    reset_chip();
    write_reg(4'h3, 8'd35);
    write_reg(4'h4, 8'd205);
    write_reg(4'h5, 8'd00);
    write_reg(4'h1, 8'd64);
    write_reg(4'h6, 8'd06);
    write_reg(4'h0, 8'h1d);
    // The loop starts at tracking gains, so DIV is placed 20 ps late as a bench would.
    @(posedge running);
    #0.1;
    check(fine === 9'd205, "forced FINE when the datapath is released");
    t_div = 8.0 * $floor(($realtime - 4.0) / 8.0) + 4.0 + 16.0 + 2.0 + 0.02;
    #200;
    check(band === 6'd35 && rat === 4'd6 && replica === 4'd6 && !search && !cmp_en, "forced codes");
    read_reg(4'h2, value);
    check(value[7:4] == 4'(TRACK) || value[7:4] == 4'(LOCKED), "forced start tracks at once");
    #2000;
    check(lock, "lock from the forced codes");

    // RESISTOR 20 % LOW
    cold_start(3.96e9, 0.007, -0.20, lock_at);
    check(cal_fail && rat === 4'd15, "CAL_FAIL with the resistor 20 % low");

    // GAIN AT BOTH ENDS OF THE TDC STEP
    // The last two cases are the fastest and the slowest measurement.
    for (int k = 0; k < 4; k++) begin
      real tdc_step;
      tdc_step = k % 2 == 0 ? 0.0045 : 0.011;
      fine_hz = k < 2 ? 150.0e3 : (k == 2 ? 190.0e3 : 115.0e3);
      cold_start(4.02e9, tdc_step, 0.0, lock_at);
      read_reg(4'h1, value);
      expected_gain = 64.0 * (tdc_step / 0.007) * (150.0e3 / fine_hz);
      $display("step %.1f ps, %.0f kHz: gain word %0d, expected %.1f, lock after %0d ns, measure %0d ns",
               tdc_step * 1000.0, fine_hz / 1e3, value, expected_gain, lock_at,
               phase_time[LEARN_AWAY] - phase_time[MEASURE]);
      check($abs(value - expected_gain) <= 0.06 * expected_gain, "gain word within 6 %");
      check(lock_at > 0 && lock_at < 20000, "lock within 20 us");
    end
    fine_hz = 150.0e3;

    // RESET IN EVERY PHASE
    for (int phase = BIAS; phase <= LOCKED; phase++) begin
      f_base = 3.96e9;
      step_ns = 0.007;
      spread = 0.046;
      reset_chip();
      wait (dut.u_sequencer.state == phase);
      #37;
      rst_n = 0;
      #0.5;
      check(band === 6'd32 && fine === 9'd256 && rat === 4'd8 && replica === 4'd8 &&
            search === 0 && cmp_en === 0 && lock === 0 && cal_fail === 0,
            $sformatf("reset in state %0d", phase));
    end
    cold_start(3.96e9, 0.007, 0.046, lock_at);
    check(lock_at > 0 && lock_at < 20000, "lock after the resets");

    $display("unknown outputs: %0d", unknown);
    if (errors == 0 && unknown == 0 && decode_errors == 0) $display("PASS tb_pufloc_logic");
    else $display("FAIL tb_pufloc_logic: %0d errors, %0d unknown, %0d decodes", errors, unknown, decode_errors);
    $finish;
  end

  initial begin
    #2000000;
    $display("FAIL tb_pufloc_logic: watchdog");
    $finish;
  end

endmodule
