// Self-checking test that FT and FB leave pufloc_logic from DIV flops, glitch-free across unit crossings.
`timescale 1ns / 1ps
module tb_fine_outputs;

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

  // CLOCKS
  // REF rises at 4 + 8k ns, DIV 2 ns later.
  always #4 ref_clk = ~ref_clk;

  initial begin
    #2;
    forever #4 div_clk = ~div_clk;
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      if (errors < 10) $display("FAIL %s at %0t", what, $realtime);
      errors++;
    end
  endtask

  function automatic logic [30:0] thermometer(input logic [8:0] code);
    logic [30:0] lines;
    for (int k = 0; k < 31; k++) lines[k] = k < code[8:4];
    return lines;
  endfunction

  // EVERY CYCLE
  // FT and FB must equal the decode of FINE after every DIV edge and may only
  // move in the time step of a DIV rising edge.
  realtime last_rise = -1.0;
  bit      watching = 0;
  int      cycles = 0;
  int      off_edge = 0;

  always @(posedge div_clk) last_rise = $realtime;

  always @(ft or fb) begin
    if (watching && $realtime != last_rise) begin
      if (off_edge < 10) $display("FAIL FT or FB moved between DIV edges at %0t: fine=%0d ft=%h fb=%0d",
                                  $realtime, fine, ft, fb);
      off_edge++;
    end
  end

  always @(negedge div_clk) begin
    if (watching) begin
      check(!$isunknown(ft) && !$isunknown(fb), "FT and FB known");
      check(ft === thermometer(fine) && fb === fine[3:0],
            $sformatf("FT %h and FB %0d decode FINE %0d", ft, fb, fine));
      cycles++;
    end
  end

  // SKEWED FINE BITS
  // At each unit crossing the FINE flops are made to switch one bit at a
  // time, as unequal clock-to-output delays would, alternately from the
  // lowest bit and from the highest. Every intermediate code is held for
  // 0.1 ns. FT and FB must hold the new code throughout, so they cannot be
  // decoded from FINE after its flops.
  logic [8:0] fine_before = 9'd256;
  int         crossed_up [32];
  int         crossed_down [32];
  int         walks = 0;

  always @(posedge div_clk) begin
    logic [8:0] old_code, new_code, code;
    old_code = fine_before;
    #0.2;
    new_code = fine;
    fine_before = new_code;
    if (watching && old_code[8:4] != new_code[8:4]) begin
      for (int unit = 1; unit < 32; unit++) begin
        if (old_code[8:4] < unit && new_code[8:4] >= unit) crossed_up[unit]++;
        if (old_code[8:4] >= unit && new_code[8:4] < unit) crossed_down[unit]++;
      end
      code = old_code;
      force dut.u_pi_filter.fine = code;
      #0.1;
      check(ft === thermometer(new_code) && fb === new_code[3:0], "FT and FB with FINE at its old code");
      for (int step = 0; step < 9; step++) begin
        int b;
        b = walks % 2 == 0 ? step : 8 - step;
        if (code[b] != new_code[b]) begin
          code[b] = new_code[b];
          force dut.u_pi_filter.fine = code;
          #0.1;
          check(ft === thermometer(new_code) && fb === new_code[3:0],
                $sformatf("FT and FB with FINE passing %0d on its way from %0d to %0d", code, old_code, new_code));
        end
      end
      release dut.u_pi_filter.fine;
      walks++;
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

  // Q WORDS
  // The word for each cycle is placed 1 ns after the DIV edge, as the samplers do.
  task automatic drive(input int count, input int ones);
    repeat (count) begin
      int value;
      @(posedge div_clk);
      value = ones < 0 ? $urandom_range(32) : ones;
      #1 q = value == 0 ? '0 : 32'(64'hffffffff >> (32 - value));
    end
  endtask

  initial begin
    int         missing;
    logic [8:0] held;
    $timeformat(-9, 1, " ns", 12);

    // RESET
    #0.5 rst_n = 0;
    #0.5;
    check(fine === 9'd256 && ft === thermometer(9'd256) && fb === 4'd0, "reset codes");
    #39 rst_n = 1;
    watching = 1;

    // FORCED START AT THE CROSSING FROM 255 TO 256
    write_reg(4'h3, 8'd32);
    write_reg(4'h4, 8'd255);
    write_reg(4'h5, 8'd0);
    write_reg(4'h1, 8'd64);
    write_reg(4'h0, 8'h05);
    @(posedge running);

    // Random words first, then ramps that run FINE into both rails and back.
    drive(2000, -1);
    drive(1500, 32);
    drive(2600, 0);
    drive(1300, 32);
    drive(300, -1);

    // HOLD freezes FINE.
    write_reg(4'h0, 8'h07);
    drive(4, -1);
    held = fine;
    drive(50, -1);
    check(fine === held, "FINE still under HOLD");
    write_reg(4'h0, 8'h05);
    drive(300, -1);

    // A restart holds the datapath and loads the preset.
    write_reg(4'h0, 8'h00);
    write_reg(4'h4, 8'd16);
    write_reg(4'h0, 8'h05);
    @(posedge running);
    #0.1;
    check(fine === 9'd16, "preset loaded by the restart");
    drive(100, -1);

    watching = 0;
    #20;
    missing = 0;
    for (int unit = 1; unit < 32; unit++)
      if (crossed_up[unit] == 0 || crossed_down[unit] == 0) begin
        missing++;
        $display("unit %0d: up %0d down %0d", unit, crossed_up[unit], crossed_down[unit]);
      end
    $display("%0d DIV cycles, %0d unit crossings walked bit by bit, 255 to 256 %0d times, 256 to 255 %0d times",
             cycles, walks, crossed_up[16], crossed_down[16]);
    check(missing == 0, $sformatf("%0d unit boundaries not crossed both ways", missing));
    check(off_edge == 0, $sformatf("%0d changes of FT or FB between DIV edges", off_edge));

    if (errors == 0) $display("PASS tb_fine_outputs");
    else $display("FAIL tb_fine_outputs: %0d errors", errors);
    $finish;
  end

  initial begin
    #200000;
    $display("FAIL tb_fine_outputs: watchdog");
    $finish;
  end

endmodule
