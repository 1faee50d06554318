# encoding: utf-8
# gtl_decap_*: the rail and decap block.  The tap rail VCC runs across the whole block on a Metal3
# strap (pin VCC) so that tap blocks placed beside it can tie to it; under it one SG13_dev nmos
# instance with long fingers is a MOS capacitor from VCC (gates) to VSS (source/drain columns, tied
# to the bottom VSS rail, and the substrate).  KLayout Ruby, run with klayout -zz -r.
load File.join(File.dirname(__FILE__), "../klayout/gtl_block.rb")

GTL.main do
  name, out, p = GTL.args
  b = GTL::Block.new(name, Integer(p.fetch("sites")), Integer(p.fetch("rows")))
  raise GTL::GenError, "#{name}: the decap block is a 2-row block" unless b.rows == 2
  ng = Integer(p.fetch("ng"))
  wf = Float(p.fetch("wf"))                          # finger width (um)
  l = p.fetch("l")
  lu = l.to_f
  aw = GTL.snap(0.30 + ng * (lu + 0.38))
  x0 = GTL.snap(b.width / 2 - aw / 2)
  need = b.free_x0 + GTL::NW_OVX + 0.31              # N+ Activ 0.31 from the edge column's NWell
  raise GTL::GenError, "#{name}: #{ng} fingers (#{aw} um) do not fit in #{b.sites} sites" if x0 < need - 1e-6
  y0 = 0.48                                          # as the row cells' NMOS: pSD.j from the tie pSD
  m = b.mos("nmos", x0, y0, "#{GTL.snap(wf * ng)}u", ng, l: l)
  y1 = m[:y1]
  yg = GTL.snap(y1 + 0.36)                           # gate bar above the Activ (its M1 0.21 from the S/D columns)
  raise GTL::GenError, "#{name}: finger width #{wf} too large (gate bar at #{yg})" if yg + 0.15 > b.height - 0.62
  m[:gates].each { |g0, g1| b.box(:gatpoly, g0, y1, g1, yg) }
  b.box(:gatpoly, m[:sd].first - 0.15, yg - 0.15, m[:sd].last + 0.15, yg + 0.15)
  m[:sd].each { |x| b.cont(x, yg) }
  b.box(:metal1, m[:sd].first - 0.15, yg - 0.15, m[:sd].last + 0.15, yg + 0.15)
  # source/drain columns down to the VSS rail
  m[:sd].each { |x| b.box(:metal1, x - 0.08, 0.0, x + 0.08, y0 + 0.2) }
  # gate strip -> Via1/Via2 bar -> Metal3 VCC strap across the block
  b.bar_stack(1, 3, m[:sd].first, m[:sd].last, yg, h: 0.30)
  b.pin("VCC", :metal3, 0.0, yg - 0.20, b.width, yg + 0.20)
  b.write(out)
end
