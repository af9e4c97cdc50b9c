module chain (a, b, c, p);
  input a, b, c;
  output p;
  wire n1, n2, carry;
  sg13g2_xor2_1 u_add_1 (.A(a), .B(b), .X(carry));
  sg13g2_inv_1 u1 (.A(c), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(n2));
  sg13g2_xor2_1 u_add_2 (.A(carry), .B(n2), .X(p));
endmodule
