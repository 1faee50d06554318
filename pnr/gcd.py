"""A real design through ORFS (issue 39, Deliver 3): ORFS's own ihp-sg13g2 gcd, kit-only and with our
cells, each routed with a fixed seed and signed off; pnr/gcd.yaml is the spec.

    python -m pnr.gcd run kit|gtl [--jobs N]     flow + DRC + LVS + STA, check `gcd`, subject kit / gtl
    python -m pnr.gcd report [--out FILE]        the table, ours / kit, from the two runs' metrics
    python -m pnr.gcd ref kit                    make test: the committed kit-only run (reports/gcd.json)
                                                 stands for a run when today's inputs are its inputs
    python -m pnr.gcd install-ref                make gcd: the kit-only run's reference into reports/

A run writes everything under build/gcd/<variant>/: the design config (config.mk: ORFS's gcd
config.mk included from $FLOW_HOME, the seed, and for gtl our views and the dont_use list), the ORFS
work folder (orfs/), the sign-off runs (signoff/) and metrics.json, which the report reads.
Verdict (figures(), the items a NOT_MET.md row may name as `gcd: `<variant>/<item> <bound>``):
drc/<rule> (that rule's kit DRC error count, failing when the total is over the spec's limit),
lvs (match, port order included), setup_wns and hold_wns (STA at the spec's corner, >= 0),
sta_checks (STA's other problems: every endpoint constrained, slew / capacitance, parasitics; 0),
route_left (violations the detailed router left), and for gtl ours/<function> (instances of ours
per function, at least the spec's count), kit_seq (kit sequential instances, 0) and kit_dont_use
(the other dont_use kit cells' instances, 0).  Fatal, whatever NOT_MET.md lists: the flow crashed
or wrote no merged GDS, the kit DRC run unreadable (gtl/drc.py: exit code, log count and report
disagree), no LVS or STA result, a missing metric -- never a zero.
The kit-only variant uses nothing of ours: its result is fixed by ORFS (its Makefile, scripts, the
ihp-sg13g2 platform and the gcd design), the tools' versions, the kit's DRC and LVS decks and our
flow and sign-off code (reference_inputs()).  `make gcd` runs it and commits its metrics and the
SHA-256 of each of those inputs in reports/gcd.json; make test does not run it again (about 500
CPU-s) while every input print equals the committed one, and records the committed verdict; a print
that differs fails the record, naming the input (run `make gcd`).
The verdict is gtl.notmet.verdict() against NOT_MET.md's `gcd:` keys (--not-met): a failing figure
a row names, no worse than its bound, passes as a listed miss; a listed figure now met fails (remove
the row); a crash, another item or a worse value fails.
Exit 0 passed, 3 failed (recorded), 2 bad input (no flow, unknown variant, spec unreadable).
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import sys
import time
from pathlib import Path

import yaml

from gtl import corners as K
from gtl.check import exit_code, record
from gtl.env import BUILD, ROOT, EnvError, flow_home, require_tool
from gtl.notmet import Figure, NotMetError, listed, verdict

from . import signoff as S
from . import views as V
from .flow import flow_error, orfs_make

SPEC = ROOT / "pnr" / "gcd.yaml"
REFERENCE = ROOT / "reports" / "gcd.json"
# our code the kit-only run goes through (its flow, sign-off and their readers)
REF_CODE = ("pnr/gcd.py", "pnr/gcd.yaml", "pnr/flow.py", "pnr/signoff.py", "pnr/views.py", "gtl/drc.py", "gtl/lvs.py",
            "gtl/env.py", "klayout/lvsdb_read.py", "corners.yaml")
REF_TOOLS = (("openroad", "-version"), ("yosys", "-V"), ("klayout", "-v"), ("sta", "-version"))
NOT_MET = ROOT / "NOT_MET.md"
OUT = BUILD / "gcd"
PLATFORM = "ihp-sg13g2"


class GcdError(Exception):
    pass


def spec(path: Path = SPEC) -> dict:
    try:
        s = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise GcdError(f"{path}: {e}") from None
    for k in ("design", "orfs_config", "seed", "route_end_iteration", "sta_corner", "variants", "dont_use",
              "kit_sequential", "ours", "limits"):
        if k not in (s or {}):
            raise GcdError(f"{path}: no '{k}'")
    for k in ("drc_errors", "route_violations_left"):
        if not isinstance(s["limits"].get(k), int):
            raise GcdError(f"{path}: limits.{k} must be an integer")
    seq = s["kit_sequential"]
    if not isinstance(seq, list) or not seq or not all(isinstance(c, str) and c.startswith("sg13g2_") for c in seq):
        raise GcdError(f"{path}: kit_sequential must be a list of kit cells (sg13g2_*)")
    if not isinstance(s["ours"], dict) or not s["ours"]:
        raise GcdError(f"{path}: ours must map each function to its cells and min")
    for fn, d in s["ours"].items():
        if not isinstance(d, dict) or not isinstance(d.get("cells"), list) or not d["cells"] \
                or not all(isinstance(c, str) and c.startswith("gtl_") for c in d["cells"]):
            raise GcdError(f"{path}: ours.{fn}.cells must be a list of our cells (gtl_*)")
        if not isinstance(d.get("min"), int) or isinstance(d["min"], bool) or d["min"] < 1:
            raise GcdError(f"{path}: ours.{fn}.min must be an integer >= 1")
    K.corner(s["sta_corner"])          # an unknown corner name is an error naming the known ones
    return s


def work(variant: str) -> Path:
    return OUT / variant


def results_dir(variant: str, sp: dict) -> Path:
    return work(variant) / "orfs" / "results" / PLATFORM / sp["design"] / "base"


def logs_dir(variant: str, sp: dict) -> Path:
    return work(variant) / "orfs" / "logs" / PLATFORM / sp["design"] / "base"


# ---------------------------------------------------------------------------------------------
def config_text(variant: str, sp: dict, views: dict | None) -> str:
    """The design config: ORFS's own gcd config, read in place, plus the seed (and our views)."""
    base = flow_home() / sp["orfs_config"]
    if not base.is_file():
        raise EnvError(f"{base} missing (ORFS's {sp['design']} for {PLATFORM})")
    L = [f"# generated by pnr/gcd.py from pnr/gcd.yaml (variant {variant}) - do not edit",
         f"include {base}", f"export OR_SEED = {sp['seed']}",
         f"export DETAILED_ROUTE_END_ITERATION = {sp['route_end_iteration']}"]
    if variant == "gtl":
        L += [f"export ADDITIONAL_LEFS += {' '.join(views['lefs'])}",
              f"export ADDITIONAL_TYP_LIBS += {' '.join(views['libs']['typ'])}",
              f"export ADDITIONAL_SLOW_LIBS += {' '.join(views['libs']['slow'])}",
              f"export ADDITIONAL_FAST_LIBS += {' '.join(views['libs']['fast'])}",
              f"export ADDITIONAL_GDS += {' '.join(views['gds'])}",
              f"export DONT_USE_CELLS += {' '.join(sorted(sp['dont_use']))}"]
        rest = sorted(set(sp["kit_sequential"]) - set(sp["dont_use"]))
        if rest:                  # the kit's sequential cells no cell of ours replaces: simply dont_use
            L.append(f"export DONT_USE_CELLS += {' '.join(rest)}")
    return "\n".join(L) + "\n"


