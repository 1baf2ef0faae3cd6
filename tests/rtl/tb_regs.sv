// Self-checking test of regs: reset values, writes, reads, strobes and sequence updates.
module tb_regs;

  logic       clk = 0;
  logic       rst_n = 1;
  logic [3:0] addr = '0;
  logic [7:0] wdata = '0;
  logic       we = 0;
  logic [7:0] rdata;
  logic       lock = 0, lol = 0, cal_fail = 0, no_div = 0;
  logic [3:0] state = 4'd0;
  logic [3:0] rat = 4'd5, replica = 4'd9;
  logic [5:0] band_live = 6'd41;
  logic       band_update = 0, gain_update = 0, step_update = 0;
  logic [5:0] band_value = 6'd17;
  logic [7:0] gain_value = 8'd77, step_up_value = 8'd101, step_down_value = 8'd111;
  logic       run, hold, forced, rerun, hop;
  logic [7:0] gain, step_up, step_down;
  logic [5:0] band;
  logic [8:0] fine;
  logic       rat_write, lol_clear;
  logic [4:0] dcc = 5'd19;
  logic       dcc_busy = 0, dcc_done = 1, dcc_range = 0;
  logic       dcc_write, dcc_start, dcc_stop;

  int errors = 0;

  regs dut (.*);

  always #4 clk = ~clk;

  task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk);
    addr = address;
    wdata = data;
    we = 1;
    @(negedge clk);
    we = 0;
  endtask

  task automatic expect_read(input logic [3:0] address, input logic [7:0] want, input string what);
    @(negedge clk);
    addr = address;
    #1;
    if (rdata !== want) begin
      $display("FAIL %s: address %h reads %h, expected %h", what, address, rdata, want);
      errors++;
    end
  endtask

  // Strobes last exactly the write cycle.
  int rat_writes = 0, lol_clears = 0, dcc_writes = 0, dcc_starts = 0, dcc_stops = 0;

  always @(posedge clk) begin
    if (rat_write) rat_writes++;
    if (lol_clear) lol_clears++;
    if (dcc_write) dcc_writes++;
    if (dcc_start) dcc_starts++;
    if (dcc_stop) dcc_stops++;
  end

  initial begin
    #1 rst_n = 0;
    #10 rst_n = 1;

    // RESET VALUES
    expect_read(4'h0, 8'h19, "CONTROL after reset");
    expect_read(4'h1, 8'd64, "GAIN after reset");
    expect_read(4'h2, 8'h00, "STATUS after reset");
    expect_read(4'h3, 8'd32, "BAND after reset");
    expect_read(4'h4, 8'h00, "FINE_LOW after reset");
    expect_read(4'h5, 8'h01, "FINE_HIGH after reset");
    expect_read(4'h6, 8'h95, "RAT");
    expect_read(4'h7, 8'd96, "STEP_UP after reset");
    expect_read(4'h8, 8'd96, "STEP_DOWN after reset");
    expect_read(4'h9, 8'd41, "BAND_LIVE");
    expect_read(4'ha, 8'h53, "DCC");
    for (int k = 11; k < 16; k++)
      expect_read(4'(k), 8'h00, "free address");
    if (!run || hold || forced || !rerun || !hop || fine !== 9'd256) begin
      $display("FAIL reset fields");
      errors++;
    end

    // WRITES AND READS
    write_reg(4'h0, 8'hff);
    expect_read(4'h0, 8'h1f, "CONTROL unused bits");
    if (!run || !hold || !forced || !rerun || !hop) begin
      $display("FAIL CONTROL fields");
      errors++;
    end
    write_reg(4'h0, 8'h00);
    if (run || hold || forced || rerun || hop) begin
      $display("FAIL CONTROL cleared");
      errors++;
    end
    write_reg(4'h1, 8'ha5);
    expect_read(4'h1, 8'ha5, "GAIN");
    write_reg(4'h3, 8'hff);
    expect_read(4'h3, 8'h3f, "BAND");
    write_reg(4'h4, 8'h5a);
    write_reg(4'h5, 8'hfe);
    expect_read(4'h4, 8'h5a, "FINE_LOW");
    expect_read(4'h5, 8'h00, "FINE_HIGH");
    if (fine !== 9'h05a) begin
      $display("FAIL fine field %h", fine);
      errors++;
    end
    write_reg(4'h7, 8'd120);
    write_reg(4'h8, 8'd70);
    expect_read(4'h7, 8'd120, "STEP_UP");
    expect_read(4'h8, 8'd70, "STEP_DOWN");
    if (step_up !== 8'd120 || step_down !== 8'd70 || gain !== 8'ha5 || band !== 6'h3f) begin
      $display("FAIL fields after writes");
      errors++;
    end

    // READ-ONLY AND FREE ADDRESSES
    write_reg(4'h9, 8'h00);
    write_reg(4'hb, 8'hff);
    write_reg(4'hf, 8'hff);
    expect_read(4'h9, 8'd41, "BAND_LIVE after a write");
    expect_read(4'hb, 8'h00, "free address after a write");

    // DCC
    expect_read(4'ha, 8'h53, "DCC code and DONE");
    dcc_busy = 1;
    dcc_done = 0;
    expect_read(4'ha, 8'h93, "DCC code and BUSY");
    dcc_range = 1;
    expect_read(4'ha, 8'hb3, "DCC range flag");
    write_reg(4'ha, 8'h80);
    write_reg(4'ha, 8'hc0);
    write_reg(4'ha, 8'h40);
    write_reg(4'ha, 8'h0b);
    if (dcc_starts != 2 || dcc_stops != 1 || dcc_writes != 1) begin
      $display("FAIL DCC commands: %0d starts, %0d stops, %0d writes", dcc_starts, dcc_stops, dcc_writes);
      errors++;
    end

    // STATUS
    lock = 1;
    cal_fail = 1;
    state = 4'd11;
    expect_read(4'h2, 8'hb5, "STATUS");
    lock = 0;
    lol = 1;
    cal_fail = 0;
    no_div = 1;
    state = 4'd13;
    expect_read(4'h2, 8'hda, "STATUS");

    // STROBES
    write_reg(4'h6, 8'h03);
    write_reg(4'h2, 8'h01);
    write_reg(4'h2, 8'h02);
    if (rat_writes != 1 || lol_clears != 1) begin
      $display("FAIL strobes: %0d RAT writes, %0d LOL clears", rat_writes, lol_clears);
      errors++;
    end

    // SEQUENCE UPDATES WIN OVER THE BUS
    @(negedge clk) begin
      addr = 4'h1;
      wdata = 8'h11;
      we = 1;
      gain_update = 1;
      band_update = 1;
      step_update = 1;
    end
    @(negedge clk) begin
      we = 0;
      gain_update = 0;
      band_update = 0;
      step_update = 0;
    end
    expect_read(4'h1, 8'd77, "GAIN from gain_cal");
    expect_read(4'h3, 8'd17, "BAND from the search");
    expect_read(4'h7, 8'd101, "STEP_UP learnt");
    expect_read(4'h8, 8'd111, "STEP_DOWN learnt");

    if (errors == 0) $display("PASS tb_regs");
    else $display("FAIL tb_regs: %0d errors", errors);
    $finish;
  end

endmodule
