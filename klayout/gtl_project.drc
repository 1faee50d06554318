# encoding: utf-8
# GoTapLink project DRC deck (KLayout Ruby DRC), run on a tap block AFTER the kit's run_drc.py.
# It adds the project's own rules; the kit's rules are not repeated here.
#
#   klayout -b -r klayout/gtl_project.drc -rd input=<gds> -rd topcell=<cell> -rd report=<lyrdb>
#           [-rd sym=1] [-rd hbt=1] [-rd bias=NET,NET...]
#           [-rd pair=OUTP,OUTN -rd pair_cells=CELL,... -rd pair_floor=Y -rd pair_margin=DX]   (a macro)
#           [-rd supplies=NET,NET...]                                                              (a macro)
# gtl/blocks.py passes sym/hbt/bias from blocks/blocks.yaml.  Each rule prints "GTL-RULE: <name>" when it
# has run to its end (its violations are in the report under the rule's name by then), and the deck
# prints "GTL-DECK: done" as its last line; gtl/blocks.py fails a block unless every rule its
# description asks for printed its line and the deck reached its end.
#
# HBT.a   npn13G2 spacing: the TRANS regions of two different npn13G2 devices are at least 2.00 um
#         apart (they never overlap or merge).  Why: each HBT keeps its own substrate-tie ring between
#         it and its neighbour (the kit only asks npnG2.d 1.21 um to unrelated n+/NWell and lets tie
#         rings overlap, npnG2.f), and the self-heated devices of a pair (selft=1 in the model, up to
#         2.5 mA per emitter) stay thermally apart so that their V_BE track each other.
# HBT.b   npn13G2 orientation: every npn13G2 instance is placed as drawn (R0, not rotated, not
#         mirrored): the kit's LVS extracts wrong we/le for rotated HBTs (IHP-Open-PDK#896).
# SYM.a   tap symmetry, devices and loads: every device instance in the block (SG13_dev PCells --
#         npn13G2, nmos, pmos, rppd ... -- and our row cells) has a partner instance of the same cell
#         (same device, same parameters) whose bounding box is its mirror image about the block's
#         centre line x = W/2 (W from prBoundary).  The HBT PCells are compared by placement and
#         parameters, not mirrored themselves: the kit's HBTs must not be mirrored or rotated.
# SYM.b   tap symmetry, wires: the block's own drawn shapes (everything but the device cells: Metal1-5,
#         Via1-4, TopMetal1, GatPoly, Cont, Activ, pSD, NWell, pins) equal their mirror image about
#         x = W/2; each difference is reported.
# SYM.c   tap symmetry of a shared output pair (the six-tap macro, -rd pair=OUTP,OUTN): around every
#         instance of a tap block (-rd pair_cells=...), the metal of the pair's two nets (Metal3 and
#         above; the tap's own and the macro's wiring) in the tap's column -- its prBoundary widened by
#         pair_margin on each side, from pair_floor (the top of the upper output bus) to the tap's top --
#         is mirror-symmetric about the tap's centre line, OUTP onto OUTN; each difference is reported.
#         Below pair_floor the two nets reach their own bus (one bus pitch apart): not compared.
# PWR.a   each supply is one net (a macro, -rd supplies=VDD,VSS,VCC): the nets its labels name
#         (at any depth: a block's own supply pins included) are one connected net per name.  Why:
#         a block's rail whose only devices are well ties (a tail's edge-column VDD) is dropped by
#         the kit LVS's netlist simplification, so a block left off the supply still matches.
# BIAS.a  a bias net (named with -rd bias=...) has its pin and its label on Metal3 or above, none on
#         Metal1/Metal2, and the net reaches Metal3 at all.
# BIAS.b  bias distribution runs on Metal3 or above: every Metal1 or Metal2 polygon of a bias net is a
#         local drop to a device terminal, no longer than 3.00 um in x or y.
# BIAS.c  never on the shared rails: a bias net is not the VDD/VSS net, and where any of its metal
#         shapes lies over a VDD/VSS Metal1 rail (the 0.44 um rails on the 3.78 um row lines) it only
#         crosses it: the overlap is at most 1.00 um long along the rail.