def our_views() -> dict:
    """Every row cell's LEF, GDS and CDL, and our Liberty files per ORFS corner."""
    reg, _ = V.registry()
    lefs, gds, cdls = [], [], []
    for n, c in sorted(reg.items()):
        for p, what in ((c.lef, "LEF (make lef)"), (c.gds, "GDS (make cells)"), (c.cdl, "CDL")):
            if not p.is_file():
                raise EnvError(f"{n}: no {what}: {p}")
        lefs.append(str(c.lef)); gds.append(str(c.gds)); cdls.append(str(c.cdl))
    libs = {k: [str(p) for p in v] for k, v in V.liberty_files().items()}
    for k in ("typ", "slow", "fast"):
        if not libs.get(k):
            raise EnvError(f"no Liberty of ours for the ORFS corner {k} (lib/)")
    return dict(lefs=lefs, gds=gds, cdls=cdls, libs=libs, cells=sorted(reg))


# ---------------------------------------------------------------------------------------------
def first_iteration_violations(route_log: str) -> int | None:
    """Violations the detailed router reports after its first (0th) iteration."""
    m = re.search(r"Start 0th optimization iteration\.\s*\n(?:.*\n)*?.*Number of violations = (\d+)", route_log)
    return int(m.group(1)) if m else None


def violations_left(route_log: str) -> int | None:
    """Violations after the router's last iteration (the last count it prints)."""
    n = re.findall(r"Number of violations = (\d+)", route_log)
    return int(n[-1]) if n else None


