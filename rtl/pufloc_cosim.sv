// Wrapper that packs pufloc_logic into 32-bit words for ngspice d_cosim.
module pufloc_cosim (
  input  logic [31:0] in_word0,
  input  logic [31:0] in_word1,
  output logic [31:0] out_word0,
  output logic [31:0] out_word1
);

  // PIN ORDER
  // The d_cosim shim maps element 0 of its node vector to bit 31 of the first
  // word, so the [0:63] ranges below count in the same order as the nodes of
  // the d_cosim line in logic_cosim. Verilator lists ports by size and then
  // in declaration order, and these names also sort alphabetically in that
  // order.
  /* verilator lint_off ASCRANGE */
  logic [0:63] pin_in;
  logic [0:63] pin_out;
  /* verilator lint_on ASCRANGE */

  assign pin_in = {in_word0, in_word1};
  assign {out_word0, out_word1} = pin_out;

  // INPUTS
  logic [31:0] q;
  logic [5:0]  band_preset;
  logic [8:0]  fine_preset;
  logic [7:0]  gain;
  logic [3:0]  rat_preset;

  always_comb begin
    for (int k = 0; k < 32; k++) q[k]           = pin_in[4 + k];
    for (int k = 0; k < 6; k++)  band_preset[k] = pin_in[36 + k];
    for (int k = 0; k < 9; k++)  fine_preset[k] = pin_in[42 + k];
    for (int k = 0; k < 8; k++)  gain[k]        = pin_in[51 + k];
    for (int k = 0; k < 4; k++)  rat_preset[k]  = pin_in[59 + k];
  end

  // LOGIC
  logic [5:0]  band;
  logic [8:0]  fine;
  logic [30:0] ft;
  logic [3:0]  fb;
  logic [3:0]  rat;
  logic        search, cal_fail, rat_done;

  pufloc_logic u_logic (
    .ref_clk     (pin_in[0]),
    .div_clk     (pin_in[1]),
    .rst_n       (pin_in[2]),
    .cmp         (pin_in[3]),
    .q           (q),
    .band_preset (band_preset),
    .fine_preset (fine_preset),
    .gain        (gain),
    .rat_preset  (rat_preset),
    .run_rat     (pin_in[63]),
    .band        (band),
    .fine        (fine),
    .ft          (ft),
    .fb          (fb),
    .rat         (rat),
    .search      (search),
    .cal_fail    (cal_fail),
    .rat_done    (rat_done)
  );

  // OUTPUTS
  // Elements 48 to 56 carry the fine code in binary for probing. The rest are 0.
  always_comb begin
    pin_out = '0;
    for (int k = 0; k < 6; k++)  pin_out[k]      = band[k];
    for (int k = 0; k < 31; k++) pin_out[6 + k]  = ft[k];
    for (int k = 0; k < 4; k++)  pin_out[37 + k] = fb[k];
    for (int k = 0; k < 4; k++)  pin_out[41 + k] = rat[k];
    pin_out[45] = search;
    pin_out[46] = cal_fail;
    pin_out[47] = rat_done;
    for (int k = 0; k < 9; k++)  pin_out[48 + k] = fine[k];
  end

endmodule
