module chain (a, b, p, q);
  input a, b;
  output p, q;
  wire n1, n2;
  sg13g2_inv_1 u1 (.A(a), .Y(p));
  sg13g2_inv_1 u2 (.A(b), .Y(n1));
  sg13g2_inv_1 u3 (.A(n1), .Y(n2));
  sg13g2_inv_1 u4 (.A(n2), .Y(q));
endmodule
