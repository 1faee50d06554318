"""Parasitic extraction of a tap block with Magic (R and C, flat), and the npn13G2 fix-up.

    python -m gtl.blockpex <block>       -> build/blocks/<block>/<block>.pex.spice

Magic with the kit's magicrc (magic/pex_block.tcl: `ext2spice hierarchy off`, because the block's
PCell instances are named like the kit's model subcircuits -- rppd, npn13G2 -- and must not become
.subckts).  The flat netlist is wrapped in `.subckt <block> <ports>` in the schematic's port order.

Known kit problems in Magic's npn13G2 extraction (IHP-Open-PDK#994: the npn13G2 emitter is left
unconnected and Nx is not extracted; #1010: we/le swapped) are repaired here, and only here, from
the kit's KLayout LVS of the same layout (build/blocks/<block>/lvs/*_extracted.cir, which a passing
blk_lvs has already matched against the hand-written schematic): for every npn13G2 in the Magic
netlist, found by its collector net, the dangling emitter node is renamed to the LVS emitter net and
the device gets the LVS Nx (the ngspice model scales with Nx only).  A Magic npn whose collector is
not found in the LVS netlist is an error, not a guess.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from .env import ROOT, EnvError, kit_path, require_tool


class PexError(RuntimeError):
    pass


def magic_flat(gds: Path, cell: str, cdl: Path | None, log: Path) -> str:
    require_tool("magic")
    rc = kit_path("libs.tech/magic/ihp-sg13g2.magicrc")
    with tempfile.TemporaryDirectory(prefix="gtl_bpex_") as td:
        out = Path(td) / f"{cell}.flat.spice"
        env = dict(os.environ, PDK="ihp-sg13g2", GTL_GDS=str(Path(gds).resolve()), GTL_CELL=cell, GTL_OUT=str(out))
        if cdl:
            env["GTL_CDL"] = str(Path(cdl).resolve())
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc),
                            str(ROOT / "magic" / "pex_block.tcl")], cwd=td, env=env, capture_output=True,
                           text=True, timeout=900)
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
    body, floating = drop_floating(body, set(b.pins))
    if floating:
        notes.append(f"dropped the capacitors of {len(floating)} node(s) with no DC path ({', '.join(sorted(floating)[:4])})")
    ports = list(b.pins)
    head = [f"* {b.name}: Magic RC extraction (magic/pex_block.tcl, flat) of {gds.name}",
            "* fix-ups (npn13G2 from the kit LVS, IHP-Open-PDK#994/#1010; floating nodes): " + ("; ".join(notes) or "none"),
            f".subckt {b.name} {' '.join(ports)}"]
    net = "\n".join(head + body + [f".ends {b.name}", ""])
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(net)
    tmp.replace(out)
    info = {"R": sum(1 for ln in body if re.match(r"^R", ln)), "C": sum(1 for ln in body if re.match(r"^C", ln)),
            "devices": sum(1 for ln in body if re.match(r"^X", ln)), "fixups": notes}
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
