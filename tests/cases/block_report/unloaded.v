module chain (a, b, c, p, q);
  input a, b, c;
  output p, q;
  wire n1, n2, spare;
  sg13g2_inv_1 u1 (.A(a), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(n2));
  sg13g2_inv_1 u3 (.A(n2), .Y(p));
  sg13g2_inv_1 u4 (.A(b), .Y(q));
  sg13g2_inv_1 u5 (.A(c), .Y(spare));
endmodule
