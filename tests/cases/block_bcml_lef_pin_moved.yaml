# LEF: the OUTP pin rectangle of the committed gtl_tap_bcml_2m.lef moved 1 um off its layout shape.
case: block_bcml_lef_pin_moved
block: gtl_tap_bcml_2m
lef: [OUTP, 1.0, 0.0]
check: blk_lef
