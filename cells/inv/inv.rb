# encoding: utf-8
# Generator for the gtl_inv_N pre-driver inverters (KLayout Ruby, run with klayout -zz -r).
# Devices: one SG13_dev nmos and one pmos PCell with ng fingers, gates aligned.  Even S/D columns
# are sources (strapped to the rails), odd columns are drains (joined into the Y pin); the gates
# are joined by a GatPoly bar between the devices with the A contact over the first source column.
# Pins hold a router's Via1 Metal1 pad (0.21 x 0.29, either way): Y columns 0.26 um wide; the A pad
# and the Y bar share one 0.30 um band between the devices, the bar on to 0.26 um from the right edge.
load File.join(File.dirname(__FILE__), "../../klayout/gtl_row.rb")

GTL.main do
  name, out, p = GTL.args
  ng = Integer(p.fetch("ng"))
  wn = p.fetch("wn"); wp = p.fetch("wp")
  c = GTL::RowCell.new(name, Integer(p.fetch("sites")))
  devw = 0.30 + ng * GTL::FINGER_PITCH
  x0 = GTL.snap((c.width - devw) / 2)
  raise GTL::GenError, "#{name}: #{ng} fingers (#{devw} um) do not fit in #{c.width} um" if x0 < 0.12

  yn = 0.48                                    # NMOS Activ bottom: pSD.j: 0.30 from the tie pSD
  n = c.nmos(x0, yn, wn, ng)
  yc = n[:y1] + 0.31                           # centre of the gate contact / gate bar
  yb = n[:y1] + 0.18                           # bottom of the 0.30 um Metal1 band (A pad, Y bar): M1.b
  yp = [GTL::NW_Y0 + 0.31, n[:y1] + 0.62].max  # PMOS Activ bottom: NWell enclosure 0.31
  pm = c.pmos(x0, yp, wp, ng)
  raise GTL::GenError, "#{name}: PMOS finger #{pm[:wf]} um too wide (top #{pm[:y1]} > 3.30)" if pm[:y1] > 3.30 + 1e-9

  # sources to the rails
  n[:sd].each_with_index do |x, i|
    next unless i.even?
    c.m1(x - 0.08, 0.0, x + 0.08, yn)
    c.m1(x - 0.08, pm[:y1], x + 0.08, GTL::ROW_H)
  end
  # drains: one vertical Metal1 column per drain, joined by a bar on the contact band
  drains = n[:sd].each_with_index.select { |x, i| i.odd? }.map(&:first)
  drains.each { |x| c.pin("Y", x - 0.13, yn, x + 0.13, pm[:y1]) }
  c.pin("Y", drains.first - 0.13, yb, c.width - 0.26, yb + 0.30)
  # gates: vertical GatPoly from NMOS to PMOS, a bar on the contact band, the A contact at the left
  n[:gates].each { |g0, g1| c.poly(g0, n[:y1], g1, yp) }
  c.poly(n[:sd][0], yc - 0.15, n[:gates].last[1], yc + 0.15)
  xa = n[:sd][0]
  c.poly_contact(xa, yc, m1w: 0.26)
  c.pin("A", xa - 0.13, yb, drains.first - 0.31, yb + 0.30, label: [xa, yc])   # M1.b to the first Y column
  c.write(out)
end
