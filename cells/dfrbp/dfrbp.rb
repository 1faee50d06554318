# encoding: utf-8
# Generator for the reset flops gtl_dfrbp_1 and gtl_sdfrbp_1 (KLayout Ruby, run with klayout -zz -r).
#
# Circuit: <cell>.cdl (master-slave, rising CLK, RESET_B active low; cn = !CLK, cp = !cn).
# DRAWN DEVICES: every transistor is drawn (Activ strips + GatPoly gates + Cont), not PCells: the
# clocked stacks share diffusion.  One row of gate columns; a "straight" split column (X1: NMOS cn,
# PMOS cp) has its NMOS half contacted on the cn track and its PMOS half on the cp track; a
# "crossing" split column (X2: NMOS cp, PMOS cn) jogs its two halves 0.20 um apart so that each
# can reach the other track.  So the two clocks need only two Metal1 tracks (L2 = cn, L4 = cp).
#
# Metal1 levels in the channel (0.34 pitch): L1 1.06 (reached from NMOS contacts), L2 1.40 cn,
# L3 1.74 (gate-to-gate), L4 2.08 cp, L5 2.42 and L6 2.76 (reached from PMOS contacts).
# Nodes whose NMOS and PMOS contacts lie under the clock tracks (cn, m1, m2, s1 and, in the scan
# flop, the mux node) are joined by a short vertical Metal2 jumper (via1 on both contacts); this
# is the only Metal2.  Pins are Metal1.
#
# Columns of gtl_dfrbp_1 (S/D "c", gate "g"; N/P where they differ):
#   c0 cp | g1 cn | c2 rail | g3 CLK | c4 cn* | - | c6 rail | g7 D | c8 a | g9 X1 | c10 m1* |
#   g11 X2 | c12 P:b1 | g13 RESET_B | c14 P:VDD | g15 m2 | c16 P:b1 N:VSS | - | c18 rail |
#   g19 m1 | c20 m2* | g21 X2 (slave gate) | c22 s1* | g23 X1 | c24 d | g25 s2 | c26 rail |
#   g27 RESET_B | c28 P:s2 | g29 s1 | c30 P:VDD N:s2 | - | c32 rail | g33 s1 | c34 Q_N | - |
#   c36 rail | g37 Q_N | c38 Q                                        (* Metal2 jumper)
# gtl_sdfrbp_1 inserts the scan front end (SCE inverter, clocked inverting 2:1 mux) before g9.
load File.join(File.dirname(__FILE__), "../../klayout/gtl_row.rb")

