* term_rppd: the collector loads / on-chip termination, two rppd resistors from the tap rail.
* rppd: 260 ohm/sq typ (res_bcs 234, res_wcs 286), TC1 170 ppm/K, plus 35 ohm*um head resistance
* per end; tolerance and temperature come from the kit's res corners and .temp.
.subckt term_rppd outp outn vcc vss w=2u l=0.887u
XRp vcc outp vss rppd w={w} l={l}
XRn vcc outn vss rppd w={w} l={l}
.ends term_rppd
