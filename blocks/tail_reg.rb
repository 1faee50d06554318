# encoding: utf-8
# gtl_tail_*: the tail current source with its bias mirror (taps/circuits/tail_reg.sp).  KLayout Ruby,
# run with klayout -zz -r (gtl/blocks.py passes cell/out/params from blocks/blocks.yaml).
#
# Floorplan, bottom to top (all SG13_dev PCells as instances):
#   * MT, the tail device, split into `mt_rows` bands of equal nmos instances (parallel: LVS adds them);
#     per band: sources -> Metal2 bar -> Metal3 VSS bar, drains -> Metal2 bar -> Metal3 E bar, the gate
#     fingers joined by a GatPoly bar above the Activ with local contact stacks up to a Metal3 H bar;
#     Metal4 verticals join the bands' VSS (down to the VSS rail), E and H bars;
#     the floorplan above and right of the bands is drawn for `frame_bands` bands of `frame_ng` fingers
#     (optional; default: the bands themselves): a finger-scaled tail (blocks.yaml fingers_of) draws
#     fewer or shorter bands in the frame of the design it is scaled from, so that everything else --
#     the E, IB, H and VCC pins included -- sits where that design has it;
#   * RF (rhigh) right of the bands, from E up to ef;
#   * the small NMOS row (MR, MC, M3, M4, MO) whose terminals rise on Metal2 into
#   * the channel: one Metal3 track per net (ib, h, s5, gc, x, y, d, ef, vcc, vss);
#   * the PMOS row (MPB, MPR, MP5, MP7, M1, M2, CF) in one NWell with an n+ tie to VCC, whose terminals
#     drop on Metal2 into the channel;
#   * CG (cap_cmim h-VSS) over the MT bands and CC (cap_cmim gc-y) over the right side, on Metal5 /
#     TopMetal1, their plates reached by via stacks (the top plate through a TopMetal1 tab and the
#     kit's via_stack PCell, outside the bottom plate).
# Bias nets (project deck BIAS rules): IB (pin on Metal3) and H (the mirror's gate line): both run on
# Metal3/Metal4; their Metal1/Metal2 pieces are only the local contact stacks.
load File.join(File.dirname(__FILE__), "../klayout/gtl_block.rb")

