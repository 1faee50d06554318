"""The model-vs-silicon check: the cell's Verilog model (Icarus) and ngspice on its extracted
netlist must give the same output sequence for the same input vectors, with full logic levels.

Vectors: the cell description's `vectors` (a list of {pin: 0/1} steps, each held for one step
period), or for combinational cells every input state in Gray order and back, so every
single-input transition is exercised in both directions.
Compared: the level at 90 % of each step, and no glitch: where the model holds an output at one
level from a step's sample to the next, ngspice's output stays within 10 % of VDD of that rail
over the whole interval (an asynchronous reset that lets a clock edge through fails here).

    python -m gtl.logicsim CELL CORNER [--netlist FILE] [--verilog FILE]
CORNER: a name from corners.yaml (gtl/corners.py), e.g. tt27 (mos_tt, 1.20 V, 27 C) or ss125
(mos_ss, 1.08 V, 125 C), the table's set 'ci'; or an explicit mos:vdd:temp (the sweep, make corners).
"""
from __future__ import annotations

import argparse
import json
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import cells as C
from . import corners as K
from . import spice
from .env import kit_path, require_tool
from .pex import subckt_ports

LOAD_F = 5e-15        # each output loaded with 5 fF
SLEW = 50e-12         # input 0-100 % ramp
LEVEL_OK = 0.10       # a logic level must be within 10 % of VDD of its rail
STOP_RTOL = 1e-9      # a waveform must reach the stop time (ngspice's last point is tstop to rounding)


def corner(name: str) -> dict:
    """A named corner of corners.yaml (tt27, ss125, ...) or an explicit 'mos:vdd:temp'."""
    if ":" not in name:
        c = K.corner(name)                     # CornerError (a ValueError) names the known ones
        return dict(mos=c.mos, vdd=c.vdd, temp=c.temp)
    try:
        mos, vdd, temp = name.split(":")
        return dict(mos=mos, vdd=float(vdd), temp=float(temp))
    except ValueError:
        raise ValueError(f"unknown corner '{name}': give a name from corners.yaml "
                         f"({', '.join(K.names())}) or mos:vdd:temp") from None


def gray_vectors(inputs: list[str]) -> list[dict]:
    n = len(inputs)
    seq = [i ^ (i >> 1) for i in range(2 ** n)]
    seq = seq + seq[::-1][1:] if n else []
    out = []
    for g in seq:
        out.append({p: (g >> k) & 1 for k, p in enumerate(inputs)})
    return out


def vectors_for(cell: C.Cell) -> list[dict]:
    if cell.vectors:
        vecs, state = [], {}
        for v in cell.vectors:
            state = dict(state, **{k: int(x) for k, x in v.items()})
            missing = [p for p in cell.inputs if p not in state]
            if missing:
                raise C.SpecError(f"{cell.name}: vector {len(vecs)} leaves {missing} undefined")
            vecs.append(dict(state))
        return vecs
    return gray_vectors(cell.inputs)


def model_outputs(cell: C.Cell, vecs: list[dict], verilog: Path | None = None, step_ns=1.0) -> list[dict]:
    """Run the Verilog model in Icarus; return the outputs sampled at the end of each step."""
    require_tool("iverilog")
    verilog = Path(verilog or cell.verilog)
    ports = ", ".join(f".{p}({p})" for p in list(cell.pins))
    lines = ["`timescale 1ns/10ps", "module tb;"]
    lines += [f"  reg {p};" for p in cell.inputs]
    lines += [f"  wire {p};" for p in cell.outputs]
    lines.append(f"  {cell.name} dut({ports});")
    lines.append("  initial begin")
    fmt = " ".join("%b" for _ in cell.outputs)
    args = ", ".join(cell.outputs)
    for v in vecs:
        lines.append("    " + " ".join(f"{p} = 1'b{v[p]};" for p in cell.inputs))
        lines.append(f"    #{step_ns * 0.9:.3f} $display(\"V {fmt}\", {args}); #{step_ns * 0.1:.3f};")
    lines += ["    $finish;", "  end", "endmodule"]
    udp = kit_path("libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")
    with tempfile.TemporaryDirectory(prefix="gtl_iv_") as td:
        tb = Path(td) / "tb.v"
        tb.write_text("\n".join(lines) + "\n")
        vvp = Path(td) / "tb.vvp"
        p = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(tb), str(verilog), str(udp)],
                           capture_output=True, text=True)
        if p.returncode:
            raise RuntimeError(f"{cell.name}: iverilog failed on {verilog.name}: {p.stderr.strip()[:400]}")
        p = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    rows = [l.split()[1:] for l in p.stdout.splitlines() if l.startswith("V ")]
    if len(rows) != len(vecs):
        raise RuntimeError(f"{cell.name}: model printed {len(rows)} samples for {len(vecs)} vectors")
    return [dict(zip(cell.outputs, r)) for r in rows]


