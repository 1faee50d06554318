"""Gate-level simulation of the routed block (Icarus, SDF from OpenSTA on the routed parasitics).

    python -m pnr.gls [--corner tt25|ss125] [--period NS] [--netlist FILE.v] [--model-file CELL=FILE.v ...]
                      [--no-record]

The routed netlist (6_final.v: our cells, CTS and port buffers, hold-repair cells) runs with the
kit's Verilog models and our cells' models, delays annotated from the SDF that `pnr.signoff sta`
writes for the corner (corners.yaml's set signoff: tt25, ss125; -gspecify, $sdf_annotate).  The
bit clock runs at the corner's signed-off period (the rate search's record pnr_rate; --period to
choose another).
RESET_B rises at the SDC's input delay after a CLK rising edge (as every input does); the synchroniser releases the block RESET_SYNC (2) CLK
edges later, so bit period 0 is the one that ends at the (RESET_SYNC + 1)-th rising edge after
RESET_B rises: the first edge at which the divider toggles.  In every bit period j the test bench
samples the outputs 70 ps before the period's closing CLK edge and compares them with the Python
PRBS7 reference (proofs/prbs7.py, x^7 + x^6 + 1, seed from pnr/block.yaml):
    TAPt = s[j - t]      (t = 0..5: symbol-spaced, one bit period per tap), TAPt_N = !TAPt
over two full periods of the sequence (254 bits) after the history fills.  Then a scan phase
(SCE = 1): SCD is set for four bit periods at a time, from the start of period 4m + 1 (the c4 edge
that loads the scan flop); TAP5 must show it in period 4m + 8 (block.expected), every other output
keeps the PRBS7.  The latency is fixed by the structure (pnr/block.py), checked exact, never fitted.
Exit 0 on a match, 1 on a mismatch (recorded: check pnr_gls_<corner>: pnr_gls_tt25, pnr_gls_ss125),
2 on bad input.
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

from gtl import corners as K
from gtl.check import EXIT_RECORDED, record
from gtl.env import EnvError, require_tool

from . import block as B
from . import signoff as S
from . import views as V
from .flow import results_dir

GLS = V.PNR / "gls"
PRBS_PERIOD = 127
SCAN_PATTERN = "011010011100101100010111"   # one bit per c4 period (four bit periods)
PRE = 0.07                                  # samples this long before the closing CLK edge (ns)


def schedule(b: B.Block) -> tuple[int, int, dict]:
    """(functional periods, first scan period, {period: SCD bit}): the scan phase starts at a
    period 4m + 1 after two PRBS7 periods have been compared on every output."""
    n_func = 2 * PRBS_PERIOD + b.taps + 4
    j_scan = n_func + (1 - n_func) % 4
    scan = {j_scan + 4 * m: int(c) for m, c in enumerate(SCAN_PATTERN)}
    return n_func, j_scan, scan


def sdf_for_icarus(src: Path, dst: Path) -> float:
    """Icarus annotates IOPATHs from the typ field only and cannot place top-level INTERCONNECT
    delays.  Write a copy with every (min:typ:max) triple set to its max (the STA corner's own
    late value) and the INTERCONNECT entries left out; return the largest delay left out (ns),
    which the summary states."""
    text = src.read_text()
    dropped = 0.0
    keep = []
    for line in text.splitlines():
        if line.strip().startswith("(INTERCONNECT"):
            for t in re.findall(r"\(([-\d.]*):([-\d.]*):([-\d.]*)\)", line):
                dropped = max(dropped, max(float(x) for x in t if x))
            continue
        keep.append(re.sub(r"\(([-\d.]*):([-\d.]*):([-\d.]+)\)", r"(\3:\3:\3)",
                           re.sub(r"\b([-\d.]+)::([-\d.]+)\b", r"\2:\2:\2", line)))
    out = "\n".join(keep) + "\n"
    # a CELL whose DELAY held only INTERCONNECT entries is now empty: drop it
    out = re.sub(r"\(CELL\s*\(CELLTYPE \"[^\"]*\"\)\s*\(INSTANCE\)\s*\(DELAY\s*\(ABSOLUTE\s*\)\s*\)\s*\)", "", out)
    dst.write_text(out)
    return dropped


def testbench(b: B.Block, sdf: Path | None, period: float, n_bits: int, sce: list[int], scd: list[int]) -> str:
    """The bench: CLK with rising edges at T/2 + kT; RESET_B rises at the SDC's input delay
    (+50 ps) after the edge at T/2 + 2T; bit period j closes at the edge T/2 + (3 + RESET_SYNC + j)T.
    SCE/SCD for period j are set at the input delay (+50 ps) after the edge that opens it."""
    T = round(period, 4)
    outs = b.outputs()
    fmt = " ".join(["%b"] * len(outs))
    io = round(b.io_frac * T + 0.05, 4)
    vec = lambda v: f"{len(v)}'b" + "".join(map(str, v))
    L = ["`timescale 1ns/1ps", "module tb;",
         f"  reg {b.clock_port} = 1'b0, RESET_B = 1'b0, SCE = 1'b0, SCD = 1'b0;",
         f"  reg [0:{n_bits - 1}] sce_v = {vec(sce)};",
         f"  reg [0:{n_bits - 1}] scd_v = {vec(scd)};",
         "  wire " + ", ".join(outs) + ";",
         f"  {b.top} dut (.{b.clock_port}({b.clock_port}), .RESET_B(RESET_B), .SCE(SCE), .SCD(SCD), "
         + ", ".join(f".{o}({o})" for o in outs) + ");"]
    if sdf:
        L.append(f'  initial $sdf_annotate("{sdf}", dut);')
    L += [f"  always #{T / 2} {b.clock_port} = ~{b.clock_port};   // rising edges at T/2 + kT",
          "  integer j;",
          "  initial begin",
          f"    #({T / 2} + 2*{T} + {io}) RESET_B = 1'b1;     // at the SDC's input delay (+50 ps)",
          f"    // to the edge that opens bit period 0, then the input delay",
          f"    #({B.RESET_SYNC}*{T}) SCE = sce_v[0]; SCD = scd_v[0];",
          f"    #({T} - {io} - {PRE});",
          f"    for (j = 0; j < {n_bits}; j = j + 1) begin",
          f'      $display("S %0d {fmt}", j, ' + ", ".join(outs) + ");",
          f"      #({PRE} + {io});",
          f"      if (j + 1 < {n_bits}) begin SCE = sce_v[j + 1]; SCD = scd_v[j + 1]; end",
          f"      #({T} - {io} - {PRE});",
          "    end",
          "    $finish;", "  end", "endmodule", ""]
    return "\n".join(L)


def run(corner: str = "tt25", netlist: Path | None = None, sdf: Path | None = None,
        models: dict[str, Path] | None = None, workdir: Path | None = None, period: float | None = None) -> dict:
    require_tool("iverilog")
    require_tool("vvp")
    b = B.load()
    R = results_dir()
    period = float(period) if period else S.signed_off_period(corner)
    netlist = Path(netlist or R / "6_final.v")
    sdf = Path(sdf) if sdf else V.PNR / "signoff" / "sta" / f"{b.top}_{corner}.sdf"
    for f, what in ((netlist, "routed netlist"), (sdf, f"SDF ({corner}; run pnr.signoff sta first)")):
        if not f.is_file():
            raise EnvError(f"gate-level sim: {what} {f} missing")
    man = __import__("json").loads((V.SRC / "views.json").read_text())
    files = [Path(p) for p in man["verilog_files"]]
    for cell, f in (models or {}).items():
        files = [x for x in files if x.stem != cell] + [Path(f)]
    files += V.kit_verilog()
    n_func, j_scan, scan = schedule(b)
    n_bits = max(scan) + 8
    sce = [1 if j >= j_scan else 0 for j in range(n_bits)]
    scd, cur = [], 0
    for j in range(n_bits):
        cur = scan.get(j, cur)
        scd.append(cur)
    workdir = Path(workdir or GLS / corner)
    workdir.mkdir(parents=True, exist_ok=True)
    tb = workdir / "tb_txrow.v"
    isdf = workdir / f"{b.top}_{corner}.icarus.sdf"
    dropped = sdf_for_icarus(sdf, isdf)
    tb.write_text(testbench(b, isdf, period, n_bits, sce, scd))
    vvp = workdir / "tb.vvp"
    cmd = ["iverilog", "-g2012", "-gspecify", "-s", "tb", "-o", str(vvp), str(tb), str(netlist), *map(str, files)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    log = workdir / "gls.log"
    if p.returncode:
        log.write_text(" ".join(cmd) + "\n" + p.stdout + p.stderr)
        raise EnvError(f"iverilog failed on the routed netlist: {p.stderr.strip()[:500]} (log {log})")
    q = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=str(workdir))
    text = " ".join(cmd) + "\n" + p.stderr + q.stdout + q.stderr
    log.write_text(text)
    sdf_err = [l for l in (q.stdout + q.stderr).splitlines() if re.search(r"SDF ERROR|sdf.*error", l, re.I)]
    rows = [l.split() for l in q.stdout.splitlines() if l.startswith("S ")]
    problems = []
    if sdf_err:
        problems.append(f"SDF annotation: {sdf_err[0][:200]}")
    if len(rows) != n_bits:
        raise EnvError(f"gate-level sim printed {len(rows)} samples, expected {n_bits} (log {log})")
    outs = b.outputs()
    exp = B.expected(b, n_bits, scan)
    return dict(judge(outs, rows, exp, scan, b.taps), log=log, tb=tb, rows=rows, sdf=sdf, dropped=dropped,
                period=period)


def judge(outs: list[str], rows: list[list[str]], exp: dict, scan: dict, taps: int) -> dict:
    """Compare the samples with the expected bits: every output in every period where one is
    expected; at least two PRBS7 periods per output, and every scan bit seen on the last tap."""
    problems, checked = [], {o: 0 for o in outs}
    for r in rows:
        j = int(r[1])
        if len(r) != 2 + len(outs):
            problems.append(f"sample of period {j} has {len(r) - 2} values, {len(outs)} outputs")
            continue
        for o, v in zip(outs, r[2:]):
            want = exp[o][j]
            if want is None:
                continue
            checked[o] += 1
            if v != str(want):
                problems.append(f"{o} in bit period {j}: got {v}, want {want}")
    n = len(rows)
    seen = sum(1 for j0 in scan if j0 + 7 < n)
    if seen != len(scan):
        problems.append(f"{seen} of {len(scan)} scan bits reach TAP{taps - 1} within the run")
    if not all(c >= 2 * PRBS_PERIOD for c in checked.values()):
        problems.append(f"fewer than two PRBS7 periods compared: {checked}")
    return dict(ok=not problems, problems=problems, checked=checked, scan_bits=seen)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    signoff = K.corner_set("signoff")               # corners.yaml: tt25, ss125
    ap.add_argument("--corner", default=signoff[0], choices=signoff)
    ap.add_argument("--netlist")
    ap.add_argument("--sdf")
    ap.add_argument("--period", type=float, help="bit period in ns (default: the corner's from record pnr_rate)")
    ap.add_argument("--model-file", action="append", default=[], metavar="CELL=FILE.v")
    ap.add_argument("--no-record", action="store_true")
    a = ap.parse_args(argv)
    t0 = time.time()
    why = None if a.netlist else S.flow_failed()
    if why:
        if not a.no_record:
            record(f"pnr_gls_{a.corner}", B.load().top, False, why, V.PNR / "flow.log", 0.0)
            return EXIT_RECORDED
        return 1
    try:
        r = run(a.corner, a.netlist, a.sdf, dict(x.split("=", 1) for x in a.model_file), period=a.period)
    except (EnvError, B.BlockError) as e:
        print(f"pnr gls: error: {e}", file=sys.stderr)
        return 2
    dt = time.time() - t0
    b = B.load()
    n = min(r["checked"].values())
    if r["ok"]:
        summary = (f"{a.corner} SDF, clk {r['period']} ns: TAP0..{b.taps - 1} and TAP0_N..{b.taps - 1}_N == PRBS7 "
                   f"x^7+x^6+1 (seed {b.seed:#04x}) for >= {n} bits each (2 periods), taps one symbol apart; "
                   f"{r['scan_bits']} scan bits through the scan flop to TAP{b.taps - 1}; "
                   f"wire delays <= {r['dropped'] * 1000:.0f} ps not annotated (Icarus)")
    else:
        summary = f"{a.corner}: {len(r['problems'])} mismatch(es): " + "; ".join(r["problems"][:4])
    print(("[pnr gls] " if r["ok"] else "[pnr gls] FAIL ") + summary + f"  [{dt:.1f} s, log {r['log']}]")
    if not a.no_record:
        record(f"pnr_gls_{a.corner}", b.top, r["ok"], summary[:500], r["log"], dt, period=r["period"])
    return 0 if r["ok"] else (1 if a.no_record else EXIT_RECORDED)


if __name__ == "__main__":
    sys.exit(main())
