"""Run OpenROAD-flow-scripts on the issue-5 block, from our own folder, outputs under build/pnr/.

    python -m pnr.flow [--jobs N]

Steps: pnr.views writes the netlist/SDC/view list (build/pnr/src/), then
`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=pnr/config.mk WORK_HOME=build/pnr/orfs NUM_CORES=N`
runs synthesis .. floorplan .. PDN .. place .. CTS .. global/detailed route .. fill .. GDS merge.
Progress: one line per ORFS stage.  The verdict is recorded as check `pnr_flow`, subject txrow
(build/results/pnr_flow/txrow.json); a failure names the stage and its log.
Exit 0 when the flow ran to the merged GDS, 1 when it failed (recorded), 2 on bad input.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from gtl.check import exit_code, record
from gtl.env import EnvError, ROOT, flow_home, require_tool

from . import block as B
from . import views as V

ORFS = V.PNR / "orfs"
PLATFORM = "ihp-sg13g2"


def results_dir(top: str = "txrow") -> Path:
    return ORFS / "results" / PLATFORM / top / "base"


def logs_dir(top: str = "txrow") -> Path:
    return ORFS / "logs" / PLATFORM / top / "base"


def reports_dir(top: str = "txrow") -> Path:
    return ORFS / "reports" / PLATFORM / top / "base"


def lef_summary(gaps: dict) -> tuple[bool, str]:
    bad = {c: g for c, g in gaps.items() if g}
    if not bad:
        return True, f"the LEF of each of our {len(gaps)} cells covers its layout's Metal1-5/Via1-4 shapes"
    return False, "layout shapes missing from the LEF (the router may cross them): " + "; ".join(
        f"{c} {l} {a} um2 at {box}" for c, g in sorted(bad.items()) for l, (a, box) in sorted(g.items()))


def record_lef(man: dict):
    ok, summary = lef_summary(man["lef_gaps"])
    record("pnr_lef", "txrow", ok, summary[:600], V.SRC / "views.json", 0.0,
           lefs={n: v["lef"] for n, v in man["cells"].items()})


def orfs_make(config: Path, work: Path, jobs: int, log: Path, cwd: Path, label: str, quiet: bool = False,
              extra: tuple[str, ...] = ()) -> tuple[int, str, float]:
    """ORFS's Makefile on one design config: (exit code, last stage started, seconds).  The make
    is a build of its own (none of our make's flags or jobserver), OpenMP bounded to `jobs`; one
    progress line per ORFS stage; the whole output in `log`.  Under our make it runs on this
    recipe's job slot plus those free at its start (gtl.jobs.slots), up to `jobs` threads."""
    from gtl.jobs import slots
    with slots(jobs) as n:       # this recipe's slot and the ones make has free, up to `jobs`
        return _orfs_make(config, work, n, log, cwd, label, quiet, extra)


def _orfs_make(config, work, jobs, log, cwd, label, quiet, extra):
    fh = flow_home()
    tmp = V.private_tmp(label.replace(" ", "_"))
    env = dict(os.environ, TMPDIR=str(tmp), OMP_NUM_THREADS=str(jobs), OMP_WAIT_POLICY="PASSIVE")
    for k in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(k, None)
    cmd = ["make", "-f", str(fh / "Makefile"), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
           f"NUM_CORES={jobs}", *extra]
    t0 = time.time()
    stage = "start"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as lf:
        lf.write(" ".join(cmd) + "\n")
        p = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env,
                             cwd=str(cwd))
        for line in p.stdout:
            lf.write(line)
            m = re.search(r"synth\.sh \S+/(synth\w*)\.tcl", line) or re.search(r"flow\.sh (\d\S+) ", line)
            if "def2stream.py" in line:
                m = re.search(r"(def2stream)", line)
            if m:
                stage = {"synth_canonicalize": "1_1_yosys_canonicalize", "synth": "1_2_yosys",
                         "def2stream": "6_1_merge"}.get(m.group(1), m.group(1))
                if not quiet:
                    print(f"[{label}] {time.time() - t0:6.1f} s  {stage}", flush=True)
        rc = p.wait()
    return rc, stage, time.time() - t0


def flow_error(text: str, rc: int) -> str:
    """Why an ORFS run stopped short of the merged GDS, from its output: the first ERROR line, or
    every cell pin the router found no access point on."""
    errs = re.findall(r"^(?:\[ERROR [^\]]+\].*|Error: .*)$", text, re.M)
    err = errs[0] if errs else f"make exited {rc} without the merged GDS"
    noacc = sorted(set(re.findall(r"No access point for \S+/(\S+) \((\S+)\)", text)))
    if noacc:   # pin access: name every cell pin the router could not reach
        by = {}
        for pin, cell in noacc:
            by.setdefault(cell, []).append(pin)
        err = ("router found no access point (no Via1 landing) on pins: "
               + "; ".join(f"{c} {'/'.join(sorted(set(p)))}" for c, p in sorted(by.items())))
    return err


def run_flow(jobs: int, quiet: bool = False) -> dict:
    require_tool("openroad")
    require_tool("yosys")
    require_tool("klayout")
    man = V.prepare("auto", {r for r in os.environ.get("GTL_PNR_STANDIN", "").split(",") if r})
    record_lef(man)
    if ORFS.exists():
        shutil.rmtree(ORFS)           # every run from scratch: ORFS does not track LEF/Liberty changes
    ORFS.mkdir(parents=True)
    log = V.PNR / "flow.log"
    rc, stage, dt = orfs_make(ROOT / "pnr" / "config.mk", ORFS, jobs, log, V.PNR, "pnr flow", quiet)
    gds = results_dir() / "6_final.gds"
    err = flow_error(log.read_text(), rc) if rc or not gds.is_file() else ""
    return dict(ok=not err, seconds=dt, stage=stage, error=err, log=log, manifest=man, jobs=jobs)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("NPROC", os.cpu_count() or 1)))
    a = ap.parse_args(argv)
    try:
        r = run_flow(a.jobs)
    except (EnvError, B.BlockError) as e:
        print(f"pnr flow: error: {e}", file=sys.stderr)
        return 2
    if r["ok"]:
        summary = f"ORFS synth..route..fill..merge in {r['seconds']:.0f} s on {a.jobs} core(s)"
        report = results_dir() / "6_final.gds"
    else:
        stage_log = logs_dir()
        summary = f"ORFS failed in stage {r['stage']}: {r['error'][:300]}"
        report = r["log"]
        print(f"[pnr flow] FAILED in stage {r['stage']}; flow log {r['log']}, stage logs {stage_log}", flush=True)
    record("pnr_flow", "txrow", r["ok"], summary, report, r["seconds"], jobs=a.jobs,
           standin=r["manifest"]["standin_roles"], interim=r["manifest"]["interim"])
    return exit_code(r["ok"])


if __name__ == "__main__":
    sys.exit(main())
