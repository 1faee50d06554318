* gtl_sermux2_1: 2:1 serialiser latch-mux, drive 1.  Layout-independent schematic, kit CDL style.
*   Z = CLK ? L : D0, L = latch of D1 (transparent while CLK = 0, holds from the rising edge)
*   cn = !CLK;  l1 = !D1 while CLK=0;  l2 = !l1;  l1 = !l2 while CLK=1 (keeper)
*   y = !D0 while CLK=0, y = !l2 while CLK=1;  Z = !y
.SUBCKT gtl_sermux2_1 Z D0 D1 CLK VDD VSS
*.PININFO CLK:I D0:I D1:I Z:O VDD:B VSS:B
* clock inverter
MN0 cn CLK VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MP0 cn CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* latch input: clocked inverter, open while CLK = 0
MP1 a1 D1 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP2 l1 CLK a1 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN2 l1 cn a2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN1 a2 D1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
* latch forward inverter
MP3 l2 l1 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN3 l2 l1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
* latch keeper: clocked inverter, open while CLK = 1
MP4 b1 l2 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP5 l1 cn b1 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN5 l1 CLK b2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN4 b2 l2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
* mux leg 0: y = !D0 while CLK = 0
MP6 c1 D0 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP7 y CLK c1 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN7 y cn c2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN6 c2 D0 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
* mux leg 1: y = !l2 while CLK = 1
MP8 e1 l2 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP9 y cn e1 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN9 y CLK e2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN8 e2 l2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
* output inverter
MP10 Z y VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN10 Z y VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
