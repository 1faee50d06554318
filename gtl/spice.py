"""Run ngspice with the kit's .spiceinit and models.

Every bench in the project goes through `run()`: it writes the deck into a fresh
temporary folder beside a copy of the kit's .spiceinit (ngspice only reads it from
the working directory), sets PDK=ihp-sg13g2, runs `ngspice -b`, and returns the
`.meas` results plus any `wrdata` tables the deck wrote.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from .env import kit_path, require_tool

# The kit's model-library sections.  Named corners (tt27, ss125, ...) are in corners.yaml
# (gtl/corners.py), the one table every tool reads.
MOS_CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
HBT_CORNERS = ("hbt_typ", "hbt_wcs", "hbt_bcs")
RES_CORNERS = ("res_typ", "res_wcs", "res_bcs")


class SpiceError(RuntimeError):
    pass


def model_lines(mos="mos_tt", hbt=None, res=None) -> str:
    lines = [f".lib cornerMOSlv.lib {mos}"]
    if hbt:
        lines.append(f".lib cornerHBT.lib {hbt}")
    if res:
        lines.append(f".lib cornerRES.lib {res}")
    return "\n".join(lines) + "\n"


def run(deck: str, *, files: dict[str, str] | None = None, keep: Path | None = None,
        tag: str = "ngspice") -> dict:
    """Run `deck` (full ngspice text, with its own .control block).

    No wall-clock limit: a run is bounded by counts -- the deck's stop time and maximum step, and
    ngspice's own iteration limits (itl1/itl2 for the operating point, itl4 per time point) and its
    minimum step, below which it stops with "timestep too small" (reported here as a failure).

    `files` are extra files written beside the deck (included netlists ...).
    Returns {"meas": {name: float}, "data": {filename: numpy array}, "log": str}.
    Raises SpiceError naming `tag` when ngspice fails or a .meas fails.
    """
    import numpy as np

    require_tool("ngspice")
    init = kit_path("libs.tech/ngspice/.spiceinit")
    with tempfile.TemporaryDirectory(prefix="gtl_spice_") as td:
        td = Path(td)
        # ngspice runs its device loads on OpenMP threads, 2 by default whatever OMP_NUM_THREADS
        # says; with several decks per core (make -j, a process pool, a shared host) the spinning
        # threads starve each other: one 49-point table deck took 5 min instead of 15 s. One thread
        # per process; the parallelism is in the pools. Results are identical (checked on a deck).
        (td / ".spiceinit").write_text(init.read_text() + "\n* gtl/spice.py: one OpenMP thread per ngspice\nset num_threads=1\n")
        if not deck.startswith("*"):
            deck = f"* {tag}\n" + deck      # ngspice takes line 1 as the title
        (td / "deck.sp").write_text(deck)
        for name, text in (files or {}).items():
            (td / name).write_text(text)
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE")
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=td, env=env, capture_output=True, text=True)
        log = p.stdout + p.stderr
        if keep is not None:
            keep.mkdir(parents=True, exist_ok=True)
            for f in td.iterdir():
                if f.is_file():
                    shutil.copy(f, keep / f.name)
            (keep / "ngspice.log").write_text(log)
        fatal = re.search(r"(Error:.*|could not find a valid modelname.*|Unable to find definition.*|"
                          r"no such vector.*|Timestep too small.*)", log)
        if p.returncode != 0 or (fatal and "Error: measure" not in fatal.group(0)):
            tail = "\n".join(log.splitlines()[-25:])
            raise SpiceError(f"{tag}: ngspice failed (rc={p.returncode})\n{tail}")
        meas = {}
        for m in re.finditer(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)", log, re.M):
            try:
                meas[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
        failed = re.findall(r"measure\s+'?(\w+)'?\s*failed|Error: measure\s+(\w+)", log, re.I)
        for a, b in failed:
            meas.setdefault((a or b).lower(), float("nan"))
        data = {}
        for f in td.glob("*.txt"):
            try:
                arr = np.loadtxt(f, ndmin=2, comments=("*", "#"))
            except ValueError:
                # wrdata writes a header line when 'set wr_vecnames' is on
                arr = np.loadtxt(f, ndmin=2, skiprows=1)
            data[f.name] = arr
        return {"meas": meas, "data": data, "log": log}
