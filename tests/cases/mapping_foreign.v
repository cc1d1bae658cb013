(* blackbox *)
module foreign_cell (A, Y);
  input A;
  output Y;
endmodule

module sample (a, b, y);
  input a, b;
  output y;
  wire n1;

  foreign_cell u1 (.A(a), .Y(n1));
  assign y = ~(n1 & b);
endmodule
