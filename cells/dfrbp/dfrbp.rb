# encoding: utf-8
# Generator for the reset flops gtl_dfrbp_1 / _2, the Q-only gtl_dfrbpq_1 / _2 and the scan flop
# gtl_sdfrbp_1 (KLayout Ruby, run with klayout -zz -r).  Parameters (cells.yaml params):
#   scan  (false) the scan mux in front; the scan flop keeps the output stage drawn before issue 18
#   qn    (true)  the Q_N inverter; false: Q only (gtl_dfrbpq_*), s2 then feeds the slave keeper only
#   ng    (1)     fingers of each output inverter: 1 (NMOS 0.74 / PMOS 1.24) or 2 (1.48 / 2.48)
#
# Circuit: <cell>.cdl (master-slave, rising CLK, RESET_B active low; cn = !CLK, cp = !cn; the
# master's input is a clocked NAND2 of D and RESET_B, so the reset holds the master in both clock
# phases; the slave node s1 = !D drives Q through one inverter, Q_N = !s2 with s2 = !s1).
# DRAWN DEVICES: every transistor is drawn (Activ strips + GatPoly gates + Cont), not PCells: the
# clocked stacks share diffusion.  One row of gate columns.  Metal1 and GatPoly only: no Metal2, no
# Via1 (the kit's comparable cells have none, gtl/routecheck.py pins).
#
# INPUT PIN BARS (gtl_dfrbp_1, issue 18).  A router reaches a Metal1 pin by a Via1 on a Metal2 track
# (0.42 um pitch, or the tech LEF's 0.48); the via's Metal1 pad (0.29 x 0.21) must keep M1.b from
# every other net (gtl/pinaccess.py counts the tracks, least over every placement and flip).  Two
# tracks everywhere take some 0.8 um of x positions where the pad fits, with two multiples of
# 0.48 um among them: a horizontal bar free of other nets' Metal1 for about 1 um, not a pad between
# two drain columns (0.48 um at most between cn's and cp's).
#   CLK and D: two bars over the clock buffers from x 0.52 (M1.b from the cn drain column), with cn
#   between them at ycn 1.99 from its drain column to the cp inverter gate (a contact beside it),
#   stepping up to L4 at xk (clear of bar B and of RESET_B's contact on L3):
#     bar A (CLK) y 1.27-1.73, to xa 1.47, its contact beside g_clk at 1.60 (Cnt.e above the NMOS).
#       A via's pad fits from x 0.625 to 1.47: two tracks of either grid wherever the cell stands,
#       never three.  OpenROAD's pin access (as seen in build/routecheck) stops adding points once
#       it has three apart (3 tracks, or 2 tracks at two heights), and gtl/routecheck.py route wants
#       as many per context as the kit's CLK pad has; so bar A is centred at 1.50, 0.06 from 1.44
#       and 1.56 where Metal1 tracks (0.48 um, or half-way between) cross it, and OpenROAD goes on
#       to the heights that put a via's pad on the bar's edges.  Its 0.46 um height needs the NMOS
#       pads under it to end at 1.09 (end-caps sideways; cp's L1 wire on its drain's upper contact
#       at ycp 1.01), and it is short enough for M1.e (0.22 um beside a line wider than 0.30 um
#       only along a run over 1 um).
#     bar B (D) y 2.25-2.47, to 1.95, on at yd 2.42 (between L4 and the a1 strap) to a contact on g_d.
#   No drain column crosses the bars: cp's NMOS drain leaves on L1 (under bar A, to the master), its
#   PMOS drain (contacts 2.80 / 3.15 only) on a pad at yjt 2.78, and the poly jumper jcp in the break
#   before the master joins them (contacts on L1 and at yjt).  The break holds jcp because r0m's
#   diffusion reaches out only round its contacts (0.23 past g_d elsewhere) and the clock buffers
#   sit at the least pitch (0.255): the master starts at the same x as before, nothing after it moves.
#   RESET_B: its pad over the keeper's NMOS stack (0.30 high: M1.e) runs on to 0.17 um from b1b's
#   VSS stub, the pin on along its L1 wire past the stub (Metal1 outside a pin is an obstruction in
#   the LEF, for gtl/pinaccess.py of another net).
#   (The pads described below are the output pins' and gtl_sdfrbp_1's.)
# gtl_sdfrbp_1 keeps the drawing it had (CLK pad between the cn and cp drain columns, the cn poly
# bridge, the shorter RESET_B pad): its Liberty was characterised from that layout.
#
# Metal1 levels in the channel (0.34 pitch): L1 1.06 .. L6 2.76; S/D contacts on rows 0.63 / 3.15.
# The two clocks run on Metal1 from the clock buffers to the slave keeper: cp on L1 under the bars
# (gtl_sdfrbp_1: under the D pin), then L2; cn on L4.  A "straight" split column (NMOS cp, PMOS cn:
# master keeper) contacts its NMOS half on L2 and its PMOS half on L4; a "crossing" split column
# (NMOS cn, PMOS cp: master input, slave keeper) jogs its two halves 0.20 um apart so that each
# reaches the other track; the slave input's clock column (wide devices) has its two half-gate
# contacts at 1.52 / 2.00, beside the gate.
# A node with NMOS and PMOS drains that other wires must pass is not joined by a straight Metal1
# column: its NMOS contact goes to one poly contact and its PMOS contact to another, on a poly line
# that the wires between them cross (a "jumper"), or on a gate column of the same net:
#   m1  drains x3a (master input) | jumper j1 | x3b (master keeper): L1 below, L6 above; the clocks and
#       RESET_B pass between (L2-L4); m1 on L5 to the m2 inverter gate.
#   m2  drain xm2 | jumper j2 in the break before it: NMOS side on the contact row (RESET_B passes on
#       L1), PMOS side on L6; j2's poly also runs under b1b to the keeper's m2 gate and, from its L3
#       contact, Metal1 goes to the slave input's m2 gate.
#   s1  drain s1 (shared by slave input and keeper): NMOS contact along the contact row over the
#       keeper's uncontacted stack to its VSS end, up to L1; PMOS contact down to L5; both end on the
#       s2 inverter's gate, whose poly closes the loop and runs on in the channel to the Q gate.
#   s2  drain s2 | jumper js2 in the break before it (contact row / L6, YJ6 = L6 + 0.05 in the non-scan
#       flops): s1's L1 and L5 pass; s2 on L3 left to the keeper's s2 gate and, with Q_N, right to a
#       poly contact inside Q's drain Metal1 (a "C"), whose poly runs under the C and the Q_N rail to
#       the Q_N gate(s).
#   cn  (clock buffers) the cn drain column is at the cell's left edge; cn reaches the cp inverter
#       gate (gtl_dfrbp_1: between the pin bars, then L4) or, in gtl_sdfrbp_1, the gate on L3 and,
#       by that gate's poly bridged under the cp drain column, L4 in the next break.
#   cp  gtl_dfrbp_1: drain cp | jumper jcp in the break after it (L1 / yjt); gtl_sdfrbp_1: a column.
# RESET_B: L3 from the master input to the master keeper gate, which carries it in poly down to L1
# (RESET_B pin: L1 and below over the keeper's uncontacted NMOS stack); L1 / L2 to the slave keeper.
# PMOS-only nodes a1, b1, f1 (two contacts around a VDD contact) are joined on L6.  Pins are Metal1
# pads 0.32-0.50 um high (Q: the "C" of its drain; Q_N: its drain column with a tab), 0.22 um or more
# from the cell edges: OpenROAD's pin access finds more access points on such pads than on tall
# narrow columns (gtl/routecheck.py route).
#
# Output stage of the non-scan flops (issue 18; the scan flop keeps the Q "C" and the Q_N column with
# a tab just described): every output pin offers a router two Via1 access points or more on the
# Metal2 tracks, 0.42 and 0.48 um grids, at any placement and flip (gtl/pinaccess.py).
# A pin needs ~0.84 um of x positions where a Via1 pad (0.29 x 0.21) lands 0.18 from other Metal1,
# so the outputs get horizontal bars besides their drain columns:
#   Q with Q_N (gtl_dfrbp_*): Q's NMOS drain column, a bottom bar (0.94-1.15, just above the VSS
#       stubs) and a top bar (2.06-2.34, over Q's single PMOS drain contact at 2.21) from 0.18 right of
#       s1's pads on g_s1 to the C's vertical (0.48 past the last Q column); the bars pass over g_q,
#       r4 (and g_q2, r5) in the channel, s2's L3 wire enters the C between them.
#   Q_N: its drain column (ng 1: widened to 0.28, from 0.28 past the C to 0.225 from the right edge)
#       and an upper bar (2.52-2.82, 0.30 high: no wide-line space M1.e) from the same x as Q's bars
#       over Q's top bar and the C, under the VDD stubs of r4 / r5 / rn (their PMOS contacts at 3.15
#       only, stubs from 3.02), to the Q_N column (ng 2: on to 0.22 from the right edge).
#   Q only (gtl_dfrbpq_*): no C (s2's L3 wire ends at js2); Q's full drain column and a channel bar
#       (1.59-1.89) from g_s1 - 0.13 to 0.22 from the right edge; ng 2: the column 0.50 wide between
#       the fingers (0.18 from the r4 / r5 stubs) and the bar 1.32-2.16 from 0.18 past s1's pads.
#   Besides the x span that gtl/pinaccess.py counts, OpenROAD's pin access wants tall columns and
#   wide pads (it counts points per track crossing); the widened columns keep every output at or
#   above the kit cell's count in the router check (gtl/routecheck.py route).
#   Drive 2 (ng 2): the Q inverter r4 | g_q | q | g_q2 | r5 (q between the fingers, s1's poly bridge
#       on under q to g_q2), the Q_N inverter rn | g_qn | qn | g_qn2 | rn2 (s2's poly on to g_qn2).
#   The last column's Activ keeps 0.11 from the right edge (as cn's at the left).
#
# Columns (S/D columns and gates "g_"; N/P where they differ):
#   clock   cn | g_clk | r0 | g_cn | cp (| jcp)                (NMOS 0.90, PMOS 0.66 | 1.00)
#   master  r0m (N VSS, P a1) | g_d | r1 (P VDD) | g_rbi | a (P a1) | g_x1m crossing | x3a (m1) | j1 |
#           x3b (m1) | g_x2m straight | b1a (P b1) | g_rbm | c14 (P VDD) | g_m2 | b1b (N VSS, P b1)
#           (input NMOS D and RESET_B 0.70 stepping to 0.36 0.23 past g_rbi; PMOS 0.66)
#   m2      j2 | xm2 | g_m1 | r2                            (0.70 / 0.66)
#   slave   r3 | g_m2s | g_x2s (0.31, uncontacted between) | s1 | g_x1s crossing | f1a | g_s2 | c3 |
#           g_rbs | f1b                                      (input 0.82 / 1.08, keeper 0.36 / 0.50)
#   outputs js2 | s2 | g_s1 | r4 | g_q | q (Q) [| g_q2 | r5] [|| rn | g_qn | qn (Q_N) [| g_qn2 | rn2]]
#           (s2 0.36 / 0.50, Q and Q_N 0.74 / 1.24 per finger; js2 0.37 past f1b)
#   scan    js2 | s2 | g_s1 | r4 | g_q | q (Q) | r5 | g_qn | qn (Q_N): as drawn before issue 18 (js2 0.39
#           past f1b, Q a "C" 0.32-0.36 high, Q_N its column with a tab, r5 0.76 past q)
# gtl_sdfrbp_1 puts the scan mux before the clock buffers: sceb | g_sce | r (0.36 / 0.50), AOI22
# (0.50 / 0.66: NMOS VSS | D | n1 | sceb | x | SCD | n2 | SCE | VSS, PMOS p | D | VDD | sceb | p | SCD |
# x | SCE | p), dm inverter (0.70 / 1.00).  p on L4; x's NMOS contact runs along the contact row to a
# jumper jx beside its PMOS contact (which comes down to L5, above p); SCE on L3 from the inverter to
# the AOI22's SCE gate.  dm reaches the master's D gate by a poly bus above the clock buffers' PMOS
# (lowered 0.23 um for it) under the VDD rail, from a poly riser in the break after the dm drain.
load File.join(File.dirname(__FILE__), "../../klayout/gtl_row.rb")

