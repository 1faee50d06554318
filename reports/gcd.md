# gcd through ORFS, kit only and with our cells

ORFS's own ihp-sg13g2 gcd (designs/ihp-sg13g2/gcd/config.mk under $FLOW_HOME), OR_SEED 42; with ours the kit cells sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dfrbpq_2, sg13g2_inv_1, sg13g2_inv_2, sg13g2_inv_4, sg13g2_inv_8, sg13g2_sdfrbp_1, sg13g2_xor2_1 (each replaced by ours) and every other kit sequential cell (sg13g2_dlhq_1, sg13g2_dlhr_1, sg13g2_dlhrq_1, sg13g2_dllr_1, sg13g2_dllrq_1, sg13g2_lgcp_1, sg13g2_sdfbbp_1, sg13g2_sdfrbp_2, sg13g2_sdfrbpq_1, sg13g2_sdfrbpq_2, sg13g2_slgcp_1) are dont_use (pnr/gcd.yaml). Written by `python -m pnr.gcd report` from build/gcd/*/metrics.json.

| gcd (seed 42) | kit only | with ours | ours / kit |
|---|---|---|---|
| cell area (um2, fill excluded) | 5588.4 | 5853.2 | 1.05 |
| power (mW, ORFS report_power at typ) | 1.719 | 1.922 | 1.12 |
| detailed-route violations after the first iteration | 119 | 220 | 1.85 |
| setup WNS (ns) | +0.381 | +0.285 | - |
| hold WNS (ns) | +0.295 | +0.307 | - |
| verdict, kit only | FAIL: drc/M1.b: DRC 1 error(s) of M1.b; total 1, limit 0 | | |
| verdict, with ours | pass | | |

Our cells placed: gtl_dfrbpq_1 x35, gtl_inv_1 x10, gtl_xor2_1 x41.

With ours, per function (the spec's minimum): flop 35 (>= 35), inv 10 (>= 10), xor2 41 (>= 41); kit sequential instances 0 (0).
