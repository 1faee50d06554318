"""Build one cell's layout from source: run its KLayout Ruby generator (klayout -zz -r).

    python -m gtl.build CELL [--out FILE.gds]

The generator writes to a temporary file and renames it into place, so a failed run leaves no
half-written GDS.  Errors name the cell and the step.
"""
from __future__ import annotations

import argparse
import json
import subprocess
import tempfile
import sys
from pathlib import Path

from . import cells as C
from .env import EnvError, klayout_env, require_tool


class BuildError(RuntimeError):
    pass


def build(cell: C.Cell, out: Path | None = None) -> Path:
    require_tool("klayout")
    out = Path(out or cell.gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    cmd = ["klayout", "-zz", "-r", str(cell.generator), "-rd", f"cell={cell.name}",
           "-rd", f"out={out}", "-rd", f"params={json.dumps(cell.params)}"]
    with tempfile.TemporaryDirectory(prefix="gtl_kl_") as td:
        p = subprocess.run(cmd, env=klayout_env(td), capture_output=True, text=True)
    log = out.with_suffix(".gen.log")
    log.write_text(" ".join(cmd) + "\n" + p.stdout + p.stderr)
    err = [l for l in (p.stdout + p.stderr).splitlines() if "GTL-GEN-ERROR" in l or "Error" in l]
    if p.returncode != 0 or not out.is_file() or err:
        if out.exists():
            out.unlink()
        msg = err[0] if err else f"klayout exited {p.returncode}"
        raise BuildError(f"{cell.name}: generator {cell.generator.name} failed: {msg} (log {log})")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cell")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    try:
        path = build(C.get(a.cell), a.out)
    except (C.SpecError, BuildError, EnvError) as e:
        print(f"build: error: {e}", file=sys.stderr)
        return 2
    print(f"build {a.cell}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