HBT_SPACE = 2.0
BIAS_DROP = 3.0
RAIL_CROSS = 1.0
ROW_H = 3.78
RAIL_HW = 0.22

# KLayout's thread count is given by the caller (gtl/blocks.py: -rd threads=N), never "all cores"
raise "project deck: give the thread count (-rd threads=N)" unless $threads.to_s =~ /\A[1-9]\d*\z/
threads($threads.to_i)
log("project deck: KLayout will use #{$threads.to_i} thread(s)")

source($input, $topcell)
report("GoTapLink project rules on #{$topcell}", $report)
flat

ly = source.layout
top = source.cell_obj
dbu = ly.dbu
bnd = RBA::Region.new(top.begin_shapes_rec(ly.layer(189, 4))).bbox
raise "project deck: #{$topcell} has no prBoundary (189/4)" if bnd.empty?

def as_layer(region)
  DRC::DRCLayer.new(self, region)
end

# ---------------------------------------------------------------------------------- HBT.a
if $hbt.to_s == "1"
  trans = input(26, 0)
  trans.space(HBT_SPACE.um).output("HBT.a", "npn13G2 TRANS regions of two devices closer than #{HBT_SPACE} um")
  # overlapping TRANS regions merge into one polygon and escape a space check: count them
  # every npn13G2 PCell instance at any depth (a macro's blocks rename theirs <block>__npn13G2...)
  hbts = []
  it = RBA::RecursiveInstanceIterator.new(ly, top)
  while !it.at_end?
    hbts << [it.inst_cell, it.trans * it.inst_trans] if it.inst_cell.name =~ /(^|__)npn13G2/
    it.next
  end
  npn = hbts.size
  merged = RBA::Region.new(top.begin_shapes_rec(ly.layer(26, 0))).merged
  if merged.count < npn
    as_layer(merged).output("HBT.a", "npn13G2 TRANS regions overlap: #{npn} devices, #{merged.count} separate TRANS regions")
  end
  puts "GTL-RULE: HBT.a"
  turned = RBA::Region.new
  hbts.each { |c, t| turned.insert(c.bbox.transformed(t)) if t.rot != 0 || t.is_mirror? }
  as_layer(turned).output("HBT.b", "npn13G2 rotated or mirrored (must stay R0 as drawn: kit LVS, IHP-Open-PDK#896)")
  puts "GTL-RULE: HBT.b"
end

# ---------------------------------------------------------------------------------- SYM.a / SYM.b
if $sym.to_s == "1"
  mirror = RBA::Trans.new(RBA::Trans::M90, bnd.left + bnd.right, 0)      # x -> W - x
  insts = []
  top.each_inst do |i|
    i.cell_inst.each_trans { |t| insts << [i.cell_index, i.cell.name, i.cell.bbox.transformed(t)] }
  end
  bad = RBA::Region.new
  insts.each do |ci, nm, bb|
    want = bb.transformed(mirror)
    next if insts.any? { |cj, _, bj| cj == ci && bj == want }
    bad.insert(bb)
  end
  as_layer(bad).output("SYM.a", "device without a mirror-image partner (same cell and parameters) about x = W/2")
  puts "GTL-RULE: SYM.a"

  keys = [[8, 0], [8, 2], [19, 0], [10, 0], [10, 2], [29, 0], [30, 0], [30, 2], [49, 0], [50, 0], [50, 2],
          [66, 0], [67, 0], [67, 2], [125, 0], [126, 0], [5, 0], [6, 0], [1, 0], [14, 0], [31, 0]]
  keys.each do |ln, dt|
    idx = ly.find_layer(ln, dt)
    next if idx.nil?
    r = RBA::Region.new(top.shapes(idx)).merged
    next if r.is_empty?
    diff = r ^ r.transformed(mirror)
    as_layer(diff).output("SYM.b", "layer #{ln}/#{dt}: drawn shapes not mirror-symmetric about x = W/2")
  end
  puts "GTL-RULE: SYM.b"
end

