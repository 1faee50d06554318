"""LVS against damaged schematic copies of every row cell, every tap block (issue 28) and the six-tap
macro gtl_tx6 (issue 46).

tests/cases/lvs_faults.yaml holds one fixed list of faults; each is applied to a copy of the
subject's schematic (never to the product), and our `lvs` check (gtl/lvs.py run_lvs, the same
evidence as `make lvs`) compares the copy with the layout netlist that the subject's own LVS run
extracted from the good layout (the kit's run_lvs.py --layout_netlist: the deck's alignment,
netlist options and compare, its extraction not repeated for a schematic-only damage):
  * a device's W or L scaled just past the compare's tolerance, up and down: must fail with a
    'device parameters' finding that names that device;
  * W and L scaled just inside it, up and down: must match;
  * two ports exchanged on the `.subckt` line: must fail with a 'port order' finding.
A copy that fails for another reason only, or also for the other kind of reason, is not a catch.
A subject whose good copy does not pass its own LVS record gives no verdict: every case of it
records a failure saying so.
The macro's schematic is the LVS netlist gtl.macro writes (build/macro/gtl_tx6/lvs/gtl_tx6.lvs.cdl:
the top-level CDL, the row part's netlist, the blocks' CDL); the top has no devices, so its size
faults damage the first device of the first block subckt the top instantiates (macro_device_cell),
and its port swaps the gtl_tx6 `.subckt` line.

    python -m gtl.lvsfaults <cell or block> [FAULT ...]    run the faults on one subject
    python -m gtl.lvsfaults list                            the subjects and their damaged devices
    python -m gtl.lvsfaults mk                              Make rules (build/lvsfaults.mk)
Records: check 'damage', subject lvs_<subject>_<fault> (gtl/expected.py).
Exit codes as every check: 0 all caught, 3 a failure recorded, 2 bad input.
"""
from __future__ import annotations

import json
import re
import sys
import time
from pathlib import Path

import yaml

from .env import BUILD, ROOT, EnvError

CASE = ROOT / "tests" / "cases" / "lvs_faults.yaml"
# the schematic parameter that holds W / L, per device model
PARAM = {"npn13G2": {"W": "we", "L": "le"}}
MOS_RES = {"W": "w", "L": "l"}
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
REASON = ("device parameters", "port order")


class FaultError(ValueError):
    pass


def load(path: Path = CASE) -> dict:
    try:
        d = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise FaultError(f"{path}: {e}") from None
    if not isinstance(d, dict) or d.get("kind") != "lvs_faults" or not isinstance(d.get("faults"), list):
        raise FaultError(f"{path}: expected kind lvs_faults with a list 'faults'")
    names = set()
    for f in d["faults"]:
        if not isinstance(f, dict) or "name" not in f or f.get("must") not in ("fail", "pass"):
            raise FaultError(f"{path}: fault {f!r}: needs name and must: fail|pass")
        if ("param" in f) == ("swap" in f):
            raise FaultError(f"{path}: fault {f['name']}: give one of param / swap")
        if "param" in f and not (set(f["param"]) <= {"W", "L"} and isinstance(f.get("scale"), float)):
            raise FaultError(f"{path}: fault {f['name']}: param is a list of W/L, scale a number")
        if f["must"] == "fail" and f.get("reason") not in REASON:
            raise FaultError(f"{path}: fault {f['name']}: reason must be one of {REASON}")
        if f["name"] in names:
            raise FaultError(f"{path}: fault {f['name']} named twice")
        names.add(f["name"])
    return d