def step_cpu(step_log: str) -> float | None:
    """user + sys CPU seconds of one ORFS step (its `Elapsed time ... CPU time` line)."""
    m = re.findall(r"CPU time: user ([\d.]+) sys ([\d.]+)", step_log)
    return float(m[-1][0]) + float(m[-1][1]) if m else None


def masters(def_path: Path) -> dict[str, int]:
    out: dict[str, int] = {}
    for _, m in S.def_components(def_path):
        out[m] = out.get(m, 0) + 1
    return out


def collect(variant: str, sp: dict) -> dict:
    """Metrics of a finished run; a missing one is None (the verdict names it)."""
    R, L = results_dir(variant, sp), logs_dir(variant, sp)
    m: dict = {}
    route = L / "5_2_route.log"
    text = route.read_text() if route.is_file() else ""
    m["first_iter_violations"] = first_iteration_violations(text)
    m["violations_left"] = violations_left(text)
    m["route_cpu_s"] = step_cpu(text)
    rep = L / "6_report.json"
    d = json.loads(rep.read_text()) if rep.is_file() else {}
    m["area_um2"] = d.get("finish__design__instance__area")
    m["power_w"] = d.get("finish__power__total")
    m["masters"] = masters(R / "6_final.def") if (R / "6_final.def").is_file() else None
    return m


METRICS = ("first_iter_violations", "violations_left", "route_cpu_s", "area_um2", "power_w", "masters")
# judge_sta's problems that are the slack figures themselves (setup_wns, hold_wns judge them)
_SLACK = re.compile(r"^(setup|hold) slack ")
# judge_sta's problems that mean the report was not read: fatal
_STA_UNREAD = re.compile(r"^(sta exited|sta did not finish|no slack reported|no clock count|no check_setup report"
                         r"|no parasitic annotation report)")


def signoff_metrics(flow_err: str, drc: dict | None, lvs: dict | None, sta: dict | None,
                    errors: dict | None = None) -> dict:
    """The sign-off results as metrics (what the verdict reads; metrics.json and the reference keep
    them); `errors` {"drc"|"lvs"|"sta": why} names a sign-off step that raised instead of answering."""
    e = errors or {}
    return dict(flow_err=flow_err or "", drc_error=e.get("drc", ""), lvs_error=e.get("lvs", ""),
                sta_error=e.get("sta", ""),
                drc_errors=drc.get("errors") if drc else None,
                drc_rules=dict(drc["rules"]) if drc and drc.get("rules") is not None else None,
                lvs_ok=lvs["ok"] if lvs else None, lvs_reasons=list(lvs["reasons"]) if lvs else None,
                setup_wns=sta.get("setup") if sta else None, hold_wns=sta.get("hold") if sta else None,
                sta_problems=list(sta["problems"]) if sta else None)


