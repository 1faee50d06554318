"""The independent Liberty check (issue 12): a bench that shares no code with the characteriser.

    python -m gtl.libbench run | check      (see gtl/libbench/__main__.py; make lib-bench)

logic.py    the cell's logic model from cells/<family>/cells.yaml: states, edges, set-up sequences
sim.py      driver-shaped edges and pulses, the deck writer, waveform measurements
events.py   one input edge from one state: delays, transitions, energy, pin charge
search.py   setup / hold / recovery / removal / min_pulse_width searches
bench.py    what is simulated for a cell at a corner, the process pool and the cache
compare.py  the Liberty read as a tool reads it against the bench; tolerances.yaml
"""
