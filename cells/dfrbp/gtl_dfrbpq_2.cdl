* gtl_dfrbpq_2: D flip-flop on the rising CLK edge, active-low asynchronous reset RESET_B,
* output Q only (no Q_N), drive 2.  Layout-independent schematic, kit CDL style.
.SUBCKT gtl_dfrbpq_2 Q CLK D RESET_B VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B VSS:B
* clock: cn = !CLK, cp = !cn
MN0 cn CLK VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MP0 cn CLK VDD VDD sg13_lv_pmos m=1 w=660.00n l=130.00n ng=1
MN1 cp cn VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MP1 cp cn VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
* master input: clocked NAND2 m1 = !(D & RESET_B), open while CLK = 0 (RESET_B = 0 holds
* m1 = 1, m2 = 0 in this phase too, so the slave never sees m2 = D while the reset is asserted)
MP2 a1 D VDD VDD sg13_lv_pmos m=1 w=660.00n l=130.00n ng=1
MP22 a1 RESET_B VDD VDD sg13_lv_pmos m=1 w=660.00n l=130.00n ng=1
MP3 m1 cp a1 VDD sg13_lv_pmos m=1 w=660.00n l=130.00n ng=1
MN3 m1 cn a2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN22 a2 RESET_B a3 VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN2 a3 D VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
* master forward inverter m2 = !m1
MP4 m2 m1 VDD VDD sg13_lv_pmos m=1 w=660.00n l=130.00n ng=1
MN4 m2 m1 VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
* master keeper: clocked NAND2 m1 = !(m2 & RESET_B), open while CLK = 1
MP5 b1 m2 VDD VDD sg13_lv_pmos m=1 w=660.00n l=130.00n ng=1
MP6 b1 RESET_B VDD VDD sg13_lv_pmos m=1 w=660.00n l=130.00n ng=1
MP7 m1 cn b1 VDD sg13_lv_pmos m=1 w=660.00n l=130.00n ng=1
MN7 m1 cp b2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN6 b2 RESET_B b3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN5 b3 m2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
* slave input: clocked inverter s1 = !m2, open while CLK = 1
MP8 e1 m2 VDD VDD sg13_lv_pmos m=1 w=1.08u l=130.00n ng=1
MP9 s1 cn e1 VDD sg13_lv_pmos m=1 w=1.08u l=130.00n ng=1
MN9 s1 cp e2 VSS sg13_lv_nmos m=1 w=820.00n l=130.00n ng=1
MN8 e2 m2 VSS VSS sg13_lv_nmos m=1 w=820.00n l=130.00n ng=1
* slave keeper: clocked NAND2 s1 = !(s2 & RESET_B), open while CLK = 0
MP10 f1 s2 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP11 f1 RESET_B VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP12 s1 cp f1 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN12 s1 cn f2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN11 f2 s2 f3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN10 f3 RESET_B VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
* s2 = !s1
MP13 s2 s1 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN13 s2 s1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
* output: Q = !s1 (one stage after the slave), two fingers; s2 only feeds the slave keeper
MP14 Q s1 VDD VDD sg13_lv_pmos m=1 w=2.48u l=130.00n ng=2
MN14 Q s1 VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
.ENDS
