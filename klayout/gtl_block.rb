# encoding: utf-8
# GoTapLink block template: the shared KLayout Ruby library every tap-block generator uses
# (release 0.2, issue 8).  It stands beside klayout/gtl_row.rb (whose constants it reuses) and
# changes nothing there.
#
# A block is a multi-row macro that sits in the 3.78 um rows:
#   * height a whole, EVEN number of rows (so both the bottom and the top edge are VSS lines,
#     like a pair of rows, the upper one flipped), width a whole number of 0.48 um sites;
#   * prBoundary 189/4 at (0,0;W,H);
#   * full-width VSS rails (Metal1, 0.44 um, centred on y=0 and y=H) with the kit's p+ tie
#     strip (Activ 0.30 high, Cont on the 0.48 um site pitch, pSD +-0.18 overhanging 0.07);
#   * an EDGE COLUMN on the left and on the right (edge_sites sites wide) that is the row
#     template itself, row by row (rails at every row line, tie strips, NWell band around each VDD
#     line overhanging 0.24, pSD over the PMOS half overhanging 0.07), so that any row cell -- ours
#     or the kit's -- abutting the block sees exactly what it sees beside another row cell;
#   * Metal2 straps in each edge column joining the edge rails of one net (VSS at 0.24 um from the
#     edge, VDD at 0.72 um), so VDD and VSS are each one net in the block;
#   * everything between the edge columns and between the two VSS lines is free for devices.
# Devices are SG13_dev PCells placed as INSTANCES (never flattened, never rotated: the kit's HBT
# rules and LVS need npn13G2 as drawn, kit issues #289/#896); wires and pins are drawn with the
# kit's layer names on the 5 nm grid.  Built cells of ours (build/cells/gtl_inv_N) can be placed
# from their GDS.  Usage from a generator:
#   load File.join(File.dirname(__FILE__), "../klayout/gtl_block.rb")
#   b = GTL::Block.new("gtl_term_rppd_2m", 24, 2)
#   r = b.pcell("rppd", {"w"=>"2u", "l"=>"0.9u"}, x, y) ; b.wire(:metal1, ...) ; b.pin("outp", :metal3, ...)
#   b.write($out)
load File.join(File.dirname(__FILE__), "gtl_row.rb")

