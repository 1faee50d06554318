# encoding: utf-8
# GoTapLink row template: the shared KLayout Ruby library every cell generator uses.
#
# A generator only says which devices go where and how they are wired; this file owns the row:
#   * 3.78 um high, width a whole number of 0.48 um CoreSite sites, prBoundary 189/4;
#   * Metal1 rails 0.44 um wide centred on the row edges (VSS at y=0, VDD at y=3.78);
#   * tie strips under both rails: Activ 0.30 um high, Cont on the 0.48 um site pitch,
#     the VSS strip inside pSD (p+ substrate tie), the VDD strip plain n+ inside NWell;
#   * NWell y 1.75..4.17 overhanging the sides by 0.24 um and pSD over the PMOS half
#     overhanging by 0.07 um, so that wells and implants merge with any neighbour;
#   * Metal1 pin shapes on Metal1.pin 8/2 with labels on Metal1.text 8/25.
# Devices are the kit's SG13_dev PCells (parameters given as strings, e.g. '0.74u'),
# flattened into the cell and stripped of the PCells' pin/text/marker layers; wires are drawn.
# Everything is on the 5 nm grid.  Usage from a generator:
#   load File.join(File.dirname(__FILE__), "../../klayout/gtl_row.rb")
#   c = GTL::RowCell.new("gtl_inv_1", 3)
#   d = c.nmos(x, y, "0.74u", 1) ; c.m1(...) ; c.pin("A", ...) ; c.write($out)
require 'json'

