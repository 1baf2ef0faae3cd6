// Gray-code crossing of a word that moves by at most one a source cycle.
module gray_sync #(
  parameter int WIDTH = 10
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [WIDTH-1:0] src_value,
  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] dst_value
);

  logic [WIDTH-1:0] gray, meta, gray_dst;

  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n)
      gray <= '0;
    else
      gray <= src_value ^ (src_value >> 1);
  end

  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      meta     <= '0;
      gray_dst <= '0;
    end else begin
      meta     <= gray;
      gray_dst <= meta;
    end
  end

  function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] code);
    logic [WIDTH-1:0] value;
    value[WIDTH-1] = code[WIDTH-1];
    for (int k = WIDTH - 2; k >= 0; k--)
      value[k] = value[k+1] ^ code[k];
    to_binary = value;
  endfunction

  assign dst_value = to_binary(gray_dst);

endmodule