module GTL
  LB = {
    activ: [1, 0], gatpoly: [5, 0], cont: [6, 0], psd: [14, 0], nwell: [31, 0], trans: [26, 0],
    metal1: [8, 0], via1: [19, 0], metal2: [10, 0], via2: [29, 0], metal3: [30, 0], via3: [49, 0],
    metal4: [50, 0], via4: [66, 0], metal5: [67, 0], topvia1: [125, 0], topmetal1: [126, 0],
    boundary: [189, 4]
  }
  # Metal stack: pin datatype 2, label datatype 25 for every metal.
  METAL_ORDER = [:metal1, :metal2, :metal3, :metal4, :metal5]
  VIA_BETWEEN = { 1 => :via1, 2 => :via2, 3 => :via3, 4 => :via4 }
  MIN_AREA = { metal1: 0.09, metal2: 0.144, metal3: 0.144, metal4: 0.144, metal5: 0.144 }

  class Block
    attr_reader :layout, :cell, :width, :height, :sites, :rows, :name, :edge_w, :pins

    RAIL = 0.22
    TIE = 0.15
    PSD_TIE = 0.18

    # vdd_bridge: the VDD lines (odd j) that get the Metal4 bridge between the edge columns (default
    # all); a generator that needs Metal4 verticals across a VDD line leaves that line out.
    def initialize(name, sites, rows, edge_sites: 2, vdd_bridge: nil)
      raise GenError, "#{name}: sites must be a positive integer (got #{sites.inspect})" unless sites.is_a?(Integer) && sites > 0
      raise GenError, "#{name}: rows must be an even positive integer (got #{rows.inspect}): the block's " \
                      "top and bottom edges are VSS lines" unless rows.is_a?(Integer) && rows > 0 && rows.even?
      raise GenError, "#{name}: #{sites} sites leave no room between the edge columns" if sites <= 2 * edge_sites
      @name, @sites, @rows, @edge_sites = name, sites, rows, edge_sites
      @width = GTL.snap(sites * SITE_W)
      @height = GTL.snap(rows * ROW_H)
      @edge_w = GTL.snap(edge_sites * SITE_W)
      @layout = RBA::Layout.new
      @layout.dbu = 0.001
      @layout.technology_name = "sg13g2"
      @cell = @layout.create_cell(name)
      @pins = {}          # name -> [[layer, DBox], ...]
      @gds_cells = {}
      @vdd_bridge = vdd_bridge
      draw_template
    end

    # ------------------------------------------------------------------ basic drawing
    def li(key, dt = nil)
      ln, d = LB.fetch(key)
      @layout.layer(ln, dt.nil? ? d : dt)
    end

    def box(key, x1, y1, x2, y2, dt: nil)
      x1, x2 = [x1, x2].minmax
      y1, y2 = [y1, y2].minmax
      b = RBA::DBox.new(GTL.snap(x1), GTL.snap(y1), GTL.snap(x2), GTL.snap(y2))
      raise GenError, "#{@name}: empty #{key} box #{b}" if b.width <= 0 || b.height <= 0
      @cell.shapes(li(key, dt)).insert(b)
      b
    end

    alias_method :wire, :box

    def row_line_y(j) GTL.snap(j * ROW_H) end
    def line_net(j) j.even? ? "VSS" : "VDD" end
    def site_x(s) GTL.snap(s * SITE_W) end
    # x extent of the free area between the edge columns (the edge column's NWell/pSD overhangs
    # reach 0.24/0.07 um further in: keep devices clear of them)
    def free_x0() @edge_w end
    def free_x1() GTL.snap(@width - @edge_w) end

    def cont(x, y)
      box(:cont, x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
    end

    # Via n (between metal n and metal n+1; n = 1..4) centred at (x, y) with landing pads on both
    # metals.  pad: [w, h] of the pads (default 0.29 x 0.29, enclosure 0.05 all round).
    def via(n, x, y, pad: [0.29, 0.29])
      vk = VIA_BETWEEN.fetch(n)
      box(vk, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
      pw, ph = pad
      [METAL_ORDER[n - 1], METAL_ORDER[n]].each { |m| box(m, x - pw / 2, y - ph / 2, x + pw / 2, y + ph / 2) }
    end

    # A via stack from metal a to metal b (a < b) at (x, y); intermediate metals get square pads big
    # enough for the minimum metal area (0.40 x 0.40 = 0.16 um2 >= 0.144).
    def stack(x, y, a, b, pad: 0.40)
      (a...b).each { |n| via(n, x, y, pad: [pad, pad]) }
    end

    # A bar of via stacks from metal a up to metal b along x0..x1 at height y: vias on a pitch of
    # 0.48 um (at least one), a bar of height h on every metal from a+1 to b (metal a is expected to
    # be drawn by the caller, e.g. a device's own Metal1 head; draw_a: true draws it too).
    def bar_stack(a, b, x0, x1, y, h: 0.40, draw_a: false, pitch: 0.48)
      x0, x1 = [x0, x1].minmax
      n = [((x1 - x0 - 0.19) / pitch).floor + 1, 1].max
      span = (n - 1) * pitch
      xs = (0...n).map { |i| GTL.snap((x0 + x1) / 2 - span / 2 + i * pitch) }
      ((draw_a ? a : a + 1)..b).each { |m| box(METAL_ORDER[m - 1], x0, y - h / 2, x1, y + h / 2) }
      (a...b).each do |v|
        xs.each { |x| box(VIA_BETWEEN[v], x - 0.095, y - 0.095, x + 0.095, y + 0.095) }
      end
      xs
    end

    # Poly contact centred at (x, y): GatPoly 0.30 x 0.30 around one Cont, Metal1 pad 0.30 x 0.30.
    def poly_contact(x, y, m1: [0.30, 0.30])
      cont(x, y)
      box(:gatpoly, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
      box(:metal1, x - m1[0] / 2, y - m1[1] / 2, x + m1[0] / 2, y + m1[1] / 2)
    end

    # A pin: drawn metal + the same box on the pin datatype (2) + one label (datatype 25) per name
    # and layer (label: :each puts one on every box).  Several boxes may share a name.
    def pin(name, metal, x1, y1, x2, y2, label: true)
      b = box(metal, x1, y1, x2, y2)
      box(metal, x1, y1, x2, y2, dt: 2)
      have = (@pins[name] ||= [])
      if label == :each || (label && have.none? { |m, _| m == metal })
        @cell.shapes(li(metal, 25)).insert(RBA::DText.new(name, RBA::DTrans.new(b.center.x, b.center.y)))
      end
      have << [metal, b]
      b
    end

    # ------------------------------------------------------------------ devices
    def utf8(h)
      h.map { |k, v| [k.to_s.dup.force_encoding("UTF-8"), v.is_a?(String) ? v.dup.force_encoding("UTF-8") : v] }.to_h
    end

    # Place a SG13_dev PCell as an instance, its origin at (x, y), R0 only.  Returns
    # { inst:, bbox: (placed DBox), cell: }.
    def pcell(type, params, x, y)
      pc = @layout.create_cell(type.dup.force_encoding("UTF-8"), "SG13_dev", utf8(params))
      raise GenError, "#{@name}: SG13_dev PCell '#{type}' not found (is KLAYOUT_PATH set to the kit?)" if pc.nil?
      raise GenError, "#{@name}: SG13_dev #{type} #{params} produced an empty cell (Ruby string encoding?)" if pc.bbox.empty?
      t = RBA::DTrans.new(GTL.snap(x), GTL.snap(y))
      inst = @cell.insert(RBA::DCellInstArray.new(pc.cell_index, t))
      { inst: inst, cell: pc, bbox: pc.dbbox.transformed(t) }
    end

    # bbox of a PCell (unplaced) -- for planning coordinates before placement.
    def pcell_bbox(type, params)
      pc = @layout.create_cell(type.dup.force_encoding("UTF-8"), "SG13_dev", utf8(params))
      raise GenError, "#{@name}: SG13_dev #{type} #{params} produced an empty cell" if pc.nil? || pc.bbox.empty?
      b = pc.dbbox
      @layout.delete_cell(pc.cell_index) if pc.parent_cells == 0
      b
    end

    # Layers' extent inside an (unplaced) PCell, e.g. TRANS of an npn13G2.
    def pcell_layer_bbox(type, params, key)
      pc = @layout.create_cell(type.dup.force_encoding("UTF-8"), "SG13_dev", utf8(params))
      RBA::Region.new(pc.begin_shapes_rec(li(key))).bbox.to_dtype(@layout.dbu)
    end

    # MOS PCell (nmos/pmos) as an instance with its Activ lower-left at (x, y).  w is the TOTAL
    # width ('10u'), ng fingers.  Returns S/D column centres, gate x ranges and Activ extents
    # (the SG13_dev geometry: first S/D contact column at x+0.15, finger pitch l + 0.38).
    def mos(type, x, y, w, ng, l: "0.13u")
      r = pcell(type, { "w" => w, "l" => l, "ng" => ng.to_s }, x, y)
      wf = um(w) / ng
      lum = um(l)
      pitch = lum + 0.38
      sd = (0..ng).map { |i| GTL.snap(x + 0.15 + i * pitch) }
      gates = (0...ng).map { |i| [GTL.snap(x + 0.34 + i * pitch), GTL.snap(x + 0.34 + lum + i * pitch)] }
      r.merge(type: type, x0: x, y0: y, y1: GTL.snap(y + wf), x1: GTL.snap(x + 0.30 + ng * pitch), wf: wf,
              sd: sd, gates: gates, ng: ng, l: lum)
    end

    # Place a cell of ours from its GDS (e.g. build/cells/gtl_inv_4/gtl_inv_4.gds).  mirror: flip
    # left-right (about the cell's own vertical axis; the placed box starts at x).  flip: upside down
    # (about its horizontal axis; the placed box starts at y).  Returns { inst:, bbox: }.
    def place_gds(path, cellname, x, y, mirror: false, flip: false)
      raise GenError, "#{@name}: #{path} missing (run `make cells` first)" unless File.file?(path)
      c = (@gds_cells[[path, cellname]] ||= begin
        src = RBA::Layout.new
        src.read(path)
        sc = src.cell(cellname) or raise GenError, "#{@name}: no cell #{cellname} in #{path}"
        dst = @layout.create_cell(cellname)
        dst.copy_tree(sc)
        dst
      end)
      bb = RBA::Region.new(c.begin_shapes_rec(li(:boundary))).bbox.to_dtype(@layout.dbu)
      w, h = bb.width, bb.height
      t = if mirror && flip then RBA::DTrans.new(RBA::DTrans::R180, x + w, y + h)
          elsif mirror then RBA::DTrans.new(RBA::DTrans::M90, x + w, y)
          elsif flip then RBA::DTrans.new(RBA::DTrans::M0, x, y + h)
          else RBA::DTrans.new(RBA::DTrans::R0, x, y) end
      inst = @cell.insert(RBA::DCellInstArray.new(c.cell_index, t))
      { inst: inst, bbox: RBA::DBox.new(x, y, x + w, y + h), trans: t, cell: c }
    end

    # Pin positions of a placed GDS cell: its Metal1 labels mapped into block coordinates.
    def gds_labels(placed)
      out = {}
      placed[:cell].shapes(li(:metal1, 25)).each do |s|
        next unless s.is_text?
        out[s.text_string] = placed[:trans] * RBA::DPoint.new(s.text.x * @layout.dbu, s.text.y * @layout.dbu)
      end
      out
    end

    # Shapes of a placed instance on layer key/datatype dt, as DBoxes in block coordinates (e.g. the
    # Metal1.pin boxes of an npn13G2: collector above, base below; Metal2.pin: emitter).
    def inst_boxes(placed, key, dt = nil)
      out = []
      it = placed[:cell].begin_shapes_rec(li(key, dt))
      t = placed[:inst].dcplx_trans
      while !it.at_end?
        s = it.shape
        out << (t * (it.dtrans * s.dbbox)) unless s.is_text?
        it.next
      end
      out.sort_by { |b| [b.bottom, b.left] }
    end

    # ------------------------------------------------------------------ symmetry helpers
    # The block's differential halves mirror each other about x = W/2.
    def mx(x) GTL.snap(@width - x) end

    # Draw a box and its mirror image about the block's centre line.
    def sym_box(key, x1, y1, x2, y2)
      box(key, x1, y1, x2, y2)
      box(key, mx(x1), y1, mx(x2), y2)
    end

    def sym_via(n, x, y, pad: [0.29, 0.29])
      via(n, x, y, pad: pad)
      via(n, mx(x), y, pad: pad)
    end

    def sym_stack(x, y, a, b, pad: 0.40)
      stack(x, y, a, b, pad: pad)
      stack(mx(x), y, a, b, pad: pad)
    end

    # ------------------------------------------------------------------ template
    # One row line (rail + tie strip + pSD or nothing) from x0 to x1 (site-aligned), with the rail as
    # a pin of its net.
    def draw_line(j, x0, x1)
      y = row_line_y(j)
      net = line_net(j)
      pin(net, :metal1, x0, y - RAIL, x1, y + RAIL, label: :each)
      box(:activ, x0, y - TIE, x1, y + TIE)
      s0 = (x0 / SITE_W).round
      s1 = (x1 / SITE_W).round
      (s0...s1).each { |s| cont(s * SITE_W + SITE_W / 2, y) }
      box(:psd, x0 - PSD_OVX, y - PSD_TIE, x1 + PSD_OVX, y + PSD_TIE) if net == "VSS"
    end

    # The row template of row r (r even: VSS below, VDD above; r odd: flipped) between sites s0..s1.
    def fill_zone(s0, s1, r)
      x0, x1 = site_x(s0), site_x(s1)
      draw_line(r, x0, x1)
      draw_line(r + 1, x0, x1)
      yb = row_line_y(r)
      yt = row_line_y(r + 1)
      if r.even?
        box(:nwell, x0 - NW_OVX, yb + NW_Y0, x1 + NW_OVX, yb + NW_TOP)
        box(:psd, x0 - PSD_OVX, yb + PSD_Y0, x1 + PSD_OVX, yb + PSD_Y1)
      else
        box(:nwell, x0 - NW_OVX, yt - NW_TOP, x1 + NW_OVX, yt - NW_Y0)
        box(:psd, x0 - PSD_OVX, yt - PSD_Y1, x1 + PSD_OVX, yt - PSD_Y0)
      end
    end

    # Keep-out boxes: where the template (NWell bands of the edge columns, tie strips) lies, so a
    # generator can check its device placement against them.
    def keepouts
      k = []
      [[0, @edge_w], [free_x1, @width]].each do |x0, x1|
        (1...@rows).step(2) do |j|
          y = row_line_y(j)
          k << RBA::DBox.new(x0 - NW_OVX, y - (ROW_H - NW_Y0), x1 + NW_OVX, y + (ROW_H - NW_Y0))
        end
      end
      k
    end

    def draw_template
      box(:boundary, 0, 0, @width, @height)
      draw_line(0, 0, @width)
      draw_line(@rows, 0, @width)
      @rows.times do |r|
        fill_zone(0, @edge_sites, r)
        fill_zone(@sites - @edge_sites, @sites, r)
      end
      # Metal2 straps joining the edge-column rails of one net (VSS 0.16 um, VDD 0.76 um from the
      # edge), and a Metal4 bridge along every VDD line joining the left and right edge columns
      # (the free area in between has no VDD rail).
      xv = [[0.16, 0.76], [@width - 0.16, @width - 0.76]]
      xv.each do |xs, xd|
        box(:metal2, xs - 0.10, 0, xs + 0.10, @height)
        box(:metal2, xd - 0.10, row_line_y(1), xd + 0.10, row_line_y(@rows - 1)) if @rows > 2
        (0..@rows).step(2) { |j| via(1, xs, row_line_y(j), pad: [0.20, 0.29]) }
        (1...@rows).step(2) { |j| stack(xd, row_line_y(j), 1, 4) }
      end
      (1...@rows).step(2) do |j|
        next if @vdd_bridge && !@vdd_bridge.include?(j)
        y = row_line_y(j)
        box(:metal4, xv[0][1] - 0.20, y - 0.20, xv[1][1] + 0.20, y + 0.20)
      end
    end

    # ------------------------------------------------------------------ output
    def write(path)
      @layout.cleanup
      raise GenError, "#{@name}: generator produced an empty cell" if @cell.bbox.empty?
      raise GenError, "#{@name}: block has no devices" if @cell.child_cells == 0
      tmp = path + ".tmp#{Process.pid}.gds"
      opt = RBA::SaveLayoutOptions.new
      opt.format = "GDS2"
      @layout.write(tmp, opt)
      File.rename(tmp, path)
    end

    private

    def um(s)
      v = s.to_s.strip
      return v.to_f * 1e-3 if v.end_with?("n")
      return v.to_f if v.end_with?("u")
      v.to_f
    end
  end
end
