// tests/cases/sta_tiny.v with its flop and buffer inside a module of their own (an ORFS flow with
// OPENROAD_HIERARCHICAL = 1, as ORFS's gcd, writes such a netlist): the sign-off STA's Liberty
// check must look at the leaf instances at every level, not take u_core for a black box
// (tests/test_evidence.py).
module sta_tiny_core (CLK, RESET_B, dn, Q);
  input CLK, RESET_B, dn;
  output Q;
  wire qi;
  sg13g2_dfrbpq_1 u_ff (.CLK(CLK), .D(dn), .RESET_B(RESET_B), .Q(qi));
  sg13g2_buf_1 u_buf (.A(qi), .X(Q));
endmodule

module sta_tiny (CLK, RESET_B, D, Q);
  input CLK, RESET_B, D;
  output Q;
  wire dn;
  sg13g2_inv_1 u_inv (.A(D), .Y(dn));
  sta_tiny_core u_core (.CLK(CLK), .RESET_B(RESET_B), .dn(dn), .Q(Q));
endmodule
