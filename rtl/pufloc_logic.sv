// PUFLOC logic for the first loop: RAT search, TDC decode, PI filter, fine decode.
module pufloc_logic (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,        // asynchronous, active low
  input  logic        cmp,
  input  logic [31:0] q,
  input  logic [5:0]  band_preset,
  input  logic [8:0]  fine_preset,
  input  logic [7:0]  gain,
  input  logic [3:0]  rat_preset,
  input  logic        run_rat,
  output logic [5:0]  band,
  output logic [8:0]  fine,
  output logic [30:0] ft,
  output logic [3:0]  fb,
  output logic [3:0]  rat,
  output logic        search,
  output logic        cal_fail,
  output logic        rat_done
);

  // REF DOMAIN
  logic       ref_run;
  logic       started;
  logic       start;
  logic [3:0] search_rat;
  logic       search_on, search_done, search_fail;

  bit_sync u_ref_reset (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_run));

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      started <= 1'b0;
    else if (ref_run)
      started <= 1'b1;
  end

  assign start = ref_run && !started && run_rat;

  rat_ctrl u_rat_ctrl (
    .clk      (ref_clk),
    .rst_n    (rst_n),
    .start    (start),
    .cmp      (cmp),
    .rat      (search_rat),
    .search   (search_on),
    .done     (search_done),
    .cal_fail (search_fail)
  );

  assign rat      = (run_rat && ref_run) ? search_rat : rat_preset;
  assign search   = run_rat && search_on;
  assign cal_fail = run_rat && search_fail;
  assign rat_done = run_rat ? search_done : ref_run;

  // DIV DOMAIN
  // RATDONE is a level that stays high, so two flops carry it across.
  logic              div_run;
  logic signed [6:0] error;

  bit_sync u_div_run (.clk(div_clk), .rst_n(rst_n), .d(rat_done), .q(div_run));

  tdc_decode u_tdc_decode (.q(q), .error(error));

  pi_filter u_pi_filter (
    .clk     (div_clk),
    .rst_n   (rst_n),
    .error   (error),
    .gain    (gain),
    .acquire (1'b0),
    .hold    (1'b0),
    .load    (!div_run),
    .preset  (fine_preset),
    .fine    (fine)
  );

  fine_decode u_fine_decode (.fine(fine), .ft(ft), .fb(fb));

  // BAND
  assign band = band_preset;

endmodule
