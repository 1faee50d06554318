// A tiny block of kit cells for the sign-off STA's evidence tests (pnr/signoff.py judge_sta):
// input D -> inverter -> flop -> buffer -> output Q, clocked by CLK.  Written for
// tests/test_evidence.py with its parasitics in sta_tiny_spef.txt (SPEF; .spef files are ignored as
// flow output); the SDC copies beside it constrain it fully (sta_tiny_ok.sdc) or leave
// out the clock (sta_tiny_no_clock.sdc) or the output's delay (sta_tiny_unconstrained.sdc).
module sta_tiny (CLK, RESET_B, D, Q);
  input CLK, RESET_B, D;
  output Q;
  wire dn, qi;
  sg13g2_inv_1 u_inv (.A(D), .Y(dn));
  sg13g2_dfrbpq_1 u_ff (.CLK(CLK), .D(dn), .RESET_B(RESET_B), .Q(qi));
  sg13g2_buf_1 u_buf (.A(qi), .X(Q));
endmodule