GTL.main do
  name, out, p = GTL.args
  b = GTL::Block.new(name, Integer(p.fetch("sites")), Integer(p.fetch("rows")), vdd_bridge: [Integer(p.fetch("rows")) - 1])
  um = ->(s) { v = s.to_s; v.end_with?("u") ? v.to_f : v.to_f }
  fmt = ->(v) { "#{GTL.snap(v).round(3)}u" }
  wt, ngt, lt = um.(p.fetch("wt")), Integer(p.fetch("ngt")), p.fetch("lt")
  kmt = Integer(p.fetch("mt_rows"))
  raise GTL::GenError, "#{name}: ngt #{ngt} not divisible into #{kmt} bands" unless ngt % kmt == 0
  frame_bands = Integer(p.fetch("frame_bands", kmt))
  frame_ng = Integer(p.fetch("frame_ng", ngt / kmt))
  raise GTL::GenError, "#{name}: #{kmt} bands of #{ngt / kmt} fingers do not fit the frame of #{frame_bands} bands " \
                       "of #{frame_ng} fingers" if frame_bands < kmt || frame_ng < ngt / kmt
  wpb, lpb = um.(p.fetch("wpb")), um.(p.fetch("lpb"))
  rf_l = p.fetch("rf_l")
  cc_w, cg_w = p.fetch("cc"), p.fetch("cg")
  dbu = b.layout.dbu
  nets = {}                                   # net -> list of [x, y] riser ends (channel connections)

  # ------------------------------------------------------------------ helpers
  bias = %w[ib h]                              # bias nets: above Metal2 except local stacks
  segs = []                                    # [layer, x, y0, y1, net] vertical risers, checked below
  # A MOS with its terminals brought to one x each ("exits"): dir :up (gate bar below the Activ,
  # risers go up to the channel) or :down (gate bar above, risers go down).  term = {s:, d:, g:} nets.
  # Gate: the GatPoly bar runs out to the gate exit, one contact there.  S/D: a Metal2 bar over
  # the columns' Via1 pads, or for a bias net a Metal3 bar over Via1/Via2 stacks.
  mos_dev = lambda do |type, x, y, w, ng, l, term, dir|
    m = b.mos(type, x, y, w, ng, l: l)
    y0, y1 = m[:y0], m[:y1]
    lo, hi = GTL.snap(y0 + 0.25), GTL.snap(y1 - 0.25)
    ys, yd = dir == :up ? [lo, hi] : [hi, lo]
    yg = dir == :up ? GTL.snap(y0 - 0.36) : GTL.snap(y1 + 0.36)
    gy0, gy1 = [yg, dir == :up ? y0 : y1].minmax
    xg = GTL.snap(x - 1.0)                     # gate exit
    xsx = GTL.snap(x - 0.5)                    # source exit
    xdx = GTL.snap(m[:x1] + 0.5)               # drain exit
    m[:gates].each { |g0, g1| b.box(:gatpoly, g0, gy0, g1, gy1) }
    b.box(:gatpoly, xg - 0.15, yg - 0.15, m[:sd].last - 0.10, yg + 0.15)
    b.cont(xg, yg)
    b.box(:metal1, xg - 0.15, yg - 0.17, xg + 0.15, yg + 0.17)
    if bias.include?(term[:g])
      b.stack(xg, yg, 1, 4)
    else
      b.via(1, xg, yg, pad: [0.29, 0.29])
    end
    cols = { s: m[:sd].each_with_index.select { |_, i| i.even? }.map(&:first),
             d: m[:sd].each_with_index.select { |_, i| i.odd? }.map(&:first) }
    exits_s, exits_d = xsx, xdx
    { s: [ys, xsx], d: [yd, xdx] }.each do |k, (yy, xe)|
      c = cols[k]
      x0, x1 = [c.first - 0.105, c.last + 0.105, xe - 0.10, xe + 0.10].minmax
      if bias.include?(term[k])
        # a bias net: the Metal2 bar covers only its own columns (a local drop), Via2/Via3 at the
        # last column and the riser goes on Metal4 from there
        c.each { |xx| b.via(1, xx, yy, pad: [0.21, 0.29]) }
        bx0, bx1 = c.first - 0.105, c.last + 0.105
        bx0, bx1 = (bx0 + bx1) / 2 - 0.25, (bx0 + bx1) / 2 + 0.25 if bx1 - bx0 < 0.5
        b.box(:metal2, bx0, yy - 0.145, bx1, yy + 0.145)
        xe = c.last
        b.box(:via2, xe - 0.095, yy - 0.095, xe + 0.095, yy + 0.095)
        b.via(3, xe, yy, pad: [0.40, 0.40])
        (k == :s ? exits_s = xe : exits_d = xe)
      else
        c.each { |xx| b.via(1, xx, yy, pad: [0.21, 0.29]) }
        b.box(:metal2, x0, yy - 0.145, x1, yy + 0.145)
      end
    end
    m.merge(yg: yg, ys: ys, yd: yd, exits: { g: [xg, yg], s: [exits_s, ys], d: [exits_d, yd] }, term: term, dir: dir)
  end
  # a riser from an exit (x, y) to the channel track of its net: Metal2 (Via2 onto the track), or
  # Metal4 for a bias net (Via3 down onto the track)
  riser = lambda do |net, x, y, ytrack|
    y0, y1 = [y, ytrack].minmax
    if bias.include?(net)
      b.box(:metal4, x - 0.15, y0 - 0.15, x + 0.15, y1 + 0.15)
      b.via(3, x, ytrack, pad: [0.30, 0.30])
      segs << [:metal4, x, y0, y1, net]
    else
      b.box(:metal2, x - 0.10, y0 - 0.145, x + 0.10, y1 + 0.145)
      b.box(:via2, x - 0.095, ytrack - 0.095, x + 0.095, ytrack + 0.095)
      b.box(:metal2, x - 0.145, ytrack - 0.145, x + 0.145, ytrack + 0.145)
      segs << [:metal2, x, y0, y1, net]
    end
    (nets[net] ||= []) << x
  end

  # ------------------------------------------------------------------ MT bands
  x_l = GTL.snap(b.free_x0 + GTL::NW_OVX + 0.80)       # left limit of devices (edge NWell + NW spacing)
  xm = GTL.snap(x_l + 2.2)                              # MT Activ left edge (room for the Metal4 verticals)
  ngb = ngt / kmt
  wband = fmt.(wt / kmt)
  ymt = 0.48
  pitch = 2.0
  x_vss4, x_h4 = GTL.snap(xm - 0.7), GTL.snap(xm - 1.5)
  bands = (0...kmt).map do |k|
    y0 = GTL.snap(ymt + k * pitch)
    m = b.mos("nmos", xm, y0, wband, ngb, l: lt)
    y1 = m[:y1]
    ys, yd = GTL.snap(y0 + 0.25), GTL.snap(y1 - 0.25)
    srcs = m[:sd].each_with_index.select { |_, i| i.even? }.map(&:first)
    drns = m[:sd].each_with_index.select { |_, i| i.odd? }.map(&:first)
    srcs.each { |xx| b.via(1, xx, ys, pad: [0.21, 0.29]) }
    drns.each { |xx| b.via(1, xx, yd, pad: [0.21, 0.29]) }
    b.box(:metal2, srcs.first - 0.105, ys - 0.145, srcs.last + 0.105, ys + 0.145)
    b.box(:metal2, drns.first - 0.105, yd - 0.145, drns.last + 0.105, yd + 0.145)
    b.bar_stack(2, 3, srcs.first, srcs.last, ys, h: 0.29)
    b.bar_stack(2, 3, drns.first, drns.last, yd, h: 0.29)
    # gate: fingers up to a poly bar, contact stacks (every 4th gap) to the Metal3 H bar
    yg = GTL.snap(y1 + 0.40)
    m[:gates].each { |g0, g1| b.box(:gatpoly, g0, y1, g1, yg) }
    b.box(:gatpoly, m[:sd].first - 0.15, yg - 0.15, m[:sd].last + 0.15, yg + 0.15)
    m[:sd].each_with_index do |xx, i|
      next unless i % 4 == 0
      b.cont(xx, yg)
      b.box(:metal1, xx - 0.15, yg - 0.17, xx + 0.15, yg + 0.17)
      b.stack(xx, yg, 1, 3)
    end
    b.box(:metal3, x_h4 - 0.20, yg - 0.20, m[:sd].last + 0.20, yg + 0.20)
    # band ends: VSS bar and E bar onto the Metal4 verticals
    b.box(:metal3, x_vss4 - 0.15, ys - 0.145, srcs.first, ys + 0.145)
    b.via(3, x_vss4, ys, pad: [0.30, 0.29])
    xe4 = GTL.snap(m[:x1] + (frame_ng - ngb) * (m[:l] + 0.38) + 0.7)   # right of the frame's band
    b.box(:metal3, drns.last, yd - 0.145, xe4 + 0.15, yd + 0.145)
    b.via(3, xe4, yd, pad: [0.30, 0.29])
    b.via(3, x_h4, yg, pad: [0.30, 0.40])
    m.merge(yg: yg, ys: ys, yd: yd, xe4: xe4)
  end
  dy_frame = GTL.snap(ymt + (frame_bands - 1) * pitch) - bands.last[:y0]   # the frame's top band above the last band
  mt_top = bands.last[:yg] + dy_frame + 0.35
  xe4 = bands.first[:xe4]
  x_mt1 = bands.first[:x1]
  # Metal4: VSS vertical from the bottom rail, E vertical, H vertical (continued to the channel below)
  b.stack(x_vss4, 0.0, 1, 4)
  b.box(:metal4, x_vss4 - 0.15, 0.0, x_vss4 + 0.15, bands.last[:ys] + 0.145)
  # (the E vertical spans the frame's bands: a lone band's stub alone is below Metal4's minimum area)
  b.box(:metal4, xe4 - 0.15, bands.first[:yd] - 0.145, xe4 + 0.15, bands.last[:yd] + dy_frame + 0.145)
  b.pin("E", :metal3, xe4 - 0.15, bands.first[:yd] - 0.145, xe4 + 1.05, bands.first[:yd] + 0.145)

  # ------------------------------------------------------------------ RF (rhigh) right of the bands
  xr = GTL.snap(xe4 + 2.0)
  yr = GTL.snap(0.48 + 0.61 + 0.3)
  rf = b.pcell("rhigh", { "w" => "0.5u", "l" => rf_l }, xr, yr)
  rfl = um.(rf_l)
  ybh = GTL.snap(yr - 0.28)                 # lower head centre (-0.41..-0.15)
  yth = GTL.snap(yr + rfl + 0.28)           # upper head centre
  b.stack(xr + 0.25, ybh, 1, 3, pad: 0.40)
  b.box(:metal3, xe4 - 0.15, ybh - 0.20, xr + 0.45, ybh + 0.20)
  b.stack(xr + 0.25, yth, 1, 3, pad: 0.40)
  x_ef4 = GTL.snap(xr + 1.2)
  b.box(:metal3, xr + 0.05, yth - 0.20, x_ef4 + 0.15, yth + 0.20)
  b.via(3, x_ef4, yth, pad: [0.30, 0.40])

  # ------------------------------------------------------------------ small NMOS row (exits up)
  yn = GTL.snap(mt_top + 0.9)
  x = x_l + Float(p.fetch("nmos_x", 2.5))
  ndevs = []
  [["MR", "nmos", fmt.(wt / ngt), 1, lt, { s: "vss", d: "d", g: "h" }],
   ["MC", "nmos", "8u", 4, "0.13u", { s: "d", d: "h", g: "gc" }],
   ["M3", "nmos", "1u", 1, "0.5u", { s: "vss", d: "x", g: "x" }],
   ["M4", "nmos", "1u", 1, "0.5u", { s: "vss", d: "y", g: "x" }],
   ["MO", "nmos", "2u", 2, "0.5u", { s: "vss", d: "gc", g: "y" }]].each do |nm, ty, w, ng, l, t|
    d = mos_dev.(ty, GTL.snap(x), yn, w, ng, l, t, :up)
    ndevs << d
    x = d[:x1] + 2.2
  end
  n_top = ndevs.map { |d| d[:y1] }.max

  # ------------------------------------------------------------------ channel
  order = %w[h vss d x y gc s5 ef vcc ib]
  ych0 = GTL.snap([n_top + 0.9, yth + 0.7].max)
  track = order.each_with_index.map { |n, i| [n, GTL.snap(ych0 + i * 0.6)] }.to_h
  ych1 = track.values.max

  # ------------------------------------------------------------------ PMOS row (exits down), NWell at VCC
  yp = GTL.snap(ych1 + 1.2)
  x = x_l + Float(p.fetch("pmos_x", 2.6))
  pdevs = []
  l2 = fmt.(2 * lpb)
  [["MPB", fmt.(wpb), 1, fmt.(lpb), { s: "vcc", d: "ib", g: "ib" }],
   ["MPR", fmt.(4 * wpb), 4, fmt.(lpb), { s: "vcc", d: "h", g: "ib" }],
   ["MP5", fmt.(wpb), 1, l2, { s: "vcc", d: "s5", g: "ib" }],
   ["MP7", fmt.(wpb), 1, l2, { s: "vcc", d: "gc", g: "ib" }],
   ["M1", "2u", 1, "0.5u", { s: "s5", d: "x", g: "d" }],
   ["M2", "2u", 1, "0.5u", { s: "s5", d: "y", g: "ef" }],
   ["CF", "4u", 1, "4u", { s: "vcc", d: "vcc", g: "ef" }]].each do |nm, w, ng, l, t|
    d = mos_dev.("pmos", GTL.snap(x), yp, w, ng, l, t, :down)
    pdevs << d
    x = d[:x1] + 2.2
  end
  p_top = pdevs.map { |d| d[:yg] }.max + 0.15
  px0, px1 = pdevs.first[:exits][:g][0] - 0.5, pdevs.last[:x1] + 1.4
  raise GTL::GenError, "#{name}: PMOS row reaches x=#{px1.round(2)} > #{(b.free_x1 - 1.5).round(2)}: widen the block" if px1 > b.free_x1 - 1.5
  # n+ tie strip above the gate bars, inside the NWell, to VCC (a riser at the right end)
  ynt = GTL.snap(p_top + 0.60)
  b.box(:activ, px0 + 0.3, ynt - 0.15, px1, ynt + 0.15)
  (0..(((px1 - px0 - 0.6) / 0.48).floor)).each { |i| b.cont(px0 + 0.5 + i * 0.48, ynt) }
  b.box(:metal1, px0 + 0.3, ynt - 0.15, px1, ynt + 0.15)
  b.box(:nwell, px0, yp - 0.5, px1 + 0.3, ynt + 0.45)
  xv = GTL.snap(px1 - 0.25)
  b.via(1, xv, ynt, pad: [0.29, 0.29])
  riser.("vcc", xv, ynt, track["vcc"])

  # ------------------------------------------------------------------ risers of the small devices
  (ndevs + pdevs).each do |d|
    d[:exits].each { |k, (rx, ry)| riser.(d[:term][k], rx, ry, track[d[:term][k]]) }
  end
  # MT band connections into the channel: H vertical on Metal4, ef from RF on Metal4, VSS via the edge strap
  b.box(:metal4, x_h4 - 0.15, bands.first[:yg] - 0.2, x_h4 + 0.15, track["h"] + 0.2)
  b.via(3, x_h4, track["h"], pad: [0.30, 0.30])
  (nets["h"] ||= []) << x_h4
  b.box(:metal4, x_ef4 - 0.15, yth - 0.2, x_ef4 + 0.15, track["ef"] + 0.2)
  b.via(3, x_ef4, track["ef"], pad: [0.30, 0.30])
  (nets["ef"] ||= []) << x_ef4
  (nets["vss"] ||= []) << 0.16                        # the left edge column's VSS strap (Metal2)
  b.box(:via2, 0.16 - 0.095, track["vss"] - 0.095, 0.16 + 0.095, track["vss"] + 0.095)
  b.box(:metal2, 0.16 - 0.145, track["vss"] - 0.145, 0.16 + 0.145, track["vss"] + 0.145)

  # ------------------------------------------------------------------ tracks (Metal3) and pins
  ch_x1 = b.free_x1 - 0.3
  order.each do |n|
    xs = nets[n] or next
    x0, x1 = xs.min - 0.15, xs.max + 0.15
    x1 = ch_x1 if %w[ib vcc h].include?(n)          # IB, VCC and H run to the right for their pins
    b.box(:metal3, x0, track[n] - 0.15, x1, track[n] + 0.15)
  end
  # H, the mirror's gate line, is a pin too (on its Metal3 track): other tails can share this mirror
  b.pin("H", :metal3, ch_x1 - 1.2, track["h"] - 0.15, ch_x1, track["h"] + 0.15)
  b.pin("IB", :metal3, ch_x1 - 1.2, track["ib"] - 0.15, ch_x1, track["ib"] + 0.15)
  b.pin("VCC", :metal3, ch_x1 - 1.2, track["vcc"] - 0.15, ch_x1, track["vcc"] + 0.15)

  # ------------------------------------------------------------------ capacitors (Metal5 / TopMetal1)
  # CG (h - VSS) over the MT bands; CC (gc - y) to its right.  Bottom plates (Metal5) go down by a
  # Via4 in their 0.6 um rim; top plates (TopMetal1) by a 1.64 um TopMetal1 tab to a via_stack outside.
  cap = lambda do |w, x0, y0, top_net_x, bot_net_x, ybot|
    c = b.pcell("cmim", { "w" => w, "l" => w }, x0, y0)
    wu = um.(w)
    [c, wu]
  end
  cgw = um.(cg_w)
  xcg = GTL.snap(xm + 2.5)
  ycg = GTL.snap(ymt + 0.6)
  raise GTL::GenError, "#{name}: CG (#{cg_w}) does not fit under the top rail" if ycg + cgw + 0.6 > b.height - 0.6
  b.pcell("cmim", { "w" => cg_w, "l" => cg_w }, xcg, ycg)
  # bottom plate: Via4 in the left rim, onto a Metal4 stub to the VSS vertical
  yv = GTL.snap(bands.first[:ys])
  b.box(:via4, xcg - 0.395, yv - 0.095, xcg - 0.205, yv + 0.095)
  b.box(:metal4, x_vss4 - 0.15, yv - 0.15, xcg - 0.15, yv + 0.15)
  # top plate (h): TopMetal1 tab to the left, via_stack Metal3..TopMetal1 over the H vertical
  yh = GTL.snap(ycg + cgw / 2)
  b.box(:topmetal1, x_h4 - 0.82, yh - 0.82, xcg + 1.0, yh + 0.82)
  b.pcell("via_stack", { "b_layer" => "Metal4", "t_layer" => "TopMetal1", "vn_columns" => 1, "vn_rows" => 2,
                         "vt1_columns" => 1, "vt1_rows" => 1 }, x_h4, yh)
  b.box(:metal4, x_h4 - 0.15, bands.first[:yg] - 0.2, x_h4 + 0.15, [yh + 0.4, track["h"] + 0.2].max)
  ccw = um.(cc_w)
  xcc = GTL.snap(xcg + cgw + 3.5)
  ycc = GTL.snap(yn)
  raise GTL::GenError, "#{name}: CC does not fit (x #{(xcc + ccw + 0.6).round(2)} > #{b.free_x1.round(2)})" if xcc + ccw + 0.6 > b.free_x1
  b.pcell("cmim", { "w" => cc_w, "l" => cc_w }, xcc, ycc)
  # CC bottom plate (y): Via4 in its rim -> Metal4 -> Via3 onto the y track
  xyb = GTL.snap(xcc + ccw + 0.3)
  b.box(:via4, xyb - 0.095, track["y"] - 0.095, xyb + 0.095, track["y"] + 0.095)
  b.box(:metal4, xyb - 0.20, track["y"] - 0.20, xyb + 0.20, track["y"] + 0.20)
  b.box(:via3, xyb - 0.095, track["y"] - 0.095, xyb + 0.095, track["y"] + 0.095)
  (nets["y"] ||= []) << xyb
  # CC top plate (gc): TopMetal1 tab to the right, via_stack down to Metal4 -> Via3 onto the gc track
  xgt = GTL.snap(xcc + ccw + 2.0)
  ygt = GTL.snap(ycc + ccw / 2)
  b.box(:topmetal1, xcc + ccw - 1.0, ygt - 0.82, xgt + 0.82, ygt + 0.82)
  b.pcell("via_stack", { "b_layer" => "Metal4", "t_layer" => "TopMetal1", "vn_columns" => 1, "vn_rows" => 2,
                         "vt1_columns" => 1, "vt1_rows" => 1 }, xgt, ygt)
  b.box(:metal4, xgt - 0.15, [ygt, track["gc"]].min - 0.2, xgt + 0.15, [ygt, track["gc"]].max + 0.2)
  b.via(3, xgt, track["gc"], pad: [0.30, 0.30])
  (nets["gc"] ||= []) << xgt
  %w[y gc].each do |n|
    xs = nets[n]
    b.box(:metal3, xs.min - 0.15, track[n] - 0.15, xs.max + 0.15, track[n] + 0.15)
  end
  # risers of one layer must keep apart where their y ranges overlap
  segs.each_with_index do |(la, xa, a0, a1, na), i|
    segs[(i + 1)..].each do |lb, xb2, b0, b1, nb|
      next unless la == lb && na != nb && a0 < b1 + 0.5 && b0 < a1 + 0.5
      raise GTL::GenError, "#{name}: #{la} risers of #{na} (x #{xa}) and #{nb} (x #{xb2}) collide: shift a row (pmos_x)" if (xa - xb2).abs < 0.495
    end
  end
  b.write(out)
end
