"""report_fresh of reports/logic_vs_kit.md without regenerating it (make test: proofs/timing.py --fresh).

The full comparison (proofs/timing.py, `make logic-vs-kit`) costs about 2500 CPU-s, so CI does not
regenerate it.  The committed report's manifest (reports/logic_vs_kit.json) holds the prints of every
input and every figure the report shows.  CI checks that (1) the inputs are today's: the code that
makes the figures (proofs/timing.py and what it calls; not this checker), the descriptions' pins, kit
cells and widths, the kit's model files, GDS and CDL by SHA-256, and every extracted netlist (ours and
the kit's) by its topology and values within gtl.views.NETLIST_RTOL, as lib/manifest.json does; (2)
the committed report is what the manifest's figures render to, character for character but the
run-time line (gtl.reportfresh.normal); (3) a fixed sample of the simulations, re-run now, gives the
manifest's figures within SAMPLE_RTOL: every figure the sample produces, and every figure the
manifest holds under the keys the sample produces.
"""
from __future__ import annotations

import json
import math
import time
from pathlib import Path

from gtl import cells as C
from gtl import spice
from gtl.env import ROOT, EnvError
from gtl.pex import PexError
from proofs import kitcells
from proofs import timing as T
from proofs.timing import TimingError

# Freshness in make test (check report_fresh, subject logic_vs_kit.md).  The full comparison costs
# about 2500 CPU-s, so CI does not regenerate it: the committed report's manifest
# (reports/logic_vs_kit.json) holds the prints of every input and every figure the report shows.
# CI checks that (1) the inputs are today's: the code and descriptions that make the report, the
# kit's model files, GDS and CDL by SHA-256, and every extracted netlist (ours and the kit's) by its
# topology and values within gtl.views.NETLIST_RTOL, as lib/manifest.json does; (2) the committed
# report is what the manifest's figures render to, character for character but the run-time line
# (gtl.reportfresh.normal); (3) a fixed sample of
# the simulations, re-run now, gives the manifest's figures within SAMPLE_RTOL.
REPORT = ROOT / "reports" / "logic_vs_kit.md"
CODE = ("proofs/timing.py", "proofs/kitcells.py", "gtl/spice.py", "gtl/pex.py", "magic/pex.tcl", "gtl/kitref.py", "gtl/cells.py",
        "gtl/corners.py", "corners.yaml")
KIT_FILES = ("libs.tech/ngspice/models/cornerMOSlv.lib", "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
             "libs.tech/ngspice/.spiceinit", kitcells.KIT_GDS, kitcells.KIT_CDL)
# the sample: the inverters at tt27, the xor at ss125, the leakage of every combinational cell at
# tt27, a flop's CLK->Q, setup, hold and energies at tt27 (about 200 CPU-s of the report's 2500)
SAMPLE = (("task_inv", ("tt27",)), ("task_xor", ("ss125",)),
          ("task_leak", (("gtl_inv_1", "gtl_inv_2", "gtl_inv_4", "gtl_inv_8", "gtl_xor2_1"), "tt27")),
          ("task_flop", ("gtl_dfrbp_1", "tt27", "setup")), ("task_flop", ("gtl_dfrbp_1", "tt27", "hold")))
SAMPLE_RTOL = 2e-3


def _sha_file(p: Path) -> str:
    import hashlib
    return hashlib.sha256(p.read_bytes()).hexdigest()


def report_cells() -> list:
    return [n for n in (*T.INV_CELLS, *T.XORS, *T.FLOPS, T.SERMUX[0]) if n in C.all_cells()]


def inputs() -> dict:
    """The prints of everything the report is made from (see above)."""
    from gtl.env import kit_path
    from gtl.views import netlist_print
    code = {rel: _sha_file(ROOT / rel) for rel in CODE}
    # of the descriptions, what the report reads: the cells, their pins, kit cells and widths
    import hashlib
    desc = {n: {k: c.spec.get(k) for k in ("pins", "kit_ref", "sites", "drive")} for n, c in C.all_cells().items()}
    code["cells/*/cells.yaml (pins, kit_ref, sites, drive)"] = hashlib.sha256(
        json.dumps(desc, sort_keys=True, default=str).encode()).hexdigest()
    kit = {rel: _sha_file(kit_path(rel)) for rel in KIT_FILES}
    nets = {}
    for n in report_cells():
        p = C.get(n).build / f"{n}.pex.spice"
        if not p.is_file():
            raise TimingError(f"{n}: extracted netlist {p} missing (run `make pex CELL={n}`)")
        nets[n] = netlist_print(p)
    for k in T.kit_cells():
        kitcells.check(k)
        nets[k] = netlist_print(kitcells.netlist(k))
    return {"code": code, "kit": kit, "netlists": nets}


def inputs_changed(old: dict, now: dict) -> list[str]:
    """Why today's inputs are not the ones the committed report was made from ([] if they are)."""
    from gtl.views import NETLIST_RTOL
    why = []
    for part in ("code", "kit"):
        a, b = old.get(part) or {}, now[part]
        for k in sorted(set(a) | set(b)):
            if a.get(k) != b.get(k):
                why.append(f"{k} {'added' if k not in a else 'removed' if k not in b else 'changed'}")
    a, b = old.get("netlists") or {}, now["netlists"]
    for k in sorted(set(a) | set(b)):
        if k not in a or k not in b:
            why.append(f"extracted netlist of {k} {'added' if k not in a else 'removed'}")
            continue
        if a[k].get("topology") != b[k]["topology"]:
            why.append(f"extracted netlist of {k} changed (devices, nodes or parameters)")
            continue
        va, vb = [float(x) for x in a[k]["values"].split()], [float(x) for x in b[k]["values"].split()]
        bad = [i for i, (x, y) in enumerate(zip(va, vb)) if abs(x - y) > NETLIST_RTOL * max(abs(x), abs(y))]
        if len(va) != len(vb) or bad:
            why.append(f"extracted netlist of {k} changed (value #{bad[0] if bad else len(va)})")
    return why


