* tapinv: minimum-length CMOS pre-driver inverter (stand-in for gtl_inv_N until the cells' netlists land).
* Same topology as gtl_inv_N (cells/inv/cells.yaml): one sg13_lv_pmos and one sg13_lv_nmos, L = 0.13 um,
* total widths wn/wp with ng fingers.  Pins follow the kit stdcell order: A Y VDD VSS.
.subckt tapinv a y vdd vss wn=2.96u wp=4.48u ng=4
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
.ends tapinv