module GTL
  ROW_H   = 3.78
  SITE_W  = 0.48
  GRID    = 0.005
  RAIL_HW = 0.22   # half width of the Metal1 rails
  TIE_HH  = 0.15   # half height of the Activ tie strips
  NW_Y0   = 1.75   # NWell bottom
  NW_OVX  = 0.24   # NWell overhang left/right
  NW_TOP  = 4.17   # NWell top (merges with the flipped row above)
  PSD_OVX = 0.07   # pSD overhang left/right
  PSD_TIE = 0.18   # pSD half height over the VSS tie strip
  PSD_Y0  = 1.76   # pSD over the PMOS half
  PSD_Y1  = 3.60
  CONT    = 0.16
  FINGER_PITCH = 0.51   # SG13_dev nmos/pmos S/D-to-S/D pitch (gate 0.13 + 2 x 0.11 + 0.16 contact)

  L = {
    activ: [1, 0], gatpoly: [5, 0], cont: [6, 0], metal1: [8, 0], metal1_pin: [8, 2],
    metal1_txt: [8, 25], psd: [14, 0], nwell: [31, 0], via1: [19, 0], metal2: [10, 0],
    metal2_pin: [10, 2], metal2_txt: [10, 25], boundary: [189, 4],
    # layers the PCells add that a row cell does not keep
    gatpoly_pin: [5, 2], text: [63, 0], heattrans: [51, 0], substrate: [40, 0]
  }

  class GenError < RuntimeError; end

  def self.snap(v)
    (v / GRID).round * GRID
  end

  class RowCell
    attr_reader :layout, :cell, :width, :name

    def initialize(name, sites)
      raise GenError, "#{name}: sites must be a positive integer (got #{sites.inspect})" unless sites.is_a?(Integer) && sites > 0
      @name = name
      @sites = sites
      @width = GTL.snap(sites * SITE_W)
      @layout = RBA::Layout.new
      @layout.dbu = 0.001
      @layout.technology_name = "sg13g2"
      @cell = @layout.create_cell(name)
      @pins = {}
      draw_template
    end

    def li(key)
      ln, dt = L.fetch(key)
      @layout.layer(ln, dt)
    end

    def box(key, x1, y1, x2, y2)
      x1, x2 = [x1, x2].minmax
      y1, y2 = [y1, y2].minmax
      @cell.shapes(li(key)).insert(RBA::DBox.new(GTL.snap(x1), GTL.snap(y1), GTL.snap(x2), GTL.snap(y2)))
    end

    def m1(x1, y1, x2, y2) box(:metal1, x1, y1, x2, y2) end
    def poly(x1, y1, x2, y2) box(:gatpoly, x1, y1, x2, y2) end
    def m2(x1, y1, x2, y2) box(:metal2, x1, y1, x2, y2) end

    # A contact (0.16 x 0.16) centred at (x, y).
    def cont(x, y)
      box(:cont, x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
    end

    # Poly contact centred at (x, y): GatPoly pad 0.30 x 0.30 (Cnt.d 0.07), Metal1 pad with the
    # given extents (default 0.26 high, 0.38 wide so it meets M1 area 0.09 um2 and M1 end-cap).
    def poly_contact(x, y, m1w: 0.38, m1h: 0.26)
      cont(x, y)
      poly(x - 0.15, y - 0.15, x + 0.15, y + 0.15)
      m1(x - m1w / 2, y - m1h / 2, x + m1w / 2, y + m1h / 2)
    end

    # Via1 (0.19) centred at (x, y) with Metal1/Metal2 landing pads (end-caps 0.05 along `dir`).
    def via1(x, y, dir: :v)
      box(:via1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
      if dir == :v
        m1(x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        m2(x - 0.10, y - 0.145, x + 0.10, y + 0.145)
      else
        m1(x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        m2(x - 0.145, y - 0.10, x + 0.145, y + 0.10)
      end
    end

    # Place a SG13_dev MOS PCell with its Activ lower-left corner at (x, y).
    # type is "nmos" or "pmos"; w is the TOTAL width string ('1.48u'), ng the finger count.
    # Returns a hash describing the device: S/D column centres, gate x ranges, Activ extents.
    def mos(type, x, y, w, ng, l: "0.13u")
      params = { "w" => w.to_s.dup.force_encoding("UTF-8"), "l" => l.to_s.dup.force_encoding("UTF-8"),
                 "ng" => ng.to_s.dup.force_encoding("UTF-8") }
      pc = @layout.create_cell(type.dup.force_encoding("UTF-8"), "SG13_dev", params)
      raise GenError, "#{@name}: SG13_dev PCell '#{type}' not found (is KLAYOUT_PATH set to the kit?)" if pc.nil?
      raise GenError, "#{@name}: SG13_dev #{type} #{params} produced an empty cell" if pc.bbox.empty?
      @cell.insert(RBA::DCellInstArray.new(pc.cell_index, RBA::DTrans.new(GTL.snap(x), GTL.snap(y))))
      wf = um(w) / ng
      lum = um(l)
      pitch = lum + 0.38
      sd = (0..ng).map { |i| GTL.snap(x + 0.15 + i * pitch) }
      gates = (0...ng).map { |i| [GTL.snap(x + 0.30 + 0.04 + i * pitch), GTL.snap(x + 0.34 + lum + i * pitch)] }
      { type: type, x0: x, y0: y, y1: GTL.snap(y + wf), x1: GTL.snap(x + 0.30 + ng * pitch), wf: wf,
        sd: sd, gates: gates, ng: ng }
    end

    def nmos(x, y, w, ng, **kw) mos("nmos", x, y, w, ng, **kw) end
    def pmos(x, y, w, ng, **kw) mos("pmos", x, y, w, ng, **kw) end

    # Flatten the PCells, strip what a row cell does not keep, check, and write atomically.
    def write(path)
      @cell.flatten(true)
      # The PCells' own Metal1.pin / GatPoly.pin / TEXT / HeatTrans / Substrate shapes go away;
      # our own pin shapes are re-drawn from @pin_boxes afterwards.
      [:gatpoly_pin, :text, :heattrans, :substrate].each { |k| @cell.shapes(li(k)).clear }
      @cell.shapes(li(:metal1_pin)).clear
      @cell.shapes(li(:metal1_pin)).insert(RBA::Region.new(@own_pins || []))
      merge_layers
      @layout.cleanup
      raise GenError, "#{@name}: generator produced an empty cell" if @cell.bbox.empty?
      [:activ, :gatpoly, :metal1].each do |k|
        raise GenError, "#{@name}: no #{k} shapes" if @cell.shapes(li(k)).is_empty?
      end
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

    def merge_layers
      [:activ, :gatpoly, :metal1, :metal2, :nwell, :psd, :metal1_pin].each do |k|
        r = RBA::Region.new(@cell.shapes(li(k)))
        next if r.is_empty?
        r.merge
        @cell.shapes(li(k)).clear
        @cell.shapes(li(k)).insert(r)
      end
    end

    def draw_template
      w = @width
      box(:boundary, 0, 0, w, ROW_H)
      # rails, drawn as pins (VSS at the bottom, VDD at the top), as the kit does
      @own_pins = []
      rail_pin("VSS", 0, -RAIL_HW, w, RAIL_HW)
      rail_pin("VDD", 0, ROW_H - RAIL_HW, w, ROW_H + RAIL_HW)
      # tie strips with contacts on the site pitch
      box(:activ, 0, -TIE_HH, w, TIE_HH)
      box(:activ, 0, ROW_H - TIE_HH, w, ROW_H + TIE_HH)
      @sites.times do |i|
        xc = i * SITE_W + SITE_W / 2
        cont(xc, 0)
        cont(xc, ROW_H)
      end
      box(:psd, -PSD_OVX, -PSD_TIE, w + PSD_OVX, PSD_TIE)         # p+ substrate tie under VSS
      box(:psd, -PSD_OVX, PSD_Y0, w + PSD_OVX, PSD_Y1)             # PMOS half
      box(:nwell, -NW_OVX, NW_Y0, w + NW_OVX, NW_TOP)              # n+ well tie under VDD
    end

    def rail_pin(name, x1, y1, x2, y2)
      m1(x1, y1, x2, y2)
      @own_pins << RBA::Box.new((x1 / 0.001).round, (y1 / 0.001).round, (x2 / 0.001).round, (y2 / 0.001).round)
      @cell.shapes(li(:metal1_txt)).insert(RBA::DText.new(name, RBA::DTrans.new(GTL.snap(w_mid(x1, x2)), GTL.snap((y1 + y2) / 2))))
    end

    def w_mid(a, b) (a + b) / 2 end

    public

    # Metal1 pin: drawn Metal1 + Metal1.pin shape + one label per name (at the box centre, or at
    # label: [x, y]).  Several boxes may share a name.  Pins are recorded so that write() can
    # re-create them after the PCells' pin shapes go.
    def pin(name, x1, y1, x2, y2, label: true)
      m1(x1, y1, x2, y2)
      x1, x2 = [x1, x2].minmax
      y1, y2 = [y1, y2].minmax
      @own_pins << RBA::Box.new((GTL.snap(x1) / 0.001).round, (GTL.snap(y1) / 0.001).round,
                                (GTL.snap(x2) / 0.001).round, (GTL.snap(y2) / 0.001).round)
      if label && !@pins[name]
        lx, ly = label.is_a?(Array) ? label : [(x1 + x2) / 2, (y1 + y2) / 2]
        @cell.shapes(li(:metal1_txt)).insert(RBA::DText.new(name, RBA::DTrans.new(GTL.snap(lx), GTL.snap(ly))))
      end
      @pins[name] = true
    end
  end

  # ---- drawn devices and routing for the logic cells (additive; the PCell API above is unchanged)
  # Series stacks need shared diffusion that a PCell cannot give, so the logic-cell generators
  # draw their devices from the kit layers: an Activ strip (n+ where it lies outside pSD, p+ inside
  # the template's pSD/NWell PMOS half), vertical 0.13 um GatPoly gates across it, S/D Cont on the
  # strip.  LVS recognises them like the PCells' devices (same layers after flattening).
  CONT_HALF = 0.08      # half a contact
  M1_W      = 0.16
  M1_END    = 0.13      # wire end past a contact centre: 0.08 + 0.05 end-cap (M1.c1)
  GATE_L    = 0.13

  class RowCell
    public

    def activ(x1, y1, x2, y2) box(:activ, x1, y1, x2, y2) end

    # A vertical gate of length l centred at x, from y1 to y2 (the caller gives the end-caps).
    def gate(x, y1, y2, l: GATE_L)
      poly(x - l / 2, y1, x + l / 2, y2)
    end

    # Poly contact at (x, y): Cont, GatPoly pad 0.30 x 0.30 (Cnt.d 0.07), and a Metal1 pad with
    # 0.05 end-caps: dir :h -> 0.26 wide x 0.16 high (for a horizontal track), :v -> 0.16 x 0.26.
    def pcont(x, y, dir: :h)
      cont(x, y)
      poly(x - 0.15, y - 0.15, x + 0.15, y + 0.15)
      if dir == :h
        m1(x - M1_END, y - CONT_HALF, x + M1_END, y + CONT_HALF)
      else
        m1(x - CONT_HALF, y - M1_END, x + CONT_HALF, y + M1_END)
      end
    end

    # Horizontal / vertical Metal1 wire 0.16 wide through the centre line, extended by `ext`
    # past both end points (default: enough end-cap for a contact sitting at an end point).
    def hwire(x1, x2, y, ext: M1_END, w: M1_W)
      x1, x2 = [x1, x2].minmax
      m1(x1 - ext, y - w / 2, x2 + ext, y + w / 2)
    end

    def vwire(x, y1, y2, ext: M1_END, w: M1_W)
      y1, y2 = [y1, y2].minmax
      m1(x - w / 2, y1 - ext, x + w / 2, y2 + ext)
    end

    # Manhattan Metal1 path through points [[x, y], ...]: one 0.16 um box per segment.
    # End points get `ext` (a contact end-cap by default), corners are flush (0.08).
    def path(pts, ext: M1_END)
      n = pts.size - 1
      pts.each_cons(2).with_index do |((xa, ya), (xb, yb)), i|
        ea = i == 0 ? ext : M1_W / 2
        eb = i == n - 1 ? ext : M1_W / 2
        if (ya - yb).abs < 1e-9
          lo, hi = xa < xb ? [ea, eb] : [eb, ea]
          m1([xa, xb].min - lo, ya - M1_W / 2, [xa, xb].max + hi, ya + M1_W / 2)
        elsif (xa - xb).abs < 1e-9
          lo, hi = ya < yb ? [ea, eb] : [eb, ea]
          m1(xa - M1_W / 2, [ya, yb].min - lo, xa + M1_W / 2, [ya, yb].max + hi)
        else
          raise GenError, "#{@name}: path segment (#{xa},#{ya})-(#{xb},#{yb}) is not Manhattan"
        end
      end
    end

    # Metal1 stub from a contact centred at (x, yc) to a wire centred at yt (or a rail, yt = 0 or
    # ROW_H): 0.05 end-cap past the contact, flush 0.08 past the wire centre line.
    def stub(x, yc, yt, w: M1_W)
      if yt > yc
        m1(x - w / 2, yc - M1_END, x + w / 2, yt + w / 2)
      else
        m1(x - w / 2, yt - w / 2, x + w / 2, yc + M1_END)
      end
    end

    # One S/D contact centred at (x, y) with its Metal1 pad (0.16 wide, 0.05 end-caps up/down).
    def sdcont(x, y)
      cont(x, y)
      m1(x - CONT_HALF, y - M1_END, x + CONT_HALF, y + M1_END)
    end
  end

  # Parse the generator's -rd arguments: $out (GDS path), $params (JSON of the cell description).
  def self.args
    out = $out or raise GenError, "generator needs -rd out=<file.gds>"
    params = $params ? JSON.parse($params) : {}
    name = $cell or raise GenError, "generator needs -rd cell=<name>"
    [name, out, params]
  end

  # Run a generator block with a clear error line on failure (the calling driver reads it).
  def self.main
    begin
      yield
    rescue => e
      STDERR.puts "GTL-GEN-ERROR: #{e.class}: #{e.message}"
      STDERR.puts e.backtrace.first(5).join("\n")
      exit 3
    end
  end
end