GTL.main do
  name, out, p = GTL.args
  scan = p.fetch("scan", false) == true
  c = GTL::RowCell.new(name, Integer(p.fetch("sites")))

  # ---- rows and Metal1 levels
  yn0 = 0.48; yn1 = 0.84; yp0 = 2.80; yp1 = 3.30     # narrow strips (NMOS 0.36, PMOS 0.50)
  wn1 = 1.22; wp0 = 2.18                             # output inverters (NMOS 0.74, PMOS 1.12)
  ync = 0.63; ypc = 3.15
  l1, l2, l3, l4, l5, l6 = 1.06, 1.40, 1.74, 2.08, 2.42, 2.76
  gb = yn0 - 0.18; gt = yp1 + 0.18                   # gate end-caps
  dx = 0.20                                          # crossing-column jog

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
  add.(:cp, :sd); add.(:g_cn, :g, 0.085); add.(:r0, :sd); add.(:g_clk, :g); add.(:cn, :sd)
  add.(:brk0, :brk)
  add.(:r1, :sd); add.(:g_d, :g)
  add.(:a, :sd); add.(:g_x1m, :g); add.(:m1, :sd); add.(:g_x2m, :g, 0.10); add.(:b1a, :sd)
  add.(:g_rbm, :g, 0.17); add.(:b3, :sd); add.(:g_m2, :g); add.(:b1b, :sd)
  add.(:brk1, :brk)
  add.(:r2, :sd); add.(:g_m1, :g); add.(:m2, :sd); add.(:g_x2s, :g, 0.10); add.(:s1, :sd)
  add.(:g_x1s, :g, 0.10); add.(:d, :sd); add.(:g_s2, :g); add.(:r3, :sd)
  add.(:g_rbs, :g); add.(:s2p, :sd, 0.135); add.(:g_s1, :g, 0.135); add.(:s2n, :sd, 0.135)
  add.(:brk2, :brk)
  add.(:r4, :sd); add.(:g_qn, :g); add.(:qn, :sd, 0.135)
  add.(:brk3, :brk)
  add.(:r5, :sd); add.(:g_q, :g); add.(:q, :sd, 0.135)

  x = {}
  xc = 0.26
  plan.each_with_index do |(nm, _k, sl), i|
    xc += 0.255 + sl if i > 0
    x[nm] = GTL.snap(xc)
  end
  xend = x[:q] + 0.15 + 0.11
  raise GTL::GenError, "#{name}: needs #{xend.round(3)} um, cell is #{c.width}" if xend > c.width + 1e-9

  # ---- diffusion strips (from the first to the last S/D column of each block)
  strip = ->(a, b, n0, n1, p0, p1) {
    c.activ(x[a] - 0.15, n0, x[b] + 0.15, n1)
    c.activ(x[a] - 0.15, p0, x[b] + 0.15, p1)
  }
  if scan
    strip.(:sceb, :rz, yn0, yn1, yp0, yp1)
    strip.(:z4, :z12, yn0, yn1, yp0, yp1)
    strip.(:rz2, :dm, yn0, yn1, yp0, yp1)
  end
  strip.(:cp, :cn, yn0, yn1, yp0, yp1)
  strip.(:r1, :b1b, yn0, yn1, yp0, yp1)
  strip.(:r2, :s2n, yn0, yn1, yp0, yp1)
  strip.(:r4, :qn, yn0, wn1, wp0, yp1)
  strip.(:r5, :q, yn0, wn1, wp0, yp1)

  # ---- gate columns
  full = ->(g) { c.gate(x[g], gb, gt) }
  straight = ->(g, yn, yp) {            # NMOS half contacted at yn, PMOS half at yp (yp - yn >= 0.48)
    c.gate(x[g], gb, yn); c.pcont(x[g], yn)
    c.gate(x[g], yp, gt); c.pcont(x[g], yp)
  }
  crossing = ->(g, yn, yp) {            # NMOS half contacted at yn ABOVE the PMOS half's yp
    xg = x[g]
    c.gate(xg, gb, 1.00)                          # NMOS gate, jog left at y 1.00
    c.poly(xg - dx - 0.065, 0.935, xg + 0.065, 1.065)
    c.gate(xg - dx, 0.935, yn); c.pcont(xg - dx, yn)
    c.gate(xg, 2.62, gt)                          # PMOS gate, jog right at y 2.62
    c.poly(xg - 0.065, 2.555, xg + dx + 0.065, 2.685)
    c.gate(xg + dx, yp, 2.685); c.pcont(xg + dx, yp)
  }
  [:g_cn, :g_clk, :g_d, :g_rbm, :g_m2, :g_m1, :g_s2, :g_rbs, :g_s1].each { |g| full.(g) }
  c.gate(x[:g_qn], gb, gt); c.gate(x[:g_q], gb, gt)
  straight.(:g_x1m, l2, l4)
  straight.(:g_x1s, l2, l4)
  crossing.(:g_x2m, l4, l2)
  crossing.(:g_x2s, l4, l2)
  # neighbouring pads of the same clock are bridged in GatPoly (they would sit 0.11 apart)
  c.poly(x[:g_x1m], l4 - 0.15, x[:g_x2m] - dx, l4 + 0.15)      # cp
  c.poly(x[:g_x2s] + dx, l2 - 0.15, x[:g_x1s], l2 + 0.15)      # cn

  # ---- S/D contacts
  both = ->(k) { c.sdcont(x[k], ync); c.sdcont(x[k], ypc) }
  [:cp, :r0, :cn, :m1, :r2, :m2, :s1, :r3].each { |k| both.(k) }
  both.(:r1)
  [:b1a, :b3, :b1b, :s2p].each { |k| c.sdcont(x[k], ypc) }
  [:b1b, :s2n].each { |k| c.sdcont(x[k], ync) }
  c.sdcont(x[:s2n], ypc)
  [:r4, :qn, :r5, :q].each do |k|
    [0.63, 1.01].each { |y| c.sdcont(x[k], y) }
    [2.39, 2.77, 3.15].each { |y| c.sdcont(x[k], y) }
  end

  # ---- rails
  vss = ->(k) { c.stub(x[k], ync, 0.0) }
  vdd = ->(k) { c.stub(x[k], ypc, GTL::ROW_H) }
  [:r0, :r1, :r2, :r3].each { |k| vss.(k); vdd.(k) }
  vss.(:b1b); vdd.(:b3); vdd.(:s2n)
  [:r4, :r5].each do |k|
    c.m1(x[k] - 0.08, 0.0, x[k] + 0.08, 1.14)
    c.m1(x[k] - 0.08, 2.26, x[k] + 0.08, GTL::ROW_H)
  end

  # ---- Metal2 jumpers (NMOS contact to PMOS contact)
  jumper = ->(k) {
    c.via1(x[k], ync); c.via1(x[k], ypc)
    c.m1(x[k] - 0.125, 0.40, x[k] + 0.125, 0.80)     # NMOS-side pad: Metal1 minimum area
    c.m1(x[k] - 0.13, 3.02, x[k] + 0.13, 3.38)       # PMOS-side pad likewise
    c.m2(x[k] - 0.10, ync - 0.145, x[k] + 0.10, ypc + 0.145)
  }
  [:cn, :m1, :m2, :s1].each { |k| jumper.(k) }

  # ---- clocks: cp on L4, cn (jumper) on L2.  In the plain flop cp is the left edge column
  # (Metal1 NMOS to PMOS) and CLK is contacted on L3; in the scan flop L3 carries dm through
  # the clock buffers, so cp is a jumper too and CLK is contacted on L5.
  if scan
    jumper.(:cp)
    c.stub(x[:cp], ypc, l4)
    c.pcont(x[:g_cn], l2)
  else
    c.path([[x[:cp], ync], [x[:cp], ypc]])
    c.pcont(x[:g_cn], l2, dir: :v)
  end
  # CLK on L5 (above the cp track); the pin reaches left, away from the cn jumper, with a
  # 0.28 um high via1 landing
  c.pcont(x[:g_clk], l5)
  c.pin("CLK", x[:g_clk] - 0.55, l5 - 0.08, x[:g_clk] + 0.13, l5 + 0.20)
  c.hwire(x[:cp], x[:g_x1s], l4, ext: 0.13)
  c.hwire(x[:g_cn], x[:g_x1s], l2, ext: 0.08)
  c.stub(x[:cn], ync, l2)

  # ---- D (plain flop) or dm (scan flop) on L3 into the master's input gate
  c.pcont(x[:g_d], l3) if scan
  if scan
    c.hwire(x[:dm], x[:g_d], l3, ext: 0.08)
  else
    # D: second contact on L5 (L3 lies between the clock tracks), pin with a via1 landing
    c.pcont(x[:g_d], l5)
    c.pin("D", x[:g_d] - 0.255 - 0.08, l5 - 0.08, x[:g_d] + 0.255 + 0.08, l5 + 0.20)
  end

  # ---- scan mux
  if scan
    [:g_sce, :g_dz, :g_sebz, :g_scd, :g_sce2, :g_x].each { |g| full.(g) }
    [:sceb, :rz, :rz2, :dm].each { |k| both.(k) }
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

  # ---- m1: NMOS contact up to L1, right to the forward inverter gate g_m1
  c.stub(x[:m1], ync, l1)
  c.hwire(x[:m1], x[:g_m1], l1)
  c.pcont(x[:g_m1], l1)
  # ---- b1 (keeper PMOS node, two contacts) on L6
  c.stub(x[:b1a], ypc, l6); c.stub(x[:b1b], ypc, l6)
  c.hwire(x[:b1a], x[:b1b], l6, ext: 0.08)
  # ---- m2: PMOS contact of the slave input down to L5, left to the keeper gate g_m2
  c.stub(x[:m2], ypc, l5)
  c.hwire(x[:g_m2], x[:m2], l5)
  c.pcont(x[:g_m2], l5)
  # ---- RESET_B: keeper gate and slave NAND gate on L3
  c.pcont(x[:g_rbm], l3); c.pcont(x[:g_rbs], l3)
  c.hwire(x[:g_rbm], x[:g_rbs], l3)
  c.pin("RESET_B", x[:g_rbm] - 0.13, l3 - 0.08, x[:g_rbs] + 0.13, l3 + 0.08)
  c.pin("RESET_B", x[:d] + 0.10, l3 - 0.13, x[:r3] + 0.10, l3 + 0.16)   # via1 landing past the clocks
  # ---- s1: NMOS contact up to L1, right to the NAND gate g_s1; g_s1 also contacted on L3
  #      and L3 carries s1 on to the Q_N inverter
  c.stub(x[:s1], ync, l1)
  c.hwire(x[:s1], x[:g_s1], l1)
  c.pcont(x[:g_s1], l1); c.pcont(x[:g_s1], l3)
  c.hwire(x[:g_s1], x[:g_qn], l3)
  c.pcont(x[:g_qn], l3)
  # ---- s2: PMOS s2p down to L2, across to s2n, down to its NMOS contact; L5 to the keeper gate
  c.stub(x[:s2p], ypc, l2)
  c.hwire(x[:s2p], x[:s2n], l2, ext: 0.08)
  c.stub(x[:s2n], ync, l2)
  c.hwire(x[:g_s2], x[:s2p], l5, ext: 0.08)
  c.pcont(x[:g_s2], l5)
  # ---- outputs
  c.path([[x[:qn], ync], [x[:qn], ypc]])
  c.hwire(x[:qn], x[:g_q], l3, ext: 0.08)
  c.pcont(x[:g_q], l3)
  c.path([[x[:q], ync], [x[:q], ypc]])
  c.pin("Q_N", x[:qn] - 0.08, ync, x[:qn] + 0.13, ypc)
  c.pin("Q", x[:q] - 0.08, ync, x[:q] + 0.13, ypc)

  c.write(out)
end
