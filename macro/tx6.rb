# encoding: utf-8
# gtl_tx6: the six-tap pre-emphasis macro of release 0.3 (issue 46), assembled from the routed row
# part and the tap blocks.  KLayout Ruby, run by gtl/macro.py:
#   klayout -zz -r macro/tx6.rb -rd cell=gtl_tx6 -rd out=<gds> -rd params=<json>
# params (gtl/macro.py writes them from macro/gtl_tx6.yaml, demo/demo.yaml and blocks/blocks.yaml):
#   row    {gds, cell}                 the routed row part (ORFS merged GDS), placed at (0, 0)
#   gds    {block: path}               every block's built GDS
#   taps   [{port, sign, tap, tail}]   in tap order; sign -1 swaps the tap's DP/DN inputs
#   term, decap, floor                 the termination block, the decap block, floorplan numbers
#
# Floorplan (x to the right of the row part; one tail column per tap, `pitch` apart):
#   * tail row (tail blocks, R0) on top of the tap row; tap k sits under tail k with its E pin under
#     the tail's E pin: E is one straight Metal3 wire (Metal3 is free above the tap's E pin and below
#     the tail's);
#   * tap row: its VSS line on the row part's VSS rail `tap_row_line`, so the row part's Metal1 rails
#     (VSS at tap_row_line, VDD 3.78 above) carry on into the tap row as Metal1 bridges; the gaps between
#     taps hold the termination pair and the decaps;
#   * the row part's TAPt / TAPt_N pins (Metal3, right edge) turn down a Metal4 channel left of the
#     tails, run right on Metal3 tracks below the tap row, rise on Metal4 beside their tap and reach
#     its DP/DN pin (Metal2) through a Via2;
#   * OUTP / OUTN: every tap's output pins leave sideways (OUTP left, OUTN right) and drop on Metal4
#     (the termination's on Metal3, then Metal4) to the two Metal5 buses below the TAP tracks, OUTP
#     above OUTN; the buses end in TopMetal2 pads (the macro's output pins, the metal a pad takes);
#   * the gap right of each tail holds the tail's VCC (Metal4, from the tail's VCC pin down to the
#     decap or termination below, up to the Metal5 VCC strap over the tail row) and its bias input
#     IB<k> (Metal4, up to the macro's top edge: the pin), bias on Metal3 and above only;
#   * Metal1 rail bridges join the blocks' VSS / VDD lines across every gap.
require "json"
load File.join(File.dirname(__FILE__), "../klayout/gtl_row.rb")

