module sample (clk, a, b, q);
  input clk, a, b;
  output reg q;

  always @(posedge clk)
    q <= ~(a & b);
endmodule
