// TDC thermometer word to a count of ones and a signed phase error in half codes.
module tdc_decode (
  input  logic        [31:0] q,
  output logic        [5:0]  ones,
  output logic signed [6:0]  error  // 2*ones - 33, range -33..31
);

  always_comb begin
    ones = '0;
    for (int k = 0; k < 32; k++)
      ones = ones + 6'(q[k]);
  end

  assign error = 7'($signed({1'b0, ones, 1'b0}) - 8'sd33);

endmodule
