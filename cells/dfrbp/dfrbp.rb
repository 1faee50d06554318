# encoding: utf-8
# Generator for the reset flops gtl_dfrbp_1 and gtl_sdfrbp_1 (KLayout Ruby, run with klayout -zz -r).
#
# Circuit: <cell>.cdl (master-slave, rising CLK, RESET_B active low; cn = !CLK, cp = !cn; the
# master's input is a clocked NAND2 of D and RESET_B, so the reset holds the master in both clock
# phases; the slave node s1 = !D drives Q through one inverter, Q_N = !s2 with s2 = !s1).
# DRAWN DEVICES: every transistor is drawn (Activ strips + GatPoly gates + Cont), not PCells: the
# clocked stacks share diffusion.  One row of gate columns.  The two clocks run on two Metal1
# tracks from the clock buffers to the last clocked column: cp on L2, cn on L4.  A "straight"
# split column (NMOS cp, PMOS cn: master keeper, slave input) contacts its NMOS half on L2 and its
# PMOS half on L4; a "crossing" split column (NMOS cn, PMOS cp: master input, slave keeper) jogs its
# two halves 0.20 um apart so that each reaches the other track.  A crossing column needs narrow
# devices (NMOS 0.36, PMOS <= 0.66); the slave input is a straight column and is wide (0.82 / 1.08):
# being the last clocked column, its contacts sit just inside L2 / L4 (y 1.52 / 2.00).
#
# Metal1 levels in the channel (0.34 pitch): L1 1.06 (reached from NMOS contacts), L2 1.40 cp,
# L3 1.74 (gate-to-gate between the clocks), L4 2.08 cn, L5 2.42 and L6 2.76 (from PMOS contacts).
# Gate contacts sit on L1 only over a narrow NMOS (top 0.84), on L5 only over a PMOS no wider than
# 0.66 (bottom 2.64), on L2/L4 only over an NMOS up to 0.70 / a PMOS up to 1.00.  Where the width
# steps inside one strip, the wide part keeps 0.23 um (Act.c) past its gate.
# Nodes whose NMOS and PMOS contacts must not block the channel are joined by a short vertical
# Metal2 jumper (via1 on both contacts); besides these (and the scan mux's x jumper) the only
# Metal2 is the master input's a1 strap (horizontal, at the PMOS contact row).  Pins are Metal1.
#
# Columns of gtl_dfrbp_1 (S/D "c", gate "g"; N/P where they differ; * = Metal2 jumper):
#   clock   cp | g cn | rail | g CLK | cn*                       (NMOS 0.90, PMOS 1.00 | 0.66)
#   master  P:a1 N:VSS | g D | P:VDD | g RESET_B | P:a1 | g X1 (crossing) | m1* | g X2 (straight) |
#           P:b1 | g RESET_B | P:VDD | g m2 | P:b1 N:VSS          (0.36 / 0.66; input NMOS D and
#           RESET_B 0.70, stepping down to 0.36 0.23 past the RESET_B gate)
#   m2      rail | g m1 | m2*                                    (0.70 / 0.66)
#   keeper  P:f1 N:VSS | g RESET_B | P:VDD | g s2 | P:f1 | g X1 (crossing) | s1*   (0.36 / 0.50)
#   slave   (s1*) | g X2 (straight) | e | g m2 | rail            (0.82 / 1.08, shares s1)
#   s2      s2* | g s1 | rail                                    (0.36 / 0.50)
#   outputs Q_N* | g s2 | rail | g s1 | Q                        (0.74 / 1.24)
# Wiring: m1 L5 (m1 -> g m1), m2 L1 (g m2 <- m2 -> g m2 of the slave, which it reaches on L3
# past the clocks), RESET_B L3 (master input, both keepers; pin on L1 at the master keeper), a1 by a
# horizontal Metal2 strap over its two PMOS contacts (L6 is kept free over the D pin), b1 / f1 L6 inside
# the keepers, s1 L6 (slave -> s2 inverter on L5 -> Q gate on L3), s2 L5 (back to the keeper)
# and L3 (to the Q_N gate).  Q_N's pin hangs off its NMOS contact below L3.
# gtl_sdfrbp_1 inserts the scan front end (SCE inverter 0.36 / 0.50, AOI22 0.50 / 0.66, inverter
# 0.70 / 1.00 -> dm) before the clock buffers; dm runs on L3 through the clock buffers to the
# master's input gate, so there cp is a jumper too.
load File.join(File.dirname(__FILE__), "../../klayout/gtl_row.rb")

