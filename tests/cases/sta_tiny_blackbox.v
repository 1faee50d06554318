// tests/cases/sta_tiny.v with the output buffer's master renamed to a cell no Liberty holds
// (nokit_buf_1, a made-up name): sta only warns and drops its arcs; the sign-off STA must fail
// on the black box (tests/test_evidence.py).
module sta_tiny (CLK, RESET_B, D, Q);
  input CLK, RESET_B, D;
  output Q;
  wire dn, qi;
  sg13g2_inv_1 u_inv (.A(D), .Y(dn));
  sg13g2_dfrbpq_1 u_ff (.CLK(CLK), .D(dn), .RESET_B(RESET_B), .Q(qi));
  nokit_buf_1 u_buf (.A(qi), .X(Q));
endmodule
