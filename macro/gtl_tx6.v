// gtl_tx6: release 0.3's six-tap pre-emphasis macro, a Verilog model (written by
// `python -m gtl.macro verilog --write` from macro/gtl_tx6.yaml and demo/demo.yaml).
// OUTP/OUTN: the sign of the tap sum  sum_k sign_k * I_k * (TAPk ? +1 : -1)  (I_k in uA);
// x when a tap input is x or z.  The analogue levels are in reports/ (the extracted macro).
`timescale 1ns/1ps
module gtl_tx6 (CLK, RESET_B, SCD, SCE, OUTP, OUTN, IB0, IB1, IB2, IB3, IB4, IB5, VCC, VDD, VSS);
  input CLK;
  input RESET_B;
  input SCD;
  input SCE;
  output OUTP;
  output OUTN;
  input IB0;
  input IB1;
  input IB2;
  input IB3;
  input IB4;
  input IB5;
  inout VCC;
  inout VDD;
  inout VSS;
  wire TAP0, TAP0_N, TAP1, TAP1_N, TAP2, TAP2_N, TAP3, TAP3_N, TAP4, TAP4_N, TAP5, TAP5_N;
  txrow row (.CLK(CLK), .RESET_B(RESET_B), .SCD(SCD), .SCE(SCE), .TAP0(TAP0), .TAP0_N(TAP0_N), .TAP1(TAP1), .TAP1_N(TAP1_N), .TAP2(TAP2), .TAP2_N(TAP2_N), .TAP3(TAP3), .TAP3_N(TAP3_N), .TAP4(TAP4), .TAP4_N(TAP4_N), .TAP5(TAP5), .TAP5_N(TAP5_N));
  wire known = ^{TAP0, TAP1, TAP2, TAP3, TAP4, TAP5} !== 1'bx;
  wire signed [31:0] sum = (TAP0 ? -750 : 750) + (TAP1 ? 5000 : -5000) + (TAP2 ? -1000 : 1000) + (TAP3 ? -500 : 500) + (TAP4 ? -250 : 250) + (TAP5 ? -250 : 250);
  assign OUTP = known ? (sum > 0) : 1'bx;
  assign OUTN = known ? !(sum > 0) : 1'bx;
endmodule
