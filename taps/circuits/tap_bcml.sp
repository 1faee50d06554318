* tap_bcml: BiCMOS current-mode tap ("A Low Switching Time BiCMOS CML Transmitter", Fig. 5).
* Two minimum-length CMOS inverters drive the bases of an npn13G2 differential current switch:
* the PMOS sources base current, the NMOS pulls the base charge out.  The tail (pin e) and the
* collector loads (pins outp/outn) are separate blocks (tail_reg.sp, term_rppd.sp).
* Polarity: dp = 1 (dn = 0) -> base of Qp low -> Qp off -> outp high: v(outp)-v(outn) follows dp.
* Pins: outp outn  collectors      dp dn  complementary CMOS data (row-logic levels)
*       e         common emitter   vdd    pre-driver rail (row VDD)   vss ground/substrate
.subckt tap_bcml outp outn dp dn e vdd vss nx=1 wn=5.92u wp=8.96u ng=8
Xinvp dp bp vdd vss tapinv wn={wn} wp={wp} ng={ng}
Xinvn dn bn vdd vss tapinv wn={wn} wp={wp} ng={ng}
XQp outp bp e vss npn13G2 Nx={nx}
XQn outn bn e vss npn13G2 Nx={nx}
.ends tap_bcml
