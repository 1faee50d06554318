* gtl_sdfrbp_1: scan D flip-flop on the rising CLK edge (SCE = 1 selects SCD), active-low asynchronous reset RESET_B,
* outputs Q and Q_N, drive 1.  Hand-written schematic, kit CDL style.
.SUBCKT gtl_sdfrbp_1 Q Q_N CLK D RESET_B SCD SCE VDD VSS
*.PININFO CLK:I D:I RESET_B:I SCD:I SCE:I Q:O Q_N:O VDD:B VSS:B
* scan select: sceb = !SCE
MN15 sceb SCE VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MP15 sceb SCE VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* scan mux: x = !((D & sceb) | (SCD & SCE)) (AOI22), dm = !x = SCE ? SCD : D
MN16 n1 D VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN17 x sceb n1 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN18 x SCD n2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN19 n2 SCE VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MP16 p D VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP17 p sceb VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP18 x SCD p VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP19 x SCE p VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN20 dm x VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MP20 dm x VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* clock: cn = !CLK, cp = !cn
MN0 cn CLK VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MP0 cn CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN1 cp cn VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MP1 cp cn VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* master input: clocked inverter m1 = !dm, open while CLK = 0
MP2 a1 dm VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP3 m1 cp a1 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN3 m1 cn a2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN2 a2 dm VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
* master forward inverter m2 = !m1
MP4 m2 m1 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN4 m2 m1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
* master keeper: clocked NAND2 m1 = !(m2 & RESET_B), open while CLK = 1
MP5 b1 m2 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP6 b1 RESET_B VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP7 m1 cn b1 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN7 m1 cp b2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN6 b2 RESET_B b3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN5 b3 m2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
* slave transmission gate s1 = m2, open while CLK = 1
MN8 s1 cp m2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MP8 s1 cn m2 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* slave forward NAND2 s2 = !(s1 & RESET_B)
MP9 s2 s1 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP10 s2 RESET_B VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN10 s2 s1 c1 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN9 c1 RESET_B VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
* slave keeper: clocked inverter s1 = !s2, open while CLK = 0
MP11 d1 s2 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP12 s1 cp d1 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN12 s1 cn d2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN11 d2 s2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
* outputs Q_N = !s1, Q = !Q_N
MP13 Q Q_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN13 Q Q_N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP14 Q_N s1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN14 Q_N s1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
