"""Parasitic extraction of a tap block with Magic (R and C, flat), and the npn13G2 fix-up.

    python -m gtl.blockpex <block>       -> build/blocks/<block>/<block>.pex.spice

Magic with the kit's magicrc (magic/pex_block.tcl: `ext2spice hierarchy off`, because the block's
PCell instances are named like the kit's model subcircuits -- rppd, npn13G2 -- and must not become
.subckts).  The flat netlist is wrapped in `.subckt <block> <ports>` in the schematic's port order.

Known kit problems in Magic's npn13G2 extraction (IHP-Open-PDK#994: the npn13G2 emitter is left
unconnected and Nx is not extracted; #1010: we/le swapped) are repaired here, and only here, from
the kit's KLayout LVS of the same layout (build/blocks/<block>/lvs/*_extracted.cir, which a passing
blk_lvs has already matched against the layout-independent schematic): for every npn13G2 in the Magic
netlist, found by its collector net, the dangling emitter node is renamed to the LVS emitter net and
the device gets the LVS Nx (the ngspice model scales with Nx only).  A Magic npn whose collector is
not found in the LVS netlist is an error, not a guess.

Multi-finger MOS (fix_fingers): Magic writes every finger of an SG13_dev nmos/pmos PCell as its own
ng=1 device.  The kit's PSP card is not finger-additive: its outer-fringe capacitance is
`cfrw = 2e-16 / ng` (sg13g2_moslv_parm.lib), so N separate ng=1 fingers carry N times the gate-to-S/D
fringe that the kit's model gives the drawn device (one PCell, ng = N, as the layout-independent CDL and the
kit LVS describe it): a 20 um / ng=10 nmos has Cgg 30.5 fF as ng=10 and 37.7 fF as ten ng=1 fingers
(same DC current).  Magic also writes a shared S/D node's area on one finger and as=0 on the others,
and the kit card reads as=0 as "not given, compute the default" -- the zero-area fingers get a second,
invented junction (and the second instance of a placed cell gets all zeros).  So the fingers of one
device -- same model, L and finger width, same gate, bulk and {drain, source} nets (Magic's .tN/.nN
subnodes of one net count as that net) -- are rewritten as N equal shares of the ng=N device:
`w=N*wf ng=N m=1/N` each, every finger keeping its own terminal nodes (and so the extracted R network),
with the device's AS/AD/PS/PD taken from the kit LVS extraction of the same layout (KLayout, the device
of that model, L and total W; the shares sum exactly to the ng=N device).  A device with no LVS
counterpart, or an ambiguous one, is an error, not a guess.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

from .env import ROOT, EnvError, kit_path, require_tool


class PexError(RuntimeError):
    pass


def magic_flat(gds: Path, cell: str, cdl: Path | None, log: Path) -> str:
    require_tool("magic")
    rc = kit_path("libs.tech/magic/ihp-sg13g2.magicrc")
    if cdl and not Path(cdl).is_file():
        raise PexError(f"PEX {cell}: schematic {cdl} missing")
    with tempfile.TemporaryDirectory(prefix="gtl_bpex_") as td:
        out = Path(td) / f"{cell}.flat.spice"
        env = dict(os.environ, PDK="ihp-sg13g2", GTL_GDS=str(Path(gds).resolve()), GTL_CELL=cell, GTL_OUT=str(out))
        if cdl:
            env["GTL_CDL"] = str(Path(cdl).resolve())
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc),
                            str(ROOT / "magic" / "pex_block.tcl")], cwd=td, env=env, capture_output=True,
                           text=True)
        log.write_text(p.stdout + p.stderr)
        if not out.is_file():
            raise PexError(f"PEX {cell}: Magic wrote no netlist (rc={p.returncode}); see {log}")
        text = out.read_text()
        if f"created from {cell}.ext" not in text:
            raise PexError(f"PEX {cell}: Magic extracted another cell (header: {text.splitlines()[0][:80]}); see {log}")
        return text


def lvs_npn(extracted: Path) -> dict[str, dict]:
    """collector net -> {'e': emitter net, 'nx': Nx} from the kit LVS's extracted netlist (top circuit)."""
    out = {}
    text = extracted.read_text().replace("\n+", " ")
    for ln in text.splitlines():
        m = re.match(r"^Q\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13G2\b(.*)$", ln, re.I)
        if m:
            nx = re.search(r"\bNx=(\d+)", m.group(5))
            out[m.group(1).replace("\\", "")] = {"b": m.group(2), "e": m.group(3).replace("\\", ""),
                                                 "nx": int(nx.group(1)) if nx else 1}
    return out