def spice_outputs(cell: C.Cell, vecs: list[dict], netlist: Path, cor: dict, step=1e-9):
    """ngspice on the extracted netlist; returns sample_steps() of its waveforms."""
    ports = subckt_ports(netlist, cell.name)
    known = set(cell.pins) | {"VDD", "VSS"}
    extra = [p for p in ports if p not in known]
    if extra:
        raise RuntimeError(f"{cell.name}: extracted netlist has unexpected port(s) {extra}")
    vdd = cor["vdd"]
    src = []
    for p in cell.inputs:
        pts = []
        prev = None
        for i, v in enumerate(vecs):
            t0 = i * step
            val = v[p] * vdd
            if prev is None:
                pts.append((0.0, val))
            elif val != prev:
                pts.append((t0, prev))
                pts.append((t0 + SLEW, val))
            prev = val
        pwl = " ".join(f"{t:.4e} {x:.4f}" for t, x in pts)
        src.append(f"V{p} {p} 0 PWL({pwl})")
    loads = [f"C{p} {p} 0 {LOAD_F:.3e}" for p in cell.outputs]
    tstop = len(vecs) * step
    probe = " ".join(f"v({p})" for p in cell.outputs)
    deck = f"""* {cell.name} logic check
{spice.model_lines(cor['mos'])}
.include {Path(netlist).resolve()}
.temp {cor['temp']}
.option reltol=1e-3
VDD VDD 0 {vdd}
VSS VSS 0 0
{chr(10).join(src)}
X1 {' '.join(ports)} {cell.name}
{chr(10).join(loads)}
.control
set wr_singlescale
set wr_vecnames
tran 5p {tstop:.4e}
wrdata out.txt {probe}
.endc
.end
"""
    r = spice.run(deck, tag=f"{cell.name} logic sim")
    d = r["data"]["out.txt"]
    return sample_steps(d[:, 0], d[:, 1:], len(vecs), step, tstop, cell.outputs, vdd)