GTL.main do
  name, out, p = GTL.args
  scan = p.fetch("scan", false) == true
  qn = p.fetch("qn", true) == true                   # Q_N output (false: the Q-only gtl_dfrbpq_*)
  ng = Integer(p.fetch("ng", 1))                     # output inverter fingers (drive 1 or 2)
  raise GTL::GenError, "#{name}: ng must be 1 or 2 (got #{ng})" unless [1, 2].include?(ng)
  raise GTL::GenError, "#{name}: the scan flop has drive 1 with Q and Q_N only" if scan && (ng != 1 || !qn)
  c = GTL::RowCell.new(name, Integer(p.fetch("sites")))
  bars = !scan                                       # input pin bars (gtl_dfrbp_1, see above)

  # ---- rows and Metal1 levels
  yn0 = 0.48; yp1 = 3.30                             # NMOS Activ bottom, PMOS Activ top
  ync = 0.63; ypc = 3.15                             # S/D contact rows
  l1, l2, l3, l4, l5, l6 = 1.06, 1.40, 1.74, 2.08, 2.42, 2.76
  gb = yn0 - 0.18; gt = yp1 + 0.18                   # gate end-caps
  dx = 0.20                                          # crossing-column jog
  ybr = 1.74                                         # poly bridges through the channel (centre)

  # ---- columns: [name, distance from the previous one]
  cols = []
  if scan
    cols += [
      # scan select sceb = !SCE (sceb drain at the left edge)
      [:sceb, 0.26], [:g_sce, 0.305], [:rz, 0.255],
      # AOI22 x = !(D.sceb + SCD.SCE): NMOS VSS | D | n1 | sceb | x | SCD | n2 | SCE | VSS,
      # PMOS p | D | VDD | sceb | p | SCD | x | SCE | p; jx: x's poly jumper beside the SCD/SCE node
      [:z4, 0.51], [:g_dz, 0.305], [:z6, 0.255], [:g_sebz, 0.255], [:z8, 0.255], [:g_scd, 0.255],
      [:z10, 0.255], [:jx, 0.14], [:g_sce2, 0.395], [:z12, 0.255],
      # dm = !x (drain dm, then the riser of dm's poly bus over the clock buffers)
      [:rz2, 0.51], [:g_x, 0.255], [:dm, 0.255]
    ]
  end
  cols += if bars
    # clock buffers at the least pitch; jcp: the poly jumper joining cp's two drains
    [[:cn, 0.26], [:g_clk, 0.255], [:r0, 0.255], [:g_cn, 0.255], [:cp, 0.255], [:jcp, 0.37], [:r0m, 0.35]]
  else
    # clock buffers: cn = !CLK (left), cp = !cn (right), as drawn before the pin bars
    [[:cn, 0.57], [:g_clk, 0.34], [:r0, 0.275], [:g_cn, 0.255], [:cp, 0.34], [:r0m, 0.53]]
  end
  cols += [
    # master input (clocked NAND2 of D and RESET_B): m1 drain x3a
    [:g_d, 0.255], [:r1, 0.255], [:g_rbi, 0.255], [:a, 0.255], [:g_x1m, 0.375], [:x3a, 0.255],
    # m1 jumper (poly, between the two m1 drains), master keeper: m1 drain x3b
    [:j1, 0.34], [:x3b, 0.305], [:g_x2m, 0.295], [:b1a, 0.255], [:g_rbm, 0.255], [:c14, 0.255],
    [:g_m2, 0.255], [:b1b, 0.255],
    # m2 jumper (contact row), m2 = !m1 (drain first)
    [:j2, 0.39], [:xm2, 0.37], [:g_m1, 0.255], [:r2, 0.255],
    # slave input (m2, cp / cn) and slave keeper sharing s1
    [:r3, 0.51], [:g_m2s, 0.255], [:g_x2s, 0.31], [:s1, 0.255],
    [:g_x1s, 0.51], [:f1a, 0.34], [:g_s2, 0.255], [:c3, 0.255], [:g_rbs, 0.255], [:f1b, 0.255],
  ]
  if scan
    # scan flop: the output stage as drawn before issue 18 (its Liberty comes from this layout).
    # s2 jumper (contact row); s2 = !s1 and Q = !s1 sharing their rail; Q_N = !s2
    cols += [[:js2, 0.39], [:s2, 0.37], [:g_s1, 0.255], [:r4, 0.255], [:g_q, 0.255], [:q, 0.255],
             [:r5, 0.76], [:g_qn, 0.255], [:qn, 0.255]]
    # (the scan flop's spare 0.25 um goes before Q_N: its pin then sits 0.225 um from the right edge,
    # on the same M2 track phase as gtl_dfrbp_1's, where OpenROAD finds the most access points)
  else
    # output stage (issue 18): s2 jumper (0.37 from f1b: its PMOS contact raised to YJ6), s2 = !s1
    # and Q = !s1 sharing rail r4; Q of ng fingers (ng 2: q between g_q and g_q2, rail r5 after);
    # Q_N = !s2 (qn: true) of ng fingers after a diffusion break, its rail rn under Q's "C"
    cols += [[:js2, 0.37], [:s2, 0.37], [:g_s1, 0.255], [:r4, 0.255], [:g_q, 0.255], [:q, 0.255]]
    cols += [[:g_q2, 0.255], [:r5, 0.255]] if ng == 2
    if qn
      cols += [[:rn, 0.51], [:g_qn, 0.255], [:qn, 0.255]]
      cols += [[:g_qn2, 0.255], [:rn2, 0.255]] if ng == 2
    end
  end
  x = {}
  xc = 0.0
  cols.each { |nm, d| xc += d; x[nm] = GTL.snap(xc) }
  if scan
    xend = x[:qn] + 0.08 + 0.22
  else
    # last column's Activ 0.11 from the edge (as the cn column's at the left); the pins keep 0.22
    xend = x[cols.last[0]] + 0.15 + 0.11
  end
  raise GTL::GenError, "#{name}: needs #{xend.round(3)} um, cell is #{c.width}" if xend > c.width + 1e-9

  # ---- input pins: gtl_dfrbp_1's bars A (CLK) and B (D) over the clock buffers, cn between them;
  # gtl_sdfrbp_1 keeps its pads (CLK above the cn bridge, no bars)
  if bars
    ycp = 1.01                 # cp's L1 wire, on its drain's upper contact (pads end at 1.09)
    bar_a = [1.27, 1.73]       # M1.b above the NMOS pads (1.09) and below cn; centre 1.50
    yclk = 1.60                # CLK contact: Cnt.e above the clock buffers' NMOS (1.38)
    ycn = 1.99                 # cn: M1.b from both bars
    bar_b = [2.25, 2.47]       # D: M1.b above cn .. below cp's PMOS drain metal (2.65)
    yd = 2.42                  # D contact on its gate: Cnt.e below the master's PMOS (2.64)
    yjt = 2.78                 # jcp's upper contact (Cnt.e / Gat.d to r0m's notched PMOS)
    xa = x[:cn] + 1.21         # right end of bar A (see above)
    xbar = x[:jcp] + 0.30      # right end of bar B
    xk = xbar + 0.24           # cn steps up to L4 here (before RESET_B's contact on L3)
    xcn = xk
  else
    ycp = l1
    yclk = 2.19
    xcn = x[:cp] + 0.39
  end

  # ---- diffusion
  box = ->(a, b, y0, y1) { c.activ(a, y0, b, y1) }
  if scan
    # SCE inverter 0.36 / 0.50, AOI22 0.50 / 0.66, dm inverter 0.70 / 1.00
    box.(x[:sceb] - 0.15, x[:rz] + 0.15, yn0, 0.84)
    box.(x[:sceb] - 0.15, x[:rz] + 0.15, 2.80, yp1)
    box.(x[:z4] - 0.15, x[:z12] + 0.15, yn0, 0.98)
    box.(x[:z4] - 0.15, x[:z12] + 0.15, 2.64, yp1)
    box.(x[:rz2] - 0.15, x[:dm] + 0.15, yn0, 1.18)
    box.(x[:rz2] - 0.15, x[:dm] + 0.15, 2.30, yp1)
  end
  # clock buffers: NMOS 0.90; PMOS 0.66 (cn inverter) / 1.00 (cp inverter, 0.23 past g_cn). In the
  # scan flop the PMOS tops are 0.23 lower (ypt): dm's poly bus runs above them, under the VDD rail
  ypt = scan ? 3.07 : yp1
  box.(x[:cn] - 0.15, x[:cp] + 0.15, yn0, 1.38)
  box.(x[:cn] - 0.15, x[:r0] + 0.15, ypt - 0.66, ypt)
  box.(x[:g_cn] - 0.295, x[:cp] + 0.15, ypt - 1.00, ypt)
  # master input: NMOS D, RESET_B 0.70 (to 0.23 past g_rbi), clocked 0.36; PMOS 0.66.  With the
  # jumper jcp beside it, r0m's Activ reaches out to its contacts only (0.23 past g_d elsewhere)
  xs = bars ? x[:g_d] - 0.295 : x[:r0m] - 0.15
  box.(xs, x[:g_rbi] + 0.295, yn0, 1.18)
  box.(xs, x[:x3a] + 0.15, yn0, 0.84)
  box.(xs, x[:x3a] + 0.15, 2.64, yp1)
  if bars
    box.(x[:r0m] - 0.15, xs, yn0, ync + 0.15)
    box.(x[:r0m] - 0.15, xs, ypc - 0.15, yp1)
  end
  # master keeper 0.36 / 0.66; the PMOS drain x3b only as wide as its contact needs (the m1
  # jumper's L6 contact beside it)
  box.(x[:x3b] - 0.15, x[:b1b] + 0.15, yn0, 0.84)
  box.(x[:g_x2m] - 0.295, x[:b1b] + 0.15, 2.64, yp1)
  box.(x[:x3b] - 0.15, x[:g_x2m], 3.00, yp1)
  # m2 inverter 0.70 / 0.66
  box.(x[:xm2] - 0.15, x[:r2] + 0.15, yn0, 1.18)
  box.(x[:xm2] - 0.15, x[:r2] + 0.15, 2.64, yp1)
  # slave input 0.82 / 1.08 (to 0.23 past g_x2s), slave keeper 0.36 / 0.50
  box.(x[:r3] - 0.15, x[:s1] + 0.04, yn0, 1.30)
  box.(x[:r3] - 0.15, x[:s1] + 0.04, 2.22, yp1)
  box.(x[:r3] - 0.15, x[:f1b] + 0.15, yn0, 0.84)
  box.(x[:r3] - 0.15, x[:f1b] + 0.15, 2.80, yp1)
  # s2 inverter 0.36 / 0.50 and Q inverter 0.74 / 1.24 per finger (0.23 past g_q) on one strip,
  # Q_N inverter on its own
  ql = scan || ng == 1 ? :q : :r5                    # the Q inverter's last column
  box.(x[:s2] - 0.15, x[ql] + 0.15, yn0, 0.84)
  box.(x[:s2] - 0.15, x[ql] + 0.15, 2.80, yp1)
  box.(x[:g_q] - 0.295, x[ql] + 0.15, yn0, 1.22)
  box.(x[:g_q] - 0.295, x[ql] + 0.15, 2.06, yp1)
  if scan || qn
    rn, qnl = scan ? [:r5, :qn] : [:rn, ng == 2 ? :rn2 : :qn]
    box.(x[rn] - 0.15, x[qnl] + 0.15, yn0, 1.22)
    box.(x[rn] - 0.15, x[qnl] + 0.15, 2.06, yp1)
  end

  # ---- gate columns
  full = ->(g) { c.gate(x[g], gb, gt) }
  straight = ->(g, yn, yp) {            # NMOS half contacted at yn, PMOS half at yp
    c.gate(x[g], gb, yn); c.pcont(x[g], yn)
    c.gate(x[g], yp, gt); c.pcont(x[g], yp)
  }
  crossing = ->(g, pjog) {              # NMOS half (cn) contacted on L4, PMOS half (cp) on L2;
    xg = x[g]                           # pjog: top of the PMOS jog, 0.07 below the PMOS Activ
    c.gate(xg, gb, 1.065)                         # NMOS gate, jog left at y 0.935
    c.poly(xg - dx - 0.065, 0.935, xg + 0.065, 1.065)
    c.gate(xg - dx, 0.935, l4); c.pcont(xg - dx, l4)
    c.gate(xg, pjog - 0.13, gt)                   # PMOS gate, jog right just below its Activ
    c.poly(xg - 0.065, pjog - 0.13, xg + dx + 0.065, pjog)
    c.gate(xg + dx, l2, pjog); c.pcont(xg + dx, l2)
  }
  # poly contact beside its gate (s = +1 right, -1 left): pad flush with the gate's far edge
  side_pcont = ->(xg, y, s, dir: :v) {
    xc = xg + s * 0.085
    c.cont(xc, y)
    c.poly([xg - s * 0.065, xc + s * 0.15].min, y - 0.15, [xg - s * 0.065, xc + s * 0.15].max, y + 0.15)
    if dir == :v
      c.m1(xc - 0.08, y - 0.13, xc + 0.08, y + 0.13)
    else
      c.m1(xc - 0.13, y - 0.08, xc + 0.13, y + 0.08)
    end
  }
  # free poly jumper at x through the channel: poly from the lowest to the highest contact
  jumper = ->(xj, ys, dirs) {
    c.poly(xj - 0.065, ys.min - 0.15, xj + 0.065, ys.max + 0.15)
    ys.each_with_index { |y, i| c.pcont(xj, y, dir: dirs[i]) }
  }

  [:g_d, :g_rbi, :g_rbm, :g_m2, :g_m1, :g_m2s, :g_s2, :g_rbs, :g_s1, :g_q, :g_qn, :g_q2, :g_qn2].each do |g|
    full.(g) if x[g]
  end
  [:g_clk, :g_cn].each { |g| c.gate(x[g], gb, ypt + 0.18) }
  crossing.(:g_x1m, 2.64 - 0.07)
  crossing.(:g_x1s, 2.80 - 0.07)
  straight.(:g_x2m, l2, l4)
  # slave input clock column (wide devices): cp half contacted at 1.52, cn half at 2.00, both pads
  # beside the gate towards s1 (g_m2s is 0.31 away on the other side)
  c.gate(x[:g_x2s], gb, 1.52 + 0.15); side_pcont.(x[:g_x2s], 1.52, +1, dir: :h)
  c.gate(x[:g_x2s], 2.00 - 0.15, gt); side_pcont.(x[:g_x2s], 2.00, +1, dir: :h)

  # ---- helpers
  vss = ->(k, ys = [ync]) { ys.each { |y| c.sdcont(x[k], y) }; c.stub(x[k], ys.max, 0.0) }
  vdd = ->(k, ys = [ypc]) { ys.each { |y| c.sdcont(x[k], y) }; c.stub(x[k], ys.min, GTL::ROW_H) }
  column = ->(k, yns, yps) {            # drain column: contacts joined NMOS to PMOS in Metal1
    (yns + yps).each { |y| c.sdcont(x[k], y) }
    c.path([[x[k], yns.min], [x[k], yps.max]])
  }
  vss_lo = ->(k, ys) {                  # VSS contacts, the top one's pad with its end-caps sideways
    ys.each { |y| c.cont(x[k], y) }     # (0.05 lower than an sdcont pad)
    c.m1(x[k] - 0.08, 0.0, x[k] + 0.08, ys.max + 0.08)
    c.m1(x[k] - 0.13, ys.max - 0.08, x[k] + 0.13, ys.max + 0.08)
  }
  drain = ->(k, ys) {                   # contacts of one drain joined (no column through the channel)
    ys.each { |y| c.sdcont(x[k], y) }
    c.path([[x[k], ys.min], [x[k], ys.max]])
  }
  strap = ->(a, b) {                    # PMOS contacts a, b joined on L6
    [a, b].each { |k| c.sdcont(x[k], ypc); c.stub(x[k], ypc, l6) }
    c.hwire(x[a], x[b], l6, ext: 0.08)
  }

  # ---- clock buffers
  yc = ypt - 0.15                                    # top PMOS contact row of the clock buffers
  column.(:cn, [ync, 1.01], [yc - 0.35, yc])
  bars ? vss_lo.(:r0, [ync, 1.01]) : vss.(:r0, [ync, 1.01])
  vdd.(:r0, [yc])
  if bars
    # cp: NMOS drain on L1 (on to the master), PMOS drain (two contacts, clear of bar B) on a pad at
    # yjt to the jumper jcp, whose poly joins them under the bars (contacts on L1 and at yjt)
    [ync, ycp].each { |y| c.cont(x[:cp], y) }
    c.m1(x[:cp] - 0.08, ync - 0.13, x[:cp] + 0.08, ycp + 0.08)   # up to its L1 wire (its end-cap)
    drain.(:cp, [yc - 0.35, yc])
    c.poly(x[:jcp] - 0.065, ycp - 0.15, x[:jcp] + 0.065, yjt + 0.15)
    c.pcont(x[:jcp], ycp)
    c.cont(x[:jcp], yjt); c.poly(x[:jcp] - 0.15, yjt - 0.15, x[:jcp] + 0.15, yjt + 0.15)
    c.m1(x[:cp] - 0.08, yjt - 0.13, x[:jcp] + 0.08, yjt + 0.13)   # end-caps up/down, none right
    # cn: from its column on ycn between the bars, through the cp inverter gate, up to L4 at xk
    c.hwire(x[:cn], xk, ycn, ext: 0.08)
    side_pcont.(x[:g_cn], ycn, +1, dir: :h)         # Gat.b from the CLK contact
    # CLK: bar A, its contact beside the gate (the bar keeps M1.b from the cn column)
    side_pcont.(x[:g_clk], yclk, +1)
    c.pin("CLK", x[:cn] + 0.26, bar_a[0], xa, bar_a[1])
  else
    column.(:cp, [ync, 1.01], [yc - 0.70, yc - 0.35, yc])
    # cn: to the cp inverter gate on L3; under the cp column by a poly bridge to brk0 and on L4
    c.hwire(x[:cn], x[:g_cn], l3, ext: 0.08)
    c.pcont(x[:g_cn], l3, dir: :v)
    c.poly(x[:g_cn], 1.87, xcn, 2.00)               # flush with the l3 pad: no poly notch
    c.pcont(xcn, l4)
    # CLK: pin over the rail column between the two drain columns, above the cn wire
    c.pcont(x[:g_clk], yclk, dir: :v)
    c.pin("CLK", x[:g_clk] - 0.08, yclk - 0.13, x[:cp] - 0.26, yclk + 0.20)
  end

  # ---- master input: NMOS VSS | D | a3 | RESET_B | a2 | cn | m1,  PMOS a1 | D | VDD | RESET_B | a1 | cp | m1
  bars ? vss_lo.(:r0m, [ync]) : vss.(:r0m)
  vdd.(:r1)
  strap.(:r0m, :a)
  if scan
    # dm: from the dm drain column by a poly riser to a poly bus above the clock buffers' PMOS,
    # ending on the D-input gate's end-cap
    xrs = x[:dm] + 0.285
    c.pcont(x[:dm] + 0.14, l3, dir: :v)
    c.poly(xrs - 0.065, l3 - 0.15, xrs + 0.065, 3.56)
    c.poly(x[:dm] + 0.14, l3 - 0.15, xrs + 0.065, l3 + 0.15)
    c.poly(xrs - 0.065, 3.43, x[:g_d] + 0.065, 3.56)
    c.gate(x[:g_d], gt, 3.56)
  else
    # D: bar B over the clock buffers, on to a contact on its gate at yd (between L4 and the a1 strap)
    c.pcont(x[:g_d], yd)
    c.pin("D", x[:cn] + 0.26, bar_b[0], xbar, bar_b[1])
    c.pin("D", x[:jcp] + 0.18, yd - 0.08, x[:g_d] + 0.13, yd + 0.08)
  end
  side_pcont.(x[:g_rbi], l3, -1, dir: :h)           # clear of the crossing column's cn pad
  # cp: L1 from the cp drain under the D pin (or both bars), up to L2 at column a, on to the clocked columns
  c.m1(x[:cp] - (bars ? 0.13 : 0.08), ycp - 0.08, x[:a] + 0.08, ycp + 0.08)
  c.vwire(x[:a], ycp, l2, ext: 0.08)
  c.hwire(x[:a], x[:g_x1s] + dx, l2, ext: 0.08)
  # cn: L4 from the bridge end (bars: from the step up at xk) to the slave keeper's clocked column
  c.m1(xcn - (bars ? 0.08 : 0.13), l4 - 0.08, x[:g_x1s] - dx + 0.13, l4 + 0.08)
  # RESET_B: L3 from the master input to the master keeper, where it dives to L1 in poly
  c.hwire(x[:g_rbi], x[:g_rbm], l3)
  c.pcont(x[:g_rbm], l3); c.pcont(x[:g_rbm], l1)

  # ---- m1: two drain columns (x3a, x3b) joined through a poly jumper on L1 (NMOS) and L6 (PMOS);
  # on L5 to the m2 inverter gate
  [:x3a, :x3b].each { |k| c.sdcont(x[k], ync); c.sdcont(x[k], ypc); c.stub(x[k], ync, l1) }
  c.stub(x[:x3a], ypc, l6); c.stub(x[:x3b], ypc, l5)
  c.poly(x[:j1] - 0.065, l1 - 0.15, x[:j1] + 0.065, l6 + 0.15)     # jumper, contacts beside it (right)
  side_pcont.(x[:j1], l1, +1, dir: :h); side_pcont.(x[:j1], l6, +1, dir: :h)
  c.hwire(x[:x3a], x[:x3b], l1, ext: 0.08)
  c.hwire(x[:x3a], x[:x3b], l6, ext: 0.08)
  c.hwire(x[:x3b], x[:g_m1], l5, ext: 0.08)
  c.pcont(x[:g_m1], l5)

  # ---- master keeper: NMOS m1 | cp | b2 | RESET_B | b3 | m2 | VSS,  PMOS m1 | cn | b1 | RESET_B | VDD | m2 | b1
  strap.(:b1a, :b1b); vdd.(:c14); vss.(:b1b)
  if bars    # the pad runs on to 0.17 um from the VSS stub of b1b, the pin on along L1 past it
    c.pin("RESET_B", x[:x3b] + 0.26, l1 - 0.22, x[:b1b] - 0.25, l1 + 0.08)
    c.pin("RESET_B", x[:g_rbm], l1 - 0.08, x[:b1b] + 0.26, l1 + 0.08)
  else
    c.pin("RESET_B", x[:x3b] + 0.26, l1 - 0.24, x[:g_rbm] + 0.45, l1 + 0.08)
  end
  xj = x[:g_x1s] + 0.64                              # RESET_B on L1 to the slave keeper, up to L2
  c.m1(x[:g_rbm], l1 - 0.08, xj + 0.08, l1 + 0.08)
  c.vwire(xj, l1, l2, ext: 0.08)
  c.hwire(xj, x[:g_rbs], l2, ext: 0.08)
  side_pcont.(x[:g_rbs], l2, +1, dir: :h)

  # ---- m2: drain column xm2 joined through a poly jumper on the contact row (NMOS) and L6 (PMOS);
  # the jumper's poly reaches the keeper gate g_m2 under b1b and, on L3, the slave input gate
  c.sdcont(x[:xm2], ync); c.sdcont(x[:xm2], ypc); c.stub(x[:xm2], ypc, l6)
  jumper.(x[:j2], [ync, l3, l6], [:v, :h, :h])
  c.hwire(x[:j2], x[:xm2], ync, ext: 0.08)
  c.hwire(x[:j2], x[:xm2], l6, ext: 0.08)
  c.poly(x[:g_m2], ybr - 0.065, x[:j2], ybr + 0.065)
  vss.(:r2); vdd.(:r2)
  c.hwire(x[:j2], x[:g_m2s] - 0.085, l3, ext: 0.13)
  side_pcont.(x[:g_m2s], l3, -1, dir: :h)

  # ---- slave: SI NMOS VSS | m2 | e2 | cp | s1, PMOS VDD | m2 | e1 | cn | s1;
  #             SK NMOS s1 | cn | f2 | s2 | f3 | RESET_B | VSS, PMOS s1 | cp | f1 | s2 | VDD | RESET_B | f1
  vss.(:r3); vdd.(:r3, [2.47, 2.81, ypc])
  strap.(:f1a, :f1b); vdd.(:c3); vss.(:f1b)
  side_pcont.(x[:g_s2], l3, +1, dir: :h)      # beside the gate, clear of the crossing's cp pad
  # s1: NMOS contact along the contact row to the keeper's end, up to L1; PMOS contacts down to L5;
  # both to the s2 inverter gate (which closes the loop), then in poly on to the Q gate
  c.sdcont(x[:s1], ync); c.sdcont(x[:s1], ypc)
  c.stub(x[:s1], ypc, l5)
  xr = x[:f1b] - 0.34
  c.hwire(x[:s1], xr, ync, ext: 0.08)
  c.vwire(xr, ync, l1, ext: 0.08)
  c.m1(xr - 0.08, l1 - 0.08, x[:g_s1], l1 + 0.08)
  c.m1(x[:s1] - 0.08, l5 - 0.08, x[:g_s1], l5 + 0.08)
  side_pcont.(x[:g_s1], l1, -1, dir: :h); side_pcont.(x[:g_s1], l5, -1, dir: :h)   # clear of Q's wide Activ
  c.poly(x[:g_s1], ybr - 0.065, x[:g_q], ybr + 0.065)

  # ---- s2 inverter, Q, Q_N
  if scan
    # the scan flop's output stage, as drawn before issue 18
    vss.(:r4); vdd.(:r4)
    # s2: drain column joined through a poly jumper (js2) on the contact row (NMOS) and L6 (PMOS), so
    # that s1's L1 / L5 wires pass; on L3 left to the keeper gate and right to a poly contact inside
    # Q's drain Metal1 ("C" shape), whose poly runs under Q's Metal1 and the Q_N source to the Q_N gate
    c.sdcont(x[:s2], ync); c.sdcont(x[:s2], ypc); c.stub(x[:s2], ypc, l6)
    jumper.(x[:js2], [ync, l3, l6], [:v, :h, :h])
    c.hwire(x[:js2], x[:s2], ync, ext: 0.08)
    c.hwire(x[:js2], x[:s2], l6, ext: 0.08)
    xs2p = x[:q] + 0.14
    c.m1(x[:g_s2] - 0.13, l3 - 0.08, xs2p + 0.08, l3 + 0.08)
    c.pcont(xs2p, l3, dir: :v)
    c.poly(xs2p, ybr - 0.065, x[:g_qn], ybr + 0.065)
    [ync, 1.01].each { |y| c.sdcont(x[:q], y) }
    [2.39, 2.77, ypc].each { |y| c.sdcont(x[:q], y) }
    xqv = x[:q] + 0.48
    c.pin("Q", x[:q] - 0.08, 0.50, x[:q] + 0.08, 1.14)
    c.pin("Q", x[:q] - 0.08, 0.94, xqv + 0.08, 1.14)
    c.pin("Q", xqv - 0.08, 0.94, xqv + 0.08, 2.46)
    c.pin("Q", x[:q] - 0.08, 2.10, xqv + 0.08, 2.46)
    c.pin("Q", x[:q] - 0.08, 2.10, x[:q] + 0.08, 3.28)
    vss.(:r5); vdd.(:r5, [2.77, ypc])
    [ync, 1.01].each { |y| c.sdcont(x[:qn], y) }
    [2.39, 2.77, ypc].each { |y| c.sdcont(x[:qn], y) }
    c.pin("Q_N", x[:qn] - 0.08, 0.50, x[:qn] + 0.08, 3.28)
    c.pin("Q_N", x[:qn] - 0.25, 1.60, x[:qn] + 0.08, 1.92)
  else
    # s2 inverter, Q and Q_N (issue 18: output pins a router reaches on two Metal2 tracks or more).
    # s2: drain column joined through a poly jumper (js2) on the contact row (NMOS) and YJ6 (PMOS), so
    # that s1's L1 / L5 wires pass; on L3 left to the keeper gate and, with Q_N, right to a poly
    # contact inside Q's "C", whose poly runs under the C and the Q_N rail to the Q_N gate(s).
    yj6 = l6 + 0.05                                  # js2's PMOS contact: 0.18 above the L5 wire
    vss.(:r4); vdd.(:r4)
    c.sdcont(x[:s2], ync); c.sdcont(x[:s2], ypc); c.stub(x[:s2], ypc, yj6)
    jumper.(x[:js2], [ync, l3, yj6], [:v, :h, :v])
    c.hwire(x[:js2], x[:s2], ync, ext: 0.08)
    c.hwire(x[:js2], x[:s2], yj6, ext: 0.08)
    if ng == 2
      c.poly(x[:g_q], ybr - 0.065, x[:g_q2], ybr + 0.065)   # s1 to the second Q finger, under q
      vss.(:r5); vdd.(:r5)
    end
    xlp = x[:g_s1] - 0.085 + 0.13 + 0.18             # 0.18 right of s1's L1 / L5 pads on g_s1
    [ync, 1.01].each { |y| c.sdcont(x[:q], y) }
    if qn
      # Q: the NMOS drain column, a bottom bar (0.94-1.15, above the VSS stubs) and a top bar (2.06-2.34,
      # over its one PMOS contact at 2.21) from xlp to the C's vertical at xqv; the s2 poly contact
      # sits in the C's mouth.  Q_N: its drain column and an upper bar (2.52-2.82) from xlp over the C,
      # under the VDD stubs (contacts at 3.15 only), so both pins span ~1 um of Via1 positions.
      xs2p = x[ql] + 0.14
      xqv = x[ql] + 0.48
      c.m1(x[:g_s2] - 0.13, l3 - 0.08, xs2p + 0.08, l3 + 0.08)
      c.pcont(xs2p, l3, dir: :v)
      c.poly(xs2p, ybr - 0.065, x[ng == 2 ? :g_qn2 : :g_qn], ybr + 0.065)
      c.sdcont(x[:q], 2.21)
      c.pin("Q", x[:q] - 0.08, 0.50, x[:q] + 0.08, 1.14)
      c.pin("Q", xlp, 0.94, xqv + 0.08, 1.15)
      c.pin("Q", xqv - 0.08, 0.94, xqv + 0.08, 2.34)
      c.pin("Q", xlp, 2.06, xqv + 0.08, 2.34)
      vss.(:rn); vdd.(:rn)
      [ync, 1.01].each { |y| c.sdcont(x[:qn], y) }
      [2.39, 2.77, ypc].each { |y| c.sdcont(x[:qn], y) }
      c.pin("Q_N", x[:qn] - 0.08, 0.50, x[:qn] + 0.08, 3.28)
      c.pin("Q_N", xqv + 0.36, 0.50, c.width - 0.225, 3.28) if ng == 1   # 0.28 wide, 0.28 from the C
      if ng == 2
        vss.(:rn2); vdd.(:rn2)
        xqr = c.width - 0.22                          # the upper bar runs on to 0.22 from the edge
      else
        xqr = x[:qn] + 0.08
      end
      c.pin("Q_N", xlp, 2.52, xqr, 2.82)         # 0.30 high: no wide-line space (M1.e)
    else
      # Q only: a full drain column and a channel bar (1.59-1.89) from xlq to 0.22 from the right edge,
      # clear of s2's L3 wire (it ends at js2) and of s1's pads on g_s1
      c.m1(x[:g_s2] - 0.13, l3 - 0.08, x[:js2] + 0.13, l3 + 0.08)
      [2.39, 2.77, ypc].each { |y| c.sdcont(x[:q], y) }
      xlq = x[:g_s1] - 0.13
      c.pin("Q", x[:q] - 0.08, 0.50, x[:q] + 0.08, 3.28)
      c.pin("Q", x[:q] - 0.25, 0.50, x[:q] + 0.25, 3.28) if ng == 2   # 0.50 wide: 0.18 from r4 / r5
      c.pin("Q", xlq, 1.59, c.width - 0.22, 1.89)
      c.pin("Q", xlp, 1.32, c.width - 0.22, 2.16) if ng == 2   # 0.18 from s1's L1 / L5 pads
    end
  end

  # ---- scan mux (left of the clock buffers)
  if scan
    [:g_sce, :g_dz, :g_sebz, :g_scd, :g_sce2, :g_x].each { |g| full.(g) }
    # sceb: drain column at the left edge, on L2 to the AOI22's sceb gate
    column.(:sceb, [ync], [ypc])
    vss.(:rz); vdd.(:rz)
    c.m1(x[:sceb] - 0.08, l2 - 0.08, x[:g_sebz] + 0.045, l2 + 0.08)
    side_pcont.(x[:g_sebz], l2, -1, dir: :h)
    # SCE: inverter gate and the AOI22's SCE gate on L3; pin over the inverter
    side_pcont.(x[:g_sce], l3, +1, dir: :h)
    c.m1(x[:g_sce], l3 - 0.08, x[:g_sce2] + 0.085 + 0.13, l3 + 0.08)
    side_pcont.(x[:g_sce2], l3, +1, dir: :h)
    c.pin("SCE", x[:sceb] + 0.26, l3 - 0.08, x[:z4] - 0.26, l3 + 0.24)
    # p: the three PMOS contacts on L4
    [:z4, :z8, :z12].each { |k| c.sdcont(x[k], ypc); c.stub(x[k], ypc, l4) }
    c.hwire(x[:z4], x[:z12], l4, ext: 0.08)
    vss.(:z4); vss.(:z12); vdd.(:z6)
    # D: beside its gate on L5, pin above the p wire
    side_pcont.(x[:g_dz], l5, +1, dir: :h)
    c.pin("D", x[:z4] + 0.26, l5 - 0.08, x[:z8] - 0.26, l5 + 0.24)
    # SCD: on L2 between sceb's end and x's riser
    side_pcont.(x[:g_scd], l2, -1, dir: :h)
    c.pin("SCD", x[:g_sebz] + 0.23, l2 - 0.24, x[:jx] - 0.31, l2 + 0.08)
    # x: NMOS contact along the contact row to the jumper jx, up to L2; PMOS contact (z10) down to L5;
    # jx joins them (L2 / L5) under the p wire; on L2 to the dm inverter gate
    c.sdcont(x[:z8], ync)
    c.hwire(x[:z8], x[:jx], ync, ext: 0.08)
    c.vwire(x[:jx], ync, l2, ext: 0.08)
    c.sdcont(x[:z10], ypc); c.stub(x[:z10], ypc, l5)
    c.hwire(x[:z10], x[:jx], l5, ext: 0.08)
    jumper.(x[:jx], [l2, l5], [:h, :h])
    c.m1(x[:jx] - 0.08, l2 - 0.08, x[:g_x] - 0.085, l2 + 0.08)
    side_pcont.(x[:g_x], l2, -1, dir: :v)
    # dm inverter
    vss.(:rz2); vdd.(:rz2, [2.47, 2.81, ypc])
    column.(:dm, [ync, 1.01], [2.47, 2.81, ypc])
  end

  c.write(out)
end
