# demo/ — release 0.3 six-tap pre-emphasis demonstrator: analogue proof

Six BCML taps, symbol-spaced, sum into one shared rppd load pair with a matched far-end termination
(as taps/fir.py models it), fed with the PRBS7 stream exactly as the routed row block `txrow`
(pnr/) delivers it on TAP0..TAP5.

| file | what |
|---|---|
| `demo.yaml` | **the one description**: per-tap coefficients (tail current, sign, tap block), load, bench settings, limits. Every script and the test read it. The CI corners are corners.yaml's set `ci` (tt27, ss125), the one table of named corners. |
| `bench.py` | deck builder (extracted taps + scaled `tail_reg` + extracted load + far end + row-block tap streams through the gtl_inv tap drivers), ngspice run, measurement (six-tap formula, all 64 windows, fitted tap weights, static power, V_CE) and the checks |
| `report.py` | `make demo` → `reports/demo.md`, eye plots `build/demo/eye_<corner>.png`, `build/demo/report.json` |
| `corners.py` | `make corners-demo` → `reports/demo_corners.md`, `build/demo/corners.csv` (points from corners.yaml's sweep: process, temp, rails_at) |
| `channel.yaml` | issue 30: **the one description** of the far-end eye: the line (FR4 stripline, Dk, Df, trace, copper, 60 Ω per side), the channels (14 in, 30 in), the rates (5, 10, 12.5 Gb/s), the tail DAC step, the targets |
| `channel.py` | the causal lossy line (scikit-rf's DistributedCircuit medium, Djordjevic-Sarkar dielectric, skin effect with internal inductance), loss at Nyquist, periodic propagation, the eye (height, width, jitter), the pulse response, the six-tap peak-distortion fit, the gate (check `farend`) |
| `farend.py` | `make test-farend` / `make farend` / `make farend-fit`: the transmitter runs at every rate (this bench's deck with other coefficients and symbol periods), the far-end eyes, the fit → `channel_coefs.yaml` (written, do not edit), the records |
| `farend_report.py` | `make farend` → `reports/farend.md`, `reports/farend_eye_<channel>.png` |
| `../tests/test_channel.py` | the line against closed forms and ngspice's LTRA line, causality (a linear-phase line must fail it), the eye on waveforms of known eye, the fit, the gate's cases `../tests/cases/ci_farend_gate.yaml`, bad input |
| `../tests/test_demo.py` | `make test-demo` (CI: corners.yaml set ci, tt27 = 27 C typical, ss125 = 125 C slow) |
| `../tests/cases/demo_*.yaml` | planted faults: an instance pin of the macro left open; each must fail the swing check |

Netlists used. The taps and the load are the **extracted** blocks (`build/blocks/<b>/<b>.pex.spice`,
Magic RC with the npn13G2 / finger fix-ups of gtl/blockpex.py), instantiated by their own subcircuit
names (`gtl_tap_bcml_2m`, `gtl_tap_bcml_5m`, `gtl_term_rppd_5m`), so one deck holds both tap sizes
(gtl/blockbench.py's override replaces one circuit file and so allows one tap size per deck). They
come from `make test-blocks`; a missing one is an error naming the command, never a silent fallback
to the schematic. The tails are the schematic `taps/circuits/tail_reg.sp` (the tail blocks are
separate macros and not part of the tap), scaled to each coefficient by its bias current. The tap
drivers are taps/bench.py's `tapinv` with the gtl_inv sizes (the pre-drivers inside the taps are the
extracted gtl_inv_4 / gtl_inv_8).

Mapping to the row block (pnr/block.py `expected()`, `verilog()`): TAPk = gtl_inv_{tap_drives[k]}(...)
= the serial stream delayed k + tap0_latency symbols (demo/demo.yaml: 1, the streams of release 0.3's
delay line; the row part rebuilt by issue 29 gives every tap one symbol earlier, which moves all taps
alike), not inverted, 0 after reset until the pipeline fills. So at one output symbol TAP0 holds the next bit (pre-cursor), TAP1 the current bit (main),
TAP2..TAP5 the previous four (post-cursors). A negative coefficient is made by swapping the tap's
DP/DN. The differential tap needs both polarities: `txrow` exports TAPk and TAPk_N through final
drivers of the same drive (since issue 29 both from the tap's last latch-mux, through two and three
inverters), and the bench drives DP/DN from two such drivers fed by ideal complementary edges.


Six-tap formula (the reading of “A 33 mW 12.5 Gbps BiCMOS transmitter for high speed backplane applications” eqs. (1)/(2) in taps/fir.py, generalised; details in
bench.py and reports/demo.md): V(w) = (R_L/4)·Σ s_k·I_k·d_k(w) for the six-bit window w; "010" = the
window where every tap adds (010000) gives R_L·I_tail/4; "111" = 111111 gives
R_L·(I_tail/4 − I_pre/2 − I_post/2) with I_post the sum of the four post taps.

Findings worth knowing (details and numbers in reports/demo.md):
- Tap currents for the formula are read at the sampling instants. The transient mean of the main
  tail's sense current is ~3 % (tt27) / ~5 % (ss125) lower than the steered current because
  the big tail sags at every crossover; with that reading pattern 111 would be +9.2 % / +11.6 % off.
  Both readings are in the report.
- A disconnected tail (one-off probe, tt27, TAP1's E pin open, not in CI): the swing check *passes*
  (010 −0.1 %, 111 −0.1 %) because the formula is recomputed from the simulated currents and that
  tap's current is then 0; the coefficient check (`coef`, each tail within 10 % of demo.yaml) catches
  it (TAP1 0.000 mA vs 5.000 mA). The planted fault in CI is therefore the cut collector load.
- The tap drivers of `txrow` (drive 1 on TAP0 into the 2 mA tap's gtl_inv_4, drive 2 on TAP1 into
  the 5 mA tap's gtl_inv_8) put the output edge ~70–80 ps after the flop edge and skew the taps
  against each other (visible in the eye). At 6.25 Gb/s (160 ps) the ss125 run no longer settles
  TAP0 by the sampling point (its sampled tail current reads 0.95 mA for 0.75 mA); the bench runs at
  5 Gb/s.

Runtime: `make test-demo` is four ngspice runs (two corners, intact and with the planted fault), two
processes of one ngspice thread each (`ngspice_threads` in demo.yaml; ngspice's default of two
OpenMP threads per process costs 2x CPU for ~1.5x speed).
