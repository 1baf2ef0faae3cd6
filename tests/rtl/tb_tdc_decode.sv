// Self-checking test of tdc_decode over every count of ones.
module tb_tdc_decode;

  logic        [31:0] q;
  logic        [5:0]  ones;
  logic signed [6:0]  error;
  int                 errors = 0;
  int                 seed = 7;

  tdc_decode dut (.q(q), .ones(ones), .error(error));

  // Random words with exactly `ones` bits set
  function automatic logic [31:0] word_with(int ones);
    logic [31:0] word = '0;
    int          placed = 0;
    while (placed < ones) begin
      int k = {$random(seed)} % 32;
      if (!word[k]) begin
        word[k] = 1'b1;
        placed++;
      end
    end
    return word;
  endfunction

  initial begin
    for (int count = 0; count <= 32; count++) begin
      for (int trial = 0; trial < 20; trial++) begin
        q = word_with(count);
        #1;
        if (error !== 7'(2 * count - 33) || ones !== 6'(count)) begin
          $display("FAIL q=%h ones=%0d error=%0d expected %0d", q, ones, error, 2 * count - 33);
          errors++;
        end
      end
    end

    q = '0;
    #1;
    if (error !== -7'sd33) errors++;
    q = '1;
    #1;
    if (error !== 7'sd31) errors++;

    if (errors == 0) $display("PASS tb_tdc_decode");
    else $display("FAIL tb_tdc_decode: %0d errors", errors);
    $finish;
  end

endmodule