def figures(variant: str, sp: dict, m: dict, listed_items=()) -> tuple[list, list]:
    """(figures, fatal) of one variant's metrics (module docstring).  `listed_items` are the items
    NOT_MET.md names for this variant: a listed drc/<rule> the report holds no item of is judged at
    0 errors (the whole rule set ran), so a row now met fails as met, not as unmeasured."""
    lim, corner = sp["limits"], sp["sta_corner"]
    if m.get("flow_err"):
        return [], [f"flow: {m['flow_err']}"]
    figs, fatal = [], []
    # kit DRC: one figure per rule with errors, each failing when the total is over the limit
    rules, total = m.get("drc_rules"), m.get("drc_errors")
    if m.get("drc_error"):
        fatal.append(f"DRC: {m['drc_error']}")
    elif rules is None or total is None:
        fatal.append("DRC: no result")
    elif sum(rules.values()) != total:
        fatal.append(f"DRC: {total} errors but {sum(rules.values())} by rule ({rules})")
    else:
        ok = total <= lim["drc_errors"]
        for r, n in sorted(rules.items()):
            figs.append(Figure(f"drc/{r}", n, ok, f"DRC {n} error(s) of {r}; total {total}, limit {lim['drc_errors']}"))
        for item in listed_items:
            if item.startswith("drc/") and item[4:] not in rules:
                figs.append(Figure(item, 0, True, f"DRC 0 errors of {item[4:]}"))
    # kit LVS
    if m.get("lvs_error"):
        fatal.append(f"LVS: {m['lvs_error']}")
    elif m.get("lvs_ok") is None:
        fatal.append("LVS: no result")
    else:
        why = "; ".join(m.get("lvs_reasons") or [])[:300]
        figs.append(Figure("lvs", "match" if m["lvs_ok"] else "mismatch", bool(m["lvs_ok"]),
                           "LVS match" if m["lvs_ok"] else f"LVS mismatch: {why}"))
    # STA at the spec's corner
    probs = m.get("sta_problems")
    if m.get("sta_error"):
        fatal.append(f"STA {corner}: {m['sta_error']}")
    elif probs is None:
        fatal.append("STA: no result")
    else:
        unread = [p for p in probs if _STA_UNREAD.match(p)]
        fatal += [f"STA {corner}: {p}" for p in unread]
        for name in ("setup", "hold"):
            v = m.get(f"{name}_wns")
            if not isinstance(v, (int, float)) or not math.isfinite(v):
                if not unread:
                    fatal.append(f"STA {corner}: {name} slack {v}: no path is constrained or none reported")
                continue
            figs.append(Figure(f"{name}_wns", v, v >= 0, f"STA {corner} {name} WNS {v:+.4f} ns (>= 0)"))
        other = [p for p in probs if not _SLACK.match(p) and p not in unread]
        figs.append(Figure("sta_checks", len(other), not other,
                           f"STA {corner}: " + ("; ".join(other)[:300] if other else "every check clean")))
    # the run's own metrics: a missing one is fatal, never a zero
    for k in METRICS:
        if m.get(k) is None:
            fatal.append(f"metric {k} missing from the run's logs/reports")
    v = m.get("violations_left")
    if v is not None:
        figs.append(Figure("route_left", v, v <= lim["route_violations_left"],
                           f"detailed route left {v} violations (limit {lim['route_violations_left']})"))
    masters = m.get("masters")
    if variant == "gtl" and masters is not None:
        for fn, d in sp["ours"].items():
            n = sum(masters.get(c, 0) for c in d["cells"])
            figs.append(Figure(f"ours/{fn}", n, n >= d["min"],
                               f"{n} instances of ours ({'/'.join(d['cells'])}), spec >= {d['min']}"))
        seq = {c: n for c, n in sorted(masters.items()) if c in sp["kit_sequential"]}
        figs.append(Figure("kit_seq", sum(seq.values()), not seq,
                           f"{sum(seq.values())} kit sequential instance(s), all dont_use: {seq}" if seq
                           else "no kit sequential instance"))
        other = {c: n for c, n in sorted(masters.items()) if c in sp["dont_use"] and c not in sp["kit_sequential"]}
        figs.append(Figure("kit_dont_use", sum(other.values()), not other,
                           f"dont_use kit cells placed: {other}" if other else "no dont_use kit cell placed"))
    return figs, fatal


