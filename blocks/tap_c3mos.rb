# encoding: utf-8
# gtl_tap_c3mos_*: the C3MOS tap (taps/circuits/tap_c3mos.sp): the same pre-driver inverters as the
# BCML tap (tap_common.rb) drive the gates of an NMOS differential pair (SG13_dev nmos instances).
# KLayout Ruby, run with klayout -zz -r (gtl/blocks.py passes cell/out/params).
#
# Floorplan (2 rows, mirror-symmetric about x = W/2):
#   edge column | inverter | gap | M_L  M_R | gap | inverter (mirrored) | edge column
# Each NMOS: even S/D columns are the source (-> Via1 -> Metal2 bar -> Via2 -> Metal3 bar E shared by
# both), odd columns the drain (-> Metal2 bar -> Metal3 pin OUTP for M_L, OUTN for M_R); the gate
# fingers are joined below the Activ by a GatPoly bar with a contact under every S/D column and a
# Metal1 strip, which Metal2 brings from the inverter's Y bar.
load File.join(File.dirname(__FILE__), "../klayout/gtl_block.rb")
load File.join(File.dirname(__FILE__), "tap_common.rb")

GTL.main do
  name, out, p = GTL.args
  wsw, ng = p.fetch("wsw"), Integer(p.fetch("ngsw"))
  inv, inv_gds = p.fetch("inverter"), p.fetch("inverter_gds")
  gap = Float(p.fetch("pair_gap", 1.0))             # Activ-to-Activ between the pair
  b = GTL::Block.new(name, Integer(p.fetch("sites")), Integer(p.fetch("rows")))
  raise GTL::GenError, "#{name}: the C3MOS tap is a 2-row block" unless b.rows == 2
  iv = GTLTap.inverters(b, inv, inv_gds)

  wf = wsw.to_f / ng
  aw = GTL.snap(0.30 + ng * 0.51)                    # Activ width of the SG13_dev nmos (L = 0.13)
  x0 = GTL.snap(b.width / 2 - gap / 2 - aw)          # M_L Activ left edge
  need = iv[:nw_right] + 0.31 + 0.20                 # NW.d-type spacing from the inverter's NWell + margin
  raise GTL::GenError, "#{name}: #{b.sites} sites too narrow: M_L at #{x0.round(3)} < #{need.round(3)}" if x0 < need - 1e-6
  y0 = GTL.snap(b.height / 2 - wf / 2)
  ml = b.mos("nmos", x0, y0, wsw, ng)
  xr = b.mx(x0 + aw)
  b.mos("nmos", xr, y0, wsw, ng)
  y1 = ml[:y1]

  # gate: fingers extended down to a GatPoly bar, a contact under every S/D column, Metal1 strip
  yg = GTL.snap(y0 - 0.45)
  ml[:gates].each { |g0, g1| b.sym_box(:gatpoly, g0, yg, g1, y0) }
  b.sym_box(:gatpoly, ml[:sd].first - 0.15, yg - 0.15, ml[:sd].last + 0.15, yg + 0.15)
  ml[:sd].each { |x| b.cont(x, yg); b.cont(b.mx(x), yg) }
  b.sym_box(:metal1, ml[:sd].first - 0.15, yg - 0.15, ml[:sd].last + 0.15, yg + 0.15)
  # inverter Y -> Metal2 -> the gate strip (Via1 at its left end)
  yc, xv = iv[:yc], iv[:xv]
  xg = ml[:sd].first
  b.sym_box(:metal2, xv - 0.10, yc, xv + 0.10, yg + 0.10)
  b.sym_box(:metal2, xv - 0.10, yg - 0.10, xg + 0.145, yg + 0.10)
  b.sym_via(1, xg, yg, pad: [0.29, 0.21])

  # sources (even columns) and drains (odd columns): Via1 pads on the columns, Metal2 bars
  ys = GTL.snap(y0 + wf * 0.25)
  yd = GTL.snap(y0 + wf * 0.75)
  srcs = ml[:sd].each_with_index.select { |_, i| i.even? }.map(&:first)
  drns = ml[:sd].each_with_index.select { |_, i| i.odd? }.map(&:first)
  srcs.each { |x| b.sym_via(1, x, ys, pad: [0.21, 0.29]) }
  drns.each { |x| b.sym_via(1, x, yd, pad: [0.21, 0.29]) }
  b.sym_box(:metal2, srcs.first - 0.105, ys - 0.145, srcs.last + 0.105, ys + 0.145)
  b.sym_box(:metal2, drns.first - 0.105, yd - 0.145, drns.last + 0.105, yd + 0.145)
  # Via2 up to Metal3: E bar across both devices' sources, OUTP / OUTN over each device's drains
  xs = b.bar_stack(2, 3, srcs.first, srcs.last, ys)
  xs.each { |x| b.box(:via2, b.mx(x) - 0.095, ys - 0.095, b.mx(x) + 0.095, ys + 0.095) }
  b.box(:metal3, srcs.first, ys - 0.20, b.mx(srcs.first), ys + 0.20)
  b.pin("E", :metal3, b.width / 2 - 0.60, ys - 0.20, b.width / 2 + 0.60, ys + 0.20)
  [[drns.first, drns.last, "OUTP"], [b.mx(drns.last), b.mx(drns.first), "OUTN"]].each do |a, c, net|
    b.bar_stack(2, 3, a, c, yd)
    b.pin(net, :metal3, a - 0.05, yd - 0.20, c + 0.05, yd + 0.20)
  end
  b.write(out)
end
