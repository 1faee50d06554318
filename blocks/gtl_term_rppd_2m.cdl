* gtl_term_rppd_2m: collector loads / termination for 2 mA (layout-independent schematic, kit CDL
* style; circuit of taps/circuits/term_rppd.sp): two rppd w=2u l=0.885u from the tap rail VCC.
* R_L = 0.30 V / 2 mA; body 0.885 um on the 5 nm grid -> 149.6 ohm typ (260 ohm/sq, 35 ohm*um heads).
.SUBCKT gtl_term_rppd_2m OUTP OUTN VCC VDD VSS
*.PININFO OUTP:B OUTN:B VCC:B VDD:B VSS:B
RRP VCC OUTP 149.6 $SUB=VSS $[rppd] m=1 l=0.885u w=2u b=0
RRN VCC OUTN 149.6 $SUB=VSS $[rppd] m=1 l=0.885u w=2u b=0
.ENDS
