* tail_reg: tail current source with its bias mirror -- an NMOS mirror whose reference device is
* held at the tail's own drain voltage (VDS replica by an active cascode).
*
* Why: the emitter of the inverter-driven pair sits at VDD - VBE = 0.05 .. 0.5 V over PVT, too low for
* a saturated MOS current source.  The tail MT therefore runs wherever Ve puts it (saturation or
* triode).  The reference MR (one finger of MT) gets the same VGS (gate line h, diode-connected through
* the cascode MC) and the same VDS: an OTA drives MC's gate so that MR's drain d follows ef, the
* low-passed tail drain.  Then MT = ngt * MR carries ngt * Iref at any Ve above the stated compliance.
* Loops: OTA + MC is a unity-gain follower (Miller-compensated, cc); h is a diode-type node with the
* MIM reservoir cg, which also soaks up the crossover kicks that MT's gate-drain capacitance couples
* into h (without it the tail current wanders with the data pattern).
*
* Pins: e   tail output (to the tap's common emitter / source node)
*       ib  bias input: the bias generator sinks Ib out of this node (ideal source in the benches)
*       vcc tap rail    vss ground
* Currents from vcc: Ib (master) + 4*Ib (Iref) + ~Ib/2 (OTA 1st stage) + ~Ib/2 (OTA 2nd stage) ~ 6*Ib,
*   i.e. about I_tail * 1.5 / ngt.
* Params: wt/lt/ngt tail device (MR is one finger of it), wpb/lpb PMOS unit of the bias mirror,
*         rf low-pass resistance (rhigh).
.subckt tail_reg e ib vcc vss wt=60u lt=0.26u ngt=60 wpb=1u lpb=0.5u rf=20k
* bias mirror (PMOS, from vcc): master diode, 4x reference current into h, about 1/2 to each OTA stage
XMPB ib ib vcc vcc sg13_lv_pmos w={wpb} l={lpb} ng=1
XMPR h ib vcc vcc sg13_lv_pmos w={4*wpb} l={lpb} ng=4
XMP5 s5 ib vcc vcc sg13_lv_pmos w={wpb} l={2*lpb} ng=1
XMP7 gc ib vcc vcc sg13_lv_pmos w={wpb} l={2*lpb} ng=1
* OTA 1st stage: PMOS input pair (inputs near ground), NMOS mirror load, output y
XM1 x d s5 vcc sg13_lv_pmos w=2u l=0.5u ng=1
XM2 y ef s5 vcc sg13_lv_pmos w=2u l=0.5u ng=1
XM3 x x vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XM4 y x vss vss sg13_lv_nmos w=1u l=0.5u ng=1
* OTA 2nd stage: NMOS common source, PMOS current-source load MP7; gc rises when v(ef) > v(d)
XMO gc y vss vss sg13_lv_nmos w=2u l=0.5u ng=2
XCC gc y cap_cmim w=7u l=7u
* active cascode: d = source of MC follows ef
XMC h gc d vss sg13_lv_nmos w=8u l=0.13u ng=4
* low-pass from the tail drain (averages the crossover kicks); PMOS gate capacitor to vcc
XRF e ef vss rhigh w=0.5u l={rf/1360*0.5u}
XCF vcc ef vcc vcc sg13_lv_pmos w=4u l=4u ng=1
* reference and tail devices: same L, same finger width, same gate line h
XMR d h vss vss sg13_lv_nmos w={wt/ngt} l={lt} ng=1
XMT e h vss vss sg13_lv_nmos w={wt} l={lt} ng={ngt}
XCG h vss cap_cmim w=26u l=26u
.ends tail_reg
