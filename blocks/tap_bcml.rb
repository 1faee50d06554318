# encoding: utf-8
# gtl_tap_bcml_*: the BCML tap (taps/circuits/tap_bcml.sp): two of our gtl_inv pre-driver inverters
# (placed from their built GDS, build/cells/gtl_inv_N) drive the bases of an npn13G2 differential
# pair.  KLayout Ruby, run with klayout -zz -r (gtl/blocks.py passes cell/out/params).
#
# Floorplan (2 rows, mirror-symmetric about x = W/2):
#   edge column | inverter (row 0; row template above it) | npnG2.d gap | Q_L  Q_R | gap | inverter (mirrored) | edge column
# * the HBTs are SG13_dev npn13G2 instances, unrotated and not flattened, their TRANS regions
#   2.0 um apart (project rule HBT.a) and 1.21 um from any NWell / n+ tie (kit rule npnG2.d);
# * inverter Y (Metal1 bar) -> Via1 -> Metal2 -> Via1 -> HBT base pin (Metal1);
# * both emitters (Metal2 pins) -> Via2 -> one Metal3 bar = pin E;
# * each collector (Metal1 pin) -> Via1/Via2 bar -> Metal3 = pins OUTP (Q_L) / OUTN (Q_R);
# * the inverter inputs A -> Via1 -> Metal2 = pins DP (left, drives Q_L) / DN (right).
load File.join(File.dirname(__FILE__), "../klayout/gtl_block.rb")
load File.join(File.dirname(__FILE__), "tap_common.rb")

GTL.main do
  name, out, p = GTL.args
  nx = Integer(p.fetch("nx"))
  inv = p.fetch("inverter")
  inv_gds = p.fetch("inverter_gds")
  hbt_gap = Float(p.fetch("hbt_gap", 2.0))          # TRANS-to-TRANS, project rule HBT.a
  npn_d = 1.21 + 0.05                                # kit npnG2.d + margin
  b = GTL::Block.new(name, Integer(p.fetch("sites")), Integer(p.fetch("rows")))
  raise GTL::GenError, "#{name}: the BCML tap is a 2-row block" unless b.rows == 2

  hp = { "Nx" => nx }
  tb = b.pcell_layer_bbox("npn13G2", hp, :trans)    # TRANS relative to the PCell origin
  iv = GTLTap.inverters(b, inv, inv_gds)
  # HBT placement: TRANS centres at +-(hbt_gap + TRANS width)/2 from the block centre
  tw = tb.width
  tcx = b.width / 2 - (hbt_gap + tw) / 2             # left TRANS centre
  nw_right = iv[:nw_right]                           # right edge of the inverter's NWell
  need = nw_right + npn_d + tw / 2
  raise GTL::GenError, "#{name}: #{b.sites} sites too narrow: Q_L TRANS centre #{tcx.round(3)} < #{need.round(3)} (npnG2.d)" if tcx < need - 1e-6
  ox = GTL.snap(tcx - tb.center.x)                   # PCell origin of Q_L
  oy = GTL.snap(b.height / 2 - tb.center.y)         # TRANS (and pSD) centred in the block
  ql = b.pcell("npn13G2", hp, ox, oy)
  oxr = GTL.snap(b.width - tcx - tb.center.x)
  qr = b.pcell("npn13G2", hp, oxr, oy)
  # pSD over the whole HBT pair, from the lower to the upper tie strip: the gaps between the HBTs'
  # own pSD and the tie strips' pSD would be below pSD.b otherwise.  The TRANS regions are left out
  # (kit rule: no drawn shapes but connecting metal in TRANS; the PCells' own pSD covers them).
  fill = RBA::Region.new(RBA::DBox.new(ql[:bbox].left, 0.0, qr[:bbox].right, b.height).to_itype(b.layout.dbu))
  [ql, qr].each { |q| fill -= RBA::Region.new(b.inst_boxes(q, :trans).first.to_itype(b.layout.dbu)) }
  b.cell.shapes(b.li(:psd)).insert(fill)

  # HBT pins (Q_L; Q_R is its mirror image): Metal1.pin boxes, lower = base, upper = collector; Metal2.pin = emitter
  m1p = b.inst_boxes(ql, :metal1, 2)
  base, coll = m1p.first, m1p.last
  emit = b.inst_boxes(ql, :metal2, 2).first
  raise GTL::GenError, "#{name}: npn13G2 pins not found" if base.nil? || coll.nil? || emit.nil? || base == coll

  # --- inverter Y (Via1 on its Y bar) -> Metal2 -> Via1 -> base pin
  yc, xv = iv[:yc], iv[:xv]
  yb = GTL.snap(base.center.y)
  b.sym_box(:metal2, xv - 0.10, yc, xv + 0.10, yb + 0.10)
  xb = [base.left + 0.25, base.right - 0.25]
  b.sym_box(:metal2, xv - 0.10, yb - 0.10, xb[1], yb + 0.10)
  xb.each { |x| b.sym_via(1, GTL.snap(x), yb, pad: [0.29, 0.21]) }

  # --- emitters: Via2 row on each emitter pad, one Metal3 bar across = pin E
  ye = GTL.snap(emit.center.y)
  xs = b.bar_stack(2, 3, emit.left + 0.10, emit.right - 0.10, ye)
  xs.each { |x| b.box(:via2, b.mx(x) - 0.095, ye - 0.095, b.mx(x) + 0.095, ye + 0.095) }
  b.box(:metal3, emit.left + 0.10, ye - 0.20, b.mx(emit.left + 0.10), ye + 0.20)
  b.pin("E", :metal3, b.width / 2 - 0.60, ye - 0.20, b.width / 2 + 0.60, ye + 0.20)

  # --- collectors: Via1 + Via2 bars on the collector pin, Metal3 = pins OUTP (Q_L) / OUTN (Q_R)
  ycl = GTL.snap(coll.center.y)
  hc = [coll.height, 0.40].min
  [[coll.left, coll.right, "OUTP"], [b.mx(coll.right), b.mx(coll.left), "OUTN"]].each do |x0, x1, net|
    b.box(:metal2, x0, coll.bottom, x1, coll.top)
    b.bar_stack(1, 2, x0 + 0.10, x1 - 0.10, ycl, h: hc)
    b.bar_stack(2, 3, x0 + 0.10, x1 - 0.10, ycl, h: hc)
    b.pin(net, :metal3, x0 + 0.05, ycl - 0.20, x1 - 0.05, ycl + 0.20)
  end
  b.write(out)
end
