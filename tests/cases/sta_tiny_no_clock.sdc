# DELIBERATE TEST BUG: sta_tiny_ok.sdc without its clock (nothing is timed; sta reports INF slack).
set_load 0.005 [get_ports Q]
