* gtl_tap_c3mos_5m: C3MOS tap for 5 mA (layout-independent schematic, kit CDL style; circuit of
* taps/circuits/tap_c3mos.sp).  Two gtl_inv_8 pre-drivers drive the gates of an NMOS pair.
.SUBCKT gtl_tap_c3mos_5m OUTP OUTN DP DN E VDD VSS
*.PININFO OUTP:O OUTN:O DP:I DN:I E:B VDD:B VSS:B
XIP GP DP VDD VSS gtl_inv_8
XIN GN DN VDD VSS gtl_inv_8
MP OUTP GP E VSS sg13_lv_nmos m=1 w=40u l=130.00n ng=10
MN OUTN GN E VSS sg13_lv_nmos m=1 w=40u l=130.00n ng=10
.ENDS
