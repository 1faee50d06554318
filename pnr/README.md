# pnr/ — the routed row part `txrow` (issue 5, rebuilt by issue 29)

The row part feeds the six BCML taps. Since issue 29 each tap's stream is made in the parallel
domain: tap t carries the serial PRBS7 stream t symbols late, so its 4-bit word is the PRBS word
shifted by t bits, taken from a 9-bit history at the divided clock; each tap has its own 4:1
serialiser, and only the last 2:1 stage of each tap (and the clock dividers) switch at the bit
rate. Every `gtl_` row cell is used. OpenROAD-flow-scripts routes it from this folder; the merged
GDS is signed off with the kit's DRC and LVS, a rate search (OpenSTA over a fixed list of bit
periods, `pnr_rate`), OpenSTA at tt25 and ss125 at each corner's signed-off period (corners.yaml's
set `signoff`; `pnr_sta_<corner>`), the tap-to-tap skew at the pins from the same run
(`pnr_skew_<corner>`), and an Icarus gate-level simulation at each against the Python PRBS7
reference (`pnr_gls_<corner>`).

```
 RESET_B ──► ursync0 ─► ursync1 ──► rst (every flop below)            CLK: bit clock, period T
             (gtl_dfrbpq_1 x2 on CLK)
 CLK ──► udiv2 (gtl_dfrbp_2) ──► c2 = CLK/2 ──► udiv4 (gtl_dfrbp_2) ──► c4 = CLK/4

 on c4:  PRBS7 x^7+x^6+1, 4 bits a clock       history
         ulfsr0..6 + ux3..6 (gtl_xor2_1)        uhist0..3 (gtl_dfrbpq_2): p = previous word
         w0..w3 = s[4k .. 4k+3]                  uhist4 (gtl_sdfrbp_1, SCD/SCE): pp3 = s[4k-5]

         h[0..8] = [pp3, p0, p1, p2, p3, w0, w1, w2, w3] = s[4k-5 .. 4k+3]

 tap t (t = 0..5), word h[5-t .. 8-t]:
         h[5-t] ─D0┐                                                 ┌─ inv_4 ─ inv_d ──► TAPt
         h[7-t] ─D1┴ umuxa_t (c4) ─ za_t ─D0┐                        │
                                            ├ umuxf_t (c2) ── z_t ───┤
         h[6-t] ─D0┐                        │  the only stage at     │
         h[8-t] ─D1┴ umuxb_t (c4) ─ zb_t ─D1┘  the bit rate          └─ inv_1 ─ inv_2 ─ inv_d ──► TAPt_N
         (gtl_sermux2_1: Z = D0 while CLK is low, the D1 latched at CLK's rise while high;
          d = tap_drives[t] = 1, 2, 4, 8, 4, 2)
```

The measured rate, limiting path and skew are in reports/pnr.md (`make pnr`); the rate targets
(pnr/block.yaml `targets`) not yet met are rows of NOT_MET.md.

TAPt = s[j - t] in bit period j (period 0 is the one that ends at the first edge at which the
divider toggles, two CLK edges after RESET_B rises: the synchroniser). The scan flop holds the
oldest bit, read by tap 5 only: with SCE = 1 the bit on SCD at a c4 edge shows on TAP5 in the first
slot of the word after next.

| file | what |
|---|---|
| `block.yaml` | the description: seed, clock target, tap drives, role -> cell/pin map, kit stand-ins |
| `block.py` | structural Verilog + SDC (at any period) from `block.yaml`; `expected()` = what each output must carry |
| `views.py` | the Liberty corners (corners.yaml set liberty, by ORFS name typ/slow/fast); which cells have landed, which LEF/Liberty/GDS/CDL/model the run uses -> `build/pnr/src/` |
| `interim_lef.py` | INTERIM abstract from a cell GDS while `cells/<family>/<cell>.lef` is missing (build/ only) |
| `config.mk` | ORFS design config (floorplan, PDN = platform pdn.tcl, CTS roots, corners: `CORNERS = typ slow`, the ORFS names of the signoff set, checked by tests/test_pnr.py) |
| `cts_pre.tcl`, `cts_post.tcl` | ORFS hooks: CTS's clock-inverter repair kept off the tap drivers (it follows the clock through the latch-mux) |
| `grt_footprint.tcl` | ORFS hook: the post-global-route repairs keep the platform's footprint rule (ORFS drops it in that stage) |
| `rate.py` | the rate search: STA over `clock.search`'s periods per corner -> record `pnr_rate` (the signed-off periods) |
| `flow.py` | runs ORFS (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=pnr/config.mk WORK_HOME=build/pnr/orfs`) |
| `signoff.py` | `drc`, `lvs`, `sta` (with the tap skew), `cover` on the routed block |
| `gls.py` | gate-level simulation of the routed netlist with the SDF of a corner |
| `damage.py` | the damaged copies `tests/cases/pnr_*.yaml` |
| `report.py` | `reports/pnr.md` |
| `picture.py` | the layout picture `reports/pnr_txrow.png` (KLayout LayoutView, the kit's layer colours) |

Run: `make pnr` (flow, sign-off, damaged copies, report) or `make test-pnr` (plus unit tests).
One step: `python -m pnr.flow --jobs 2`, `python -m pnr.rate`, `python -m pnr.signoff sta`, `python -m pnr.gls --corner ss125`.
Development only: `GTL_PNR_STANDIN=xor,sermux python -m pnr.flow` fills those roles with kit
stand-ins (`pnr_cover` then fails, as it does while any interim view is used).

Timing constraints worth knowing (`block.py: sermux_sdc`): the latch-mux select is a clock. Its
D->Z arcs are false paths; D0 is checked against the CLK edges that open and close its window
(data checks; OpenSTA pairs a data check zero-cycle, so `-setup 1` / `-hold -1` multicycles put
them at the intended edges); D1 is timed by the cell's own latch checks; Z is timed from the CLK
edges. TritonCTS ignores `set_sense`, so CTS gets its roots explicitly (`CTS_ARGS -clk_nets`).
