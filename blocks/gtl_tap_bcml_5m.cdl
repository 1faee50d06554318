* gtl_tap_bcml_5m: BCML tap for 5 mA (layout-independent schematic, kit CDL style; circuit of
* taps/circuits/tap_bcml.sp).  Two gtl_inv_8 pre-drivers drive the bases of an npn13G2 pair (Nx=2).
* DP high -> Q_P base low -> Q_P off -> OUTP high.  Substrate (4th HBT terminal) is VSS.
.SUBCKT gtl_tap_bcml_5m OUTP OUTN DP DN E VDD VSS
*.PININFO OUTP:O OUTN:O DP:I DN:I E:B VDD:B VSS:B
XIP BP DP VDD VSS gtl_inv_8
XIN BN DN VDD VSS gtl_inv_8
QP OUTP BP E VSS npn13G2 Nx=2 le=0.9u we=0.07u
QN OUTN BN E VSS npn13G2 Nx=2 le=0.9u we=0.07u
.ENDS
