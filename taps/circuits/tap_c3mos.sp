* tap_c3mos: the same tap with an NMOS current switch (C3MOS, "A Low Switching Time BiCMOS CML Transmitter" Fig. 4) for comparison.
* Same pins, pre-drivers, tail and loads as tap_bcml; only the switch pair differs.
.subckt tap_c3mos outp outn dp dn e vdd vss wsw=10u ngsw=5 wn=5.92u wp=8.96u ng=8
Xinvp dp gp vdd vss tapinv wn={wn} wp={wp} ng={ng}
Xinvn dn gn vdd vss tapinv wn={wn} wp={wp} ng={ng}
XMp outp gp e vss sg13_lv_nmos w={wsw} l=0.13u ng={ngsw}
XMn outn gn e vss sg13_lv_nmos w={wsw} l=0.13u ng={ngsw}
.ends tap_c3mos