GTL.main do
  name, out, p = GTL.args
  scan = p.fetch("scan", false) == true
  c = GTL::RowCell.new(name, Integer(p.fetch("sites")))

  # ---- rows and Metal1 levels
  yn0 = 0.48; yp1 = 3.30
  ntop = { narrow: 0.84, m2: 1.18, slave: 1.30, clock: 1.38, out: 1.22 }         # NMOS Activ tops
  pbot = { narrow: 2.64, slave: 2.22, cp: 2.30, small: 2.80, out: 2.06 }   # PMOS Activ bottoms
  ync = 0.63; ypc = 3.15
  l1, l2, l3, l4, l5, l6 = 1.06, 1.40, 1.74, 2.08, 2.42, 2.76
  gb = yn0 - 0.18; gt = yp1 + 0.18                   # gate end-caps
  dx = 0.20                                          # crossing-column jog
  ysn = 1.52; ysp = 2.00                             # slave input's split gate contacts (cp, cn)

  # ---- column plan: [name, kind, extra space before]
  plan = []
  add = ->(nm, kind, sl = 0.0) { plan << [nm, kind, sl] }
  if scan
    # scan mux (static, outside the clock tracks): SCE inverter | AOI22 | inverter -> dm
    #   NMOS  sceb SCE VSS | VSS D n1 sceb X  SCD n2 SCE VSS | VSS x dm
    #   PMOS  sceb SCE VDD | p   D VDD sceb p SCD X  SCE p   | VDD x dm
    add.(:sceb, :sd); add.(:g_sce, :g, 0.135); add.(:rz, :sd); add.(:brkz1, :brk)
    add.(:z4, :sd); add.(:g_dz, :g); add.(:z6, :sd); add.(:g_sebz, :g); add.(:z8, :sd, 0.135)
    add.(:g_scd, :g, 0.135); add.(:z10, :sd, 0.40); add.(:g_sce2, :g); add.(:z12, :sd); add.(:brkz2, :brk)
    add.(:rz2, :sd); add.(:g_x, :g); add.(:dm, :sd, 0.135); add.(:brkz3, :brk)
  end
  # clock buffers
  add.(:cp, :sd); add.(:g_cn, :g, scan ? 0.0 : 0.135); add.(:r0, :sd); add.(:g_clk, :g, 0.02); add.(:cn, :sd, 0.135)
  add.(:brk0, :brk)
  # master
  add.(:r0m, :sd); add.(:g_d, :g); add.(:r1, :sd); add.(:g_rbi, :g); add.(:a, :sd); add.(:g_x1m, :g, 0.17); add.(:m1, :sd)
  add.(:g_x2m, :g, 0.10); add.(:b1a, :sd); add.(:g_rbm, :g); add.(:c14, :sd); add.(:g_m2, :g); add.(:b1b, :sd)
  add.(:brk1, :brk)
  # master forward inverter
  add.(:r2, :sd); add.(:g_m1, :g); add.(:m2, :sd)
  add.(:brk2, :brk)
  # slave keeper and slave input (sharing s1)
  add.(:f1b, :sd); add.(:g_rbs, :g); add.(:c3, :sd); add.(:g_s2, :g); add.(:f1a, :sd)
  add.(:g_x1s, :g, 0.17); add.(:s1, :sd, 0.205)
  add.(:g_x2s, :g); add.(:e, :sd); add.(:g_m2s, :g); add.(:r3, :sd)
  add.(:brk3, :brk)
  # s2 inverter
  add.(:s2, :sd); add.(:g_s1, :g, 0.085); add.(:r4, :sd)
  add.(:brk4, :brk)
  # outputs
  add.(:qn, :sd); add.(:g_qn, :g); add.(:r5, :sd); add.(:g_q, :g); add.(:q, :sd, 0.085)

  x = {}
  xc = 0.26
  plan.each_with_index do |(nm, _k, sl), i|
    xc += 0.255 + sl if i > 0
    x[nm] = GTL.snap(xc)
  end
  xend = x[:q] + 0.15 + 0.11
  raise GTL::GenError, "#{name}: needs #{xend.round(3)} um, cell is #{c.width}" if xend > c.width + 1e-9

  # ---- diffusion strips (from the first to the last S/D column of each block)
  strip = ->(a, b, n1, p0) {
    c.activ(x[a] - 0.15, yn0, x[b] + 0.15, n1)
    c.activ(x[a] - 0.15, p0, x[b] + 0.15, yp1)
  }
  if scan
    strip.(:sceb, :rz, 0.84, 2.80)                    # SCE inverter 0.36 / 0.50
    strip.(:z4, :z12, 0.98, 2.64)                     # AOI22 0.50 / 0.66
    strip.(:rz2, :dm, 1.18, 2.30)                     # dm inverter 0.70 / 1.00
  end
  strip.(:cp, :cn, ntop[:clock], pbot[:narrow])
  c.activ(x[:cp] - 0.15, pbot[:cp], x[:r0] + 0.04, yp1)     # cp inverter PMOS 1.00 (Act.c 0.23 past g cn)
  strip.(:r0m, :b1b, ntop[:narrow], pbot[:narrow])
  c.activ(x[:r0m] - 0.15, yn0, x[:g_rbi] + 0.065 + 0.23, ntop[:m2])   # input NMOS D, RESET_B 0.70
  strip.(:r2, :m2, ntop[:m2], pbot[:narrow])
  strip.(:f1b, :r3, ntop[:narrow], pbot[:small])
  c.activ(x[:s1] - 0.04, yn0, x[:r3] + 0.15, ntop[:slave])      # slave input NMOS 0.82 (Act.c 0.23)
  c.activ(x[:s1] - 0.04, pbot[:slave], x[:r3] + 0.15, yp1)      # slave input PMOS 1.08
  strip.(:s2, :r4, ntop[:narrow], pbot[:small])
  strip.(:qn, :q, ntop[:out], pbot[:out])

  # ---- gate columns
  full = ->(g) { c.gate(x[g], gb, gt) }
  straight = ->(g, yn = l2, yp = l4) {  # NMOS half contacted at yn (cp), PMOS half at yp (cn)
    c.gate(x[g], gb, yn); c.pcont(x[g], yn)
    c.gate(x[g], yp, gt); c.pcont(x[g], yp)
  }
  crossing = ->(g, pjog) {              # NMOS half contacted on L4 (cn), PMOS half on L2 (cp);
    xg = x[g]                           # pjog: top of the PMOS jog, 0.07 below the PMOS Activ
    c.gate(xg, gb, 1.065)                         # NMOS gate, jog left at y 0.935
    c.poly(xg - dx - 0.065, 0.935, xg + 0.065, 1.065)
    c.gate(xg - dx, 0.935, l4); c.pcont(xg - dx, l4)
    c.gate(xg, pjog - 0.13, gt)                   # PMOS gate, jog right just below its Activ
    c.poly(xg - 0.065, pjog - 0.13, xg + dx + 0.065, pjog)
    c.gate(xg + dx, l2, pjog); c.pcont(xg + dx, l2)
  }
  [:g_cn, :g_clk, :g_rbi, :g_d, :g_rbm, :g_m2, :g_m1, :g_rbs, :g_s2, :g_m2s, :g_s1, :g_qn, :g_q].each { |g| full.(g) }
  crossing.(:g_x1m, pbot[:narrow] - 0.07); crossing.(:g_x1s, pbot[:small] - 0.07)
  straight.(:g_x2m)
  straight.(:g_x2s, ysn, ysp)        # wide slave input (NMOS 0.82, PMOS 1.08): contacts just off L2 / L4
  # the master crossing's PMOS pad and the next straight column's NMOS pad are both cp, 0.11
  # apart: bridged in GatPoly (in the slave the wide NMOS lies under that gap; the columns are
  # spaced instead)
  c.poly(x[:g_x1m] + dx, l2 - 0.15, x[:g_x2m], l2 + 0.15)

  # ---- helpers
  both = ->(k) { c.sdcont(x[k], ync); c.sdcont(x[k], ypc) }
  vss = ->(k) { c.stub(x[k], ync, 0.0) }
  vdd = ->(k) { c.stub(x[k], ypc, GTL::ROW_H) }
  # Metal2 jumper (NMOS contact to PMOS contact).  small_p: a low PMOS-side pad (L6 passes under)
  jumper = ->(k, small_p: false) {
    c.via1(x[k], ync)
    c.m1(x[k] - 0.125, 0.40, x[k] + 0.125, 0.80)       # NMOS-side pad: Metal1 minimum area
    if small_p
      c.via1(x[k], ypc, dir: :h)
      c.m1(x[k] - 0.19, 3.045, x[k] + 0.19, 3.285)
    else
      c.via1(x[k], ypc)
      c.m1(x[k] - 0.13, 3.02, x[k] + 0.13, 3.38)
    end
    c.m2(x[k] - 0.10, ync - 0.145, x[k] + 0.10, ypc + 0.145)
  }

  # ---- clock buffers: cn = !CLK (NMOS 0.80, PMOS 0.66), cp = !cn (NMOS 0.80, PMOS 1.00)
  [0.63, 1.01].each { |y| c.sdcont(x[:cp], y); c.sdcont(x[:r0], y); c.sdcont(x[:cn], y) }
  (scan ? [2.81, 3.15] : [2.47, 2.81, 3.15]).each { |y| c.sdcont(x[:cp], y) }
  c.sdcont(x[:r0], ypc); c.sdcont(x[:cn], ypc)
  c.m1(x[:r0] - 0.08, 0.0, x[:r0] + 0.08, 1.14); vdd.(:r0)
  if scan
    # L3 carries dm through the clock buffers: cp is a jumper, reaching L2 from its NMOS side
    # (the g cn contact on L4 then sits one plain column pitch away)
    jumper.(:cp)
    c.m1(x[:cp] - 0.08, 0.50, x[:cp] + 0.08, 1.14)
    c.m1(x[:cp] - 0.08, 2.68, x[:cp] + 0.08, 3.28)
    c.stub(x[:cp], 1.01, l2)
  else
    c.path([[x[:cp], ync], [x[:cp], ypc]])
    c.m1(x[:cp] - 0.08, 2.32, x[:cp] + 0.08, 3.28)
  end
  jumper.(:cn)
  c.m1(x[:cn] - 0.125, 0.40, x[:cn] + 0.125, 1.14)
  c.stub(x[:cn], ypc, l4)                            # cn from its PMOS side down to L4
  c.pcont(x[:g_cn], l4)
  # CLK on L5; the pin reaches left over the rail column, away from the cn stub
  c.pcont(x[:g_clk], l5)
  c.pin("CLK", x[:g_clk] - 0.50, l5 - 0.08, x[:g_clk] + 0.13, l5 + 0.20)
  c.hwire(x[:cp], x[:g_x2s], l2, ext: 0.08)          # cp
  c.hwire(x[:g_cn], x[:g_x2s], l4)                   # cn

  # ---- master: contacts and rails.  Input stage = clocked NAND2 m1 = !(D & RESET_B):
  # NMOS VSS(r0m) | D | r1 | RESET_B | a | cn | m1    (D, RESET_B 0.70; cn 0.36)
  # PMOS a1(r0m)  | D | VDD(r1) | RESET_B | a1(a) | cp | m1   (0.66)
  # a1's two PMOS contacts are joined by a short horizontal Metal2 strap at the contact row, so
  # that L6 stays free over the D gate (the D pin reaches up towards it)
  c.sdcont(x[:r0m], ync); c.sdcont(x[:r0m], 1.01); vss.(:r0m)
  c.m1(x[:r0m] - 0.08, 0.50, x[:r0m] + 0.08, 1.14)
  c.sdcont(x[:r1], ypc); vdd.(:r1)
  [:r0m, :a].each do |k|
    c.sdcont(x[k], ypc); c.via1(x[k], ypc, dir: :h)
    c.m1(x[k] - 0.19, 3.045, x[k] + 0.19, 3.285)      # pad: Metal1 minimum area
  end
  c.m2(x[:r0m] - 0.145, ypc - 0.10, x[:a] + 0.145, ypc + 0.10)
  both.(:m1); jumper.(:m1)
  [:b1a, :c14, :b1b].each { |k| c.sdcont(x[k], ypc) }
  c.sdcont(x[:b1b], ync); vss.(:b1b); vdd.(:c14)
  # D (plain flop: pin on L5) or dm (scan flop: on L3 from the mux, ending at the D gate).
  # The input stage's RESET_B gate (right of D) sits on the RESET_B wire on L3
  if scan
    c.pcont(x[:g_d], l3)
    c.hwire(x[:dm], x[:g_d], l3, ext: 0.08)
  else
    c.pcont(x[:g_d], l5)
    c.pin("D", x[:g_d] - 0.335, l5 - 0.08, x[:g_d] + 0.335, l5 + 0.20)
  end
  c.pcont(x[:g_rbi], l3)
  # m1: PMOS side of the jumper down to L5, along L5 to the forward inverter gate
  c.stub(x[:m1], ypc, l5)
  c.hwire(x[:m1], x[:g_m1], l5)
  c.pcont(x[:g_m1], l5)
  # b1 (keeper PMOS node, two contacts) on L6
  c.stub(x[:b1a], ypc, l6); c.stub(x[:b1b], ypc, l6)
  c.hwire(x[:b1a], x[:b1b], l6, ext: 0.08)
  # RESET_B: master keeper gate on L1 (the pin: nothing else on L1 here, no NMOS contact on
  # either side) and on L3, along L3 to the slave keeper gate
  c.pcont(x[:g_rbm], l1); c.pcont(x[:g_rbm], l3); c.pcont(x[:g_rbs], l3)
  c.hwire(x[:g_rbi], x[:g_rbs], l3)
  c.pin("RESET_B", x[:g_rbm] - 0.19, 0.90, x[:g_rbm] + 0.19, l1 + 0.08)

  # ---- m2: NMOS side of the jumper up to L1; L1 left to the keeper gate, right to the slave
  # input gate, which it reaches on L3 past the clock tracks
  both.(:r2); vss.(:r2); vdd.(:r2)
  c.sdcont(x[:m2], ync); c.sdcont(x[:m2], ypc); jumper.(:m2)
  c.stub(x[:m2], ync, l1)
  c.pcont(x[:g_m2], l1)
  c.hwire(x[:g_m2], x[:g_m2s], l1)
  c.vwire(x[:g_m2s], l1, l3, ext: 0.08)
  c.pcont(x[:g_m2s], l3)

  # ---- slave keeper
  c.sdcont(x[:f1b], ync); vss.(:f1b)
  [:f1b, :c3, :f1a].each { |k| c.sdcont(x[k], ypc) }
  vdd.(:c3)
  c.stub(x[:f1b], ypc, l6); c.stub(x[:f1a], ypc, l6)
  c.hwire(x[:f1b], x[:f1a], l6, ext: 0.08)
  c.pcont(x[:g_s2], l5)

  # ---- s1: jumper; PMOS side down to L6, along L6 to the s2 inverter gate and the Q gate
  both.(:s1); jumper.(:s1)
  c.m1(x[:s1] - 0.13, l6 - 0.08, x[:s1] + 0.13, 3.38)     # stub to L6 as wide as the pad (no notch)
  c.hwire(x[:s1], x[:g_q], l6, ext: 0.08)
  both.(:r3); vss.(:r3); vdd.(:r3)

  # ---- s2 inverter: s2 jumper; NMOS side up to L5 (left along L5 to the keeper gate) and L3
  # (right to the Q_N gate)
  c.sdcont(x[:s2], ync); c.sdcont(x[:s2], ypc); jumper.(:s2, small_p: true)
  c.m1(x[:s2] - 0.08, 0.50, x[:s2] + 0.08, l5 + 0.08)
  c.hwire(x[:g_s2], x[:s2], l5, ext: 0.08)
  c.pcont(x[:g_s1], l5, dir: :v)
  c.vwire(x[:g_s1], l5, l6, ext: 0.08)
  both.(:r4); vss.(:r4); vdd.(:r4)
  c.hwire(x[:s2], x[:g_qn], l3, ext: 0.08)
  c.pcont(x[:g_qn], l3)

  # ---- outputs: Q_N (jumper; pin off its NMOS contact, reaching right for a via1 landing clear
  # of the jumper) and Q (full column at the right edge)
  c.sdcont(x[:qn], ync); c.sdcont(x[:qn], 1.01); c.sdcont(x[:qn], ypc); jumper.(:qn, small_p: true)
  c.pin("Q_N", x[:qn] - 0.08, 0.50, x[:qn] + 0.08, 1.30)
  c.pin("Q_N", x[:qn] - 0.08, 1.02, x[:qn] + 0.66, 1.30)
  both.(:r5); vss.(:r5); vdd.(:r5)
  c.pcont(x[:g_q], l3, dir: :v)
  c.vwire(x[:g_q], l3, l6, ext: 0.08)
  [0.63, 1.01].each { |y| c.sdcont(x[:q], y) }
  [2.39, 2.77, 3.15].each { |y| c.sdcont(x[:q], y) }
  c.path([[x[:q], ync], [x[:q], ypc]])
  c.pin("Q", x[:q] - 0.08, ync, x[:q] + 0.13, ypc)

  # ---- scan mux
  if scan
    [:g_sce, :g_dz, :g_sebz, :g_scd, :g_sce2, :g_x].each { |g| full.(g) }
    [:sceb, :rz, :rz2, :dm].each { |k| both.(k) }
    c.sdcont(x[:dm], 1.01); c.sdcont(x[:dm], 2.47); c.sdcont(x[:dm], 2.81)
    [:z4, :z12].each { |k| c.sdcont(x[k], ync); c.sdcont(x[k], ypc) }
    c.sdcont(x[:z6], ypc); c.sdcont(x[:z8], ync); c.sdcont(x[:z8], ypc); c.sdcont(x[:z10], ypc)
    [:rz, :rz2].each { |k| vss.(k); vdd.(k) }
    vss.(:z4); vss.(:z12); vdd.(:z6)
    # sceb: left edge column, NMOS to PMOS, on L2 to the AOI22 gate
    c.path([[x[:sceb], ync], [x[:sceb], ypc]])
    c.hwire(x[:sceb], x[:g_sebz], l2, ext: 0.08)
    c.pcont(x[:g_sebz], l2)
    # SCE: inverter gate and AOI22 gate on L5 (the SCE pin)
    c.pcont(x[:g_sce], l5); c.pcont(x[:g_sce2], l5)
    c.hwire(x[:g_sce], x[:g_sce2], l5)
    c.pin("SCE", x[:g_sce] - 0.13, l5 - 0.08, x[:g_sce2] + 0.13, l5 + 0.08)
    c.pin("SCE", x[:g_sce] - 0.13, l5 - 0.08, x[:rz] + 0.20, l5 + 0.20)   # via1 landing
    # D on L4 (landing reaches down, L3 is free here), SCD on L2 (landing reaches down to L1)
    c.pcont(x[:g_dz], l4); c.hwire(x[:z4], x[:z6], l4, ext: 0.20)
    c.pin("D", x[:z4] - 0.20, l4 - 0.21, x[:z6] + 0.20, l4 + 0.08)
    c.pcont(x[:g_scd], l2)
    c.pin("SCD", x[:g_scd] - 0.13, l2 - 0.21, x[:g_scd] + 0.30, l2 + 0.08)
    # p (three PMOS contacts) on L6
    [:z4, :z8, :z12].each { |k| c.stub(x[k], ypc, l6) }
    c.hwire(x[:z4], x[:z12], l6, ext: 0.08)
    # x: NMOS z8 up to L3, along L3 to the inverter gate; PMOS z10 by a Metal2 jumper to L3
    c.stub(x[:z8], ync, l3)
    c.hwire(x[:z8], x[:g_x], l3, ext: 0.08)
    c.pcont(x[:g_x], l3)
    c.via1(x[:z10], ypc, dir: :h); c.via1(x[:z10], l3, dir: :h)
    c.m1(x[:z10] - 0.13, 3.02, x[:z10] + 0.13, 3.38)
    c.m2(x[:z10] - 0.10, l3 - 0.10, x[:z10] + 0.10, ypc + 0.145)
    # dm: NMOS to PMOS, then L3 (drawn above) to the master
    c.path([[x[:dm], ync], [x[:dm], ypc]])
  end

  c.write(out)
end
