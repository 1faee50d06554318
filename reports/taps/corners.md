# Tap circuits: full PVT sweep (`make corners-taps`)

4200 ngspice transients in 16.2 min on 6 processes. Rails vcc = 1.2 V, vdd = 1.2 V, each nominal or ±10% (nominal + the four crossings). Per row: the worst over MOS tt/ss/ff/sf/fs × HBT typ/wcs/bcs (C3MOS: no HBT, typ) × RES typ/wcs/bcs × rails. V_CE = max over the whole transient of v(c) − v(e) of both npn13G2 (limit 1.6 V; BVCEO min 1.4 V shown as a margin). Swing: differential p-p within ±20% of 600 mV, each side within ±10% of R_L·I_tail, sides within 10%. C_L = 50 fF. The HBT model covers −40…125 °C: 150 and 175 °C are extrapolated.

| tap | I_tail | T (°C) | pass | worst V_CE (V) | margin to 1.6 V | margin to BVCEO min | worst-V_CE corner | swing (mVppd) min…max | swing margin (worst) | I_tail (mA) min…max | rise/fall max (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bcml | 2 mA | -40 | 225/225 | 1.330 | +0.270 | +0.070 | sf/wcs/wcs/-40C/vcc+110%/vdd+90% | 516…661 | +3.1% | 1.80…2.03 | 29.5 |
| bcml | 2 mA | 0 | 225/225 | 1.328 | +0.272 | +0.072 | sf/wcs/wcs/0C/vcc+110%/vdd+90% | 521…659 | +4.1% | 1.82…2.03 | 28.3 |
| bcml | 2 mA | 27 | 225/225 | 1.325 | +0.275 | +0.075 | sf/wcs/wcs/27C/vcc+110%/vdd+90% | 522…657 | +4.4% | 1.83…2.03 | 27.8 |
| bcml | 2 mA | 85 | 225/225 | 1.318 | +0.282 | +0.082 | sf/wcs/wcs/85C/vcc+110%/vdd+90% | 524…656 | +4.8% | 1.83…2.03 | 27.3 |
| bcml | 2 mA | 125 | 225/225 | 1.312 | +0.288 | +0.088 | sf/wcs/wcs/125C/vcc+110%/vdd+90% | 524…656 | +5.1% | 1.84…2.03 | 27.1 |
| bcml | 2 mA | 150 | 225/225 | 1.307 | +0.293 | +0.093 | sf/wcs/wcs/150C/vcc+110%/vdd+90% | 524…657 | +5.1% | 1.84…2.03 | 27.1 |
| bcml | 2 mA | 175 | 225/225 | 1.302 | +0.298 | +0.098 | sf/wcs/wcs/175C/vcc+110%/vdd+90% | 525…661 | +5.2% | 1.84…2.04 | 26.9 |
| bcml | 5 mA | -40 | 225/225 | 1.331 | +0.269 | +0.069 | ff/wcs/wcs/-40C/vcc+110%/vdd+90% | 501…659 | +0.6% | 4.37…5.05 | 27.5 |
| bcml | 5 mA | 0 | 225/225 | 1.328 | +0.272 | +0.072 | sf/wcs/wcs/0C/vcc+110%/vdd+90% | 510…657 | +2.7% | 4.46…5.05 | 26.1 |
| bcml | 5 mA | 27 | 225/225 | 1.326 | +0.274 | +0.074 | sf/wcs/wcs/27C/vcc+110%/vdd+90% | 514…656 | +3.7% | 4.49…5.05 | 25.7 |
| bcml | 5 mA | 85 | 225/225 | 1.319 | +0.281 | +0.081 | sf/wcs/wcs/85C/vcc+110%/vdd+90% | 517…655 | +4.3% | 4.53…5.05 | 25.5 |
| bcml | 5 mA | 125 | 225/225 | 1.313 | +0.287 | +0.087 | sf/wcs/wcs/125C/vcc+110%/vdd+90% | 519…655 | +4.5% | 4.55…5.06 | 25.5 |
| bcml | 5 mA | 150 | 225/225 | 1.308 | +0.292 | +0.092 | sf/wcs/wcs/150C/vcc+110%/vdd+90% | 520…656 | +4.6% | 4.56…5.06 | 25.4 |
| bcml | 5 mA | 175 | 225/225 | 1.302 | +0.298 | +0.098 | sf/wcs/wcs/175C/vcc+110%/vdd+90% | 520…658 | +4.7% | 4.56…5.07 | 25.3 |
| c3mos | 2 mA | -40 | 75/75 | (VDS 1.303) | n/a | n/a | sf/typ/wcs/-40C/vcc+110%/vdd+90% | 538…664 | +6.9% | 1.87…2.03 | 23.9 |
| c3mos | 2 mA | 0 | 75/75 | (VDS 1.292) | n/a | n/a | sf/typ/wcs/0C/vcc+110%/vdd+90% | 536…661 | +6.9% | 1.87…2.03 | 23.7 |
| c3mos | 2 mA | 27 | 75/75 | (VDS 1.285) | n/a | n/a | sf/typ/wcs/27C/vcc+110%/vdd+90% | 535…660 | +6.9% | 1.87…2.03 | 23.8 |
| c3mos | 2 mA | 85 | 75/75 | (VDS 1.274) | n/a | n/a | sf/typ/wcs/85C/vcc+110%/vdd+90% | 533…659 | +6.7% | 1.87…2.03 | 24.5 |
| c3mos | 2 mA | 125 | 75/75 | (VDS 1.266) | n/a | n/a | sf/typ/wcs/125C/vcc+110%/vdd+90% | 530…659 | +6.4% | 1.86…2.03 | 25.0 |
| c3mos | 2 mA | 150 | 75/75 | (VDS 1.262) | n/a | n/a | sf/typ/wcs/150C/vcc+110%/vdd+90% | 529…660 | +6.2% | 1.86…2.03 | 25.4 |
| c3mos | 2 mA | 175 | 75/75 | (VDS 1.258) | n/a | n/a | sf/typ/wcs/175C/vcc+110%/vdd+90% | 527…661 | +6.1% | 1.85…2.04 | 25.8 |
| c3mos | 5 mA | -40 | 75/75 | (VDS 1.294) | n/a | n/a | sf/typ/wcs/-40C/vcc+110%/vdd+90% | 539…665 | +1.8% | 4.45…5.03 | 38.4 |
| c3mos | 5 mA | 0 | 75/75 | (VDS 1.283) | n/a | n/a | sf/typ/wcs/0C/vcc+110%/vdd+90% | 537…662 | +1.9% | 4.47…5.03 | 37.8 |
| c3mos | 5 mA | 27 | 75/75 | (VDS 1.276) | n/a | n/a | sf/typ/wcs/27C/vcc+110%/vdd+90% | 536…661 | +2.0% | 4.48…5.03 | 37.6 |
| c3mos | 5 mA | 85 | 75/75 | (VDS 1.262) | n/a | n/a | ss/typ/wcs/85C/vcc+110%/vdd+90% | 533…659 | +1.9% | 4.48…5.03 | 37.6 |
| c3mos | 5 mA | 125 | 75/75 | (VDS 1.254) | n/a | n/a | ss/typ/wcs/125C/vcc+110%/vdd+90% | 531…660 | +1.9% | 4.47…5.03 | 37.6 |
| c3mos | 5 mA | 150 | 75/75 | (VDS 1.249) | n/a | n/a | ss/typ/wcs/150C/vcc+110%/vdd+90% | 530…660 | +1.9% | 4.46…5.03 | 37.7 |
| c3mos | 5 mA | 175 | 75/75 | (VDS 1.245) | n/a | n/a | ss/typ/wcs/175C/vcc+110%/vdd+90% | 528…662 | +1.9% | 4.45…5.04 | 37.7 |

No corner fails.

