// Segmented decode of the fine code for the DCO fine bank.
module fine_decode (
  input  logic [8:0]  fine,
  output logic [30:0] ft,  // thermometer, fine[8:4] ones from bit 0
  output logic [3:0]  fb   // binary, fine[3:0]
);

  logic [4:0] units;

  assign units = fine[8:4];

  always_comb begin
    for (int k = 0; k < 31; k++)
      ft[k] = (units > 5'(k));
  end

  assign fb = fine[3:0];

endmodule
