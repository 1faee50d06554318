"""The release-0.2 tap blocks (issue 8): registry, build and per-block checks.

blocks/blocks.yaml is the one description of each block (generator, size in sites x rows, generator
parameters, pins, bias nets); beside it lie the KLayout Ruby generators and the layout-independent
schematics blocks/<name>.cdl.  Layout and results go to build/blocks/<name>/ (never committed);
the LEF abstract is written to blocks/<name>.lef (committed, compared with the regenerated one).

    python -m gtl.blocks list                       the blocks and their sizes
    python -m gtl.blocks <check> <block> [--strict] one check on one block
    python -m gtl.blocks abut-all | drc-all         every block's abutment array / every block alone,
                                                    in one layout and one kit DRC run
    python -m gtl.blocks mk                         Make rules (build/blocks.mk)
checks: gds drc lvs deck abut pex ext (27 C typical + 125 C slow on the extracted netlist) lef
Each check records its verdict with gtl.check.record as blk_<check> (build/results/blk_<check>/
<block>.json).  Exit code 0 when the check ran (pass or fail in the record), 2 on bad input, 1 with
--strict when the check failed.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import tempfile
import time
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .env import BUILD, ROOT, EnvError, kit_path, kit_python, klayout_env, klayout_threads, pdk_root, require_tool

BLOCKS_DIR = ROOT / "blocks"
SPEC = BLOCKS_DIR / "blocks.yaml"
KINDS = {"bcml", "c3mos", "tail", "term", "decap"}
DIRS = {"input", "output", "inout"}
USES = {"signal", "power", "ground"}
CHECKS = ("gds", "drc", "lvs", "deck", "abut", "pex", "ext", "lef")
ROW_H, SITE_W = 3.78, 0.48


class SpecError(ValueError):
    pass


class BlockError(RuntimeError):
    pass


@dataclass
class Block:
    name: str
    kind: str
    generator: Path
    sites: int
    rows: int
    params: dict
    pins: dict                 # name -> (direction, use), schematic port order
    itail_ma: float | None = None  # mA: a design key of taps/design.yaml (2, 5) or a finger-scaled tail's 0.75 ...
    cells: list = field(default_factory=list)
    bias_nets: list = field(default_factory=list)
    symmetric: bool = False
    hbt: bool = False
    loads: str | None = None
    fingers_of: int | None = None  # a finger-scaled tail: the design tail (mA, taps/design.yaml key) it scales

    @property
    def design_ma(self) -> float | None:
        """The taps/design.yaml tail this block's circuit comes from: fingers_of, else itail_ma."""
        return self.fingers_of if self.fingers_of is not None else self.itail_ma

    @property
    def finger_scale(self) -> float:
        """itail_ma / design_ma: 1 for a design block, the fraction of the design's fingers otherwise."""
        return self.itail_ma / self.fingers_of if self.fingers_of is not None else 1.0

    @property
    def width(self) -> float:
        return round(self.sites * SITE_W, 3)

    @property
    def height(self) -> float:
        return round(self.rows * ROW_H, 3)

    @property
    def area(self) -> float:
        return round(self.width * self.height, 2)

    @property
    def cdl(self) -> Path:
        return BLOCKS_DIR / f"{self.name}.cdl"

    @property
    def lef(self) -> Path:
        return BLOCKS_DIR / f"{self.name}.lef"

    @property
    def build(self) -> Path:
        return BUILD / "blocks" / self.name

    @property
    def gds(self) -> Path:
        return self.build / f"{self.name}.gds"

    @property
    def pex_netlist(self) -> Path:
        return self.build / f"{self.name}.pex.spice"

    @property
    def lvs_cdl(self) -> Path:
        return self.build / f"{self.name}.lvs.cdl"

    def cell_gds(self, cell: str) -> Path:
        return BUILD / "cells" / cell / f"{cell}.gds"

    def gen_params(self) -> dict:
        p = dict(self.params, sites=self.sites, rows=self.rows)
        if "inverter" in p:
            p["inverter_gds"] = str(self.cell_gds(p["inverter"]))
        return p


