# encoding: utf-8
# Generator for gtl_xor2_1, the PRBS7 feedback XOR (KLayout Ruby, run with klayout -zz -r).
#
# Circuit (gtl_xor2_1.cdl): n1 = NOR2(A, B); X = AOI21(A, B, n1) = A ^ B.
# DRAWN DEVICES: all ten transistors are drawn (Activ strip + GatPoly gates + Cont), not PCells,
# because the series stacks share diffusion.  One NMOS strip (w = wn) and two PMOS strips (w = wp);
# gate columns k1 k3 k5 k9 k11 carry the same gate net over NMOS and PMOS:
#
#   column   k0   g1   k2   g3   k4   g5   k6   -    k8   g9   k10  g11  k12
#   NMOS     VSS  n1   X    B    na   A    VSS  VSS  VSS  A    n1   B    VSS
#   PMOS     X    n1   pz   B    VDD  A    pz   |    VDD  A    px   B    n1
#
# Routing (Metal1 + GatPoly only): X near the left edge, its pin 0.22 um from it (P k0 down, N k2
# up, track y1); n1 on track
# y2 from the poly contact on g1 to N k10 / P k12; B on track y3 (poly contacts g3, g11); the two
# A gates g5 / g9 are joined by a GatPoly bar with the A pin over its contact (track y4); the
# PMOS node pz (k2, k6) on track y5.
load File.join(File.dirname(__FILE__), "../../klayout/gtl_row.rb")

GTL.main do
  name, out, p = GTL.args
  wn = Float(p.fetch("wn")); wp = Float(p.fetch("wp"))
  c = GTL::RowCell.new(name, Integer(p.fetch("sites")))

  pitch = 0.255                     # S/D contact to gate centre (0.08 + 0.11 + 0.065)
  # first S/D column: Activ 0.15 from the cell edge, so that the X wire on it (0.22 .. 0.38) keeps
  # 0.22 um from the edge, the clearance a router's Via1 pad on a pin needs beside any kit cell
  # (gtl/routecheck.py PIN_EDGE); the last column's Activ ends 0.11 from the right edge (pSD.c)
  x0 = 0.30
  # extra room where a poly contact sits next to a vertical wire: 0.085 for a 0.16 wide pad (g1),
  # 0.135 for a 0.26 wide one (g11)
  x = (0..12).map { |k| GTL.snap(x0 + k * pitch + (k >= 1 ? 0.085 : 0) + (k >= 12 ? 0.135 : 0)) }
  raise GTL::GenError, "#{name}: does not fit in #{c.width} um" if x[12] + 0.15 + 0.11 > c.width + 1e-9

  yn0 = 0.48; yn1 = GTL.snap(yn0 + wn)     # NMOS Activ (pSD.j 0.30 from the tie pSD)
  yp1 = 3.30; yp0 = GTL.snap(yp1 - wp)     # PMOS Activ (pSD.i 0.30 under the pSD top)
  raise GTL::GenError, "#{name}: wn #{wn} too wide" if yn1 > 1.12
  raise GTL::GenError, "#{name}: wp #{wp} too wide" if yp0 < 2.36
  ync = 0.63; ypc = 3.15                   # S/D contact rows
  y1, y2, y3, y4, y5 = 1.02, 1.41, 1.75, 2.09, 2.43   # Metal1 tracks (0.34 pitch)

  # diffusion: one NMOS strip k0..k12, PMOS k0..k6 and k8..k12
  c.activ(x[0] - 0.15, yn0, x[12] + 0.15, yn1)
  c.activ(x[0] - 0.15, yp0, x[6] + 0.15, yp1)
  c.activ(x[8] - 0.15, yp0, x[12] + 0.15, yp1)
  # gates (end-caps 0.18 over both strips)
  [1, 3, 5, 9, 11].each { |k| c.gate(x[k], yn0 - 0.18, yp1 + 0.18) }
  # A: GatPoly bar joining g5 and g9 in the channel, contacted at k7
  c.poly(x[5] - 0.065, y4 - 0.065, x[9] + 0.065, y4 + 0.065)
  c.pcont(x[7], y4)

  # S/D contacts
  [0, 2, 6, 8, 10, 12].each { |k| c.sdcont(x[k], ync) }
  [0, 2, 4, 6, 8, 12].each { |k| c.sdcont(x[k], ypc) }

  # rails
  [0, 6, 8, 12].each { |k| c.stub(x[k], ync, 0.0) }
  [4, 8].each { |k| c.stub(x[k], ypc, GTL::ROW_H) }

  # X: P k0 down to y1, across to k2, down to N k2
  c.path([[x[0], ypc], [x[0], y1], [x[2], y1], [x[2], ync]])
  # the X pin: the left wire, widened to the right (room for a via1) above track y3, clear of the
  # n1 contact on g1 at track y2
  c.pin("X", x[0] - 0.08, y1, x[0] + 0.08, ypc)
  c.pin("X", x[0] - 0.08, y3 - 0.08, x[0] + 0.13, ypc)
  # n1: poly contact on g1, track y2 to k12; N k10 up, P k12 down
  c.pcont(x[1], y2, dir: :v)
  c.hwire(x[1], x[12], y2, ext: 0.08)
  c.stub(x[10], ync, y2)
  c.stub(x[12], ypc, y2)
  # B: poly contacts on g3 and g11, track y3 (the B pin)
  c.pcont(x[3], y3); c.pcont(x[11], y3)
  c.hwire(x[3], x[11], y3)
  c.pin("B", x[3] - 0.13, y3 - 0.08, x[11] + 0.13, y3 + 0.08)
  c.pin("B", x[9] + 0.26, y3 - 0.08, x[11] + 0.13, y3 + 0.21)   # via1 landing clear of A
  # A pin over the bar contact, track y4
  c.hwire(x[5], x[9], y4, ext: 0.08)
  c.pin("A", x[5] - 0.08, y4 - 0.08, x[9] + 0.08, y4 + 0.08)
  c.pin("A", x[6] + 0.26, y4 - 0.08, x[9] + 0.08, y4 + 0.21)    # via1 landing clear of pz
  # pz: P k2 and P k6 down to track y5
  c.stub(x[2], ypc, y5); c.stub(x[6], ypc, y5)
  c.hwire(x[2], x[6], y5, ext: 0.08)

  c.write(out)
end
