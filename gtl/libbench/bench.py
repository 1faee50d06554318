"""Run the independent bench on one cell at one corner -> build/libbench/<corner>/<cell>.json.

What is simulated (each a one-instance ngspice run on the cell's extracted netlist, in a process
pool, cached by content):
  * events (events.py): every input edge from every state of the cell (logic.py).  An edge that
    moves an output: at the table points events.GRID, the off-grid points OFF and, for the first
    event of each (pin, edge, outputs moved), the four grid points around each off-grid point (the
    bench's own interpolation error); the other events of that kind at GRID[0] and OFF.  An edge
    that moves no output (its energy is the pin's passive power): at the smallest load and the
    first slew, and for the first event of each pin and edge also at OFF_SLEW and its two grid
    neighbours.  The time step is bounded by TMAX, and by a tenth of the expected output edge
    where an output moves (tmax());
  * leakage: every state, settled (LEAK_T: the supply current of stacked and pass-gate nodes
    takes ~20 us to settle; the mean over the last LEAK_AVG, and the same mean LEAK_AVG earlier,
    which must agree within LEAK_SETTLED; Gear integration, whose long steps do not ring);
  * constraints (search.py) of a flop or latch at PAIR_POINTS (constrained, related slew) and
    pulses at PULSE_POINTS: every case of every scenario (each sensitising assignment of the other
    data pins, a clear pulse with the clock low and high, ...) at all of them, the data pins after
    the first (a scan flop's SCD, SCE) at the first point.
Table points are the committed Liberty's indices (the question the bench answers); the states,
edges and scenarios come from the cell's description, not from the Liberty.
"""
from __future__ import annotations

import json
import os
import time
from pathlib import Path

import numpy as np

from .. import cells as C
from .. import corners as K
from ..env import BUILD, ROOT
from ..liberty_read import parse_file
from . import events as E
from . import logic as L
from . import search as S
from . import sim

OUT = BUILD / "libbench"
OFF = [(0.05e-9, 0.015e-12), (0.45e-9, 0.085e-12)]      # (slew, load) off the table grid
OFF_SLEW = 0.45e-9
LEAK_T = 100e-6
LEAK_AVG = 10e-6
LEAK_SETTLED = 0.02
PAIR_POINTS = [(0, 0), "off"]                    # constraint index points; "off" below
PAIR_OFF = (0.25e-9, 0.08e-9)
PULSE_POINTS = [0, 1]
TMAX = 20e-12          # ngspice's largest time step: delays and energies converge (< 0.5 %) ...
TRANS_EST = (25e-12, 3.7e-9)   # ... but an output edge needs ~10 steps: its 20-80 % time, estimated as
                               # 25 ps + 3.7 ns per pF per unit drive, / 10 (a 25 ps edge read with
                               # 20 ps steps came out 23 % long; with 5 ps, 1 %)


def tmax(load: float, drive: int) -> float:
    est = TRANS_EST[0] + TRANS_EST[1] * (load / 1e-12) / max(1, drive)
    return max(2e-12, min(TMAX, est / 10))


def lib_path(corner: str) -> Path:
    return ROOT / "lib" / f"gtl_stdcell_{K.corner(corner).liberty}.lib"


def indices(corner: str, cell: str) -> dict:
    """The committed Liberty's table indices for the cell (ns / pF converted to s / F)."""
    lib = parse_file(lib_path(corner))
    c = lib.group("cell", cell)
    if c is None:
        raise sim.BenchError(f"{cell}: not in {lib_path(corner).name}")
    d = {}
    for t in c.walk("cell_rise"):
        d["slew"] = [x * 1e-9 for x in t.floats("index_1")]
        d["load"] = [x * 1e-12 for x in t.floats("index_2")]
        break
    for kind in ("rise_constraint", "fall_constraint"):
        for t in c.walk(kind):
            if len(t.floats("index_1")) and t.floats("index_2"):
                d["cons"] = [x * 1e-9 for x in t.floats("index_1")]
            elif t.floats("index_1"):
                d["pulse"] = [x * 1e-9 for x in t.floats("index_1")]
    if "slew" not in d:
        raise sim.BenchError(f"{cell}: no delay table in {lib_path(corner).name}")
    return d


