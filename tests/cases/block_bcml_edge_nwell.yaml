# Abutment: the NWell of gtl_tap_bcml_2m's left edge column removed; beside a row cell its n+ tie
# strip loses its NWell enclosure (kit DRC in the abutment array, NW.e).
case: block_bcml_edge_nwell
block: gtl_tap_bcml_2m
ops: [[cut, "31/0", -0.30, 1.70, 1.25, 5.90]]
check: blk_abut
expect: NW.e
