module sample (a, b, c, d, e, f, g, h, s, y, z, m, sum, carry);
  input a, b, c, d, e, f, g, h, s;
  output y, z, m, sum, carry;
  wire n1, n2, n3, n4, n5, n6;

  assign n1 = ~(a | b | c);
  assign n2 = ~(d & e);
  assign n3 = ~(n1 | f | g);
  assign n4 = ~(n3 & n2);
  assign n5 = ~(n4 | h | d);
  assign n6 = ~(n5 & e);
  assign y = ~n6;
  assign z = ~(n4 | n1 | e);

  // an inverting 2:1 multiplexer and a one-bit adder
  assign m = ~(s ? n4 : n1);
  assign {carry, sum} = f + g + n2;
endmodule
