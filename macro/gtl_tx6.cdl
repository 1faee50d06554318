* gtl_tx6: release 0.3's six-tap pre-emphasis macro (layout-independent top-level schematic,
* written by `python -m gtl.macro cdl --write` from macro/gtl_tx6.yaml and demo/demo.yaml).
* Taps (port, role, sign, tap block, tail block, coefficient):
*   TAP0 pre -1 gtl_tap_bcml_2m gtl_tail_0m75 0.75 mA
*   TAP1 main +1 gtl_tap_bcml_5m gtl_tail_5m 5 mA
*   TAP2 post1 -1 gtl_tap_bcml_2m gtl_tail_1m 1 mA
*   TAP3 post2 -1 gtl_tap_bcml_2m gtl_tail_0m5 0.5 mA
*   TAP4 post3 -1 gtl_tap_bcml_2m gtl_tail_0m25 0.25 mA
*   TAP5 post4 -1 gtl_tap_bcml_2m gtl_tail_0m25 0.25 mA
* sign -1 swaps the tap's DP/DN inputs; E<k> joins tap k to its tail, H<k> is the tail's own
* mirror gate line (not shared); the row part txrow is the routed netlist (pnr/).
.SUBCKT gtl_tx6 CLK RESET_B SCD SCE OUTP OUTN IB0 IB1 IB2 IB3 IB4 IB5 VCC VDD VSS
*.PININFO CLK:I RESET_B:I SCD:I SCE:I OUTP:O OUTN:O IB0:I IB1:I IB2:I IB3:I IB4:I IB5:I VCC:B VDD:B VSS:B
Xrow CLK RESET_B SCD SCE TAP0 TAP0_N TAP1 TAP1_N TAP2 TAP2_N TAP3 TAP3_N TAP4 TAP4_N TAP5 TAP5_N VDD VSS txrow
Xtap0 OUTP OUTN TAP0_N TAP0 E0 VDD VSS gtl_tap_bcml_2m
Xtail0 E0 IB0 H0 VCC VDD VSS gtl_tail_0m75
Xtap1 OUTP OUTN TAP1 TAP1_N E1 VDD VSS gtl_tap_bcml_5m
Xtail1 E1 IB1 H1 VCC VDD VSS gtl_tail_5m
Xtap2 OUTP OUTN TAP2_N TAP2 E2 VDD VSS gtl_tap_bcml_2m
Xtail2 E2 IB2 H2 VCC VDD VSS gtl_tail_1m
Xtap3 OUTP OUTN TAP3_N TAP3 E3 VDD VSS gtl_tap_bcml_2m
Xtail3 E3 IB3 H3 VCC VDD VSS gtl_tail_0m5
Xtap4 OUTP OUTN TAP4_N TAP4 E4 VDD VSS gtl_tap_bcml_2m
Xtail4 E4 IB4 H4 VCC VDD VSS gtl_tail_0m25
Xtap5 OUTP OUTN TAP5_N TAP5 E5 VDD VSS gtl_tap_bcml_2m
Xtail5 E5 IB5 H5 VCC VDD VSS gtl_tail_0m25
Xterm0 OUTP OUTN VCC VDD VSS gtl_term_rppd_5m
Xdecap1 VCC VDD VSS gtl_decap
Xdecap2 VCC VDD VSS gtl_decap
Xdecap3 VCC VDD VSS gtl_decap
Xdecap4 VCC VDD VSS gtl_decap
.ENDS
