"""Issue 5: the OpenROAD-flow-scripts block that uses every row cell (see pnr/README.md)."""