module GTL
  class Macro
    LAYER = { metal1: [8, 0], metal2: [10, 0], via1: [19, 0], via2: [29, 0], metal3: [30, 0], via3: [49, 0],
              metal4: [50, 0], via4: [66, 0], metal5: [67, 0], topvia1: [125, 0], topmetal1: [126, 0],
              topvia2: [133, 0], topmetal2: [134, 0], boundary: [189, 4] }
    METALS = [:metal1, :metal2, :metal3, :metal4, :metal5, :topmetal1, :topmetal2]
    PIN_LAYERS = [:metal1, :metal2, :metal3, :metal4, :metal5, :topmetal1, :topmetal2]

    attr_reader :layout, :top

    def initialize(name)
      @layout = RBA::Layout.new
      @layout.dbu = 0.001
      @name = name
      @top = @layout.create_cell(name)
      @pins = {}
    end

    def li(key, dt = nil)
      ln, d = LAYER.fetch(key)
      @layout.layer(ln, dt.nil? ? d : dt)
    end

    def box(key, x1, y1, x2, y2, dt: nil)
      x1, x2 = [x1, x2].minmax
      y1, y2 = [y1, y2].minmax
      b = RBA::DBox.new(GTL.snap(x1), GTL.snap(y1), GTL.snap(x2), GTL.snap(y2))
      raise GenError, "#{@name}: empty #{key} box #{b}" if b.width <= 0 || b.height <= 0
      @top.shapes(li(key, dt)).insert(b)
      b
    end

    def pin(name, key, x1, y1, x2, y2)
      b = box(key, x1, y1, x2, y2)
      box(key, x1, y1, x2, y2, dt: 2)
      @top.shapes(li(key, 25)).insert(RBA::DText.new(name, RBA::DTrans.new(b.center.x, b.center.y)))
      (@pins[name] ||= []) << [key, b]
      b
    end

    # Via n between METALS[n-1] and METALS[n] at (x, y) with pads on both metals.
    VIA = { 1 => [:via1, 0.19, 0.05], 2 => [:via2, 0.19, 0.05], 3 => [:via3, 0.19, 0.05],
            4 => [:via4, 0.19, 0.05], 5 => [:topvia1, 0.42, 0.42], 6 => [:topvia2, 0.90, 0.50] }

    def via(n, x, y, pad: nil)
      vk, s, enc = VIA.fetch(n)
      box(vk, x - s / 2, y - s / 2, x + s / 2, y + s / 2)
      pw = pad || (s + 2 * enc)
      [METALS[n - 1], METALS[n]].each do |m|
        w = [pw, m == :topmetal1 ? 1.64 : (m == :topmetal2 ? 2.0 : pw)].max
        w = [w, s + 2 * enc].max
        box(m, x - w / 2, y - w / 2, x + w / 2, y + w / 2)
      end
    end

    def stack(x, y, a, b, pad: 0.40)
      (a...b).each { |n| via(n, x, y, pad: pad) }
    end

    # Copy a GDS file in: its cells other than `keep` (the block or row-part top and shared gtl_ /
    # sg13g2_ library cells) are renamed "<tag>__<name>" so that two files' PCell variants never meet.
    def merge(path, tag, keep)
      raise GenError, "#{@name}: #{path} missing" unless File.file?(path)
      src = RBA::Layout.new
      src.read(path)
      src.each_cell do |c|
        next if keep.include?(c.name) || c.name.start_with?("gtl_", "sg13g2_")
        c.name = "#{tag}__#{c.name}"
      end
      tmp = File.join(File.dirname($out), "merge_#{tag}.#{Process.pid}.gds")
      src.write(tmp)
      opt = RBA::LoadLayoutOptions.new
      opt.cell_conflict_resolution = RBA::LoadLayoutOptions::SkipNewCell
      @layout.read(tmp, opt)
      File.delete(tmp)
    end

    def cell!(name)
      @layout.cell(name) or raise GenError, "#{@name}: no cell #{name} after merging"
    end

    def place(name, x, y)
      c = cell!(name)
      t = RBA::DTrans.new(GTL.snap(x), GTL.snap(y))
      @top.insert(RBA::DCellInstArray.new(c.cell_index, t))
      { name: name, x: GTL.snap(x), y: GTL.snap(y), w: size(name)[0], h: size(name)[1], pins: pins_of(name, t) }
    end

    def size(name)
      bb = RBA::Region.new(cell!(name).begin_shapes_rec(li(:boundary))).bbox.to_dtype(@layout.dbu)
      raise GenError, "#{@name}: #{name} has no prBoundary" if bb.empty?
      [bb.width, bb.height]
    end

    # A placed cell's pins: pin-datatype boxes of its top cell with the label inside, moved by t.
    def pins_of(name, t)
      c = cell!(name)
      out = {}
      PIN_LAYERS.each do |m|
        labels = []
        c.shapes(li(m, 25)).each { |s| labels << [s.text_string, s.text.x * @layout.dbu, s.text.y * @layout.dbu] if s.is_text? }
        c.shapes(li(m, 2)).each do |s|
          b = s.dbbox
          l = labels.find { |_, x, y| b.contains?(RBA::DPoint.new(x, y)) }
          (out[l[0]] ||= []) << [m, b.transformed(t)] if l
        end
      end
      out
    end

    def pin1(p, name, layer = nil)
      a = (p[:pins][name] || []).select { |m, _| layer.nil? || m == layer }
      raise GenError, "#{@name}: #{p[:name]} has no pin #{name}#{layer ? " on #{layer}" : ''}" if a.empty?
      a.first[1]
    end

    def write(path)
      @layout.cleanup
      tmp = path + ".tmp#{Process.pid}.gds"
      @layout.write(tmp)
      File.rename(tmp, path)
    end
  end
