// Self-checking test of fine_decode over every code.
module tb_fine_decode;

  logic [8:0]  fine;
  logic [30:0] ft;
  logic [3:0]  fb;
  int          errors = 0;

  fine_decode dut (.fine(fine), .ft(ft), .fb(fb));

  initial begin
    for (int code = 0; code < 512; code++) begin
      fine = 9'(code);
      #1;
      for (int k = 0; k < 31; k++) begin
        if (ft[k] !== (k < code / 16)) begin
          $display("FAIL fine=%0d ft[%0d]=%b", code, k, ft[k]);
          errors++;
        end
      end
      if (fb !== 4'(code % 16)) begin
        $display("FAIL fine=%0d fb=%0d", code, fb);
        errors++;
      end
    end

    if (errors == 0) $display("PASS tb_fine_decode");
    else $display("FAIL tb_fine_decode: %0d errors", errors);
    $finish;
  end

endmodule