def _key_out(k):
    return [_key_out(x) for x in k] if isinstance(k, tuple) else k


def _key_in(k):
    return tuple(_key_in(x) for x in k) if isinstance(k, list) else k


def dump_results(results: dict) -> list:
    return sorted(([_key_out(k), c, v] for (k, c), v in results.items()), key=lambda r: json.dumps(r[:2]))


def load_results(rows: list) -> dict:
    return {(_key_in(k), c): v for k, c, v in rows}


def man_normal(text: str) -> str:
    """A manifest without its run time, job and core counts (what write_if_changed compares)."""
    d = json.loads(text)
    for k in ("seconds", "cpu", "jobs", "cores"):
        d.pop(k, None)
    return json.dumps(d, sort_keys=True)


def _flat(v, path=()):
    """(path, number) of every number in a figure's value."""
    if isinstance(v, dict):
        for k in sorted(v):
            yield from _flat(v[k], path + (k,))
    elif isinstance(v, (list, tuple)):
        for i, x in enumerate(v):
            yield from _flat(x, path + (i,))
    elif isinstance(v, (int, float)):
        yield path, float(v)


def sample_problems(committed: dict, fresh: dict) -> list[str]:
    """Each figure of the re-simulated sample against the manifest's: equal within SAMPLE_RTOL
    (NaN only where the manifest has NaN); a figure missing on either side is a problem."""
    probs = []
    for key, v in fresh.items():
        if key not in committed:
            probs.append(f"{key}: not in the manifest")
            continue
        a, b = dict(_flat(committed[key])), dict(_flat(v))
        for p in sorted(set(a) | set(b), key=str):
            if p not in a or p not in b:
                probs.append(f"{key} {'/'.join(map(str, p))}: {'not re-simulated' if p not in b else 'not in the manifest'}")
                continue
            x, y = a[p], b[p]
            if math.isnan(x) or math.isnan(y):
                if not (math.isnan(x) and math.isnan(y)):
                    probs.append(f"{key} {'/'.join(map(str, p))}: {x:g} committed, {y:g} now")
            elif abs(x - y) > SAMPLE_RTOL * max(abs(x), abs(y)) and abs(x - y) > 1e-30:
                probs.append(f"{key} {'/'.join(map(str, p))}: {x:.6g} committed, {y:.6g} now")
    return probs


def run_sample() -> dict:
    out = {}
    for name, args in SAMPLE:
        key, cor, r = getattr(T, name)(*args)
        if key[0] == "leak":
            out.update({(("leak", c, s), cor): list(v) for (c, s), v in r.items()})
        else:
            for k, v in r.items():
                out.setdefault((key, cor), {}).setdefault(k, {}).update(v)
    return out


def fresh(md: Path = REPORT) -> tuple[bool, str]:
    """(fresh, why) for the committed report md and its manifest beside it."""
    man_p = md.with_suffix(".json")
    for p in (md, man_p):
        if not p.is_file():
            return False, f"{p.relative_to(ROOT) if p.is_relative_to(ROOT) else p} missing (run `make logic-vs-kit`)"
    try:
        man = json.loads(man_p.read_text())
        results = load_results(man["results"])
        again = T.report(results, man["corners"], man["errors"], man["seconds"], man["cpu"], man["jobs"], man["cores"])
    except (ValueError, KeyError, TypeError) as e:
        return False, f"manifest {man_p.name} unreadable: {type(e).__name__}: {e}"
    from gtl.reportfresh import normal
    if normal(again) != normal(md.read_text()):        # the run-time line aside
        return False, f"{md.name} is not what its manifest's figures render to (edited, or written by other code)"
    why = inputs_changed(man["inputs"], inputs())
    if why:
        return False, (f"made from other inputs than today's ({len(why)}: " + "; ".join(why[:3])
                       + "): run `make logic-vs-kit`")
    sample = run_sample()
    probs = sample_problems(results, sample)
    if probs:
        return False, f"the re-simulated sample differs from the committed figures ({len(probs)}): " + "; ".join(probs[:3])
    n = sum(1 for v in sample.values() for _ in _flat(v))
    return True, (f"committed reports/{md.name} = its manifest's figures; inputs unchanged (code, kit files, "
                  f"{len(man['inputs']['netlists'])} extracted netlists); {n} figures of a fixed sample "
                  f"({len(SAMPLE)} tasks) re-simulated within {SAMPLE_RTOL:.1%}")


def main() -> int:
    from gtl.check import exit_code, record
    t0 = time.time()
    try:
        ok, why = fresh()
    except (TimingError, spice.SpiceError, EnvError, C.SpecError, kitcells.KitPexError, PexError) as e:
        ok, why = False, f"could not run: {type(e).__name__}: {str(e).splitlines()[0]}"
    record("report_fresh", REPORT.name, ok, why, REPORT, time.time() - t0)
    return exit_code(ok)




if __name__ == "__main__":
    import sys
    sys.exit(main())
