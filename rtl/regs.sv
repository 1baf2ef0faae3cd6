// Register block on the synchronous bus in the REF domain.
module regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  // STATUS AND READ-ONLY FIELDS
  input  logic       lock,
  input  logic       lol,
  input  logic       cal_fail,
  input  logic       no_div,
  input  logic [3:0] state,
  input  logic [3:0] rat,
  input  logic [3:0] replica,
  input  logic [5:0] band_live,
  input  logic [4:0] dcc,
  input  logic       dcc_busy,
  input  logic       dcc_done,
  input  logic       dcc_range,

  // UPDATES FROM THE SEQUENCE
  input  logic       band_update,
  input  logic [5:0] band_value,
  input  logic       gain_update,
  input  logic [7:0] gain_value,
  input  logic       step_update,
  input  logic [7:0] step_up_value,
  input  logic [7:0] step_down_value,

  // FIELDS
  output logic       run,
  output logic       hold,
  output logic       forced,
  output logic       rerun,
  output logic       hop,
  output logic [7:0] gain,
  output logic [5:0] band,
  output logic [8:0] fine,
  output logic [7:0] step_up,
  output logic [7:0] step_down,
  output logic       rat_write,
  output logic       lol_clear,
  output logic       dcc_write,
  output logic       dcc_start,
  output logic       dcc_stop
);

  // ADDRESSES
  localparam logic [3:0] CONTROL   = 4'h0;
  localparam logic [3:0] GAIN      = 4'h1;
  localparam logic [3:0] STATUS    = 4'h2;
  localparam logic [3:0] BAND      = 4'h3;
  localparam logic [3:0] FINE_LOW  = 4'h4;
  localparam logic [3:0] FINE_HIGH = 4'h5;
  localparam logic [3:0] RAT       = 4'h6;
  localparam logic [3:0] STEP_UP   = 4'h7;
  localparam logic [3:0] STEP_DOWN = 4'h8;
  localparam logic [3:0] BAND_LIVE = 4'h9;
  localparam logic [3:0] DCC       = 4'hA;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run       <= 1'b1;
      hold      <= 1'b0;
      forced    <= 1'b0;
      rerun     <= 1'b1;
      hop       <= 1'b1;
      gain      <= 8'd64;
      band      <= 6'd32;
      fine      <= 9'd256;
      step_up   <= 8'd96;
      step_down <= 8'd96;
    end else begin
      if (we) begin
        case (addr)
          CONTROL:   {hop, rerun, forced, hold, run} <= wdata[4:0];
          GAIN:      gain <= wdata;
          BAND:      band <= wdata[5:0];
          FINE_LOW:  fine[7:0] <= wdata;
          FINE_HIGH: fine[8] <= wdata[0];
          STEP_UP:   step_up <= wdata;
          STEP_DOWN: step_down <= wdata;
          default: ;
        endcase
      end

      // The sequence's own results win over a bus write on the same edge.
      if (band_update)
        band <= band_value;
      if (gain_update)
        gain <= gain_value;
      if (step_update) begin
        step_up   <= step_up_value;
        step_down <= step_down_value;
      end
    end
  end

  assign rat_write = we && addr == RAT;
  assign lol_clear = we && addr == STATUS && wdata[1];

  // DCC commands
  // TRIM (bit 7) restarts the search and STOP (bit 6) holds the code. A write
  // with neither sets the code, which takes effect only while the trim is idle.
  assign dcc_start = we && addr == DCC && wdata[7];
  assign dcc_stop  = we && addr == DCC && wdata[6] && !wdata[7];
  assign dcc_write = we && addr == DCC && !wdata[7] && !wdata[6];

  // READS
  logic [7:0] fine_low;
  logic       fine_high;

  assign {fine_high, fine_low} = fine;

  always_comb begin
    case (addr)
      CONTROL:   rdata = {3'b000, hop, rerun, forced, hold, run};
      GAIN:      rdata = gain;
      STATUS:    rdata = {state, no_div, cal_fail, lol, lock};
      BAND:      rdata = {2'b00, band};
      FINE_LOW:  rdata = fine_low;
      FINE_HIGH: rdata = {7'b0000000, fine_high};
      RAT:       rdata = {replica, rat};
      STEP_UP:   rdata = step_up;
      STEP_DOWN: rdata = step_down;
      BAND_LIVE: rdata = {2'b00, band_live};
      DCC:       rdata = {dcc_busy, dcc_done, dcc_range, dcc};
      default:   rdata = 8'h00;
    endcase
  end

endmodule