def _load(path: Path = SPEC) -> dict[str, Block]:
    try:
        d = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise SpecError(f"{path}: malformed YAML: {e}") from None
    except OSError as e:
        raise SpecError(f"{path}: {e}") from None
    if not isinstance(d, dict) or not isinstance(d.get("blocks"), dict):
        raise SpecError(f"{path}: expected a mapping with 'blocks'")
    out = {}
    for name, b in d["blocks"].items():
        where = f"{path.name}: block {name}"
        if not name.startswith("gtl_"):
            raise SpecError(f"{where}: block names must start with gtl_")
        for k in ("kind", "generator", "sites", "rows", "params", "pins"):
            if k not in b:
                raise SpecError(f"{where}: missing '{k}'")
        if b["kind"] not in KINDS:
            raise SpecError(f"{where}: unknown kind '{b['kind']}' (known: {sorted(KINDS)})")
        if not isinstance(b["sites"], int) or b["sites"] <= 4:
            raise SpecError(f"{where}: sites must be an integer > 4")
        if not isinstance(b["rows"], int) or b["rows"] <= 0 or b["rows"] % 2:
            raise SpecError(f"{where}: rows must be an even positive integer (VSS lines at both edges)")
        gen = path.parent / b["generator"]
        if not gen.is_file():
            raise SpecError(f"{where}: generator {b['generator']} not found")
        ma = b.get("itail_ma")
        if ma is not None and (isinstance(ma, bool) or not isinstance(ma, (int, float)) or ma <= 0):
            raise SpecError(f"{where}: itail_ma must be a positive number of mA, got {ma!r}")
        fo = b.get("fingers_of")
        if fo is not None:
            if b["kind"] != "tail":
                raise SpecError(f"{where}: fingers_of applies to tail blocks only (kind {b['kind']})")
            if isinstance(fo, bool) or not isinstance(fo, int) or ma is None or not 0 < ma < fo:
                raise SpecError(f"{where}: fingers_of must be the design tail (integer mA) above itail_ma, "
                                f"got fingers_of {fo!r}, itail_ma {ma!r}")
        pins = {}
        for pn, du in b["pins"].items():
            if not (isinstance(du, list) and len(du) == 2 and du[0] in DIRS and du[1] in USES):
                raise SpecError(f"{where}: pin {pn}: expected [direction, use], got {du!r}")
            pins[pn] = tuple(du)
        out[name] = Block(name=name, kind=b["kind"], generator=gen, sites=b["sites"], rows=b["rows"],
                          params=dict(b["params"]), pins=pins, itail_ma=b.get("itail_ma"),
                          cells=list(b.get("cells") or []), bias_nets=list(b.get("bias_nets") or []),
                          symmetric=bool(b.get("symmetric")), hbt=bool(b.get("hbt")),
                          loads=b.get("loads"), fingers_of=fo)
    for b in out.values():
        if b.loads and (b.loads not in out or out[b.loads].kind != "term"):
            raise SpecError(f"{path.name}: block {b.name}: loads '{b.loads}' is not a term block")
    return out


def all_blocks() -> dict[str, Block]:
    return _load()


def get(name: str) -> Block:
    bl = all_blocks()
    if name not in bl:
        raise SpecError(f"unknown block '{name}'; known: {', '.join(bl)}")
    return bl[name]


# ------------------------------------------------------------------------------------------ build