# ------------------------------------------------------------------------------------------------
# work items (run in the pool)
# ------------------------------------------------------------------------------------------------
def _work(item: dict):
    key = sim.digest(json.dumps(item, sort_keys=True, default=str))
    f = OUT / "cache" / f"{key}.json"
    if f.is_file():
        return item["tag"], json.loads(f.read_text()), 0.0, True
    c0 = os.times()
    kind = item["kind"]
    if kind == "search":
        res = S.search(item["sc"])
    else:
        text = sim.deck(item["cell"], item["ports"], item["outputs"], item["corner"], item["inst"],
                        item["tstop"], item["tmax"], item.get("options", ""))
        data = sim.simulate(item["cell"], item["netlist"], text, item["tag"])
        res = E.measure(data, item["inst"]["m"]) if kind == "event" else _leak(data, item)
    c1 = os.times()
    sec = (c1.children_user + c1.children_system) - (c0.children_user + c0.children_system)
    res["cpu"] = sec
    sim._atomic(f, json.dumps(res))
    return item["tag"], res, sec, False


def _leak(data: dict, item: dict) -> dict:
    t = data["time"]
    vdd = item["vdd"]
    p = -vdd * data["i(vs)"]
    for pin in item["inputs"]:
        p = p - data[f"v({pin})"] * data[f"i(vi_{pin})"]
    T = float(t[-1])
    last = sim.mean(t, p, T - LEAK_AVG, T)
    before = sim.mean(t, p, T - 2 * LEAK_AVG, T - LEAK_AVG)
    return {"power": last, "before": before, "settled": abs(before - last) <= LEAK_SETTLED * abs(last)}


def pool(items: list, jobs: int, label: str) -> dict:
    out, n, t0 = {}, len(items), time.time()
    done = hits = 0
    cpu = 0.0

    def note(tag, res, sec, hit):
        nonlocal done, hits, cpu
        done += 1
        hits += hit
        cpu += res.get("cpu", 0.0)
        out[tag] = res
        if not hit and (done % 25 == 0 or done == n):
            print(f"  [libbench {label}] {done}/{n} runs ({time.time() - t0:.0f} s)", flush=True)
    if jobs <= 1:
        for it in items:
            note(*_work(it))
    else:
        from ..jobs import imap
        for _, r in imap(_work, items, jobs):
            note(*r)
    if hits:
        print(f"  [libbench {label}] {hits}/{n} runs from the cache", flush=True)
    return out, cpu, hits


