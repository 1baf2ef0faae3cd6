// PUFLOC logic: sequencer, tuning, band control, loop filter and registers.
module pufloc_logic #(
  parameter int SEARCH_FINE = 208  // FINE held during the band search
) (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,        // asynchronous assert, released per domain
  input  logic        cmp,
  input  logic        dcc_cmp,      // duty detector comparator, 1 above 50 %
  input  logic [31:0] q,
  input  logic        q_ref,        // REF sampled with q, low while REF was low
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,
  output logic [5:0]  band,
  output logic [8:0]  fine,
  output logic [30:0] ft,
  output logic [3:0]  fb,
  output logic [3:0]  rat,
  output logic [3:0]  replica,
  output logic        search,
  output logic        cmp_en,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic [4:0]  dcc,
  output logic        dcc_cmp_en,
  output logic        running       // probe: the DIV datapath is released
);

  // RESETS
  logic ref_rst_n, div_rst_n;

  bit_sync u_ref_reset (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));
  bit_sync u_div_reset (.clk(div_clk), .rst_n(rst_n), .d(1'b1), .q(div_rst_n));

  // REF DOMAIN
  logic       run, hold_bit, forced, rerun_enable, hop_bit;
  logic [7:0] gain_reg, step_up_reg, step_down_reg;
  logic [5:0] band_reg, search_band, band_live;
  logic [8:0] fine_reg;
  logic       rat_write, lol_clear;
  logic [3:0] state;
  logic       hold, acquire, measure, track, searching, watch;
  logic [1:0] learn;
  logic       rat_enable, rat_start, rat_rerun, rat_busy, rat_done;
  logic       search_enable, search_start, search_done, no_div, no_div_flag;
  logic       band_update, gain_update, step_update;
  logic       lock_ref, lol_ref, measure_done_ref, learn_done_ref;
  logic [7:0] div_gain, div_step_up, div_step_down;
  logic       dcc_write, dcc_command, dcc_start, dcc_stop, dcc_busy, dcc_done, dcc_range;

  regs u_regs (
    .clk             (ref_clk),
    .rst_n           (ref_rst_n),
    .addr            (reg_addr),
    .wdata           (reg_wdata),
    .we              (reg_we),
    .rdata           (reg_rdata),
    .lock            (lock),
    .lol             (lol),
    .cal_fail        (cal_fail),
    .no_div          (no_div_flag),
    .state           (state),
    .rat             (rat),
    .replica         (replica),
    .band_live       (band_live),
    .band_update     (band_update),
    .band_value      (search_band),
    .gain_update     (gain_update),
    .gain_value      (div_gain),
    .step_update     (step_update),
    .step_up_value   (div_step_up),
    .step_down_value (div_step_down),
    .run             (run),
    .hold            (hold_bit),
    .forced          (forced),
    .rerun           (rerun_enable),
    .hop             (hop_bit),
    .gain            (gain_reg),
    .band            (band_reg),
    .fine            (fine_reg),
    .step_up         (step_up_reg),
    .step_down       (step_down_reg),
    .rat_write       (rat_write),
    .lol_clear       (lol_clear),
    .dcc             (dcc),
    .dcc_busy        (dcc_busy),
    .dcc_done        (dcc_done),
    .dcc_range       (dcc_range),
    .dcc_write       (dcc_write),
    .dcc_start       (dcc_command),
    .dcc_stop        (dcc_stop)
  );

  sequencer u_sequencer (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .run           (run),
    .forced        (forced),
    .rerun_enable  (rerun_enable),
    .rat_busy      (rat_busy),
    .rat_done      (rat_done),
    .search_done   (search_done),
    .no_div        (no_div),
    .locked        (lock_ref),
    .measure_done  (measure_done_ref),
    .learn_done    (learn_done_ref),
    .state         (state),
    .hold          (hold),
    .acquire       (acquire),
    .measure       (measure),
    .learn         (learn),
    .track         (track),
    .searching     (searching),
    .watch         (watch),
    .rat_enable    (rat_enable),
    .rat_start     (rat_start),
    .rat_rerun     (rat_rerun),
    .search_enable (search_enable),
    .search_start  (search_start),
    .band_update   (band_update),
    .gain_update   (gain_update),
    .step_update   (step_update),
    .no_div_flag   (no_div_flag),
    .dcc_start     (dcc_start)
  );

  rat_ctrl u_rat_ctrl (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .enable     (rat_enable),
    .start      (rat_start),
    .rerun      (rat_rerun),
    .cmp        (cmp),
    .write      (rat_write),
    .write_code (reg_wdata[3:0]),
    .replica    (replica),
    .rat        (rat),
    .search     (search),
    .busy       (rat_busy),
    .done       (rat_done),
    .cal_fail   (cal_fail)
  );

  assign cmp_en = rat_busy;

  // DUTY TRIM
  dcc_trim u_dcc_trim (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .start      (dcc_command),
    .lock_start (dcc_start),
    .stop       (dcc_stop),
    .cmp        (dcc_cmp),
    .write      (dcc_write),
    .write_code (reg_wdata[4:0]),
    .code       (dcc),
    .cmp_en     (dcc_cmp_en),
    .busy       (dcc_busy),
    .done       (dcc_done),
    .range_hit  (dcc_range)
  );

  // LOAD WORDS
  // The DIV domain copies these on every edge while it is held. They change
  // only while held, and stay put for RELEASE_CYCLES or LOAD_CYCLES before the
  // sequencer lets go. A band search step can be caught half-written for one
  // DIV cycle, which its SETTLE wait covers.
  logic [5:0] band_word;
  logic [8:0] fine_word;
  logic [7:0] gain_word, step_up_word, step_down_word;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      band_word      <= 6'd32;
      fine_word      <= 9'd256;
      gain_word      <= 8'd64;
      step_up_word   <= 8'd96;
      step_down_word <= 8'd96;
    end else if (hold) begin
      band_word      <= searching ? search_band : band_reg;
      fine_word      <= searching ? 9'(SEARCH_FINE) : fine_reg;
      gain_word      <= gain_reg;
      step_up_word   <= step_up_reg;
      step_down_word <= step_down_reg;
    end
  end

  // LOL CLEAR REQUEST
  logic lol_clear_toggle;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      lol_clear_toggle <= 1'b0;
    else if (lol_clear)
      lol_clear_toggle <= !lol_clear_toggle;
  end

  // DIV TO REF
  logic div_lock, div_lol, measure_done, learn_done;

  bit_sync u_lock_sync    (.clk(ref_clk), .rst_n(ref_rst_n), .d(div_lock),     .q(lock_ref));
  bit_sync u_lol_sync     (.clk(ref_clk), .rst_n(ref_rst_n), .d(div_lol),      .q(lol_ref));
  bit_sync u_measure_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(measure_done), .q(measure_done_ref));
  bit_sync u_learn_sync   (.clk(ref_clk), .rst_n(ref_rst_n), .d(learn_done),   .q(learn_done_ref));

  assign lock = lock_ref && !no_div_flag;
  assign lol  = lol_ref;

  // REF TO DIV
  logic       div_hold, div_acquire, div_measure, div_track, div_freeze, div_hop;
  logic [1:0] div_learn;
  logic       lol_clear_seen, lol_clear_sync;

  bit_sync #(.RESET(1'b1)) u_hold_sync (.clk(div_clk), .rst_n(div_rst_n), .d(hold), .q(div_hold));
  bit_sync u_acquire_sync (.clk(div_clk), .rst_n(div_rst_n), .d(acquire),          .q(div_acquire));
  bit_sync u_measure_cmd  (.clk(div_clk), .rst_n(div_rst_n), .d(measure),          .q(div_measure));
  bit_sync u_learn0_sync  (.clk(div_clk), .rst_n(div_rst_n), .d(learn[0]),         .q(div_learn[0]));
  bit_sync u_learn1_sync  (.clk(div_clk), .rst_n(div_rst_n), .d(learn[1]),         .q(div_learn[1]));
  bit_sync u_track_sync   (.clk(div_clk), .rst_n(div_rst_n), .d(track),            .q(div_track));
  bit_sync u_freeze_sync  (.clk(div_clk), .rst_n(div_rst_n), .d(hold_bit),         .q(div_freeze));
  bit_sync u_hop_sync     (.clk(div_clk), .rst_n(div_rst_n), .d(hop_bit),          .q(div_hop));
  bit_sync u_clear_sync   (.clk(div_clk), .rst_n(div_rst_n), .d(lol_clear_toggle), .q(lol_clear_sync));

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n)
      lol_clear_seen <= 1'b0;
    else
      lol_clear_seen <= lol_clear_sync;
  end

  // DIV DOMAIN
  logic        [5:0] ones;
  logic signed [6:0] error;
  logic              ramp, shift_en, boost;
  logic signed [5:0] offset;
  logic signed [8:0] shift;
  logic        [8:0] fine_next, integ_code;

  // TDC WORD
  // The line clears tap by tap for up to 4 ns after REF falls, so a DIV edge
  // while REF is low can still find ones. It is early by up to half a cycle,
  // and the word is read as empty.
  logic [31:0] word;

  assign word = q_ref ? q : '0;

  tdc_decode u_tdc_decode (.q(word), .ones(ones), .error(error));

  gain_cal u_gain_cal (
    .clk       (div_clk),
    .rst_n     (div_rst_n),
    .enable    (div_measure),
    .load      (div_hold),
    .load_gain (gain_word),
    .ones      (ones),
    .ramp      (ramp),
    .offset    (offset),
    .gain      (div_gain),
    .done      (measure_done)
  );

  pi_filter u_pi_filter (
    .clk        (div_clk),
    .rst_n      (div_rst_n),
    .q          (word),
    .gain       (div_gain),
    .acquire    (div_acquire || boost),
    .freeze     (div_freeze),
    .load       (div_hold),
    .preset     (fine_word),
    .ramp       (ramp),
    .offset     (offset),
    .shift_en   (shift_en),
    .shift      (shift),
    .fine       (fine),
    .fine_next  (fine_next),
    .integ_code (integ_code)
  );

  band_ctrl u_band_ctrl (
    .ref_clk        (ref_clk),
    .ref_rst_n      (ref_rst_n),
    .search_enable  (search_enable),
    .search_start   (search_start),
    .watch          (watch),
    .search_band    (search_band),
    .search_done    (search_done),
    .no_div         (no_div),
    .band_live      (band_live),
    .div_clk        (div_clk),
    .div_rst_n      (div_rst_n),
    .hold           (div_hold),
    .load_band      (band_word),
    .load_step_up   (step_up_word),
    .load_step_down (step_down_word),
    .track          (div_track),
    .hop_enable     (div_hop && !div_freeze),
    .learn          (div_learn),
    .integ_code     (integ_code),
    .band           (band),
    .shift_en       (shift_en),
    .shift          (shift),
    .boost          (boost),
    .step_up        (div_step_up),
    .step_down      (div_step_down),
    .learn_done     (learn_done)
  );

  lock_detect u_lock_detect (
    .clk       (div_clk),
    .rst_n     (div_rst_n),
    .clear     (div_hold || !div_track),
    .lol_clear (lol_clear_sync != lol_clear_seen),
    .ones      (ones),
    .error     (error),
    .fine      (fine),
    .lock      (div_lock),
    .lol       (div_lol)
  );

  // FINE BANK LINES
  // FT and FB are decoded from the next FINE into their own flops, so that
  // every line changes on the DIV edge with FINE. Decoded after the FINE
  // flops, a unit crossing would glitch the thermometer.
  logic [30:0] ft_next;
  logic [3:0]  fb_next;

  fine_decode u_fine_decode (.fine(fine_next), .ft(ft_next), .fb(fb_next));

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      ft <= 31'h0000ffff;  // FINE 256
      fb <= 4'd0;
    end else begin
      ft <= ft_next;
      fb <= fb_next;
    end
  end

  assign running = !div_hold;

endmodule