def fix_npn(lines: list[str], lvs: dict[str, dict]) -> tuple[list[str], list[str]]:
    """Rewrite Magic's npn13g2 cards from the LVS extraction; returns (lines, notes)."""
    rename, notes, out = {}, [], []
    for ln in lines:
        m = re.match(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13g2\b.*$", ln, re.I)
        if not m:
            out.append(ln)
            continue
        inst, c, b, e, s = m.groups()
        key = c.split(".")[0]
        if key not in lvs:
            raise PexError(f"npn13g2 {inst}: collector net {c} not among the LVS npn13G2 collectors {sorted(lvs)}")
        ref = lvs[key]
        if e != ref["e"]:
            rename[e] = ref["e"]
        out.append(f"{inst} {c} {b} {ref['e']} {s} npn13G2 Nx={ref['nx']}")
        notes.append(f"{inst}: C={key} E {e}->{ref['e']} Nx={ref['nx']}")
    if rename:
        pat = re.compile(r"(?<!\S)(" + "|".join(re.escape(k) for k in rename) + r")(?!\S)")
        out = [pat.sub(lambda mm: rename[mm.group(1)], ln) for ln in out]
        # a capacitor between two nodes that became one is dropped
        out = [ln for ln in out if not (re.match(r"^C\S*\s+(\S+)\s+(\S+)\s", ln)
                                         and ln.split()[1] == ln.split()[2])]
    return out, notes


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def _si(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v.strip())
    if not m:
        raise PexError(f"cannot read the value {v!r}")
    mult = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    suf = m.group(2).lower()
    if suf.startswith("meg"):
        return float(m.group(1)) * 1e6
    if suf[:1] not in mult:
        raise PexError(f"cannot read the value {v!r}")
    return float(m.group(1)) * mult[suf[:1]]


def _net(node: str) -> str:
    """Magic's extresist subnode (net.t3, net.n12) -> its net."""
    return re.sub(r"\.[tn]\d+$", "", node)


def lvs_mos(extracted: Path) -> dict[tuple, set]:
    """(model, L um, W um) -> {(AS, AD, PS, PD)} of every MOS in the kit LVS's extracted netlist (all
    circuits: the placed row cells are subcircuits there)."""
    out: dict[tuple, set] = {}
    text = extracted.read_text().replace("\n+", " ")
    for ln in text.splitlines():
        t = ln.split()
        if len(t) < 6 or not t[0].upper().startswith("M") or t[5].lower() not in MOS_MODELS:
            continue
        p = {k.upper(): _si(v) for k, v in (x.split("=", 1) for x in t[6:] if "=" in x)}
        if not all(k in p for k in ("L", "W", "AS", "AD", "PS", "PD")):
            raise PexError(f"kit LVS device without L/W/AS/AD/PS/PD: {ln.strip()[:120]}")
        key = (t[5].lower(), round(p["L"] * 1e6, 4), round(p["W"] * 1e6, 4))
        out.setdefault(key, set()).add(tuple(round(p[k], 18) for k in ("AS", "AD", "PS", "PD")))
    return out


def fix_fingers(lines: list[str], lvs: dict[tuple, set]) -> tuple[list[str], list[str]]:
    """Magic's ng=1 fingers of one multi-finger MOS -> N shares of the ng=N device (module doc)."""
    devs, groups = {}, {}
    for i, ln in enumerate(lines):
        t = ln.split()
        if len(t) < 6 or not t[0].upper().startswith("X") or t[5].lower() not in MOS_MODELS:
            continue
        p = {k.lower(): v for k, v in (x.split("=", 1) for x in t[6:] if "=" in x)}
        if "ng" in p and int(float(p["ng"])) != 1 or "m" in p and _si(p["m"]) != 1:
            raise PexError(f"Magic MOS with ng/m already set: {ln.strip()[:120]}")
        d, g, s, b = t[1:5]
        w, l = _si(p["w"]), _si(p["l"])
        key = (t[5].lower(), round(l * 1e6, 4), round(w * 1e6, 4), _net(g), _net(b), frozenset((_net(d), _net(s))))
        devs[i] = (t[0], d, g, s, b, t[5], w, l)
        groups.setdefault(key, []).append(i)
    out = list(lines)
    notes = []
    for key, idx in groups.items():
        model, lum, wfum = key[:3]
        n = len(idx)
        wtot = round(wfum * n, 4)
        areas = lvs.get((model, lum, wtot))
        if not areas:
            raise PexError(f"{model} L={lum}u: {n} Magic finger(s) of W={wfum}u (gate {key[3]}) make W={wtot}u; "
                           f"the kit LVS extraction has no such device (have {sorted(k for k in lvs if k[0] == model)})")
        if len(areas) != 1:
            raise PexError(f"{model} L={lum}u W={wtot}u: the kit LVS extraction gives several junction sets {sorted(areas)}")
        a_s, a_d, p_s, p_d = next(iter(areas))
        for i in idx:
            name, d, g, s, b, mdl, w, l = devs[i]
            out[i] = (f"{name} {d} {g} {s} {b} {mdl} w={w * n:.6g} l={l:.6g} ng={n} m={1.0 / n:.12g} "
                      f"as={a_s:.6g} ad={a_d:.6g} ps={p_s:.6g} pd={p_d:.6g}")
        if n > 1:
            notes.append(f"{model} W={wtot}u L={lum}u gate {key[3]}: {n} fingers -> ng={n}")
    return out, notes


def drop_floating(lines: list[str], ports: set[str]) -> tuple[list[str], set[str]]:
    """Nodes that only capacitors touch (Magic gives the body of each rppd its own node, joined to
    nothing but its neighbours by coupling capacitors) have no DC path and stop ngspice's operating
    point ('timestep too small'); their capacitors (a few tenths of a fF) are dropped."""
    dc = set()
    for ln in lines:
        t = ln.split()
        if not t or t[0][0] in "Cc":
            continue
        if t[0][0] in "Rr":
            dc.update(t[1:3])
        elif t[0][0] in "Xx":
            dc.update(x for x in t[1:] if "=" not in x)
    dc |= ports
    dc.add("0")
    out, floating = [], set()
    for ln in lines:
        t = ln.split()
        if t and t[0][0] in "Cc" and (t[1] not in dc or t[2] not in dc):
            floating.update(x for x in t[1:3] if x not in dc)
            continue
        out.append(ln)
    return out, floating


DEVICE = re.compile(r"^\$?\[?(sg13_\w+|npn13G2\w*|rppd|rhigh|rsil|cap_cmim)\]?$", re.I)


def _model(tokens: list[str]) -> str | None:
    return next((DEVICE.match(t).group(1) for t in tokens if DEVICE.match(t)), None)


def schematic_devices(text: str, top: str) -> dict[str, int]:
    """Devices of `top` in a CDL, per model, counted as Magic extracts them: a MOS with m=M ng=N is
    M*N fingers; npn13G2 (any Nx), rppd/rhigh/rsil and cap_cmim one each (times m); an instance of a
    subcircuit defined in the same text counts that subcircuit's devices (flattened)."""
    text = text.replace("\n+", " ")
    subs = {m.group(1): m.group(2) for m in
            re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)}
    if top not in subs:
        raise PexError(f"no .subckt {top} in the schematic")

    def count(name: str, depth: int) -> Counter:
        if depth > 20:
            raise PexError(f"subcircuit nesting too deep at {name}")
        n = Counter()
        for ln in subs[name].splitlines():
            w = ln.split()
            if not w or w[0][0] in "*.":
                continue
            kv = {k.lower(): v for k, v in (t.split("=", 1) for t in w if "=" in t)}
            model = _model(w[1:])
            if model is None:
                sub = next((t for t in reversed(w[1:]) if "=" not in t), None)
                if w[0][0] in "Xx" and sub in subs:
                    n.update({k: v * int(float(kv.get("m", 1))) for k, v in count(sub, depth + 1).items()})
                    continue
                raise PexError(f"{name}: device line '{ln.strip()[:60]}' has no known model or subcircuit")
            k = int(float(kv.get("m", 1)))
            if model.lower().startswith("sg13_"):
                k *= int(float(kv.get("ng", 1)))
            n[model] += k
        return n
    return dict(count(top, 0))


