module chain (a, c, p);
  input a, c;
  output p;
  wire n1, low, carry;
  sg13g2_inv_1 u1 (.A(a), .Y(n1));
  sg13g2_tielo u_tie (.L_LO(low));
  sg13g2_xor2_1 u_add_1 (.A(n1), .B(low), .X(carry));
  sg13g2_xor2_1 u_add_2 (.A(carry), .B(c), .X(p));
endmodule