def subjects() -> dict[str, dict]:
    """Every row cell, tap block and the macro -> {kind, cdl (its own schematic), gds, good (its LVS
    record), extracted (the layout netlist its LVS run wrote), deps (the committed files its faults'
    Make rule depends on besides the good record)}."""
    from . import blocks as BL
    from . import cells as C
    from . import macro as M
    from .lvs import extracted
    out = {}
    for n, c in C.all_cells().items():
        out[n] = {"kind": "cell", "cdl": c.cdl, "gds": c.gds, "good": BUILD / "results" / "lvs" / f"{n}.json",
                  "extracted": extracted(c.build / "lvs", c.gds), "deps": [c.cdl]}
    for n, b in BL.all_blocks().items():
        out[n] = {"kind": "block", "cdl": b.cdl, "gds": b.gds, "good": BUILD / "results" / "blk_lvs" / f"{n}.json",
                  "extracted": extracted(b.build / "lvs", b.gds), "deps": [b.cdl]}
    # the macro: its schematic is the LVS netlist its own LVS run wrote (gtl.macro run_lvs, made by the
    # good record's recipe, so not a Make prerequisite of its own)
    m = M.load()
    lvs_dir = m.build / "lvs"
    out[m.name] = {"kind": "macro", "cdl": lvs_dir / f"{m.name}.lvs.cdl", "gds": m.gds,
                   "good": BUILD / "results" / "macro_lvs" / f"{m.name}.json",
                   "extracted": extracted(lvs_dir, m.gds), "deps": [M.SPEC, M.DEMO, M.CDL]}
    return out


def macro_device_cell(text: str, top: str) -> str:
    """The subckt whose devices a size fault on the macro damages: the first block (blocks/blocks.yaml)
    that the top's `.subckt` instantiates, in file order (the top itself has no devices; its first
    instance is the row part, which is not a block)."""
    from . import blocks as BL
    blocks = {n.lower() for n in BL.all_blocks()}
    inside = False
    for ln in _lines(text):
        w = ln.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            inside = len(w) > 1 and w[1] == top
            continue
        if w[0].lower() == ".ends":
            inside = False
            continue
        if inside and w[0][0] in "Xx":
            cell = [t for t in w[1:] if "=" not in t][-1]
            if cell.lower() in blocks:
                return cell
    raise FaultError(f"{top}: its .subckt instantiates no block")


def device_cell(subject: str, kind: str, text: str) -> str:
    """The subckt whose first device a size fault damages: the subject's own, or for the macro
    macro_device_cell()."""
    return macro_device_cell(text, subject) if kind == "macro" else subject


def record_names() -> list[str]:
    d = load()
    return [f"lvs_{s}_{f['name']}" for s in subjects() for f in d["faults"]]


# ---------------------------------------------------------------------------------- the copies

def _lines(text: str) -> list[str]:
    return text.replace("\n+", " ").splitlines()


def _value(tok: str) -> tuple[float, str]:
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", tok, re.I)
    if not m:
        raise FaultError(f"cannot read the value '{tok}'")
    return float(m.group(1)), m.group(2).lower()


def device_line(text: str, cell: str, want: list[str]) -> tuple[int, str, dict]:
    """The first device line of `.subckt cell` with every parameter of `want` (W/L):
    (line index, model, {W/L: key})."""
    lines = _lines(text)
    inside = False
    for i, ln in enumerate(lines):
        w = ln.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            inside = len(w) > 1 and w[1] == cell
            continue
        if w[0].lower() == ".ends":
            inside = False
            continue
        if not inside or w[0][0] not in "MQRmqr":
            continue
        model = next((t.strip("$[]") for t in w[1:] if re.match(r"\$?\[?(sg13_|npn13|rppd|rhigh|rsil)", t)), None)
        if model is None:
            continue
        keys = PARAM.get(model, MOS_RES)
        have = {t.split("=", 1)[0].lower() for t in w if "=" in t}
        if all(keys[p] in have for p in want):
            return i, model, {p: keys[p] for p in want}
    raise FaultError(f"{cell}: no device with {want} in its schematic")