def judge(variant: str, sp: dict, flow_err: str, drc: dict | None, lvs: dict | None, sta: dict | None,
          m: dict) -> tuple[bool, list[str]]:
    """The verdict of one variant without NOT_MET.md: (ok, problems), the fatal problems and every
    failing figure."""
    figs, fatal = figures(variant, sp, dict(m, **signoff_metrics(flow_err, drc, lvs, sta)))
    probs = list(fatal) + [f"{f.item}: {f.text or f.value}" for f in figs if not f.ok]
    return not probs, probs


def gcd_verdict(variant: str, sp: dict, m: dict, table: dict, path) -> tuple[bool, str, list]:
    """The recorded verdict of one variant's metrics against NOT_MET.md's `gcd:` keys (`listed()`):
    gtl.notmet.verdict(variant, figures, fatal, table, path)."""
    items = [item for (s, item) in table if s == variant]
    figs, fatal = figures(variant, sp, m, items)
    return verdict(variant, figs, fatal, table, path)


# ---------------------------------------------------------------------------------------------
def _tree_sha(root: Path) -> str:
    import hashlib
    if not root.exists():
        raise GcdError(f"{root} missing")
    h = hashlib.sha256()
    for p in sorted(x for x in root.rglob("*") if x.is_file()):
        h.update(str(p.relative_to(root)).encode() + b"\0" + p.read_bytes() + b"\0")
    return h.hexdigest()


