# Kit LVS checks the HBT's Nx: the schematic says Nx=2 where gtl_tap_bcml_2m has Nx=1 npn13G2.
case: block_bcml_wrong_nx
block: gtl_tap_bcml_2m
schematic: block_bcml_wrong_nx.cdl
check: blk_lvs
