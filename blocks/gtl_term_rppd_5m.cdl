* gtl_term_rppd_5m: collector loads / termination for 5 mA (layout-independent schematic, kit CDL
* style; circuit of taps/circuits/term_rppd.sp): two rppd w=5u l=0.885u from the tap rail VCC.
* R_L = 0.30 V / 5 mA; body 0.885 um on the 5 nm grid -> 59.9 ohm typ (260 ohm/sq, 35 ohm*um heads).
.SUBCKT gtl_term_rppd_5m OUTP OUTN VCC VDD VSS
*.PININFO OUTP:B OUTN:B VCC:B VDD:B VSS:B
RRP VCC OUTP 59.9 $SUB=VSS $[rppd] m=1 l=0.885u w=5u b=0
RRN VCC OUTN 59.9 $SUB=VSS $[rppd] m=1 l=0.885u w=5u b=0
.ENDS