def reference_inputs(sp: dict) -> dict:
    """The SHA-256 of everything the kit-only run's result depends on, and the tools' versions."""
    import hashlib
    import subprocess
    from gtl.env import kit_path
    fh = flow_home()
    design = (fh / sp["orfs_config"]).parent
    if not (fh / "Makefile").is_file():
        raise GcdError(f"{fh / 'Makefile'} missing")
    out = {"flow Makefile": hashlib.sha256((fh / "Makefile").read_bytes()).hexdigest(),
           "flow scripts": _tree_sha(fh / "scripts"), f"platform {PLATFORM}": _tree_sha(fh / "platforms" / PLATFORM),
           f"design {design.relative_to(fh)}": _tree_sha(design),
           f"design source designs/src/{sp['design']}": _tree_sha(fh / "designs" / "src" / sp["design"]),
           "kit DRC decks": _tree_sha(kit_path("libs.tech/klayout/tech/drc")),
           "kit LVS decks": _tree_sha(kit_path("libs.tech/klayout/tech/lvs"))}
    for rel in REF_CODE:
        out[rel] = hashlib.sha256((ROOT / rel).read_bytes()).hexdigest()
    for tool, flag in REF_TOOLS:
        require_tool(tool)
        p = subprocess.run([tool, flag], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        v = (p.stdout + p.stderr).strip().splitlines()
        if p.returncode or not v:
            raise GcdError(f"{tool} {flag}: no version (exit {p.returncode})")
        out[f"{tool} version"] = v[0].strip()
    return out


def write_reference(m: dict, sp: dict) -> Path:
    """build/gcd/kit/reference.json: the kit-only run's metrics and its inputs' prints (`make gcd`
    commits it as reports/gcd.json)."""
    f = work("kit") / "reference.json"
    f.write_text(json.dumps({"inputs": reference_inputs(sp), "metrics": m}, indent=1, sort_keys=True, default=str) + "\n")
    return f


def reference_normal(text: str) -> str:
    """The reference without what a run's machine decides (its run time and thread count)."""
    d = json.loads(text)
    for k in ("jobs", "flow_seconds"):
        d.get("metrics", {}).pop(k, None)
    return json.dumps(d, sort_keys=True)


def from_reference(sp: dict, path: Path = REFERENCE) -> tuple[dict | None, str]:
    """(the committed kit-only metrics, '') when today's inputs are the ones it was made from, else
    (None, why)."""
    if not path.is_file():
        return None, f"{path.name} missing: run `make gcd`"
    try:
        ref = json.loads(path.read_text())
        old, m = ref["inputs"], ref["metrics"]
        if not isinstance(old, dict) or not isinstance(m, dict) or "ok" not in m:
            raise ValueError("inputs / metrics malformed")
    except (ValueError, KeyError, TypeError) as e:
        return None, f"{path.name} unreadable: {type(e).__name__}: {e}"
    now = reference_inputs(sp)
    changed = sorted(k for k in set(old) | set(now) if old.get(k) != now.get(k))
    if changed:
        return None, (f"the committed kit-only run was made from other inputs ({len(changed)} changed: "
                      + ", ".join(changed[:4]) + "): run `make gcd`")
    return m, ""


# ---------------------------------------------------------------------------------------------
def run(variant: str, jobs: int, sp: dict) -> dict:
    require_tool("openroad"); require_tool("yosys"); require_tool("klayout"); require_tool("sta")
    if variant not in sp["variants"]:
        raise GcdError(f"unknown variant {variant}; the spec's: {sp['variants']}")
    views = our_views() if variant == "gtl" else None
    w = work(variant)
    if w.exists():
        shutil.rmtree(w)          # every run from scratch: ORFS does not track LEF/Liberty changes
    (w / "orfs").mkdir(parents=True)
    cfg = w / "config.mk"
    cfg.write_text(config_text(variant, sp, views))
    label = f"gcd {variant}"
    log = w / "flow.log"
    rc, stage, secs = orfs_make(cfg, w / "orfs", jobs, log, w, label)
    R = results_dir(variant, sp)
    gds = R / "6_final.gds"
    flow_err = flow_error(log.read_text(), rc) if rc or not gds.is_file() else ""
    drc = lvs = sta = None
    errors: dict = {}
    if not flow_err:
        from gtl.drc import DrcError
        top = sp["design"]
        print(f"[{label}] kit DRC", flush=True)
        try:
            drc = S.run_drc(gds, w / "signoff" / "drc", top=top)
        except (DrcError, RuntimeError, OSError) as e:      # the run unreadable: fatal, never a count
            errors["drc"] = str(e)
        print(f"[{label}] kit LVS", flush=True)
        try:
            cdl = S.write_cdl(R / "6_final.odb", w / "signoff" / "lvs" / f"{top}.cdl", views["cdls"] if views else [])
            lvs = S.run_lvs(gds, cdl, w / "signoff" / "lvs", top=top)
        except (EnvError, RuntimeError, OSError) as e:
            errors["lvs"] = str(e)
        c = sp["sta_corner"]
        orfs_corner = K.corner(c).orfs
        libs = [str(V.kit_lib(orfs_corner))] + (views["libs"][orfs_corner] if views else [])
        print(f"[{label}] STA {c}", flush=True)
        try:
            sta = S.run_sta(c, libs, R / "6_final.v", R / "6_final.sdc", R / "6_final.spef", w / "signoff" / "sta",
                            top=top)
        except (EnvError, RuntimeError, OSError) as e:
            errors["sta"] = str(e)
    m = collect(variant, sp) if not flow_err else {}
    m.update(signoff_metrics(flow_err, drc, lvs, sta, errors))
    figs, fatal = figures(variant, sp, m)
    probs = fatal + [f"{f.item}: {f.text or f.value}" for f in figs if not f.ok]
    m.update(variant=variant, jobs=jobs, flow_seconds=round(secs, 1), stage=stage, ok=not probs, problems=probs)
    (w / "metrics.json").write_text(json.dumps(m, indent=1, default=str))
    if variant == "kit":
        write_reference(m, sp)
    return m


def ours_by_function(m: dict, sp: dict) -> dict:
    """{function: instances of ours} of a run's placed masters (the spec's functions)."""
    masters = m.get("masters") or {}
    return {fn: sum(masters.get(c, 0) for c in d["cells"]) for fn, d in sp["ours"].items()}


def summary(m: dict, sp: dict) -> str:
    """What a run measured, each term only when it was (the verdict names what is missing)."""
    s = []
    if m.get("drc_errors") is not None:
        s.append(f"DRC {m['drc_errors']}" + (f" ({', '.join(f'{r} x{n}' for r, n in sorted((m.get('drc_rules') or {}).items()))})"
                                            if m["drc_errors"] else ""))
    if m.get("lvs_ok") is not None:
        s.append("LVS " + ("match" if m["lvs_ok"] else "mismatch"))
    for k in ("setup_wns", "hold_wns"):
        if isinstance(m.get(k), (int, float)):
            s.append(f"{sp['sta_corner']} {k.split('_')[0]} WNS {m[k]:+.3f} ns")
    if m.get("area_um2") is not None and m.get("power_w") is not None:
        s.append(f"area {m['area_um2']:.0f} um2, power {m['power_w'] * 1e3:.3f} mW")
    if m.get("first_iter_violations") is not None:
        s.append(f"first-iteration violations {m['first_iter_violations']}")
    if m.get("route_cpu_s") is not None:
        s.append(f"detailed route {m['route_cpu_s']:.0f} CPU-s")
    if m.get("variant") == "gtl" and m.get("masters") is not None:
        s.append("ours per function: " + ", ".join(f"{fn} {n} (>= {sp['ours'][fn]['min']})"
                                                   for fn, n in ours_by_function(m, sp).items()))
    return "; ".join(s)


# ---------------------------------------------------------------------------------------------
# the committed table holds what the design decides; the detailed router's CPU seconds, which a
# shared machine's load changes by a factor of two, are in each run's record and metrics.json only
ROWS = (("area_um2", "cell area (um2, fill excluded)", "{:.1f}"),
        ("power_w", "power (mW, ORFS report_power at typ)", None),
        ("first_iter_violations", "detailed-route violations after the first iteration", "{:d}"),
        ("setup_wns", "setup WNS (ns)", "{:+.3f}"),
        ("hold_wns", "hold WNS (ns)", "{:+.3f}"))


def table(kit: dict, gtl: dict, sp: dict) -> str:
    L = [f"| {sp['design']} (seed {sp['seed']}) | kit only | with ours | ours / kit |", "|---|---|---|---|"]
    for k, name, fmt in ROWS:
        a, b = kit.get(k), gtl.get(k)
        if k == "power_w":
            a = a * 1e3 if a is not None else None
            b = b * 1e3 if b is not None else None
            fmt = "{:.3f}"
        fa = fmt.format(a) if a is not None else "missing"
        fb = fmt.format(b) if b is not None else "missing"
        ratio = f"{b / a:.2f}" if (a and b is not None and k not in ("setup_wns", "hold_wns")) else "-"
        L.append(f"| {name} | {fa} | {fb} | {ratio} |")
    for v, m in (("kit only", kit), ("with ours", gtl)):
        L.append(f"| verdict, {v} | {'pass' if m.get('ok') else 'FAIL: ' + '; '.join(m.get('problems', []))[:200]} | | |")
    ours = {c: n for c, n in sorted((gtl.get("masters") or {}).items()) if c.startswith("gtl_")}
    L.append("")
    L.append("Our cells placed: " + (", ".join(f"{c} x{n}" for c, n in ours.items()) or "none") + ".")
    if gtl.get("masters") is not None:
        seq = sum(n for c, n in gtl["masters"].items() if c in sp["kit_sequential"])
        L.append("")
        L.append("With ours, per function (the spec's minimum): "
                 + ", ".join(f"{fn} {n} (>= {sp['ours'][fn]['min']})" for fn, n in ours_by_function(gtl, sp).items())
                 + f"; kit sequential instances {seq} (0).")
    return "\n".join(L) + "\n"


def report(out: Path | None, sp: dict) -> str:
    ms = {}
    for v in sp["variants"]:
        f = work(v) / "metrics.json"
        if not f.is_file():
            raise GcdError(f"{f} missing: run `python -m pnr.gcd run {v}` first")
        ms[v] = json.loads(f.read_text())
    head = (f"# {sp['design']} through ORFS, kit only and with our cells\n\n"
            f"ORFS's own {PLATFORM} {sp['design']} ({sp['orfs_config']} under $FLOW_HOME), OR_SEED {sp['seed']}; "
            f"with ours the kit cells {', '.join(sorted(sp['dont_use']))} "
            f"(each replaced by ours) and every other kit sequential cell "
            f"({', '.join(sorted(set(sp['kit_sequential']) - set(sp['dont_use'])))}) "
            f"are dont_use (pnr/gcd.yaml). Written by `python -m pnr.gcd report` from build/gcd/*/metrics.json.\n\n")
    text = head + table(ms["kit"], ms["gtl"], sp)
    if out:
        from gtl.reportfresh import write_if_changed
        write_if_changed(out, text)
    return text


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("variant")
    r.add_argument("--jobs", type=int, default=int(os.environ.get("NPROC", os.cpu_count() or 1)))
    r.add_argument("--not-met", type=Path, default=NOT_MET)
    rp = sub.add_parser("report")
    rp.add_argument("--out", type=Path)
    rf = sub.add_parser("ref")
    rf.add_argument("variant", choices=["kit"])
    rf.add_argument("--not-met", type=Path, default=NOT_MET)
    sub.add_parser("install-ref", help="make gcd: build/gcd/kit/reference.json into reports/gcd.json")
    a = ap.parse_args(argv)
    if a.cmd == "install-ref":
        src = work("kit") / "reference.json"
        if not src.is_file():
            print(f"pnr gcd: error: {src} missing: run `python -m pnr.gcd run kit`", file=sys.stderr)
            return 2
        from gtl.reportfresh import write_if_changed
        wrote = write_if_changed(REFERENCE, src.read_text(), normal=reference_normal)
        print(f"pnr gcd: {REFERENCE.relative_to(ROOT)} " + ("written" if wrote else "unchanged but for run time: not rewritten"))
        return 0
    try:
        sp = spec()
        if a.cmd == "report":
            print(report(a.out, sp), end="")
            return 0
        table_ = listed(a.not_met, "gcd")        # read before the run: a malformed list fails at once
        t0 = time.time()
        note = ""
        if a.cmd == "ref":
            m, why = from_reference(sp)
            if m is None:
                record("gcd", a.variant, False, why, REFERENCE, time.time() - t0)
                return exit_code(False)
            w = work(a.variant)
            if w.exists():
                shutil.rmtree(w)
            w.mkdir(parents=True)
            (w / "metrics.json").write_text(json.dumps(m, indent=1, default=str))
            note = " (the committed kit-only run, reports/gcd.json: every input unchanged)"
        else:
            m = run(a.variant, a.jobs, sp)
    except (EnvError, GcdError, NotMetError) as e:
        print(f"pnr gcd: error: {e}", file=sys.stderr)
        return 2
    # each figure against NOT_MET.md's `gcd:` keys: a listed miss no worse than its row passes
    ok, text, _ = gcd_verdict(a.variant, sp, m, table_, a.not_met)
    summ = "; ".join(x for x in (text, summary(m, sp) + note) if x)
    record("gcd", a.variant, ok, summ[:700], work(a.variant) / "metrics.json", time.time() - t0,
           **{k: m.get(k) for k in ("first_iter_violations", "violations_left", "route_cpu_s", "area_um2",
                                    "power_w", "setup_wns", "hold_wns", "drc_errors", "lvs_ok", "jobs")})
    return exit_code(ok)


if __name__ == "__main__":
    sys.exit(main())