def damaged_text(text: str, cell: str, fault: dict, dev_cell: str | None = None) -> tuple[str, str]:
    """(the damaged schematic text, what was damaged): a size fault on the first device of `.subckt
    dev_cell` (default cell), a port swap on `.subckt cell`.  The first lines say it is a deliberate bug."""
    lines = _lines(text)
    dev_cell = dev_cell or cell
    if "param" in fault:
        i, model, keys = device_line(text, dev_cell, fault["param"])
        toks = lines[i].split()
        what = []
        for p, key in keys.items():
            j = next(k for k, t in enumerate(toks) if t.lower().startswith(key + "="))
            v, suf = _value(toks[j].split("=", 1)[1])
            new = v * fault["scale"]
            toks[j] = f"{toks[j].split('=', 1)[0]}={new:.12g}{suf}"
            what.append(f"{p} {v:g}{suf} -> {new:.12g}{suf}")
        lines[i] = " ".join(toks)
        dev = toks[0]
        where = "" if dev_cell == cell else f" of .subckt {dev_cell}"
        note = f"device {dev} ({model}{where}): " + ", ".join(what) + f" (x {fault['scale']})"
    else:
        i = next(k for k, ln in enumerate(lines) if ln.split()[:2] and ln.split()[0].lower() == ".subckt"
                 and ln.split()[1] == cell)
        toks = lines[i].split()
        ports = [t for t in toks[2:] if "=" not in t]
        if fault["swap"] == "first_two":
            a, b = ports[0], ports[1]
        else:
            a, b = fault["swap"]
        if a not in ports or b not in ports:
            raise FaultError(f"{cell}: .subckt line lacks {a} or {b}")
        ia, ib = toks.index(a), toks.index(b)
        toks[ia], toks[ib] = toks[ib], toks[ia]
        lines[i] = " ".join(toks)
        dev = None
        note = f".subckt line: {a} <-> {b}"
    head = [f"* DELIBERATE TEST BUG (tests/cases/lvs_faults.yaml, fault {fault['name']}): a damaged copy of",
            f"* the schematic of {cell}; {note}.  Written by gtl/lvsfaults.py; never a product file."]
    return "\n".join(head + lines) + "\n", note


def damaged_device(text: str, cell: str, fault: dict) -> str | None:
    """The schematic name KLayout gives the damaged device (the line's name less its M/Q/R prefix);
    `cell` is the subckt that holds it (device_cell())."""
    if "param" not in fault:
        return None
    i, _, _ = device_line(text, cell, fault["param"])
    return _lines(text)[i].split()[0][1:]


# ---------------------------------------------------------------------------------- the verdict

def verdict(fault: dict, r: dict, device: str | None) -> tuple[bool, str]:
    """Caught (or, for a must-pass copy, matched) for the fault's own reason only.  A size fault's
    own reason is a 'device parameters' finding that names the damaged device or, where KLayout
    cannot pair the device at all (gtl_decap: a circuit of one device), an 'unmatched device'
    finding that names it; a port swap's is a 'port order' finding."""
    reasons = r["reasons"]
    text = "; ".join(reasons)[:400]
    if fault["must"] == "pass":
        return (True, "match (as it must)") if r["ok"] else (False, f"NOT matched: {text}")
    if r["ok"]:
        return False, "match (NOT caught)"
    kinds = [fault["reason"]] + (["unmatched device"] if fault["reason"] == "device parameters" else [])
    own = [x for x in reasons if any(re.match(rf"(\d+ )?{k}", x) for k in kinds)]
    other = [x for x in reasons if any(x.startswith(k) for k in REASON if k != fault["reason"])]
    if not own:
        return False, f"failed, but not for '{fault['reason']}' (NOT caught for its own reason): {text}"
    if other:
        return False, f"failed for '{fault['reason']}' and also for another reason: {text}"
    if device is not None:
        if not any(re.search(rf"[\s:]{re.escape(device)}(\s|;|$)", x, re.I) for x in own):
            return False, f"'{fault['reason']}' names another device than {device}: {text}"
    return True, f"caught: {text}"