def extracted_devices(body: list[str]) -> dict[str, int]:
    """Device lines of a flat Magic netlist per model (one line per MOS finger); an X line of no
    known model counts under its last token, so it differs from the schematic."""
    n = Counter()
    for ln in body:
        w = ln.split()
        if not w or w[0][0] not in "Xx":
            continue
        n[_model(w[1:]) or next((t for t in reversed(w) if "=" not in t), "?")] += 1
    return dict(n)


def judge(info: dict) -> tuple[bool, str]:
    """blk_pex's verdict from extract()'s info: the devices per model equal the schematic's, and at
    least one parasitic R and one C were extracted."""
    got, want = info.get("by_model") or {}, info.get("schematic") or {}
    probs = []
    if not want:
        probs.append("the schematic has no device: nothing to compare")
    if got != want:
        keys = sorted(set(got) | set(want))
        probs.append("extracted devices differ from the schematic's: " +
                     ", ".join(f"{k} {got.get(k, 0)} vs {want.get(k, 0)}" for k in keys if got.get(k, 0) != want.get(k, 0)))
    if not info.get("R"):
        probs.append("no parasitic R extracted")
    if not info.get("C"):
        probs.append("no parasitic C extracted")
    if probs:
        return False, "; ".join(probs)
    return True, (f"Magic RC: {info['R']} R, {info['C']} C; {info['devices']} devices = schematic "
                  f"({', '.join(f'{k} x{v}' for k, v in sorted(got.items()))})")