# ---------------------------------------------------------------------------------- BIAS.*
bias = $bias.to_s.split(",").map(&:strip).reject(&:empty?)
pair = $pair.to_s.split(",").map(&:strip).reject(&:empty?)
raise "project deck: pair needs two nets (got #{$pair})" unless pair.empty? || pair.size == 2
supplies = $supplies.to_s.split(",").map(&:strip).reject(&:empty?)
unless bias.empty? && pair.empty? && supplies.empty?
  poly = input(5, 0); cont = input(6, 0)
  metals = { 1 => input(8, 0), 2 => input(10, 0), 3 => input(30, 0), 4 => input(50, 0), 5 => input(67, 0),
             6 => input(126, 0), 7 => input(134, 0) }
  vias = { 1 => input(19, 0), 2 => input(29, 0), 3 => input(49, 0), 4 => input(66, 0), 5 => input(125, 0),
           6 => input(133, 0) }
  texts = { 1 => [8, 25], 2 => [10, 25], 3 => [30, 25], 4 => [50, 25], 5 => [67, 25], 6 => [126, 25], 7 => [134, 25] }
  connect(poly, cont)
  connect(cont, metals[1])
  (1..6).each { |k| connect(metals[k], vias[k]); connect(vias[k], metals[k + 1]) }
  texts.each { |k, (ln, dt)| connect(metals[k], labels(ln, dt)) }
  nl = netlist
  l2n = l2n_data
  circ = nl.circuit_by_name($topcell) || nl.top_circuit
  net_of = lambda do |name|
    # a net with several labels (a macro's IB0 that is its tail's IB) is named "IB,IB0"
    circ.each_net.select { |n| n.name == name || n.expanded_name == name || n.name.to_s.split(",").include?(name) }
  end
end

unless pair.empty?
  cells = $pair_cells.to_s.split(",").map(&:strip).reject(&:empty?)
  raise "project deck: pair needs pair_cells, pair_floor and pair_margin" if cells.empty? || $pair_floor.nil? || $pair_margin.nil?
  floor = ($pair_floor.to_f / dbu).round
  mg = ($pair_margin.to_f / dbu).round
  on = pair.map do |pn|
    ns = net_of.call(pn)
    raise "project deck: no net #{pn} in #{$topcell} (no label)" if ns.empty?
    (3..7).map { |k| r = RBA::Region.new; ns.each { |n| r += l2n.shapes_of_net(n, metals[k].data, true) }; r.merged }
  end
  seen = 0
  top.each_inst do |i|
    next unless cells.include?(i.cell.name)
    pb = RBA::Region.new(i.cell.begin_shapes_rec(ly.layer(189, 4))).bbox
    i.cell_inst.each_trans do |t|
      seen += 1
      bb = pb.transformed(t)
      win = RBA::Region.new(RBA::Box.new(bb.left - mg, floor, bb.right + mg, bb.top))
      mir = RBA::Trans.new(RBA::Trans::M90, bb.left + bb.right, 0)
      (0...5).each do |j|
        a = (on[0][j] & win).transformed(mir)
        b = on[1][j] & win
        d = a ^ b
        as_layer(d).output("SYM.c", "#{pair[0]}/#{pair[1]} not mirror-symmetric about the centre line of #{i.cell.name} at x = #{((bb.left + bb.right) / 2.0 * dbu).round(3)} um (layer #{[30, 50, 67, 126, 134][j]}/0)") unless d.is_empty?
      end
    end
  end
  raise "project deck: no instance of #{cells.join(', ')} in #{$topcell}" if seen == 0
  puts "GTL-RULE: SYM.c"
end

unless supplies.empty?
  supplies.each do |sn|
    ns = net_of.call(sn)
    if ns.empty?
      as_layer(RBA::Region.new(bnd)).output("PWR.a", "supply #{sn}: no such net in the layout (no label)")
    elsif ns.size > 1
      ns.each_with_index do |n, k|
        r = RBA::Region.new
        (1..7).each { |j| r += l2n.shapes_of_net(n, metals[j].data, true) }
        as_layer(RBA::Region.new(r.bbox)).output("PWR.a", "supply #{sn} in #{ns.size} separate pieces: piece #{k + 1} (bounding box)")
      end
    end
  end
  puts "GTL-RULE: PWR.a"
