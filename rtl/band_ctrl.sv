// Band search by counting divider edges, band hops in lock and band-step learning.
module band_ctrl #(
  parameter int SETTLE       = 10,   // REF cycles from a band change to its window
  parameter int WINDOW_MAX   = 250,  // REF cycles of the longest window
  parameter int NODIV_CYCLES = 16,   // REF cycles without a divider edge that flag NO_DIV
  parameter int HOP_LOW      = 63,   // integrator code at or below this hops a band down
  parameter int HOP_HIGH     = 448,  // integrator code at or above this hops a band up
  parameter int BOOST_CYCLES = 256   // filter updates with acquisition gains after a hop
) (
  input  logic              ref_clk,
  input  logic              ref_rst_n,
  input  logic              search_enable,
  input  logic              search_start,
  input  logic              watch,           // NO_DIV armed
  output logic        [5:0] search_band,
  output logic              search_done,
  output logic              no_div,
  output logic        [5:0] band_live,       // band in the REF domain

  input  logic              div_clk,
  input  logic              div_rst_n,
  input  logic              hold,
  input  logic        [5:0] load_band,
  input  logic        [7:0] load_step_up,
  input  logic        [7:0] load_step_down,
  input  logic              track,
  input  logic              hop_enable,
  input  logic        [1:0] learn,           // Gray phase: 01 away, 11 back, 10 end
  input  logic        [8:0] integ_code,
  output logic        [5:0] band,
  output logic              shift_en,
  output logic signed [8:0] shift,
  output logic              boost,
  output logic        [7:0] step_up,         // fine codes a hop up takes off FINE
  output logic        [7:0] step_down,       // fine codes a hop down adds to FINE
  output logic              learn_done
);

  // EDGE COUNT
  // A free-running count of divider edges crosses in Gray code, so the
  // search and the NO_DIV check never stop the DIV domain.
  logic [9:0] div_count, count;

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n)
      div_count <= '0;
    else
      div_count <= div_count + 1'b1;
  end

  gray_sync #(.WIDTH(10)) u_count_sync (
    .src_clk   (div_clk),
    .src_rst_n (div_rst_n),
    .src_value (div_count),
    .dst_clk   (ref_clk),
    .dst_rst_n (ref_rst_n),
    .dst_value (count)
  );

  // Hops move the band by one, so its Gray crossing is exact in lock. While
  // the datapath is held the band may jump, and band_live can read a wrong
  // value for one REF cycle.
  gray_sync #(.WIDTH(6)) u_band_sync (
    .src_clk   (div_clk),
    .src_rst_n (div_rst_n),
    .src_value (band),
    .dst_clk   (ref_clk),
    .dst_rst_n (ref_rst_n),
    .dst_value (band_live)
  );

  // NO_DIV CHECK
  logic [9:0] count_seen;
  logic [4:0] quiet;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      count_seen <= '0;
      quiet      <= '0;
    end else begin
      count_seen <= count;
      if (!watch || count != count_seen)
        quiet <= '0;
      else if (quiet != 5'(NODIV_CYCLES))
        quiet <= quiet + 1'b1;
    end
  end

  assign no_div = quiet == 5'(NODIV_CYCLES);

  // BAND SEARCH
  // Each window stops as soon as its count differs from one edge a REF cycle
  // by two, which no phase of the two clocks can give with the sign wrong, or
  // at WINDOW_MAX, where a difference of one or none decides.
  typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} search_state_t;

  search_state_t       search_state;
  logic [2:0]          bit_index;
  logic [7:0]          timer;
  logic [9:0]          start_count, edges;
  logic [7:0]          window;
  logic signed [10:0]  excess;
  logic                decide, fast;
  logic [5:0]          trial_bit, next_band;

  assign window    = timer + 1'b1;
  assign edges     = count - start_count;
  assign excess    = $signed({1'b0, edges}) - $signed({3'b000, window});
  assign decide    = excess >= 11'sd2 || excess <= -11'sd2 || window == 8'(WINDOW_MAX);
  assign fast      = excess > 11'sd0;
  assign trial_bit = 6'b000001 << bit_index;
  assign next_band = (fast ? search_band & ~trial_bit : search_band) | (trial_bit >> 1);

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      search_state <= IDLE;
      search_band  <= 6'd32;
      search_done  <= 1'b0;
      bit_index    <= 3'd5;
      timer        <= '0;
      start_count  <= '0;
    end else if (!search_enable) begin
      search_state <= IDLE;
    end else if (search_start) begin
      search_state <= SETTLING;
      search_band  <= 6'd32;
      search_done  <= 1'b0;
      bit_index    <= 3'd5;
      timer        <= 8'(SETTLE - 1);
    end else begin
      case (search_state)
        SETTLING:
          if (timer != 0) begin
            timer <= timer - 1'b1;
          end else begin
            search_state <= COUNTING;
            start_count  <= count;
          end
        COUNTING:
          if (!decide) begin
            timer <= window;
          end else begin
            search_band <= next_band;
            timer       <= 8'(SETTLE - 1);
            if (bit_index == 0) begin
              search_state <= IDLE;
              search_done  <= 1'b1;
            end else begin
              search_state <= SETTLING;
              bit_index    <= bit_index - 1'b1;
            end
          end
        default: ;
      endcase
    end
  end

  // HOPS
  // The rounded integrator decides, not FINE, so that a phase transient that
  // swings the proportional term does not hop. The band changes on the
  // decision edge and FINE is pre-corrected on the next one, because BAND
  // passes one DIV flop beside the coarse bank and both must reach the banks
  // on the same edge.
  logic       pending, pending_up;
  logic [8:0] boost_count;
  logic [1:0] learn_seen;
  logic       learn_event, learn_up, away_up;
  logic       hop, hop_up, hop_allowed;
  logic [8:0] learn_base, learn_first;

  assign learn_event = learn != learn_seen;
  assign away_up     = band == 6'd0 || (band != 6'd63 && integ_code >= 9'd256);

  always_comb begin
    hop    = 1'b0;
    hop_up = 1'b0;
    if (learn_event && learn == 2'b01) begin
      hop    = 1'b1;
      hop_up = away_up;
    end else if (learn_event && learn == 2'b11) begin
      hop    = 1'b1;
      hop_up = !learn_up;
    end else if (track && hop_enable && boost_count == 0) begin
      hop    = integ_code >= 9'(HOP_HIGH) || integ_code <= 9'(HOP_LOW);
      hop_up = integ_code >= 9'(HOP_HIGH);
    end
  end

  assign hop_allowed = hop && (hop_up ? band != 6'd63 : band != 6'd0);

  // STEP LEARNING
  function automatic logic [7:0] clamp_step(input logic [8:0] from, input logic [8:0] to);
    logic signed [9:0] difference;
    difference = $signed({1'b0, from}) - $signed({1'b0, to});
    if (difference < 0)
      clamp_step = 8'd0;
    else if (difference > 255)
      clamp_step = 8'd255;
    else
      clamp_step = difference[7:0];
  endfunction

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      band        <= 6'd32;
      step_up     <= 8'd96;
      step_down   <= 8'd96;
      pending     <= 1'b0;
      pending_up  <= 1'b0;
      boost_count <= '0;
      boost       <= 1'b0;
      learn_seen  <= 2'b00;
      learn_up    <= 1'b0;
      learn_base  <= '0;
      learn_first <= '0;
      learn_done  <= 1'b0;
    end else if (hold) begin
      band        <= load_band;
      step_up     <= load_step_up;
      step_down   <= load_step_down;
      pending     <= 1'b0;
      boost_count <= '0;
      boost       <= 1'b0;
      learn_seen  <= learn;
      learn_done  <= 1'b0;
    end else begin
      learn_seen <= learn;
      pending    <= hop_allowed;
      pending_up <= hop_up;

      // BOOST is kept in its own flop, equal to a nonzero count, because it
      // selects the filter's gains ahead of the Q path.
      if (hop_allowed) begin
        band        <= hop_up ? band + 1'b1 : band - 1'b1;
        boost_count <= 9'(BOOST_CYCLES);
        boost       <= 1'b1;
      end else if (boost_count != 0) begin
        boost_count <= boost_count - 1'b1;
        boost       <= boost_count != 9'd1;
      end

      if (learn_event) begin
        case (learn)
          2'b01: begin
            learn_base <= integ_code;
            learn_up   <= away_up;
          end
          2'b11: learn_first <= integ_code;
          2'b10: begin
            if (learn_up) begin
              step_up   <= clamp_step(learn_base, learn_first);
              step_down <= clamp_step(integ_code, learn_first);
            end else begin
              step_down <= clamp_step(learn_first, learn_base);
              step_up   <= clamp_step(learn_first, integ_code);
            end
            learn_done <= 1'b1;
          end
          default: learn_done <= 1'b0;
        endcase
      end
    end
  end

  assign shift_en = pending;
  assign shift    = pending_up ? -$signed({1'b0, step_up}) : $signed({1'b0, step_down});

endmodule
