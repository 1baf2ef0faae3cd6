// Testbench wrapper that packs pufloc_logic into 32-bit words for ngspice d_cosim.
module pufloc_cosim (
  input  logic [31:0] in_word0,
  input  logic [31:0] in_word1,
  input  logic [31:0] in_word2,
  output logic [31:0] out_word0,
  output logic [31:0] out_word1,
  output logic [31:0] out_word2
);

  // PIN ORDER
  // The d_cosim shim maps element 0 of its node vector to bit 31 of the first
  // word, so the [0:63] ranges below count in the same order as the nodes of
  // the d_cosim line in logic_cosim. Verilator lists ports by size and then
  // in declaration order, and these names also sort alphabetically in that
  // order.
  /* verilator lint_off ASCRANGE */
  logic [0:95] pin_in;
  logic [0:95] pin_out;
  /* verilator lint_on ASCRANGE */

  assign pin_in = {in_word0, in_word1, in_word2};
  assign {out_word0, out_word1, out_word2} = pin_out;

  // INPUTS
  logic        ref_clk, rst_n, mode, dcc_mode, q_ref;
  logic [31:0] q;
  logic [5:0]  band_preset;
  logic [8:0]  fine_preset;
  logic [7:0]  gain_preset;
  logic [3:0]  rat_preset;

  assign ref_clk = pin_in[0];
  assign rst_n   = pin_in[2];
  assign mode    = pin_in[36];

  // Elements 64 and 65 are the duty comparator and the trim request, and 66
  // is the REF sample. The rest of the third word has no use yet.
  assign dcc_mode = pin_in[65];
  assign q_ref    = pin_in[66];

  always_comb begin
    for (int k = 0; k < 32; k++) q[k]           = pin_in[4 + k];
    for (int k = 0; k < 6; k++)  band_preset[k] = pin_in[37 + k];
    for (int k = 0; k < 9; k++)  fine_preset[k] = pin_in[43 + k];
    for (int k = 0; k < 8; k++)  gain_preset[k] = pin_in[52 + k];
    for (int k = 0; k < 4; k++)  rat_preset[k]  = pin_in[60 + k];
  end

  // BUS MASTER
  // In forced mode the presets are written on the third to eighth REF rising
  // edges after RSTN rises, the first edges on which the register block is
  // out of reset. A trim request writes TRIM to the DCC register on the third
  // edge, or on the ninth in forced mode.
  logic [3:0] step;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;
  logic [7:0] fine_low;
  logic       fine_high;

  assign {fine_high, fine_low} = fine_preset;

  // Read data has no node in the deck.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] reg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      step <= '0;
    else if (step != 4'd9)
      step <= step + 1'b1;
  end

  always_comb begin
    reg_we    = mode && step >= 4'd2 && step <= 4'd7;
    reg_addr  = 4'h0;
    reg_wdata = 8'h00;
    if (dcc_mode && step == (mode ? 4'd8 : 4'd2)) begin
      reg_we    = 1'b1;
      reg_addr  = 4'hA;
      reg_wdata = 8'h80;
    end else case (step)
      4'd2: begin reg_addr = 4'h3; reg_wdata = {2'b00, band_preset}; end
      4'd3: begin reg_addr = 4'h4; reg_wdata = fine_low; end
      4'd4: begin reg_addr = 4'h5; reg_wdata = {7'b0000000, fine_high}; end
      4'd5: begin reg_addr = 4'h1; reg_wdata = gain_preset; end
      4'd6: begin reg_addr = 4'h6; reg_wdata = {4'b0000, rat_preset}; end
      4'd7: begin reg_addr = 4'h0; reg_wdata = 8'h05; end  // RUN and FORCE: no hops, no reruns
      default: ;
    endcase
  end

  // LOGIC
  logic [5:0]  band;
  logic [8:0]  fine;
  logic [30:0] ft;
  logic [3:0]  fb, rat, replica;
  logic        search, cmp_en, lock, lol, cal_fail, running;
  logic [4:0]  dcc;
  logic        dcc_cmp_en;

  pufloc_logic u_logic (
    .ref_clk   (ref_clk),
    .div_clk   (pin_in[1]),
    .rst_n     (rst_n),
    .cmp       (pin_in[3]),
    .dcc_cmp   (pin_in[64]),
    .q         (q),
    .q_ref     (q_ref),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_we    (reg_we),
    .reg_rdata (reg_rdata),
    .band      (band),
    .fine      (fine),
    .ft        (ft),
    .fb        (fb),
    .rat       (rat),
    .replica   (replica),
    .search    (search),
    .cmp_en    (cmp_en),
    .lock      (lock),
    .lol       (lol),
    .cal_fail  (cal_fail),
    .dcc       (dcc),
    .dcc_cmp_en(dcc_cmp_en),
    .running   (running)
  );

  // PRESETS UNTIL THE FIRST UPDATE
  // In forced mode the pins show the presets from the start of the run, reset
  // included, until the filter's first update, when the logic holds the same
  // codes. A deck can then start the loop at its codes without the reset codes
  // reaching the banks first.
  logic        released;
  logic        show_presets;
  logic [5:0]  band_pin;
  logic [8:0]  fine_pin;
  logic [30:0] ft_preset, ft_pin;
  logic [3:0]  fb_preset, fb_pin, rat_pin, replica_pin;

  always_ff @(posedge pin_in[1] or negedge rst_n) begin
    if (!rst_n)
      released <= 1'b0;
    else if (running)
      released <= 1'b1;
  end

  fine_decode u_preset_decode (.fine(fine_preset), .ft(ft_preset), .fb(fb_preset));

  assign show_presets = mode && !released;
  assign band_pin     = show_presets ? band_preset : band;
  assign fine_pin     = show_presets ? fine_preset : fine;
  assign ft_pin       = show_presets ? ft_preset : ft;
  assign fb_pin       = show_presets ? fb_preset : fb;
  assign rat_pin      = show_presets ? rat_preset : rat;
  assign replica_pin  = show_presets ? rat_preset : replica;

  // OUTPUTS
  // Elements 54 to 63 are probes: FINE in binary and the release of the datapath.
  always_comb begin
    pin_out = '0;
    for (int k = 0; k < 6; k++)  pin_out[k]      = band_pin[k];
    for (int k = 0; k < 31; k++) pin_out[6 + k]  = ft_pin[k];
    for (int k = 0; k < 4; k++)  pin_out[37 + k] = fb_pin[k];
    for (int k = 0; k < 4; k++)  pin_out[41 + k] = rat_pin[k];
    for (int k = 0; k < 4; k++)  pin_out[45 + k] = replica_pin[k];
    pin_out[49] = search;
    pin_out[50] = cmp_en;
    pin_out[51] = lock;
    pin_out[52] = lol;
    pin_out[53] = cal_fail;
    for (int k = 0; k < 9; k++)  pin_out[54 + k] = fine_pin[k];
    pin_out[63] = released;
    for (int k = 0; k < 5; k++)  pin_out[64 + k] = dcc[k];
    pin_out[69] = dcc_cmp_en;
  end

endmodule
