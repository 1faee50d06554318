"""Proofs of issue 3: the PRBS7 chain in Icarus, planted faults, timing against the kit."""