end

unless bias.empty?
  rails_net = %w[VDD VSS].flat_map { |n| net_of.call(n) }
  # the shared rails: VDD/VSS Metal1 on the row lines (+-0.22 um)
  bands = RBA::Region.new
  (0..((bnd.height * dbu / ROW_H).round)).each do |j|
    y = ((bnd.bottom * dbu + j * ROW_H) / dbu).round
    bands.insert(RBA::Box.new(bnd.left - 1000, y - (RAIL_HW / dbu).round, bnd.right + 1000, y + (RAIL_HW / dbu).round))
  end
  rails = RBA::Region.new
  rails_net.each { |n| rails += l2n.shapes_of_net(n, metals[1].data, true) }
  rails &= bands
  bias.each do |bn|
    nets = net_of.call(bn)
    if nets.empty?
      as_layer(RBA::Region.new(bnd)).output("BIAS.a", "bias net #{bn}: no such net in the layout (no label)")
      next
    end
    allm = RBA::Region.new
    low = {}
    nets.each do |n|
      (1..7).each do |k|
        s = l2n.shapes_of_net(n, metals[k].data, true)
        allm += s
        (low[k] ||= RBA::Region.new).insert(s) if k <= 2
      end
    end
    # BIAS.a: pins / labels on Metal3+, and the net does reach Metal3+
    [[8, 2], [10, 2]].each do |ln, dt|
      idx = ly.find_layer(ln, dt)
      next if idx.nil?
      pr = RBA::Region.new(top.shapes(idx))           # the block's own pins (not the PCells' 8/2 marks)
      on = pr.interacting(low[ln == 8 ? 1 : 2] || RBA::Region.new)
      as_layer(on).output("BIAS.a", "bias net #{bn}: pin shape on Metal#{ln == 8 ? 1 : 2}") unless on.is_empty?
    end
    [[8, 25], [10, 25]].each do |ln, dt|
      idx = ly.find_layer(ln, dt)
      next if idx.nil?
      top.shapes(idx).each do |s|
        next unless s.is_text? && s.text_string == bn
        p = s.text.trans.disp
        as_layer(RBA::Region.new(RBA::Box.new(p.x - 50, p.y - 50, p.x + 50, p.y + 50))).output("BIAS.a", "bias net #{bn}: label on Metal#{ln == 8 ? 1 : 2}")
      end
    end
    hi = RBA::Region.new
    nets.each { |n| (3..7).each { |k| hi += l2n.shapes_of_net(n, metals[k].data, true) } }
    if hi.is_empty?
      as_layer(allm.is_empty? ? RBA::Region.new(bnd) : allm).output("BIAS.a", "bias net #{bn}: never reaches Metal3")
    end
    # BIAS.b: Metal1/Metal2 pieces are local drops (<= 3.0 um)
    lim = (BIAS_DROP / dbu).round
    (1..2).each do |k|
      (low[k] || RBA::Region.new).merged.each do |po|
        b = po.bbox
        if b.width > lim || b.height > lim
          as_layer(RBA::Region.new(po)).output("BIAS.b", "bias net #{bn}: Metal#{k} run of #{(b.width * dbu).round(2)} x #{(b.height * dbu).round(2)} um (> #{BIAS_DROP} um): route bias on Metal3+")
        end
      end
    end
    # BIAS.c: never the rail net, never along a rail
    if nets.any? { |n| rails_net.include?(n) }
      as_layer(allm).output("BIAS.c", "bias net #{bn} is the VDD/VSS net")
    end
    over = (allm & rails).merged
    cross = (RAIL_CROSS / dbu).round
    over.each do |po|
      if po.bbox.width > cross
        as_layer(RBA::Region.new(po)).output("BIAS.c", "bias net #{bn} runs #{(po.bbox.width * dbu).round(2)} um along a VDD/VSS rail (> #{RAIL_CROSS} um)")
      end
    end
  end
  puts "GTL-RULE: BIAS.a"
  puts "GTL-RULE: BIAS.b"
  puts "GTL-RULE: BIAS.c"
end
puts "GTL-DECK: done"
