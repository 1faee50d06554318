# encoding: utf-8
# Generator for gtl_sermux2_1, the 2:1 serialiser latch-mux (KLayout Ruby, run with klayout -zz -r).
#
# Circuit (gtl_sermux2_1.cdl, 22 devices): Z = CLK ? L : D0 with L = D1 latched while CLK = 0.
# DRAWN DEVICES: all transistors are drawn (Activ strips + GatPoly gates + Cont), not PCells: the
# clocked inverters are series stacks on shared diffusion.  Columns (S/D "c", gate "g"):
#
#   c0  l2   INV3 output                 g13 cn   poly link, no Activ (diffusion break)
#   g1  l1   INV3 gate (l1 N-P link)     c14 rail
#   c2  rail                             g15 l2   mux leg 1 data
#   g3  D1   latch input data            c16 e
#   c4  a                                g17 X2   N: CLK  P: cn
#   g5  X1   N: cn   P: CLK              c18 y    mux node
#   c6  l1   latch node                  g19 X1   N: cn   P: CLK
#   g7  X2   N: CLK  P: cn               c20 c
#   c8  b                                g21 D0   mux leg 0 data
#   g9  l2   keeper data                 c22 rail
#   c10 rail                             g23 -    (break)
#   g11 CLK  INV0 gate                   c24 rail  INV10 (wide devices)
#   c12 cn   INV0 output                 g25 y     INV10 gate (y N-P link)
#                                        c26 Z     output
#
# Metal1, GatPoly and Activ only (no Via1, no Metal2).  Horizontal Metal1 levels in the channel
# between the NMOS and PMOS strips, bottom to top: l1/y low, cn low, l2, CLK, cn high, and l1/y
# high over the PMOS strip below its contacts.  Nothing crosses in Metal1:
#   * the NMOS and PMOS contacts of l1 (c6) and of y (c18) are not joined in Metal1 through the
#     channel: each goes to its own poly contact on the full gate column the node drives (g1,
#     g25), and that gate's GatPoly joins them, so the clock levels pass between them;
#   * cn's NMOS and PMOS sides (c12) are joined by a GatPoly link in the diffusion break (g13)
#     under the l2 and CLK levels;
#   * in each pair of split gate columns (g5/g7, g17/g19) the two CLK halves are one GatPoly shape
#     (P half of one column, across the channel past the node's contact column, N half of the
#     other) with one poly contact on the CLK level; the two cn halves have their own poly
#     contacts on cn low and cn high.
# Pins: D1 between c0 and g5 above the l2 level (0.99 um wide; 0.50 um high right of g1's upper
# contact, 0.27 um high under it), CLK between g15 and g19 from above cn low up to the CLK level
# (0.84 x 0.50 um), D0 between g19 and g25 (0.96 x 0.80 um), Z on c26; all 0.22 um or more
# from the cell's left and right edges.
load File.join(File.dirname(__FILE__), "../../klayout/gtl_row.rb")

