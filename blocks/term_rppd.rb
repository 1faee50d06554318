# encoding: utf-8
# gtl_term_rppd_*: the rppd termination / collector loads of a tap (taps/circuits/term_rppd.sp):
# two rppd resistors from the tap rail VCC to OUTP and OUTN.  KLayout Ruby, run with klayout -zz -r
# (gtl/blocks.py passes -rd cell=.. -rd out=.. -rd params=JSON from blocks/blocks.yaml).
#
# Floorplan (2 rows): the two resistors mirror each other about the block's vertical centre line,
# bodies centred on the middle row line; the VCC head of each is at the top, the OUTPut head at the
# bottom.  Heads go up through Via1/Via2 bars to Metal3: one VCC strap across the block (pin VCC),
# one OUTP / OUTN pad over each OUTPut head (pins on Metal3).
load File.join(File.dirname(__FILE__), "../klayout/gtl_block.rb")

GTL.main do
  name, out, p = GTL.args
  w, l = p.fetch("w"), p.fetch("l")
  b = GTL::Block.new(name, Integer(p.fetch("sites")), Integer(p.fetch("rows")))
  wu = w.to_f
  lu = l.to_f
  gap = Float(p.fetch("gap", 1.0))                 # body-to-body spacing
  xc = b.width / 2
  xp = GTL.snap(xc - gap / 2 - wu)                 # Rp body left edge
  xn = GTL.snap(xc + gap / 2)                      # Rn body left edge
  clear = b.free_x0 + GTL::NW_OVX + 0.60           # 0.60 um from the edge column's NWell overhang
  raise GTL::GenError, "#{name}: resistors (w=#{w}) do not fit in #{b.width} um (need x >= #{clear}, have #{xp})" if xp - 0.20 < clear
  y0 = GTL.snap(b.height / 2 - lu / 2)             # body bottom
  rp = b.pcell("rppd", { "w" => w, "l" => l }, xp, y0)
  rn = b.pcell("rppd", { "w" => w, "l" => l }, xn, y0)
  ybot = GTL.snap(y0 - 0.28)                       # centre of the lower (OUTPut) head, PCell: -0.43..-0.13
  ytop = GTL.snap(y0 + lu + 0.28)                  # centre of the upper (VCC) head
  [[xp, "OUTP"], [xn, "OUTN"]].each do |x, net|
    b.bar_stack(1, 3, x + 0.10, x + wu - 0.10, ytop)
    b.bar_stack(1, 3, x + 0.10, x + wu - 0.10, ybot)
    b.pin(net, :metal3, x + 0.10, ybot - 0.20, x + wu - 0.10, ybot + 0.20)
  end
  # VCC strap on Metal3 across the free area, over both upper heads
  b.pin("VCC", :metal3, b.free_x0, ytop - 0.20, b.free_x1, ytop + 0.20)
  b.write(out)
end