def extract(b, out: Path | None = None, gds: Path | None = None) -> tuple[Path, dict]:
    from .blocks import lvs_netlist
    gds = Path(gds or b.gds)
    out = Path(out or b.pex_netlist)
    out.parent.mkdir(parents=True, exist_ok=True)
    cdl = lvs_netlist(b)
    text = magic_flat(gds, b.name, cdl, out.with_suffix(".log"))
    body = [ln for ln in text.splitlines() if ln.strip() and not ln.startswith("*")
            and not ln.lower().startswith((".subckt", ".ends", ".end"))]
    notes = []
    if any(re.search(r"\snpn13g2\b", ln, re.I) for ln in body):
        ext = sorted((b.build / "lvs").glob("*_extracted.cir"))
        if not ext:
            raise EnvError(f"{b.name}: the npn13G2 fix-up needs the kit LVS extraction (run blk_lvs first)")
        body, notes = fix_npn(body, lvs_npn(ext[0]))
    if any(len(ln.split()) > 5 and ln.split()[5].lower() in MOS_MODELS for ln in body if ln[:1] in "Xx"):
        ext = sorted((b.build / "lvs").glob("*_extracted.cir"))
        if not ext:
            raise EnvError(f"{b.name}: the MOS finger fix-up needs the kit LVS extraction (run blk_lvs first)")
        body, fnotes = fix_fingers(body, lvs_mos(ext[0]))
        notes += [f"{len(fnotes)} multi-finger MOS as ng=N shares (kit cfrw/ng, LVS junctions)"] if fnotes else []
    body, floating = drop_floating(body, set(b.pins))
    if floating:
        notes.append(f"dropped the capacitors of {len(floating)} node(s) with no DC path ({', '.join(sorted(floating)[:4])})")
    ports = list(b.pins)
    head = [f"* {b.name}: Magic RC extraction (magic/pex_block.tcl, flat) of {gds.name}",
            "* fix-ups (npn13G2 from the kit LVS, IHP-Open-PDK#994/#1010; MOS fingers; floating nodes): " + ("; ".join(notes) or "none"),
            f".subckt {b.name} {' '.join(ports)}"]
    net = "\n".join(head + body + [f".ends {b.name}", ""])
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(net)
    tmp.replace(out)
    info = {"R": sum(1 for ln in body if re.match(r"^R", ln)), "C": sum(1 for ln in body if re.match(r"^C", ln)),
            "devices": sum(1 for ln in body if re.match(r"^X", ln)), "fixups": notes,
            "by_model": extracted_devices(body), "schematic": schematic_devices(cdl.read_text(), b.name)}
    return out, info


def main(argv=None):
    from .blocks import SpecError, get
    argv = argv if argv is not None else sys.argv[1:]
    if len(argv) != 1:
        print(__doc__)
        return 2
    try:
        out, info = extract(get(argv[0]))
    except (SpecError, EnvError, PexError) as e:
        print(f"blockpex: error: {e}", file=sys.stderr)
        return 2
    print(f"PEX {argv[0]}: {out} ({info['R']} R, {info['C']} C, {info['devices']} devices)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