GTL.main do
  name, out, p = GTL.args
  c = GTL::RowCell.new(name, Integer(p.fetch("sites")))

  # ---- x grid: 0.255 from a S/D contact centre to the next gate centre; extra room where a poly
  # contact pad sits next to a vertical wire (k = 1, 26) and between g3 and g5 for the D1 pin
  slack = { 1 => 0.085, 5 => 0.20, 26 => 0.085 }
  x = []
  xc = 0.26
  (0..26).each do |k|
    xc += 0.255 + (slack[k] || 0) if k > 0
    x << GTL.snap(xc)
  end
  # the Z pin reaches x26 + 0.13 and keeps 0.22 from the right edge
  raise GTL::GenError, "#{name}: needs #{(x[26] + 0.35).round(3)} um, cell is #{c.width}" if x[26] + 0.35 > c.width + 1e-9

  # ---- rows
  yn0 = 0.48; yn1 = 0.84          # narrow NMOS strip (w = 0.36)
  yp0 = 2.80; yp1 = 3.30          # narrow PMOS strip (w = 0.50)
  wn0 = 0.48; wn1 = 1.22          # INV10 NMOS (w = 0.74)
  wp0 = 2.18; wp1 = 3.30          # INV10 PMOS (w = 1.12)
  ync = 0.63; ypc = 3.15          # contact rows
  # Metal1 levels (0.34 pitch; lo is the lowest poly contact row, 0.22 above the NMOS Activ);
  # hi runs over the PMOS strip, 0.18 below its contact pads; pmax is the highest poly contact row
  lo, cnl, l2y, ck, cnh, hi = 1.06, 1.40, 1.74, 2.08, 2.42, 2.76
  pmax = yp0 - 0.22

  # ---- diffusion
  c.activ(x[0] - 0.15, yn0, x[12] + 0.15, yn1)
  c.activ(x[0] - 0.15, yp0, x[12] + 0.15, yp1)
  c.activ(x[14] - 0.15, yn0, x[22] + 0.15, yn1)
  c.activ(x[14] - 0.15, yp0, x[22] + 0.15, yp1)
  c.activ(x[24] - 0.15, wn0, x[26] + 0.15, wn1)
  c.activ(x[24] - 0.15, wp0, x[26] + 0.15, wp1)

  # ---- gates
  full = ->(k) { c.gate(x[k], yn0 - 0.18, yp1 + 0.18) }
  [1, 3, 9, 11, 15, 21].each { |k| full.(k) }
  c.gate(x[25], wn0 - 0.18, wp1 + 0.18)
  # split pair: kp carries CLK over the PMOS and cn over the NMOS, kn the other way round.  The
  # CLK halves are one GatPoly shape: down from kp's contact (on ck) along the bottom of its pad,
  # across to kn and down to kn's NMOS.  The cn halves end in their own contacts on cnl (kp) and
  # cnh (kn), 0.21 um from that shape.
  zpair = ->(kp, kn) {
    c.gate(x[kp], ck, yp1 + 0.18); c.pcont(x[kp], ck)
    c.poly([x[kp], x[kn]].min - 0.065, ck - 0.15, [x[kp], x[kn]].max + 0.065, ck - 0.02)
    c.gate(x[kn], yn0 - 0.18, ck - 0.02)
    c.gate(x[kp], yn0 - 0.18, cnl); c.pcont(x[kp], cnl)
    c.gate(x[kn], cnh, yp1 + 0.18); c.pcont(x[kn], cnh)
  }
  zpair.(5, 7)      # latch: X1 = g5 (P CLK), X2 = g7 (N CLK)
  zpair.(19, 17)    # mux:   X1 = g19 (P CLK), X2 = g17 (N CLK)

  # ---- S/D contacts
  [0, 2, 6, 10, 12, 14, 18, 22].each { |k| c.sdcont(x[k], ync); c.sdcont(x[k], ypc) }
  [ync, 1.01].each { |y| c.sdcont(x[24], y) }
  c.sdcont(x[24], ypc)
  [ync, 1.01].each { |y| c.sdcont(x[26], y) }
  [2.39, 2.77, ypc].each { |y| c.sdcont(x[26], y) }

  # ---- rails
  [2, 10, 14, 22].each { |k| c.stub(x[k], ync, 0.0); c.stub(x[k], ypc, GTL::ROW_H) }
  c.m1(x[24] - 0.08, 0.0, x[24] + 0.08, 1.01 + 0.13)
  c.stub(x[24], ypc, GTL::ROW_H)

  # ---- l1: NMOS contact of c6 on lo, PMOS contact on hi, each to its own poly contact on g1
  c.pcont(x[1], lo, dir: :v); c.pcont(x[1], pmax, dir: :v)
  c.path([[x[6], ync], [x[6], lo], [x[1], lo]], ext: 0.08)
  c.path([[x[6], ypc], [x[6], hi], [x[1], hi], [x[1], pmax]], ext: 0.08)

  # ---- l2: INV3 output (c0, NMOS to PMOS) to the keeper and mux gates g9, g15 on l2y
  c.path([[x[0], ync], [x[0], ypc]])
  c.path([[x[0], l2y], [x[15], l2y]], ext: 0.08)
  c.pcont(x[9], l2y); c.pcont(x[15], l2y)

  # ---- cn: INV0 output c12, NMOS side on cnl, PMOS side on cnh, joined by GatPoly in the break
  c.stub(x[12], ync, cnl); c.stub(x[12], ypc, cnh)
  c.pcont(x[13], cnl); c.pcont(x[13], cnh); c.gate(x[13], cnl, cnh)
  c.hwire(x[5], x[19], cnl)                  # g5 N, g19 N
  c.hwire(x[7], x[17], cnh)                  # g7 P, g17 P

  # ---- CLK: INV0 gate and the two Z shapes on ck; pin below ck between g15 and g19
  c.hwire(x[5], x[19], ck)
  c.pcont(x[11], ck)
  c.pin("CLK", x[15] + 0.31, cnl + 0.26, x[19] + 0.13, ck + 0.08)

  # ---- D1 (g3): pin between l2y and hi, left of g5's contact on ck; lower under g1's upper contact
  c.pcont(x[3], 2.25)
  c.pin("D1", x[0] + 0.26, l2y + 0.26, x[5] - 0.31, pmax - 0.31)
  c.pin("D1", x[1] + 0.26, l2y + 0.26, x[5] - 0.31, hi - 0.26)

  # ---- y: NMOS contact of c18 on lo (up to the INV10 channel past g21), PMOS contact on hi,
  # each to its own poly contact on g25 (0.22 inside the INV10 channel)
  y25lo = GTL.snap(wn1 + 0.22); y25hi = GTL.snap(wp0 - 0.22)
  c.pcont(x[25], y25lo, dir: :v); c.pcont(x[25], y25hi, dir: :v)
  c.path([[x[18], ync], [x[18], lo], [x[21], lo], [x[21], y25lo], [x[25], y25lo]], ext: 0.08)
  c.path([[x[18], ypc], [x[18], hi], [x[25], hi], [x[25], y25hi]], ext: 0.08)

  # ---- D0 (g21): pin between the y wires, right of g19's contacts
  c.pcont(x[21], ck)
  c.pin("D0", x[19] + 0.31, y25lo + 0.26, x[25] - 0.26, hi - 0.26)

  # ---- Z: INV10 output
  c.path([[x[26], ync], [x[26], ypc]])
  c.pin("Z", x[26] - 0.08, ync, x[26] + 0.13, ypc)

  c.write(out)
end