def run(subject: str, only: list[str] | None = None) -> int:
    from . import blocks as BL
    from .check import exit_code, record
    from .lvs import run_lvs
    subs = subjects()
    if subject not in subs:
        raise FaultError(f"unknown subject '{subject}'; known: {', '.join(subs)}")
    s = subs[subject]
    faults = [f for f in load()["faults"] if not only or f["name"] in only]
    if only and len(faults) != len(only):
        raise FaultError(f"unknown fault(s) among {only}")
    good_ok, good_why = False, f"good copy's LVS record {s['good'].relative_to(ROOT)} missing"
    if s["good"].is_file():
        g = json.loads(s["good"].read_text())
        good_ok, good_why = bool(g.get("ok")), f"good copy fails its own LVS: {g.get('summary', '')[:200]}"
    text = Path(s["cdl"]).read_text() if Path(s["cdl"]).is_file() else None
    failed = 0
    for k, f in enumerate(faults, 1):
        name = f"lvs_{subject}_{f['name']}"
        t0 = time.time()
        work = BUILD / "damage" / name
        work.mkdir(parents=True, exist_ok=True)
        try:
            if not good_ok:
                raise FaultError(good_why)
            if text is None:
                raise FaultError(f"schematic {s['cdl']} missing")
            dev_cell = device_cell(subject, s["kind"], text)
            bad, note = damaged_text(text, subject, f, dev_cell)
            cdl = work / f"{subject}.cdl"
            cdl.write_text(bad)
            if s["kind"] == "block":
                cdl = BL.lvs_netlist(BL.get(subject), cdl=cdl, out=work / f"{subject}.lvs.cdl")
            r = run_lvs(s["gds"], cdl, subject, work / "lvs", layout_netlist=s["extracted"])
            ok, detail = verdict(f, r, damaged_device(text, dev_cell, f))
            detail = f"{note}: {detail}"
        except Exception as e:  # noqa: BLE001 - a case that cannot run is recorded as not caught
            ok, detail = False, f"case could not run: {type(e).__name__}: {e}"
        print(f"  [lvs faults {subject}] {k}/{len(faults)} {f['name']}", flush=True)
        record("damage", name, ok, f"{subject}: {'' if ok else 'NOT OK: '}{detail}", CASE, time.time() - t0)
        failed += not ok
    return exit_code(not failed)


def mk_rules() -> str:
    subs = subjects()
    d = load()
    out = ["# generated by gtl/lvsfaults.py from tests/cases/lvs_faults.yaml - do not edit"]
    allt = []
    for n, s in subs.items():
        recs = [f"build/results/damage/lvs_{n}_{f['name']}.json" for f in d["faults"]]
        allt += recs
        good = str(s["good"].relative_to(ROOT))
        deps = " ".join(str(Path(p).relative_to(ROOT)) for p in s["deps"])
        out += [f"{' '.join(recs)} &: {good} {deps} tests/cases/lvs_faults.yaml "
                f"gtl/lvsfaults.py gtl/lvs.py klayout/lvsdb_read.py",
                f"\t@$(PY) -m gtl.lvsfaults {n} $(OK_IF_RECORDED)"]
    out.insert(1, "LVS_FAULTS := " + " ".join(allt))
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    argv = list(argv if argv is not None else sys.argv[1:])
    try:
        if argv == ["mk"]:
            sys.stdout.write(mk_rules())
            return 0
        if argv == ["list"]:
            d = load()
            for n, s in subjects().items():
                if not Path(s["cdl"]).is_file():
                    print(f"{n:18s} {s['kind']:5s} schematic {s['cdl']} not built; {len(d['faults'])} faults")
                    continue
                text = Path(s["cdl"]).read_text()
                dc = device_cell(n, s["kind"], text)
                i, model, keys = device_line(text, dc, ["W", "L"])
                print(f"{n:18s} {s['kind']:5s} damaged device {_lines(text)[i].split()[0]}"
                      f"{'' if dc == n else f' of {dc}'} ({model}, "
                      f"{', '.join(f'{p}={k}' for p, k in keys.items())}); {len(d['faults'])} faults")
            return 0
        if not argv:
            print(__doc__, file=sys.stderr)
            return 2
        return run(argv[0], argv[1:])
    except (FaultError, EnvError, ValueError) as e:
        print(f"lvsfaults: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
