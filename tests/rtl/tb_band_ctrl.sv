// Self-checking test of band_ctrl: band search against a DCO model, NO_DIV, hops and step learning.
`timescale 1ns / 1fs
module tb_band_ctrl;

  logic              ref_clk = 0;
  logic              div_clk = 0;
  logic              ref_rst_n = 1;
  logic              div_rst_n = 1;
  logic              search_enable = 0;
  logic              search_start = 0;
  logic              watch = 0;
  logic        [5:0] search_band;
  logic              search_done;
  logic              no_div;
  logic        [5:0] band_live;
  logic              hold = 1;
  logic        [5:0] load_band;
  logic        [7:0] load_step_up = 8'd96;
  logic        [7:0] load_step_down = 8'd96;
  logic              track = 0;
  logic              hop_enable = 1;
  logic        [1:0] learn = 2'b00;
  logic        [8:0] integ_code = 9'd256;
  logic        [5:0] band;
  logic              shift_en;
  logic signed [8:0] shift;
  logic              boost;
  logic        [7:0] step_up, step_down;
  logic              learn_done;

  int errors = 0;
  int seed = 21;

  band_ctrl dut (.*);

  assign load_band = search_band;

  always #4 ref_clk = ~ref_clk;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      $display("FAIL %s at %0t", what, $time);
      errors++;
    end
  endtask

  // DCO AND DIVIDER
  // FINE is held at 208 during the search; BAND reaches the bank on the DIV
  // edge after it changes.
  real  f_base = 3.96e9;   // BAND 32 at FINE 256
  real  band_hz = 16.0e6;
  real  fine_hz = 150.0e3;
  logic dco_on = 1;
  logic [5:0] band_bank = 6'd32;

  function automatic real dco_hz(input int code, input real fine_code);
    return f_base + (code - 32.0) * band_hz + (fine_code - 256.0) * fine_hz;
  endfunction

  initial begin
    real period;
    #3.3;
    forever begin
      wait (dco_on);
      band_bank = band;
      div_clk = 1;
      period = 32.0e9 / dco_hz(band_bank, 208.0);
      #(period / 2);
      div_clk = 0;
      #(period / 2);
    end
  end

  // WINDOWS
  int windows [$];
  int longest = 0;
  int early_wrong = 0;

  always @(posedge ref_clk) begin
    if (dut.search_state == 2'd2 && dut.decide) begin
      windows.push_back(dut.window);
      if (dut.window != 250 && (dut.excess > -2 && dut.excess < 2)) early_wrong++;
    end
  end

  // SEARCH
  // The kept band must leave 4.000 GHz within one band step of FINE 208 with
  // the 16 MHz resolution of the last window on either side.
  task automatic search_case(input real base, input real step, input bit show);
    int   cycles, fine_needed;
    real  at_band, at_next, resolution;
    f_base = base;
    band_hz = step;
    windows.delete();
    @(negedge ref_clk) begin
      search_enable = 1;
      search_start = 1;
    end
    @(negedge ref_clk) search_start = 0;
    cycles = 1;
    while (!search_done && cycles < 3000) begin
      @(negedge ref_clk);
      cycles++;
    end
    at_band = dco_hz(search_band, 208.0);
    at_next = dco_hz(search_band + 1, 208.0);
    resolution = 4.0e9 / 250.0 + 1.0e5;
    fine_needed = $rtoi(208.0 + (4.0e9 - at_band) / fine_hz);
    if (show) begin
      string lengths = "";
      foreach (windows[k]) lengths = {lengths, $sformatf(" %0d", windows[k])};
      $display("BAND 32 at %.3f GHz, %.0f MHz bands: BAND %0d in %0d REF cycles, windows%s, FINE for 4.000 GHz %0d",
               base / 1e9, step / 1e6, search_band, cycles, lengths, fine_needed);
    end
    check(search_done, "search finished");
    check(at_band <= 4.0e9 + resolution && (search_band == 63 || at_next >= 4.0e9 - resolution),
          $sformatf("band %0d for BAND 32 at %.4f GHz", search_band, base / 1e9));
    check(fine_needed > 63 && fine_needed < 448, "4.000 GHz inside the fine range");
    check(cycles < 6 * (10 + 250) + 10, "search length");
    if (cycles > longest) longest = cycles;
    @(negedge ref_clk) search_enable = 0;
  endtask

  // HOP EXPECTATION
  task automatic expect_hop(input bit up, input int precorrection, input string what);
    int old_band;
    old_band = band;
    @(posedge div_clk);
    #0.1;
    check(band == old_band + (up ? 1 : -1) && boost && shift_en && shift == 9'(precorrection),
          {what, ": band and pre-correction"});
    @(posedge div_clk);
    #0.1;
    check(!shift_en, {what, ": one pre-correction"});
  endtask

  initial begin
    // RESET
    #1 begin
      ref_rst_n = 0;
      div_rst_n = 0;
    end
    #1;
    check(band === 6'd32 && search_band === 6'd32 && !search_done && !no_div && !boost && !shift_en &&
          step_up === 8'd96 && step_down === 8'd96 && !learn_done, "reset state");
    #20 begin
      ref_rst_n = 1;
      div_rst_n = 1;
    end

    // R1 CASES
    // At 3.96 GHz a window must run to 250 cycles to tell BAND 32 from the
    // target; at 4.05 GHz the first trial decides early.
    search_case(3.96e9, 16.0e6, 1);
    check(search_band == 6'd34 || search_band == 6'd35, "3.96 GHz at BAND 32");
    check(windows[0] > 128, "3.96 GHz: the first window runs past 128 cycles");
    search_case(4.05e9, 16.0e6, 1);
    check(search_band == 6'd29 || search_band == 6'd30, "4.05 GHz at BAND 32");

    // SWEEP OF CORNERS
    for (int k = 0; k < 60; k++)
      search_case(3.62e9 + 0.01313e9 * k, (14.0 + (k % 6)) * 1.0e6, 0);
    $display("longest search of the sweep: %0d REF cycles", longest);
    check(early_wrong == 0, "no window decided early within one edge");
    for (int k = 0; k < windows.size(); k++)
      check(windows[k] >= 1 && windows[k] <= 250, "window length");

    // NO_DIV
    watch = 1;
    f_base = 3.55e9 - (band_bank - 32.0) * band_hz + 48.0 * fine_hz;
    repeat (100) @(negedge ref_clk);
    check(!no_div, "no NO_DIV at the lowest frequency");
    dco_on = 0;
    repeat (25) @(negedge ref_clk);
    check(no_div, "NO_DIV with no divider edges");
    watch = 0;
    @(negedge ref_clk);
    check(!no_div, "NO_DIV falls when unarmed");
    dco_on = 1;
    f_base = 3.96e9;

    // HOPS IN LOCK
    @(negedge div_clk) hold = 0;
    track = 1;
    integ_code = 9'd300;
    begin
      int held_band;
      held_band = band;
      repeat (10) @(negedge div_clk);
      check(band == held_band, "no hop mid-range");
    end
    integ_code = 9'd448;
    expect_hop(1, -96, "hop up at 448");
    integ_code = 9'd300;
    repeat (300) @(negedge div_clk);
    check(band_live == band, "band_live follows");
    integ_code = 9'd63;
    expect_hop(0, 96, "hop down at 63");
    integ_code = 9'd30;
    repeat (255) @(negedge div_clk);
    check(boost, "boost lasts 256 cycles");
    @(negedge div_clk);
    check(!boost, "boost ends after 256 cycles");
    @(negedge div_clk);
    check(boost, "next hop after the boost");
    integ_code = 9'd256;
    hop_enable = 0;
    repeat (300) @(negedge div_clk);
    integ_code = 9'd500;
    repeat (20) @(negedge div_clk);
    check(!boost, "no hop while disabled");
    hop_enable = 1;
    track = 0;
    repeat (20) @(negedge div_clk);
    check(!boost, "no hop outside tracking");
    track = 1;
    integ_code = 9'd256;

    // PRE-CORRECTION VALUES
    load_step_up = 8'd101;
    load_step_down = 8'd113;
    @(negedge ref_clk) hold = 1;
    repeat (4) @(negedge div_clk);
    @(negedge div_clk) hold = 0;
    @(negedge div_clk) integ_code = 9'd460;
    @(posedge shift_en);
    #0.1 check(shift == -9'sd101, "hop up takes step_up off");
    @(negedge div_clk) integ_code = 9'd256;
    repeat (260) @(negedge div_clk);
    integ_code = 9'd40;
    @(posedge shift_en);
    #0.1 check(shift == 9'sd113, "hop down adds step_down");
    @(negedge div_clk) integ_code = 9'd256;
    repeat (260) @(negedge div_clk);

    // BAND LIMITS
    integ_code = 9'd256;
    force dut.band = 6'd63;
    @(negedge div_clk) release dut.band;
    integ_code = 9'd500;
    repeat (5) @(negedge div_clk);
    check(band == 6'd63 && !boost, "no hop above 63");
    integ_code = 9'd256;
    force dut.band = 6'd0;
    @(negedge div_clk) release dut.band;
    integ_code = 9'd10;
    repeat (5) @(negedge div_clk);
    check(band == 6'd0 && !boost, "no hop below 0");

    // LEARNING NEAR EITHER END OF FINE
    track = 0;
    for (int k = 0; k < 4; k++) begin
      int start_band, base, true_step, hop_sign;
      start_band = k < 2 ? 20 : (k == 2 ? 0 : 63);
      base = k == 0 ? 90 : (k == 1 ? 420 : (k == 2 ? 200 : 300));
      true_step = 70 + 17 * k;
      force dut.band = 6'(start_band);
      @(negedge div_clk) release dut.band;
      integ_code = 9'(base);
      repeat (3) @(negedge div_clk);

      // Away: the integrator settles one band step the other way.
      learn = 2'b01;
      @(band);
      hop_sign = band > start_band ? 1 : -1;
      check(hop_sign == (start_band == 0 ? 1 : (start_band == 63 ? -1 : (base >= 256 ? 1 : -1))),
            $sformatf("learning hop away from FINE %0d at BAND %0d", base, start_band));
      repeat (3) @(negedge div_clk);
      integ_code = 9'(base - hop_sign * true_step);
      repeat (150) @(negedge div_clk);

      // Back, then the end of learning
      learn = 2'b11;
      @(band);
      check(band == start_band, "learning hop back");
      repeat (3) @(negedge div_clk);
      integ_code = 9'(base);
      repeat (150) @(negedge div_clk);
      learn = 2'b10;
      wait (learn_done);
      #0.1;
      check(step_up == true_step && step_down == true_step,
            $sformatf("learnt steps %0d and %0d for %0d", step_up, step_down, true_step));
      learn = 2'b00;
      repeat (4) @(negedge div_clk);
      check(!learn_done, "learn_done falls");
    end

    if (errors == 0) $display("PASS tb_band_ctrl");
    else $display("FAIL tb_band_ctrl: %0d errors", errors);
    $finish;
  end

  initial begin
    #4000000;
    $display("FAIL tb_band_ctrl: watchdog");
    $finish;
  end

endmodule