def sample_steps(t, y, nvec: int, step: float, tstop: float, outputs: list[str], vdd: float):
    """Sample the waveforms (t, one column of y per output) at each step: returns (logic values,
    voltages) at 90 % of each step, per step the lowest / highest voltage of each output from the
    previous sample on ({p: (vmin, vmax)}), and the problems that leave a step unjudged: a waveform
    that stops before tstop (np.interp would hold its last value), a step with no sample."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float).reshape(len(t), len(outputs))
    problems = []
    if not len(t) or not t[-1] >= tstop * (1 - STOP_RTOL):
        end = t[-1] * 1e9 if len(t) else float("nan")
        problems.append(f"waveform stops at {end:.6g} ns, before the stop time {tstop * 1e9:.6g} ns")
    logic, volts, spans = [], [], []
    for i in range(nvec):
        lo_t, hi_t = (i - 0.1) * step, (i + 0.9) * step
        sel = (t >= lo_t) & (t <= hi_t)
        if not sel.any():
            problems.append(f"step {i}: no sample between {lo_t * 1e9:.4g} and {hi_t * 1e9:.4g} ns")
        spans.append({p: (float(y[sel, k].min()), float(y[sel, k].max())) if sel.any() else (None, None)
                      for k, p in enumerate(outputs)})
        ts = (i + 0.9) * step
        row_l, row_v = {}, {}
        for k, p in enumerate(outputs):
            v = float(np.interp(ts, t, y[:, k])) if len(t) else float("nan")
            row_v[p] = v
            row_l[p] = "1" if v >= (1 - LEVEL_OK) * vdd else "0" if v <= LEVEL_OK * vdd else "x"
        logic.append(row_l)
        volts.append(row_v)
    return logic, volts, spans, problems


def check(cell: C.Cell, corner_name: str, netlist: Path, verilog: Path | None = None) -> dict:
    cor = corner(corner_name)
    vecs = vectors_for(cell)
    step = float(cell.spec.get("sim_step_ns", 1.0)) * 1e-9
    want = model_outputs(cell, vecs, verilog, step_ns=step * 1e9)
    got, volts, spans, problems = spice_outputs(cell, vecs, netlist, cor, step=step)
    return judge(cell, vecs, want, got, volts, spans, problems, cor["vdd"], corner_name)


def judge(cell, vecs, want, got, volts, spans, problems, vdd, corner_name="") -> dict:
    """The verdict from the model's outputs and the sampled waveforms: every step sampled and the
    waveform complete (else the step is not judged, and that fails), levels equal, no glitch."""
    mism = list(problems)
    glitches = []
    # glitch check: where the model holds an output at the same level from one sample to the next,
    # the extracted cell's output must stay within LEVEL_OK of that rail over the whole interval
    for i in range(1, len(vecs)):
        for p in cell.outputs:
            w0, w1 = want[i - 1][p], want[i][p]
            if w0 != w1 or w1 not in "01":
                continue
            lo, hi = spans[i][p]
            if lo is None:
                continue        # a step with no sample: already a problem (sample_steps)
            if w1 == "1" and lo < (1 - LEVEL_OK) * vdd:
                glitches.append(f"step {i} inputs {vecs[i]}: {p} held 1 by the model dips to {lo:.3f} V")
            if w1 == "0" and hi > LEVEL_OK * vdd:
                glitches.append(f"step {i} inputs {vecs[i]}: {p} held 0 by the model rises to {hi:.3f} V")
    for i, (w, g) in enumerate(zip(want, got)):
        for p in cell.outputs:
            if w[p] not in "01":
                continue        # the model leaves it unknown (before reset): no claim
            if g[p] != w[p]:
                mism.append(f"step {i} inputs {vecs[i]}: {p} model={w[p]} spice={volts[i][p]:.3f} V")
    compared = sum(1 for w in want for p in cell.outputs if w[p] in "01")
    mism += glitches
    return {"cell": cell.name, "corner": corner_name, "ok": not mism and compared > 0,
            "problems": list(problems),
            "vectors": len(vecs), "compared": compared, "mismatches": mism[:10], "glitches": len(glitches),
            "vmin_high": min([v[p] for w, v in zip(want, volts) for p in cell.outputs if w[p] == "1"], default=None),
            "vmax_low": max([v[p] for w, v in zip(want, volts) for p in cell.outputs if w[p] == "0"], default=None)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("corner")
    ap.add_argument("--netlist")
    ap.add_argument("--verilog")
    ap.add_argument("--json")
    a = ap.parse_args(argv)
    try:
        cell = C.get(a.cell)
        corner(a.corner)
    except (C.SpecError, ValueError) as e:      # K.CornerError is a ValueError
        print(f"logicsim: error: {e}", file=sys.stderr)
        return 2
    netlist = Path(a.netlist or cell.build / f"{cell.name}.pex.spice")
    if not netlist.is_file():
        print(f"logicsim: error: {cell.name}: extracted netlist {netlist} missing (run make pex)", file=sys.stderr)
        return 2
    r = check(cell, a.corner, netlist, Path(a.verilog) if a.verilog else None)
    if a.json:
        Path(a.json).write_text(json.dumps(r, indent=1))
    if r["ok"]:
        print(f"SIM {cell.name} {a.corner}: model == extracted over {r['vectors']} vectors "
              f"({r['compared']} samples; high >= {r['vmin_high']:.3f} V, low <= {r['vmax_low']:.3f} V)")
        return 0
    print(f"SIM {cell.name} {a.corner}: MISMATCH ({len(r['mismatches'])} shown)")
    for m in r["mismatches"]:
        print("   " + m)
    return 1


if __name__ == "__main__":
    sys.exit(main())
