# encoding: utf-8
# Generator for gtl_sermux2_1, the 2:1 serialiser latch-mux (KLayout Ruby, run with klayout -zz -r).
#
# Circuit (gtl_sermux2_1.cdl, 22 devices): Z = CLK ? L : D0 with L = D1 latched while CLK = 0.
# DRAWN DEVICES: all transistors are drawn (Activ strips + GatPoly gates + Cont), not PCells: the
# clocked inverters are series stacks on shared diffusion.  Columns (S/D "c", gate "g"):
#
#   c0  l2   INV3 output                 g13 -    (diffusion break)
#   g1  l1   INV3 gate                   c14 rail
#   c2  rail                             g15 l2   mux leg 1 data
#   g3  D1   latch input data            c16 e
#   c4  a                                g17 X2   N: CLK  P: cn
#   g5  X1   N: cn   P: CLK              c18 y    mux node (Metal2 jumper)
#   c6  l1   latch node (Metal2 jumper)  g19 X1   N: cn   P: CLK
#   g7  X2   N: CLK  P: cn               c20 c
#   c8  b                                g21 D0   mux leg 0 data
#   g9  l2   keeper data                 c22 rail
#   c10 rail                             g23 -    (break)
#   g11 CLK  INV0 gate                   c24 rail  INV10 (wide devices)
#   c12 cn   INV0 output (Metal2 jumper) g25 y     INV10 gate
#                                        c26 Z     output
#
# Split gate columns (X1, X2) carry one clock over the NMOS and the other over the PMOS: each half
# has its own poly contact.  The three clock tracks (cn low, CLK middle, cn high) run in Metal1
# through the clocked part of the cell; the latch node l1, the mux node y and cn cross them on
# short vertical Metal2 jumpers (via1 on the NMOS and PMOS contacts) - the only Metal2 in the cell.
# Everything else is Metal1 and GatPoly.
load File.join(File.dirname(__FILE__), "../../klayout/gtl_row.rb")

GTL.main do
  name, out, p = GTL.args
  c = GTL::RowCell.new(name, Integer(p.fetch("sites")))

  # ---- x grid: 0.255 from a S/D contact centre to the next gate centre, extra room where a poly
  # contact pad sits next to a vertical wire
  slack = { 1 => 0.135, 26 => 0.135 }
  x = []
  xc = 0.26
  (0..26).each do |k|
    xc += 0.255 + (slack[k] || 0) if k > 0
    x << GTL.snap(xc)
  end
  raise GTL::GenError, "#{name}: needs #{(x[26] + 0.26).round(3)} um, cell is #{c.width}" if x[26] + 0.26 > c.width + 1e-9

  # ---- rows
  yn0 = 0.48; yn1 = 0.84          # narrow NMOS strip (w = 0.36)
  yp0 = 2.80; yp1 = 3.30          # narrow PMOS strip (w = 0.50)
  wn0 = 0.48; wn1 = 1.22          # INV10 NMOS (w = 0.74)
  wp0 = 2.18; wp1 = 3.30          # INV10 PMOS (w = 1.12)
  ync = 0.63; ypc = 3.15          # contact rows
  cnlo, f1, ck, f2, cnhi, f3 = 1.06, 1.40, 1.74, 2.08, 2.42, 2.76   # Metal1 levels (0.34 pitch)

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
  # split columns: NMOS half up to its contact, PMOS half down to its contact
  split = ->(k, yn_c, yp_c) {
    c.gate(x[k], yn0 - 0.18, yn_c); c.pcont(x[k], yn_c)
    c.gate(x[k], yp_c, yp1 + 0.18); c.pcont(x[k], yp_c)
  }
  split.(5, cnlo, ck)     # X1: N cn, P CLK
  split.(19, cnlo, ck)
  split.(7, ck, cnhi)     # X2: N CLK, P cn
  split.(17, ck, cnhi)

  # ---- S/D contacts
  [0, 2, 6, 10, 12, 14, 18, 22].each { |k| c.sdcont(x[k], ync); c.sdcont(x[k], ypc) }
  c.sdcont(x[24], ync); c.sdcont(x[24], 1.01); c.sdcont(x[24], ypc)
  [0.63, 1.01].each { |y| c.sdcont(x[26], y) }
  [2.39, 2.77, 3.15].each { |y| c.sdcont(x[26], y) }

  # ---- rails
  [2, 10, 14, 22].each { |k| c.stub(x[k], ync, 0.0); c.stub(x[k], ypc, GTL::ROW_H) }
  c.m1(x[24] - 0.08, 0.0, x[24] + 0.08, 1.01 + 0.13)
  c.stub(x[24], ypc, GTL::ROW_H)

  # ---- Metal2 jumpers: via1 on the NMOS and PMOS contacts of l1 (c6), cn (c12), y (c18)
  # (NMOS-side pad enlarged to the Metal1 minimum area; PMOS side joined to its stub)
  [6, 12, 18].each do |k|
    c.via1(x[k], ync); c.via1(x[k], ypc)
    c.m1(x[k] - 0.125, 0.40, x[k] + 0.125, 0.80)
    c.m2(x[k] - 0.10, ync - 0.145, x[k] + 0.10, ypc + 0.145)
  end

  # ---- clocks
  c.hwire(x[5], x[19], cnlo)                 # cn low: X1 NMOS halves
  c.stub(x[12], ync, cnlo)
  c.hwire(x[5], x[19], ck)                   # CLK: X1 PMOS, X2 NMOS halves, INV0 gate
  c.pcont(x[11], ck)
  c.hwire(x[7], x[17], cnhi)                 # cn high: X2 PMOS halves
  c.stub(x[12], ypc, cnhi)
  c.pin("CLK", x[7], ck - 0.08, x[11], ck + 0.21)      # via1 landing (f2 is free here)

  # ---- l2: INV3 output (c0, NMOS to PMOS) to the keeper and mux gates g9, g15 on level f1
  c.path([[x[0], ync], [x[0], ypc]])
  c.hwire(x[0], x[15], f1)
  c.pcont(x[9], f1); c.pcont(x[15], f1)

  # ---- l1: PMOS contact of c6 down to f3, left to g1, down to the INV3 gate contact on f2
  c.m1(x[6] - 0.105, f3 - 0.08, x[6] + 0.105, ypc + 0.145)
  c.path([[x[6], f3], [x[1], f3], [x[1], f2]], ext: 0.08)
  c.pcont(x[1], f2, dir: :v)

  # ---- inputs D1 (g3) and D0 (g21) on level f2
  c.pcont(x[3], f2); c.hwire(x[3], x[5], f2)
  c.pin("D1", x[3] - 0.13, f2 - 0.08, x[5] + 0.13, f2 + 0.22)
  c.pcont(x[21], f2); c.hwire(x[19], x[21], f2)
  c.pin("D0", x[19] - 0.13, f2 - 0.08, x[21] + 0.13, f2 + 0.22)

  # ---- y: PMOS contact of c18 down to f3, right to g25, down to the INV10 gate contact
  yg = 1.70
  c.m1(x[18] - 0.105, f3 - 0.08, x[18] + 0.105, ypc + 0.145)
  c.path([[x[18], f3], [x[25], f3], [x[25], yg]], ext: 0.08)
  c.pcont(x[25], yg)

  # ---- Z: INV10 output
  c.path([[x[26], ync], [x[26], ypc]])
  c.pin("Z", x[26] - 0.08, ync, x[26] + 0.13, ypc)

  c.write(out)
end