end

GTL.main do
  name, out, p = GTL.args
  m = GTL::Macro.new(name)
  f = p.fetch("floor")
  sn = ->(v) { GTL.snap(v) }

  # ------------------------------------------------------------------ parts in
  row_cell = p.fetch("row").fetch("cell")
  # variant "analog": the analogue part and its wiring alone, for extraction and simulation (the row
  # part's instance removed; its TAP nets, VDD and VSS labelled where the macro meets the row part)
  # variant "wiring": the same without any block either -- the macro's own wires, for the extraction
  # of their parasitics (gtl/macrosim.py), the blocks entering the simulation as their own extractions
  analog = %w[analog wiring].include?(p["variant"])
  wiring = p["variant"] == "wiring"
  m.merge(p["row"]["gds"], "row", [row_cell])
  p.fetch("gds").each { |b, path| m.merge(path, b.sub(/^gtl_/, ""), [b]) }
  row = m.place(row_cell, 0, 0)
  rw, rh = row[:w], row[:h]

  taps = p.fetch("taps")
  x0, pitch = f.fetch("x0"), f.fetch("pitch")
  site = 0.48
  [x0, pitch].each { |v| raise GenError, "#{name}: x0 and pitch must be whole 0.48 um sites (#{v})" if ((v / site) - (v / site).round).abs > 1e-6 }
  grid = ->(v) { sn.(x0 + ((v - x0) / site).round * site) }
  ty = f.fetch("tap_row_line")                   # tap row bottom = a VSS rail line of the row part
  tap_h = m.size(taps[0]["tap"])[1]
  tt = sn.(ty + tap_h)                           # tail row bottom

  # ------------------------------------------------------------------ tails and taps
  tails, tapp = [], []
  taps.each_with_index do |t, k|
    col = x0 + k * pitch
    tl = m.place(t["tail"], col, tt)
    te = m.pin1(tl, "E", :metal3)
    tap_e = m.pins_of(t["tap"], RBA::DTrans.new)["E"].find { |l, _| l == :metal3 }[1]
    # on the tails' 0.48 um site grid, so that the tie strips the tap row and the tail row share on
    # their common VSS line have their contacts in the same places
    tp = m.place(t["tap"], grid.(te.center.x - tap_e.center.x), ty)
    tails << tl
    tapp << tp
    # E: one Metal3 wire from the tap's E pin up into the tail's E pin
    e = m.pin1(tp, "E", :metal3)
    ex0, ex1 = [e.left, te.left].max, [e.right, te.right].min
    raise GenError, "#{name}: tap #{k}'s E pin and its tail's do not overlap in x" if ex1 - ex0 < 0.6
    if analog
      # the simulation variant: E cut at the tap row's top edge, each side a pin of its own (E<k>T on
      # the tap, E<k>B on the tail), so that a bench can put a current sense between them
      m.pin("E#{k}T", :metal3, ex0, e.bottom, ex1, tt - 0.15)
      m.pin("E#{k}B", :metal3, ex0, tt + 0.15, ex1, te.top)
    else
      m.box(:metal3, ex0, e.bottom, ex1, te.top)
    end
  end
  tap_right = tapp.map { |t| t[:x] + t[:w] }.max
  tail_right = tails.map { |t| t[:x] + t[:w] }.max

  # ------------------------------------------------------------------ gap blocks (term, decaps)
  gapb = []
  (f.fetch("gaps") || {}).each do |gi, bname|
    gi = Integer(gi)
    l, r = tapp[gi], tapp[gi + 1]
    lo, hi = l[:x] + l[:w], r[:x]
    bw = m.size(bname)[0]
    # centred on the tail gap above when it fits with `gap_margin` each side, else in the middle
    want = tails[gi][:x] + tails[gi][:w] + (pitch - tails[gi][:w]) / 2 - bw / 2
    mg = f.fetch("gap_margin")
    xb = [[want, lo + mg].max, hi - mg - bw].min
    xb = grid.(xb)
    xb += site while xb < lo + mg - 1e-6
    xb -= site while xb + bw > hi - mg + 1e-6 && xb - site >= lo + mg - 1e-6
    raise GenError, "#{name}: #{bname} (#{bw} um) does not fit between tap #{gi} and #{gi + 1} " \
                    "(#{(hi - lo).round(3)} um, margins #{mg})" if xb < lo + mg - 1e-6 || xb + bw > hi - mg + 1e-6
    gapb << m.place(bname, sn.(xb), ty)
  end
  row_blocks = (tapp + gapb).sort_by { |b| b[:x] }

  # ------------------------------------------------------------------ rails: Metal1 bridges
  rail = 0.22
  lines = [[ty, "VSS"], [ty + 3.78, "VDD"], [ty + tap_h, "VSS"]]
  # the row part's rails end at its power ring: VSS at vss_end, VDD at vdd_end (x)
  lines.each do |y, net|
    # the row part's rails (VSS at tap_row_line, VDD 3.78 above; none above its core) end at its
    # power ring: VSS at vss_rail_end, VDD at vdd_rail_end
    if y <= f.fetch("row_rail_top") + 1e-6
      x_from = net == "VDD" ? f.fetch("vdd_rail_end") : f.fetch("vss_rail_end")
      m.box(:metal1, x_from - 0.5, y - rail, row_blocks.first[:x] + 0.5, y + rail)
    end
    row_blocks.each_cons(2) do |a, b|
      m.box(:metal1, a[:x] + a[:w] - 0.5, y - rail, b[:x] + 0.5, y + rail) if b[:x] > a[:x] + a[:w]
    end
  end
  nrow = (m.size(taps[0]["tail"])[1] / 3.78).round
  tails.each_cons(2) do |a, b|
    (0..nrow).each do |j|
      y = tt + j * 3.78
      m.box(:metal1, a[:x] + a[:w] - 0.5, y - rail, b[:x] + 0.5, y + rail)
    end
  end

  # ------------------------------------------------------------------ TAP inputs
  # Each TAP net leaves the row part's pin on Metal3, turns down on its own Metal4 column in the
  # channel between the row part and the first tail (channel_x0 + rank x channel_pitch), runs right
  # on its own Metal3 track below the tap row (track_y0 + rank x track_pitch; rank = the pin's place
  # from the bottom), and rises on Metal4 beside its tap (DP left, DN right) to the pin's Metal3 stub
  # and a Via2 onto the Metal2 pin.
  rpins = row[:pins]
  m4w = f.fetch("tap_m4_w")
  nets = taps.flat_map { |t| [t["port"], "#{t['port']}_N"] }
  rpin = nets.map do |n|
    b = (rpins[n] || []).find { |l, _| l == :metal3 } or raise GenError, "#{name}: row part has no Metal3 pin #{n}"
    [n, b[1]]
  end.to_h
  rank = nets.sort_by { |n| rpin[n].center.y }.each_with_index.to_h
  cx0, cpitch = f.fetch("channel_x0"), f.fetch("channel_pitch")
  ty0, tpitch = f.fetch("track_y0"), f.fetch("track_pitch")
  raise GenError, "#{name}: the TAP channel runs into the first tail" if cx0 + (nets.size - 1) * cpitch + m4w / 2 + 0.6 > x0
  raise GenError, "#{name}: the TAP tracks run into the tap row" if ty0 + (nets.size - 1) * tpitch + 0.4 > ty
  taps.each_with_index do |t, k|
    tp = tapp[k]
    port, portn = t["port"], "#{t['port']}_N"
    to = t["sign"] >= 0 ? { "DP" => port, "DN" => portn } : { "DP" => portn, "DN" => port }
    to.each do |dpin, net|
      pb = m.pin1(tp, dpin, :metal2)
      rp = rpin[net]
      xc = sn.(cx0 + rank[net] * cpitch)
      yh = sn.(ty0 + rank[net] * tpitch)
      xv = sn.(dpin == "DP" ? tp[:x] - f.fetch("tap_riser_x") : tp[:x] + tp[:w] + f.fetch("tap_riser_x"))
      yn = rp.center.y
      ys = sn.(pb.center.y)
      m.box(:metal3, rp.left, rp.bottom, xc + 0.2, rp.top)                # along the row part's pin
      m.via(3, xc, yn, pad: 0.29)
      m.box(:metal4, xc - m4w / 2, yh - 0.2, xc + m4w / 2, yn + 0.2)      # down the channel
      m.via(3, xc, yh, pad: 0.29)
      m.box(:metal3, xc - 0.2, yh - 0.1, xv + 0.2, yh + 0.1)               # along its track
      m.via(3, xv, yh, pad: 0.29)
      m.box(:metal4, xv - m4w / 2, yh - 0.2, xv + m4w / 2, ys + 0.2)      # up beside the tap
      m.via(3, xv, ys, pad: 0.29)
      m.box(:metal3, [xv, pb.center.x].min - 0.145, ys - 0.15, [xv, pb.center.x].max + 0.145, ys + 0.15)
      # Via2 inside the Metal2 pin (0.20 wide: 0.005 at the sides, the pin's length beyond the ends)
      m.box(:via2, pb.center.x - 0.095, ys - 0.095, pb.center.x + 0.095, ys + 0.095)
    end
  end

  # ------------------------------------------------------------------ OUTP / OUTN buses
  # A tap's output pins sit over its emitter bar (Metal3): they leave sideways on Metal3, OUTP to the
  # left and OUTN to the right (mirror images about the tap's centre line), and drop on Metal4 risers
  # beside the tap (outside its TAP riser) to the buses.  The termination's pins have free Metal3
  # below them: they drop on Metal3 below the tap row, then on Metal4.
  yp, yn, bw = f.fetch("bus_outp_y"), f.fetch("bus_outn_y"), f.fetch("bus_w")
  drop = ty - f.fetch("out_drop")
  ow, ox = f.fetch("out_w"), f.fetch("out_x")
  stubs = { "OUTP" => [], "OUTN" => [] }
  riser = lambda do |net, cx, ytop|
    yb = net == "OUTP" ? yp : yn
    m.box(:metal4, cx - ow / 2, yb - bw / 2, cx + ow / 2, ytop)
    [-0.25, 0.25].each { |dx| m.via(4, cx + dx, yb, pad: 0.29) }
    stubs[net] << cx
  end
  tapp.each do |tp|
    %w[OUTP OUTN].each do |net|
      pb = m.pin1(tp, net, :metal3)
      cx = sn.(net == "OUTP" ? tp[:x] - ox : tp[:x] + tp[:w] + ox)
      m.box(:metal3, [cx - ow / 2, pb.left].min, pb.bottom, [cx + ow / 2, pb.right].max, pb.top)
      [-0.25, 0.25].each { |dx| m.via(3, cx + dx, pb.center.y, pad: 0.29) }
      riser.(net, cx, pb.top)
    end
  end
  gapb.select { |g| g[:name] == p["term"] }.each do |g|
    %w[OUTP OUTN].each do |net|
      pb = m.pin1(g, net, :metal3)
      cx = pb.center.x
      m.box(:metal3, cx - ow / 2, drop - 0.3, cx + ow / 2, pb.top)
      [-0.25, 0.25].each { |dx| m.via(3, cx + dx, drop, pad: 0.29) }
      riser.(net, cx, drop + 0.3)
    end
  end
  pad = f.fetch("pad")
  px = sn.([stubs.values.flatten.max + 2.0, tail_right].max + pad / 2)
  { "OUTP" => [yp, px], "OUTN" => [yn, sn.(px + pad + f.fetch("pad_space"))] }.each do |net, (yb, cx)|
    m.box(:metal5, stubs[net].min - 1.0, yb - bw / 2, cx + 1.2, yb + bw / 2)
    # the pad at the bus's end: TopVia1 inside the bus, TopMetal1, TopVia2, TopMetal2 (the pin)
    [-0.7, 0.7].each { |dx| [-0.5, 0.5].each { |dy| m.box(:topvia1, cx + dx - 0.21, yb + dy - 0.21, cx + dx + 0.21, yb + dy + 0.21) } }
    m.box(:topmetal1, cx - pad / 2, yb - pad / 2, cx + pad / 2, yb + pad / 2)
    m.box(:topvia2, cx - 0.45, yb - 0.45, cx + 0.45, yb + 0.45)
    m.pin(net, :topmetal2, cx - pad / 2, yb - pad / 2, cx + pad / 2, yb + pad / 2)
  end
  bx1 = px + pad + f.fetch("pad_space") + pad / 2

  # ------------------------------------------------------------------ VCC, IB per tail gap
  tail_top = tt + m.size(taps[0]["tail"])[1]
  vs_y0, vs_y1 = tail_top + f.fetch("vcc_strap_gap"), tail_top + f.fetch("vcc_strap_gap") + f.fetch("vcc_strap_w")
  top_y = sn.([vs_y1 + f.fetch("top_margin"), rh].max)      # the IB pins on the macro's top edge
  vw, iw = f.fetch("vcc_w"), f.fetch("ib_w")
  tails.each_with_index do |tl, k|
    gx = tl[:x] + tl[:w]                          # the gap right of this tail
    xv = sn.(gx + f.fetch("vcc_x"))
    xi = sn.(gx + f.fetch("ib_x"))
    vc = m.pin1(tl, "VCC", :metal3)
    ib = m.pin1(tl, "IB", :metal3)
    # out of the tail on Metal5 (the tail's own Metal3/Metal4 may sit on its edge beside the pin, on
    # a VDD line): Via3 + Via4 on the pin's right end, Metal5 to the riser, Via4 down onto it
    # A bias wire keeps off the row lines (project deck BIAS.c): where IB's pin lies on one (the 2 mA
    # family's IB sits on a VSS line) it jogs up on Metal5 before it leaves the tail.
    [[vc, xv], [ib, xi]].each do |pn, xr|
      xs = sn.(pn.right - (pn.equal?(vc) ? 0.30 : 0.90))   # VCC and IB stacks diagonal, not side by side
      m.stack(xs, pn.center.y, 3, 5, pad: 0.40)
      yr = pn.center.y
      if pn.equal?(ib)
        line = tt + ((yr - tt) / 3.78).round * 3.78
        yr = sn.(line + 0.75) if (yr - line).abs < 0.60
        m.box(:metal5, xs - 0.15, [yr, pn.center.y].min - 0.15, xs + 0.15, [yr, pn.center.y].max + 0.15)
      end
      m.box(:metal5, xs - 0.145, yr - 0.15, xr + 0.145, yr + 0.15)
      m.via(4, xr, yr, pad: 0.29)
    end
    # VCC down to the gap block below (decap / termination VCC bar), up to the strap
    below = gapb.find { |b| b[:x] < xv - vw && b[:x] + b[:w] > xv + vw }
    ybot = vc.center.y - 0.2
    if below
      vb = m.pin1(below, "VCC", :metal3)
      ybot = vb.center.y - 0.2
      m.via(3, xv, vb.center.y, pad: 0.29)
    end
    m.box(:metal4, xv - vw / 2, ybot, xv + vw / 2, vs_y1)
    m.via(4, xv, (vs_y0 + vs_y1) / 2, pad: 0.29)
    m.box(:metal4, xi - iw / 2, ib.center.y - 0.2, xi + iw / 2, top_y)   # from below the jog's end up
    # VDD of the tail row: the tails' VDD lines (their edge columns' NWell ties) join each other only
    # through the gap bridges; a Metal4 riser from the gap's first VDD line down onto the Metal4 VDD
    # bridge of the block below (decap or termination) ties them to the macro's VDD
    if below
      xd = sn.(gx + f.fetch("vdd_x"))
      yd = tt + 3.78
      m.stack(xd, yd, 1, 4, pad: 0.40)
      m.box(:metal4, xd - 0.2, ty + 3.78 - 0.2, xd + 0.2, yd + 0.2)
    end
    m.pin("IB#{k}", :metal4, xi - iw / 2, top_y - 1.0, xi + iw / 2, top_y)
  end
  m.pin("VCC", :metal5, tails.first[:x] + tails.first[:w], vs_y0, tails.last[:x] + tails.last[:w] + pitch - tails.last[:w], vs_y1)

  # ------------------------------------------------------------------ VSS / VDD straps (Metal5)
  # The analogue part's supplies reach the row part's power ring on Metal5 over the tap row, not only
  # through the 0.44 um Metal1 rails: VSS along the tap row's bottom line, from the ring's VSS via
  # stack (vss_stack_x0) on, with Via1..Via4 stacks onto the rail beside every tap (outside its
  # risers); VDD along the VDD line, from the ring's VDD stack (vdd_stack_x0) on, with Via4 rows onto
  # every tap-row block's Metal4 VDD bridge.  Narrow (the ring stack's height) over the row part's
  # margin, wide over the analogue part.
  sw, sn0 = f.fetch("strap_w"), f.fetch("strap_w_ring")
  x_end = row_blocks.map { |b| b[:x] + b[:w] }.max + f.fetch("vss_stack_x") + 0.5
  [["VSS", ty, f.fetch("vss_stack_x0")], ["VDD", ty + 3.78, f.fetch("vdd_stack_x0")]].each do |net, y, xs0|
    m.box(:metal5, xs0, y - sn0 / 2, rw + 0.5, y + sn0 / 2)
    m.box(:metal5, rw, y - sw / 2, x_end, y + sw / 2)
  end
  vx = f.fetch("vss_stack_x")
  tapp.each do |tp|
    [tp[:x] - vx, tp[:x] + tp[:w] + vx].each do |x|
      m.box(:metal1, [x, tp[:x] + tp[:w]].min - 0.3, ty - rail, x + 0.3, ty + rail) if x > tp[:x] + tp[:w] && row_blocks.none? { |b| b[:x] > tp[:x] }
      m.stack(sn.(x), ty, 1, 5, pad: 0.40)
    end
  end
  row_blocks.each do |b|
    xs = (b[:x] + 1.0).step(b[:x] + b[:w] - 1.0, f.fetch("vdd_via_pitch")).to_a
    xs.each { |x| m.box(:via4, sn.(x) - 0.095, ty + 3.78 - 0.095, sn.(x) + 0.095, ty + 3.78 + 0.095) }
  end

  # ------------------------------------------------------------------ supplies, inputs, boundary
  # The row part's power ring (TopMetal1 / TopMetal2) is the macro's VDD / VSS; its inputs are the
  # macro's inputs: their pin shapes are repeated at the macro's top level.
  if analog
    if wiring
      m.top.clear_insts
    else
      ri = nil
      m.top.each_inst { |i| ri = i if i.cell.name == row_cell }
      ri.delete
    end
    nets.each { |n| b = rpin[n]; m.pin(n, :metal3, b.left, b.bottom, b.right, b.top) }
    [["VSS", ty], ["VDD", ty + 3.78]].each { |net, y| m.pin(net, :metal5, rw, y - sw / 2, rw + 2.0, y + sw / 2) }
  else
    %w[VDD VSS CLK RESET_B SCE SCD].each do |net|
      (rpins[net] || []).each { |l, b| m.pin(net, l, b.left, b.bottom, b.right, b.top) }
      raise GenError, "#{name}: row part has no pin #{net}" unless rpins[net]
    end
  end
  right = [bx1, tail_right + pitch - tails.last[:w]].max
  m.box(:boundary, 0, 0, sn.(right + f.fetch("right_margin")), top_y)
  m.write(out)
  puts "GTL-MACRO: #{name} #{sn.(right + f.fetch('right_margin'))} x #{top_y} um"
end
