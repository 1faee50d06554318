# Extracted tap blocks over the full corner set (issue 8, `make corners-blocks`)

taps/checks.py (V_CE max over the transient < vce_limit; swing) on each tap block's extracted netlist with
its extracted termination; MOS/HBT/RES corners tt/typ/typ, ss/wcs/wcs, ff/bcs/bcs, sf/typ/typ, fs/typ/typ,
temperatures -40, 0, 27, 85, 125, 150, 175 C, the rails nominal and crossed +-10 %; C_L 50 fF.

| block | points | pass | fail | worst V_CE (V) | worst swing deviation | failures |
|---|---|---|---|---|---|---|
| gtl_tap_bcml_2m | 175 | 175 | 0 | 1.327 | -9.7% | - |
| gtl_tap_bcml_5m | 175 | 175 | 0 | 1.327 | -10.6% | - |
| gtl_tap_c3mos_2m | 175 | 175 | 0 | 1.300 | -8.6% | - |
| gtl_tap_c3mos_5m | 175 | 175 | 0 | 1.293 | +8.4% | - |

_700 points in 926 s with 2 processes._
