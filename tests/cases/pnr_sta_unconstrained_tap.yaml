# Issue 28: the block's sign-off SDC without the output delay of one output (TAP3) of its 12
# (TAP0..5, TAP0_N..5_N): that endpoint is unconstrained, every other one stays timed.
# Sign-off STA must fail for the unconstrained endpoint.
case: pnr_sta_unconstrained_tap
check: pnr_sta
sdc_drop: ["^set_output_delay .*\\[get_ports \\{TAP3\\}\\]$"]
expect: unconstrained endpoint