def run_generator(gen: Path, cell: str, out: Path, params: dict) -> Path:
    """A KLayout Ruby generator (klayout -zz -r gen -rd cell= -rd out= -rd params=<json>) into `out`,
    atomically: a failed run leaves nothing (its log beside out, <out>.gen.log)."""
    require_tool("klayout")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.stem + f".tmp{os.getpid()}.gds")
    cmd = ["klayout", "-zz", "-r", str(gen), "-rd", f"cell={cell}", "-rd", f"out={tmp}",
           "-rd", f"params={json.dumps(params)}"]
    with tempfile.TemporaryDirectory(prefix="gtl_kl_") as td:
        r = subprocess.run(cmd, env=klayout_env(td), capture_output=True, text=True)
    log = out.with_suffix(".gen.log")
    log.write_text(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    err = [ln for ln in (r.stdout + r.stderr).splitlines() if "GTL-GEN-ERROR" in ln or "Error" in ln]
    if r.returncode != 0 or not tmp.is_file() or err:
        tmp.unlink(missing_ok=True)
        msg = err[0] if err else f"klayout exited {r.returncode}"
        raise BlockError(f"{cell}: generator {Path(gen).name} failed: {msg} (log {log})")
    tmp.replace(out)
    return out


def build(b: Block, out: Path | None = None, gen: Path | None = None, params: dict | None = None) -> Path:
    """Run the block's generator (klayout -zz -r) into `out` (default build/blocks/<name>/<name>.gds)."""
    for c in b.cells:
        if not b.cell_gds(c).is_file():
            raise BlockError(f"{b.name}: row cell {c} not built ({b.cell_gds(c)}); run `make cells`")
    return run_generator(gen or b.generator, b.name, Path(out or b.gds),
                         params if params is not None else b.gen_params())


def lvs_netlist(b: Block, cdl: Path | None = None, out: Path | None = None) -> Path:
    """The LVS schematic: the block's layout-independent CDL followed by the layout-independent CDL of every row
    cell it instantiates (cells/<family>/<cell>.cdl)."""
    from . import cells as C
    cdl = Path(cdl or b.cdl)
    if not cdl.is_file():
        raise BlockError(f"{b.name}: schematic {cdl} missing")
    text = cdl.read_text()
    for c in b.cells:
        text += "\n" + C.get(c).cdl.read_text()
    out = Path(out or b.lvs_cdl)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    return out


# ------------------------------------------------------------------------------------------ checks

def run_deck(b: Block, gds: Path, run_dir: Path, extra: dict | None = None) -> dict:
    """The project DRC deck (klayout/gtl_project.drc) on one block (or any object with the fields it
    reads: name, bias_nets, symmetric, hbt; `extra` adds -rd settings, e.g. the macro's pair rule):
    returns rules, counts, report."""
    from .drc import read_lyrdb, threads_as_asked
    require_tool("klayout")
    run_dir.mkdir(parents=True, exist_ok=True)
    rep = run_dir / f"{b.name}_project.lyrdb"
    rep.unlink(missing_ok=True)
    cmd = ["klayout", "-b", "-r", str(ROOT / "klayout" / "gtl_project.drc"), "-rd", f"input={gds}",
           "-rd", f"topcell={b.name}", "-rd", f"report={rep}", "-rd", f"bias={','.join(b.bias_nets)}",
           "-rd", f"sym={'1' if b.symmetric else '0'}", "-rd", f"hbt={'1' if b.hbt else '0'}",
           "-rd", f"threads={klayout_threads()}"]
    for k, v in (extra or {}).items():
        cmd += ["-rd", f"{k}={v}"]
    with tempfile.TemporaryDirectory(prefix="gtl_kl_") as td:
        r = subprocess.run(cmd, env=klayout_env(td), capture_output=True, text=True)
    (run_dir / "project_drc.log").write_text(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    if r.returncode != 0 or not rep.is_file():
        tail = (r.stderr or r.stdout).strip().splitlines()[-3:]
        raise BlockError(f"{b.name}: project deck did not run (rc={r.returncode}): {' | '.join(tail)}")
    threads_as_asked(r.stdout + r.stderr, f"{b.name}: project deck", run_dir / "project_drc.log")
    items = read_lyrdb(rep)
    rules: dict[str, int] = {}
    where: dict[str, str] = {}
    for rule, g in items:
        rules[rule] = rules.get(rule, 0) + 1
        where.setdefault(rule, g)
    ran = [ln.split(":", 1)[1].strip() for ln in r.stdout.splitlines() if ln.startswith("GTL-RULE:")]
    done = any(ln.strip() == "GTL-DECK: done" for ln in r.stdout.splitlines())
    return {"errors": len(items), "rules": rules, "where": where, "report": rep, "ran": ran, "done": done}


# the project deck's rules that each flag of a block's description asks for (klayout/gtl_project.drc)
DECK_RULES = {"hbt": ("HBT.a", "HBT.b"), "symmetric": ("SYM.a", "SYM.b"), "bias_nets": ("BIAS.a", "BIAS.b", "BIAS.c")}


def deck_rules(b: Block) -> list[str]:
    """The project deck rules the block's description asks for."""
    return [r for flag, rules in DECK_RULES.items() if getattr(b, flag) for r in rules]


def deck_missing(b: Block, r: dict) -> list[str]:
    """What the deck's output lacks for a verdict: an asked rule that did not report it ran, or the
    deck's end line."""
    miss = [f"rule {x} asked for by blocks.yaml did not run" for x in deck_rules(b) if x not in r["ran"]]
    if not r.get("done"):
        miss.append("the deck did not reach its end (no 'GTL-DECK: done')")
    return miss


def do_gds(b: Block):
    p = build(b)
    return True, f"{b.width:.2f} x {b.height:.2f} um ({b.sites} sites x {b.rows} rows)", p, {}


def _need_gds(b: Block):
    if not b.gds.is_file():
        raise EnvError(f"{b.name}: layout {b.gds} not built (make blocks)")


def do_drc(b: Block):
    from .drc import run_drc
    _need_gds(b)
    r = run_drc(b.gds, b.name, b.build / "drc")
    if r["errors"] == 0:
        return True, "0 errors (kit run_drc.py --no_density)", r["report"], {"errors": 0}
    rules = ", ".join(f"{k} x{v} at {r['where'][k]}" for k, v in sorted(r["rules"].items()))
    return False, f"{r['errors']} errors: {rules}", r["report"], {"errors": r["errors"], "rules": dict(r["rules"])}


def do_lvs(b: Block):
    from .lvs import run_lvs
    _need_gds(b)
    cdl = lvs_netlist(b)
    r = run_lvs(b.gds, cdl, b.name, b.build / "lvs")
    if r["ok"]:
        return True, f"match vs {b.cdl.name} (+ {', '.join(b.cells) or 'no row cells'})", r["lvsdb"], {}
    return False, "; ".join(r["reasons"]), r["log"], {}


def do_deck(b: Block):
    _need_gds(b)
    r = run_deck(b, b.gds, b.build / "deck")
    miss = deck_missing(b, r)
    extra = {"ran": r["ran"], "asked": deck_rules(b), "rules": r["rules"]}
    rules = ", ".join(f"{k} x{v} at {r['where'][k]}" for k, v in sorted(r["rules"].items()))
    if r["errors"] == 0 and not miss:
        return True, (f"0 errors, rules run: {', '.join(r['ran'])}" if r["ran"] else
                      "0 errors; the description asks for no project rule (no hbt, symmetric or bias_nets)"), \
            r["report"], extra
    return False, "; ".join(miss + ([f"{r['errors']} errors: {rules}"] if r["errors"] else [])), r["report"], extra


ABUT_KIT = "sg13g2_inv_1,sg13g2_dfrbp_1,sg13g2_xor2_1"
ABUT_OURS = "gtl_inv_1,gtl_inv_2"


def abut_layout(b: Block, gds: Path, out: Path) -> Path:
    ours = [f"{BUILD / 'cells' / c / (c + '.gds')}:{c}" for c in ABUT_OURS.split(",")]
    for o in ours:
        if not Path(o.split(":")[0]).is_file():
            raise EnvError(f"abutment of {b.name}: row cell {o} not built (make cells)")
    kit = kit_path("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
    p = subprocess.run([kit_python(), str(ROOT / "klayout" / "block_abut.py"), str(gds), b.name, str(kit), ABUT_KIT,
                        ",".join(ours), str(out)], capture_output=True, text=True)
    if p.returncode:
        raise BlockError(f"abutment layout of {b.name} not built: {(p.stderr or p.stdout).strip()[-300:]}")
    return out


def drc_all() -> int:
    """Every block alone (25 um apart: beyond any kit rule's reach, LU.a's 20 um included) in ONE
    layout, one kit DRC run; each block's verdict recorded (blk_drc) from the violations in its y
    range.  `python -m gtl.blocks drc <block>` still checks one block in a layout of its own."""
    return _many("drc", "--bare")


def abut_all() -> int:
    return _many("abut", "--many")


def lyrdb_items(path: Path) -> list[tuple[str, str, str]]:
    """[(rule, cell, first geometry)] for every item of a KLayout .lyrdb report (cell '' if none)."""
    import xml.etree.ElementTree as ET
    out = []
    for it in ET.parse(path).getroot().iter("item"):
        val = it.find("values/value")
        out.append(((it.findtext("category") or "").strip().strip("'"), (it.findtext("cell") or "").strip(),
                    (val.text or "").strip() if val is not None else ""))
    return out


def many_drc(specs: list[tuple[str, Path]], mode: str, work: Path) -> tuple[dict, Path]:
    """Blocks (name, gds) in ONE layout -- mode --many: each with its abutment array; --bare: alone,
    25 um apart -- and one kit DRC run.  Returns ({name: {rule: count}}, report); a violation is
    given to the block its report item names as its cell (the deck reports a violation found inside
    a block in that block's own coordinates, so its y says nothing about the place in the test
    layout); one reported in the top cell to the block whose y range holds it (all blocks if it lies
    outside every range); one in any other cell (a cell inside blocks) to every block."""
    from .drc import run_drc
    work.mkdir(parents=True, exist_ok=True)
    ours = [f"{BUILD / 'cells' / c / (c + '.gds')}:{c}" for c in ABUT_OURS.split(",")]
    kit = kit_path("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
    top = "abut_blocks" if mode == "--many" else "blocks_alone"
    out = work / f"{top}.gds"
    spec = ",".join(f"{g}:{n}" for n, g in specs)
    args = [spec, str(kit), ABUT_KIT, ",".join(ours), str(out)] if mode == "--many" else [spec, str(out)]
    p = subprocess.run([kit_python(), str(ROOT / "klayout" / "block_abut.py"), mode, *args],
                       capture_output=True, text=True)
    if p.returncode:
        raise BlockError(f"test layout not built: {(p.stderr or p.stdout).strip()[-300:]}")
    ranges = json.loads(p.stdout.strip().splitlines()[-1])["ranges"]
    r = run_drc(out, top, work / "drc")
    per = {n: {} for n, _ in specs}
    for rule, cell, g in lyrdb_items(r["report"]):
        cell = cell.split(":")[0]                 # a cell variant is written name:variant
        if cell in per:
            owner = cell
        elif cell in ("", top):
            m = re.search(r"\(([-0-9.]+),([-0-9.]+)", g)
            yv = float(m.group(2)) if m else None
            owner = next((n for n, (y0, y1) in ranges.items() if yv is not None and y0 - 1 <= yv <= y1 + 1), None)
        else:
            owner = None
        for n in ([owner] if owner else list(per)):
            per[n][rule] = per[n].get(rule, 0) + 1
    return per, r["report"]


def _many(check: str, mode: str) -> int:
    from .check import EXIT_RECORDED, exit_code, record
    t0 = time.time()
    bl = all_blocks()
    for b in bl.values():
        _need_gds(b)
    print(f"[blk_{check}] kit DRC: {len(bl)} blocks in one layout ...", flush=True)
    try:
        per, rep = many_drc([(b.name, b.gds) for b in bl.values()], mode, BUILD / "blocks" / f"_{check}")
    except (BlockError, RuntimeError) as e:
        for b in bl.values():
            record(f"blk_{check}", b.name, False, str(e)[:300], None, time.time() - t0)
        return EXIT_RECORDED
    dt = time.time() - t0
    what = "its abutment array" if mode == "--many" else "the block"
    ok_text = (f"0 errors: each row of the block abutted left and right by {ABUT_KIT} and {ABUT_OURS}, rows above "
               f"and below (kit run_drc.py --no_density, one run for all blocks)" if mode == "--many" else
               "0 errors (kit run_drc.py --no_density; all blocks 25 um apart in one run)")
    for n, rules in per.items():
        if rules:
            record(f"blk_{check}", n, False, f"kit DRC errors in {what}: " +
                   ", ".join(f"{k} x{v}" for k, v in sorted(rules.items())), rep, dt / len(bl), detail={"rules": rules})
        else:
            record(f"blk_{check}", n, True, ok_text, rep, dt / len(bl))
    return exit_code(not any(per.values()))


def do_abut(b: Block):
    from .drc import run_drc
    _need_gds(b)
    out = abut_layout(b, b.gds, b.build / f"abut_{b.name}.gds")
    r = run_drc(out, f"abut_{b.name}", b.build / "abut_drc")
    if r["errors"] == 0:
        return True, f"0 errors: each row of the block abutted left and right by {ABUT_KIT} and {ABUT_OURS}, " \
                     f"rows above and below", r["report"], {}
    rules = ", ".join(f"{k} x{v} at {r['where'][k]}" for k, v in sorted(r["rules"].items()))
    return False, f"{r['errors']} errors: {rules}", r["report"], {}


def do_pex(b: Block):
    from .blockpex import extract
    _need_gds(b)
    from .blockpex import judge
    out, info = extract(b)
    ok, text = judge(info)
    return ok, text + (f"; fix-ups: {'; '.join(info['fixups'])}" if info.get("fixups") else ""), out, info


def do_ext(b: Block):
    from .blockbench import check_block
    if not b.pex_netlist.is_file():
        raise EnvError(f"{b.name}: extracted netlist {b.pex_netlist} missing (run the pex step first)")
    r = check_block(b)
    return r["ok"], r["summary"], r.get("report"), r


def do_lef(b: Block):
    from .blocklef import check_lef
    _need_gds(b)
    r = check_lef(b)
    return r["ok"], r["summary"], b.lef, r


DO = {"gds": do_gds, "drc": do_drc, "lvs": do_lvs, "deck": do_deck, "abut": do_abut, "pex": do_pex,
      "ext": do_ext, "lef": do_lef}


def run_check(check: str, name: str) -> int:
    from .check import exit_code, record
    try:
        b = get(name)
        pdk_root()                 # the kit first: a kit that is not ihp-sg13g2 records nothing
    except SpecError as e:
        print(f"blocks {check}: error: {e}", file=sys.stderr)
        return 2
    except EnvError as e:
        print(f"blocks {check} {name}: error: {e}", file=sys.stderr)
        return 2
    t0 = time.time()
    try:
        ok, summary, report, extra = DO[check](b)
    except EnvError as e:
        print(f"blocks {check} {name}: error: {e}", file=sys.stderr)
        return 2
    except Exception as e:  # noqa: BLE001 - recorded as a failed check naming block and step
        ok, summary, report, extra = False, f"{type(e).__name__}: {e}".splitlines()[0][:400], None, {}
        traceback.print_exc()
    record(f"blk_{check}", name, ok, summary, report, time.time() - t0, detail=extra)
    # a failed gds recipe does not accept EXIT_RECORDED: nothing downstream runs without the layout
    return exit_code(ok)


# ------------------------------------------------------------------------------------------ make

def mk_rules() -> str:
    from . import cells as C
    bl = all_blocks()
    out = ["# generated by gtl/blocks.py from blocks/blocks.yaml - do not edit",
           f"BLOCKS := {' '.join(bl)}"]
    for chk in CHECKS:
        out.append(f"BLK_{chk} := " + " ".join(f"build/results/blk_{chk}/{n}.json" for n in bl))
    for n, b in bl.items():
        res = lambda k: f"build/results/blk_{k}/{n}.json"  # noqa: E731
        gds = str(b.gds.relative_to(ROOT))
        cells = " ".join(f"build/results/gds/{c}.json" for c in b.cells)
        gen = str(b.generator.relative_to(ROOT))
        cdl = str(b.cdl.relative_to(ROOT))
        out += [
            f"{gds}: {gen} blocks/blocks.yaml klayout/gtl_block.rb blocks/tap_common.rb {cells} $(STAMP)/venv",
            f"\t@$(PY) -m gtl.blocks gds {n}",
            f"{res('gds')}: {gds}",
            f"{res('lvs')}: {gds} {cdl} blocks/blocks.yaml {' '.join(str(C.get(c).cdl.relative_to(ROOT)) for c in b.cells)} gtl/lvs.py klayout/lvsdb_read.py",
            f"\t@$(PY) -m gtl.blocks lvs {n} $(OK_IF_RECORDED)",
            f"{res('deck')}: {gds} klayout/gtl_project.drc blocks/blocks.yaml",
            f"\t@$(PY) -m gtl.blocks deck {n} $(OK_IF_RECORDED)",
            f"{res('pex')}: {gds} {cdl} {res('lvs')} magic/pex_block.tcl gtl/blockpex.py",
            f"\t@$(PY) -m gtl.blocks pex {n} $(OK_IF_RECORDED)",
            f"{res('ext')}: {res('pex')} {'build/results/blk_pex/' + b.loads + '.json' if b.loads else ''} gtl/blockbench.py taps/bench.py taps/checks.py taps/supply.yaml taps/design.yaml corners.yaml $(wildcard taps/circuits/*.sp)",
            f"\t@$(PY) -m gtl.blocks ext {n} $(OK_IF_RECORDED)",
            f"{res('lef')}: {gds} gtl/blocklef.py klayout/block_lef.py",
            f"\t@$(PY) -m gtl.blocks lef {n} $(OK_IF_RECORDED)",
        ]
    gdss = " ".join(str(b.gds.relative_to(ROOT)) for b in bl.values())
    ours = " ".join(f"build/results/gds/{c}.json" for c in ABUT_OURS.split(","))
    out += [f"$(BLK_abut) &: {gdss} klayout/block_abut.py {ours}",
            "\t@$(PY) -m gtl.blocks abut-all $(OK_IF_RECORDED)",
            f"$(BLK_drc) &: {gdss} klayout/block_abut.py",
            "\t@$(PY) -m gtl.blocks drc-all $(OK_IF_RECORDED)"]
    return "\n".join(out) + "\n"


def main(argv=None):
    argv = list(argv if argv is not None else sys.argv[1:])
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    if argv[0] == "list":
        try:
            bl = all_blocks()
        except SpecError as e:
            print(f"blocks: error: {e}", file=sys.stderr)
            return 2
        for b in bl.values():
            print(f"{b.name:18s} {b.kind:6s} {b.sites:3d} sites x {b.rows} rows = {b.width:6.2f} x {b.height:5.2f} um "
                  f"({b.area:7.2f} um2)")
        return 0
    if argv[0] in ("abut-all", "drc-all"):
        try:
            return abut_all() if argv[0] == "abut-all" else drc_all()
        except (SpecError, EnvError) as e:
            print(f"blocks abut-all: error: {e}", file=sys.stderr)
            return 2
    if argv[0] == "mk":
        try:
            sys.stdout.write(mk_rules())
        except SpecError as e:
            print(f"blocks: error: {e}", file=sys.stderr)
            return 2
        return 0
    if argv[0] not in DO or len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    return run_check(argv[0], argv[1])


if __name__ == "__main__":
    sys.exit(main())
