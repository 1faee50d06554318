# encoding: utf-8
# Shared part of the two tap blocks (tap_bcml.rb, tap_c3mos.rb): the pair of pre-driver inverters.
# Our gtl_inv_N row cell (built GDS, build/cells/gtl_inv_N) sits in row 0 at the left free edge and,
# mirrored, at the right one; the row template continues above each (row 1), so the inverters' VDD
# rail reaches the edge columns.  The inverter input A goes up through Via1 to a Metal2 pin (DP on the
# left, DN on the right); its output Y gets a Via1 in the middle of its Metal1 Y bar, where the
# caller picks it up on Metal2.
module GTLTap
  def self.inverters(b, inv, inv_gds)
    name = b.name
    xi = b.free_x0
    left = b.place_gds(inv_gds, inv, xi, 0.0)
    wi = left[:bbox].width
    si0 = (xi / GTL::SITE_W).round
    si1 = ((xi + wi) / GTL::SITE_W).round
    b.fill_zone(si0, si1, 1)
    b.fill_zone(b.sites - si1, b.sites - si0, 1)
    b.place_gds(inv_gds, inv, b.mx(xi + wi), 0.0, mirror: true)
    lab = b.gds_labels(left)
    yc = lab.fetch("A").y                            # the inverter's gate-contact track (A pad and Y bar)
    # the Y bar: the part of the Y pin polygon (the one under the Y label) on the A track
    dbu = b.layout.dbu
    pins = RBA::Region.new
    left[:cell].shapes(b.li(:metal1, 2)).each { |sh| pins.insert(sh.polygon.transformed(left[:trans].to_itype(dbu))) unless sh.is_text? }
    pins.merge
    at = lambda do |pt|
      ip = RBA::Point.new((pt.x / dbu).round, (pt.y / dbu).round)
      RBA::Region.new(pins.each.select { |po| po.inside?(ip) })
    end
    track = RBA::Region.new(RBA::DBox.new(-1e3, yc - 0.05, 1e3, yc + 0.05).to_itype(dbu))
    ybox = (at.call(lab.fetch("Y")) & track).bbox.to_dtype(dbu)
    raise GTL::GenError, "#{name}: #{inv} has no Y bar on the A track" if ybox.empty? || ybox.width < 0.5
    xv = GTL.snap((ybox.left + ybox.right) / 2)      # Via1 in the middle of the Y bar
    b.sym_via(1, xv, yc, pad: [0.29, 0.21])
    abox = at.call(lab.fetch("A")).bbox.to_dtype(dbu)
    raise GTL::GenError, "#{name}: #{inv} has no A pad" if abox.empty?
    xa = GTL.snap(abox.center.x)
    b.sym_via(1, xa, yc, pad: [0.29, 0.21])
    b.pin("DP", :metal2, xa - 0.10, yc - 0.70, xa + 0.10, yc + 0.105)
    b.pin("DN", :metal2, b.mx(xa) - 0.10, yc - 0.70, b.mx(xa) + 0.10, yc + 0.105)
    { xi: xi, wi: wi, yc: yc, xv: xv, xa: xa, nw_right: xi + wi + GTL::NW_OVX }
  end
end