# ------------------------------------------------------------------------------------------------
# plan
# ------------------------------------------------------------------------------------------------
def plan(cell: C.Cell, corner: str) -> list[dict]:
    logic = L.CellLogic.of(cell)
    net_path = cell.build / f"{cell.name}.pex.spice"
    if not net_path.is_file():
        raise sim.BenchError(f"{cell.name}: extracted netlist {net_path} missing (make pex)")
    netlist = net_path.read_text()
    ports = sim.ports(netlist, cell.name)
    ix = indices(corner, cell.name)
    slews, loads = ix["slew"], ix["load"]
    c = K.corner(corner)
    drive = cell.drive or 1
    base = dict(cell=cell.name, corner=corner, ports=ports, outputs=list(logic.outputs), netlist=netlist,
                vdd=c.vdd, inputs=list(logic.inputs))
    items = []
    seen = set()
    for ev in logic.events():
        sig = (ev.pin, ev.rise, tuple(sorted(ev.moves.items())))
        rep = sig not in seen
        seen.add(sig)
        if ev.moves:
            pts = E.plan_points(slews, loads, OFF, neighbours=rep)
            if not rep:
                pts = [p for p in pts if p[2] in ("g00", "o0", "o1")]
        else:
            pts = [(slews[0], loads[0], "s0")]
            if rep:
                i = int(np.searchsorted(slews, OFF_SLEW)) - 1
                pts += [(OFF_SLEW, loads[0], "os"), (slews[i], loads[0], f"s{i}"), (slews[i + 1], loads[0], f"s{i + 1}")]
        for s, ld, tag in pts:
            inst = E.build_instance(logic, corner, ev, s, ld, drive)
            items.append(dict(base, kind="event", tag=f"ev {ev.key} {tag}", inst=inst,
                              tstop=inst["m"]["tend"], tmax=tmax(ld, drive) if ev.moves else TMAX,
                              info=dict(pin=ev.pin, rise=ev.rise, state=ev.state, moves=ev.moves, slew=s, load=ld,
                                        pt=tag, after=ev.after)))
    for st in logic.states():
        waves = {p: sim.Wave(corner, c.vdd, 0) for p in logic.inputs}
        t = 0.3e-9
        for pin, val in logic.path(st):
            t += E.STEP * E.stretch(corner)
            waves[pin].ramp(t, val, E.PRE_SLEW)
        inst = {"wave": {p: w.text() for p, w in waves.items()}, "load": {o: loads[0] for o in logic.outputs}}
        key = " ".join(f"{k}={v}" for k, v in sorted(st.items()))
        items.append(dict(base, kind="leak", tag=f"leak [{key}]", inst=inst, tstop=LEAK_T, tmax=LEAK_AVG / 10,
                          options="method=gear",
                          info=dict(state=st, out=logic.out(st))))
    if logic.kind != "comb":
        cons = ix.get("cons") or []
        pulse = ix.get("pulse") or []
        if not cons or not pulse:
            raise sim.BenchError(f"{cell.name}: no constraint / pulse index in {lib_path(corner).name}")
        pair = []
        for p in PAIR_POINTS:
            pair.append((PAIR_OFF[0], PAIR_OFF[1], "off") if p == "off" else (cons[p[0]], cons[p[1]], f"g{p[0]}{p[1]}"))
        pts = {"pair": pair, "pulse": [(pulse[i], f"s{i}") for i in PULSE_POINTS]}
        for sc in S.scenarios(logic, cell, netlist, ports, corner, pts, loads[0]):
            items.append(dict(kind="search", tag=f"search {sc['name']}", sc=sc,
                              info={k: sc[k] for k in ("kind", "x", "x_rise", "c", "c_rise", "cslew", "rslew",
                                                       "tag", "case", "state", "out", "trigger")}))
    # the slowest runs first, so that the pool's last workers are not the long ones
    items.sort(key=lambda it: -(it["sc"]["cslew"] + it["sc"]["rslew"] + 1e-9 if it["kind"] == "search" else 0.0))
    return items


def run(cell_name: str, corner: str, jobs: int) -> dict:
    cell = C.get(cell_name)
    items = plan(cell, corner)
    t0 = time.time()
    res, cpu, hits = pool(items, jobs, f"{cell_name} {corner}")
    out = {"cell": cell_name, "corner": corner, "events": [], "leak": [], "constraints": [],
           "runs": len(items), "cpu": round(cpu, 1), "wall": round(time.time() - t0, 1), "jobs": jobs,
           "cores": os.cpu_count(), "cached": hits}
    for it in items:
        r = res[it["tag"]]
        rec = dict(it["info"], **{k: v for k, v in r.items() if k != "cpu"})
        out[{"event": "events", "leak": "leak", "search": "constraints"}[it["kind"]]].append(rec)
    bad = [f"{e['pin']}{'r' if e['rise'] else 'f'} {e['state']} {e['pt']}: {e['bad']}" for e in out["events"]
           if e.get("bad")]
    if bad:
        raise sim.BenchError(f"{cell_name} {corner}: the cell does not do what its description says "
                             f"({len(bad)} event(s)): " + "; ".join(bad[:4]))
    f = OUT / corner / f"{cell_name}.json"
    sim._atomic(f, json.dumps(out, indent=0, default=str))
    return out
