* gtl_tail_0m25: tail current source with its bias mirror for 0.25 mA (layout-independent schematic, kit CDL
* style): gtl_tail_2m scaled by fingers (blocks.yaml fingers_of: 2; taps/bench.py tail_instance(2, ...,
* scale=0.25/2, fingers=True)): MT has round(60 x 0.125) = 8 fingers of the same 1 um width and
* the same L; the reference MR (one finger), the bias mirror, the OTA, CC, CG and RF are gtl_tail_2m's.
* Circuit of taps/circuits/tail_reg.sp with wt=8u ngt=8 lt=0.26u wpb=1u lpb=0.5u rf=20k; its bias input
* is the 2 mA design's calibrated Ib x 0.125 x 60/8 (trimmed for the rounding): MT carries 0.25 mA, each
* finger, MR included, at 0.9375 x the 2 mA design's per-finger current.
* MT (8u, 8 fingers) is laid out as 2 parallel bands of 4 fingers (LVS adds them up), in the frame of
* gtl_tail_2m's 2 bands of 30 (same size, same E, IB, H, VCC pins).
* H (the mirror's gate line) is a pin, so that other tails may share the mirror.
* RF: rhigh 0.5 x 7.355 um (20 kohm / 1360 ohm/sq x 0.5 um on the 5 nm grid).
.SUBCKT gtl_tail_0m25 E IB H VCC VDD VSS
*.PININFO E:B IB:B H:B VCC:B VDD:B VSS:B
MMPB IB IB VCC VCC sg13_lv_pmos m=1 w=1u l=0.5u ng=1
MMPR H IB VCC VCC sg13_lv_pmos m=1 w=4u l=0.5u ng=4
MMP5 S5 IB VCC VCC sg13_lv_pmos m=1 w=1u l=1u ng=1
MMP7 GC IB VCC VCC sg13_lv_pmos m=1 w=1u l=1u ng=1
MM1 X D S5 VCC sg13_lv_pmos m=1 w=2u l=0.5u ng=1
MM2 Y EF S5 VCC sg13_lv_pmos m=1 w=2u l=0.5u ng=1
MM3 X X VSS VSS sg13_lv_nmos m=1 w=1u l=0.5u ng=1
MM4 Y X VSS VSS sg13_lv_nmos m=1 w=1u l=0.5u ng=1
MMO GC Y VSS VSS sg13_lv_nmos m=1 w=2u l=0.5u ng=2
CCC GC Y cap_cmim w=7u l=7u m=1
MMC H GC D VSS sg13_lv_nmos m=1 w=8u l=0.13u ng=4
RRF E EF 20k $SUB=VSS $[rhigh] m=1 l=7.355u w=0.5u b=0
MCF VCC EF VCC VCC sg13_lv_pmos m=1 w=4u l=4u ng=1
MMR D H VSS VSS sg13_lv_nmos m=1 w=1u l=0.26u ng=1
MMT E H VSS VSS sg13_lv_nmos m=1 w=8u l=0.26u ng=8
CCG H VSS cap_cmim w=26u l=26u m=1
.ENDS
