# taps/ — release 0.2 tap circuits (issue 7)

Schematic-level BCML and C3MOS taps, tail source with bias mirror, rppd termination, with their
ngspice benches. Issue 8 lays these circuits out; the netlists here are the LVS reference.

| file | what |
|---|---|
| `supply.yaml` | **the tap supply**: vcc (tap rail), vdd (pre-driver rail = row VDD), tolerance, V_CE limit. Every bench reads it; nothing else holds a rail value. |
| `../corners.yaml` | **the corner table**: the benches' named corners (`bench.Corner.named("tt27")`: MOS/HBT/RES section and temperature; rails stay with supply.yaml) and the sweep lists. |
| `design.yaml` | device sizes per tail current (2 mA, 5 mA), swing target, FIR-3 bench |
| `circuits/tapinv.sp` | pre-driver inverter `tapinv a y vdd vss wn wp ng` (stand-in for gtl_inv_N, L = 0.13 µm) |
| `circuits/tap_bcml.sp` | `tap_bcml outp outn dp dn e vdd vss nx wn wp ng`: two inverters → bases of two npn13G2 (Nx) |
| `circuits/tap_c3mos.sp` | `tap_c3mos outp outn dp dn e vdd vss wsw ngsw wn wp ng`: same with an NMOS pair |
| `circuits/tail_reg.sp` | `tail_reg e ib vcc vss wt lt ngt wpb lpb rf`: tail MT + bias mirror with VDS replica (OTA + active cascode), MIM caps |
| `circuits/term_rppd.sp` | `term_rppd outp outn vcc vss w l`: two rppd loads from vcc |
| `bench.py` | deck builders, calibration (Ib for the nominal tail, rppd length for R_L), measurements, eye / max-rate |
| `checks.py` | V_CE and swing checks, the CI corner set (corners.yaml set ci: tt27, ss125 with rails ±10 %), the planted-cut override |
| `fir.py` | three taps into one load pair: the 33 mW 12.5 Gbps BiCMOS transmitter paper's swing formulas and static power |
| `eq2.py` | “A Low Switching Time BiCMOS CML Transmitter” eq. (2) from extracted VBIC values vs ideal-drive simulation |
| `tables.py` | `make taps` → `reports/taps/taps.md` (+ eye plots in `build/taps/plots/`) |
| `corners.py` | `make corners-taps` → `reports/taps/corners.md` (+ `build/taps/corners.csv`), over corners.yaml's sweep |

Polarity: `dp` = 1 (`dn` = 0) → base of the outp device low → outp high; v(outp) − v(outn) follows dp.
Substrate of every npn13G2 and rppd is `vss`.

Tail source (`tail_reg`): MT (ngt fingers of wt/ngt × lt) copies MR (one finger) at equal VGS (gate
line h, diode-connected through the active cascode MC) and equal VDS (an OTA makes MR's drain follow
the low-passed tail drain). Bias input: the bias generator sinks Ib from pin `ib`; I_tail ≈ k_eff·Ib
(k_eff measured by `bench.calibration()`, ≈ 4·ngt). Own draw ≈ 6·Ib from vcc. Compliance and accuracy
over PVT: `reports/taps/taps.md`. Layout notes for issue 8: MR must be one finger of MT's finger
width and length, placed inside MT's array; `cg` (26 × 26 µm MIM) and `cc` (7 × 7 µm MIM) can sit over
the devices; `h` and `ib` are bias nets (Metal3 or above).
