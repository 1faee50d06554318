"""Issue 46: the six-tap macro gtl_tx6's views -- its Verilog model (macro/gtl_tx6.v) and its LEF
abstract (macro/gtl_tx6.lef, gtl/macrolef.py).

  * the model compiles with the routed row part (6_final.v) and its cells' models (ours and the
    kit's, the list pnr/gls.py simulates the row part with), and through reset and some symbols its
    OUTP is never x, OUTN is its complement, and it is the FIR decision of the row part's streams;
  * the model's arithmetic alone (a stub txrow drives the TAP nets): OUTP = (sum_k sign_k * I_k *
    (TAPk ? +1 : -1) > 0) from gtl.macro.load(), and a copy with one tap's sign flipped fails;
  * the LEF: OpenROAD reads it with the kit's tech LEF, its size is the layout's boundary, its pins
    are the ports; the check fails on a copy with a pin moved off; a missing layout is bad input.
Nothing here is skipped: a view or a built part that is missing fails with what to run.  Nothing is
written into the repository or build/ (copies and benches go to pytest's tmp_path).
"""
import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gtl import macro as M, macrolef as ML  # noqa: E402
from gtl.env import kit_path, kit_python  # noqa: E402
from pnr import block as B, views as V  # noqa: E402
from pnr.flow import results_dir  # noqa: E402

MODEL = M.VERILOG                       # macro/gtl_tx6.v (committed, never edited here)


def need(path: Path, how: str) -> Path:
    assert Path(path).is_file(), f"{path} missing: {how}"
    return Path(path)


def row_files() -> list[Path]:
    """The routed row part and the models of its cells: our cells' (pnr/views.py's manifest, the
    files pnr/gls.py reads) and the kit's (pnr.views.kit_verilog)."""
    row = need(results_dir() / "6_final.v", "the routed row part is not built (make pnr-flow)")
    man = need(V.SRC / "views.json", "the row part's views are not prepared (make pnr-flow)")
    ours = [need(Path(p), "a cell model the row part's manifest names") for p in json.loads(man.read_text())["verilog_files"]]
    return [row, *ours, *(need(p, "the kit's Verilog model") for p in V.kit_verilog())]


ICARUS_SORRY = "sorry: ifnone with an edge-sensitive path is not supported"   # the kit's models, ignored


def compile_(files, top: str, work: Path) -> tuple[int, list[str], Path]:
    """iverilog on the files: (exit code, its messages but Icarus's known 'sorry' on the kit's
    specify blocks, the compiled file)."""
    for t in ("iverilog", "vvp"):
        assert shutil.which(t), f"{t} is not on PATH"
    vvp = work / f"{top}.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(vvp), *map(str, files)],
                       capture_output=True, text=True)
    return p.returncode, [ln for ln in (p.stdout + p.stderr).splitlines() if ln.strip() and ICARUS_SORRY not in ln], vvp


def iverilog(files, top: str, work: Path) -> str:
    """Compile (no error, no warning) and run; vvp's output."""
    rc, msgs, vvp = compile_(files, top, work)
    assert rc == 0 and not msgs, f"iverilog (exit {rc}): {msgs[:8]}"
    q = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=str(work))
    assert q.returncode == 0, f"vvp failed: {(q.stderr + q.stdout).strip()[:1500]}"
    return q.stdout


# ------------------------------------------------------------------------------------------ Verilog model

def test_model_compiles_with_the_routed_row_part(tmp_path):
    """No error and no warning (a port the model names that the routed netlist lacks is an error, a
    width mismatch a warning); a copy with one of the row part's ports misnamed must not compile."""
    model = need(MODEL, "python -m gtl.macro verilog --write")
    files = row_files()
    rc, msgs, _ = compile_([model, *files], "gtl_tx6", tmp_path)
    assert rc == 0 and not msgs, f"the model does not compile with the routed row part (exit {rc}): {msgs[:8]}"
    text = model.read_text()
    bad = tmp_path / "misnamed.v"
    bad.write_text(text.replace(".TAP5_N(TAP5_N)", ".TAP5_X(TAP5_N)", 1))
    assert bad.read_text() != text, "the copy was not damaged"
    rc, msgs, _ = compile_([bad, *files], "gtl_tx6", tmp_path)
    assert rc != 0 and any("TAP5_X" in x for x in msgs), f"a misnamed port compiled: {msgs[:4]}"


def fir(m, bits: dict) -> int:
    """The tap sum in uA (integer, as the model computes it): sum_k sign_k * I_k * (TAPk ? +1 : -1)."""
    return sum(t.sign * round(t.ma * 1000) * (1 if bits[t.port] else -1) for t in m.taps)


def test_model_with_the_routed_row_part_through_reset(tmp_path):
    """CLK / RESET_B / SCE = 0 / SCD = 0 through reset and 40 symbols (the schedule of pnr/gls.py, at a
    relaxed 10 ns symbol; the cells' models are zero-delay): from the sixth symbol on OUTP is 0 or 1,
    OUTN is its complement, OUTP is the FIR decision of the row part's own TAP streams and of the
    PRBS7 reference (pnr.block.expected), and it takes both values."""
    m, b = M.load(), B.load()
    T, n, first = 10.0, 40, b.taps
    io = round(b.io_frac * T + 0.05, 4)
    taps = [t.port for t in m.taps]
    fmt = " ".join(["%b"] * (2 + len(taps)))
    tb = tmp_path / "tb_macro.v"
    tb.write_text("\n".join([
        "`timescale 1ns/1ps", "module tb;",
        "  reg CLK = 1'b0, RESET_B = 1'b0, SCE = 1'b0, SCD = 1'b0;", "  wire OUTP, OUTN;",
        f"  {m.name} dut (.CLK(CLK), .RESET_B(RESET_B), .SCD(SCD), .SCE(SCE), .OUTP(OUTP), .OUTN(OUTN));",
        f"  always #{T / 2} CLK = ~CLK;", "  integer j;", "  initial begin",
        f"    #({T / 2} + 2*{T} + {io}) RESET_B = 1'b1;",
        f"    #({B.RESET_SYNC}*{T} + {T} - {io} - 0.07);",
        f"    for (j = 0; j < {n}; j = j + 1) begin",
        f'      $display("S %0d {fmt}", j, OUTP, OUTN, ' + ", ".join(f"dut.{p}" for p in taps) + ");",
        f"      #{T};", "    end", "    $finish;", "  end", "endmodule", ""]))
    out = iverilog([tb, need(MODEL, "python -m gtl.macro verilog --write"), *row_files()], "tb", tmp_path)
    rows = [ln.split()[1:] for ln in out.splitlines() if ln.startswith("S ")]
    assert len(rows) == n, f"the bench printed {len(rows)} symbols, expected {n}: {out[-500:]}"
    exp = B.expected(b, n)
    seen = set()
    for j, (_, outp, outn, *tv) in enumerate(rows):
        if j < first:
            continue
        assert outp in ("0", "1"), f"symbol {j}: OUTP = {outp} (taps {tv})"
        assert outn == str(1 - int(outp)), f"symbol {j}: OUTN = {outn}, OUTP = {outp}"
        bits = dict(zip(taps, (int(v) for v in tv)))
        assert int(outp) == (fir(m, bits) > 0), f"symbol {j}: OUTP = {outp}, the tap sum of {bits} is {fir(m, bits)} uA"
        ref = {p: exp[p][j] for p in taps}
        assert bits == ref, f"symbol {j}: the row part's taps {bits}, the PRBS7 reference {ref}"
        seen.add(outp)
    assert seen == {"0", "1"}, f"OUTP took only {seen} over {n - first} symbols: a stuck output proves nothing"


# ---- the model's arithmetic alone: a stub row part

VARIANT_MAIN_MA = 2.0       # a main coefficient below the other taps' sum (2.75 mA): they can overrule it


def stub_row(m) -> str:
    """txrow as a stub: TAPk = v[k], TAPk_N = ~v[k], v set by the bench."""
    outs = [p for t in m.taps for p in (t.port, f"{t.port}_N")]
    L = [f"module {m.row_top} (" + ", ".join(M.ROW_PORTS + outs) + ");",
         "  input " + ", ".join(M.ROW_PORTS) + ";", "  output " + ", ".join(outs) + ";",
         f"  reg [{len(m.taps) - 1}:0] v = 0;"]
    for k, t in enumerate(m.taps):
        L.append(f"  assign {t.port} = v[{k}];  assign {t.port}_N = ~v[{k}];")
    return "\n".join(L + ["endmodule", ""])


def run_models(m, models: dict, vectors: list[str], work: Path) -> dict:
    """Every model text (tag -> text, its module renamed <name>_<tag>) on every vector, in ONE Icarus
    run, each over its own stub row part: {tag: [(vector, OUTP, OUTN, sum)]}.  A vector is one
    character per tap, TAP0 first ('0', '1', 'x')."""
    work.mkdir(parents=True, exist_ok=True)
    files = [work / "tb.v", work / "row_stub.v"]
    (work / "row_stub.v").write_text(stub_row(m))
    L = ["`timescale 1ns/1ps", "module tb;"]
    for tag, text in models.items():
        head = f"module {m.name} ("
        assert text.count(head) == 1, f"model {tag}: no single '{head}'"
        f = work / f"model_{tag}.v"
        f.write_text(text.replace(head, f"module {m.name}_{tag} ("))
        files.append(f)
        L += [f"  wire OUTP_{tag}, OUTN_{tag};",
              f"  {m.name}_{tag} dut_{tag} (.OUTP(OUTP_{tag}), .OUTN(OUTN_{tag}));"]
    L.append("  initial begin")
    for vec in vectors:
        L += [f"    dut_{tag}.row.v = {len(vec)}'b{vec[::-1]};" for tag in models]
        L.append("    #1;")
        L += [f'    $display("V {tag} {vec} %b %b %0d", OUTP_{tag}, OUTN_{tag}, dut_{tag}.sum);' for tag in models]
    (work / "tb.v").write_text("\n".join(L + ["    $finish;", "  end", "endmodule", ""]))
    out = iverilog(files, "tb", work)
    rows = {tag: [] for tag in models}
    for ln in out.splitlines():
        if ln.startswith("V "):
            tag, *r = ln.split()[1:]
            rows[tag].append(tuple(r))
    for tag, r in rows.items():
        assert [x[0] for x in r] == vectors, f"model {tag}: the bench printed {len(r)} of {len(vectors)} vectors"
    return rows


def all_vectors(m) -> list[str]:
    n = len(m.taps)
    return [format(i, f"0{n}b")[::-1] for i in range(2 ** n)]


def bits_of(m, vec: str) -> dict:
    return {t.port: int(c) for t, c in zip(m.taps, vec)}


def wrong(m, rows, with_sum: bool) -> list[str]:
    """What a model printed that the Python sum of the macro's taps does not give (vectors with an x:
    both outputs must be x)."""
    bad = []
    for vec, outp, outn, s in rows:
        if "x" in vec:
            if (outp, outn) != ("x", "x"):
                bad.append(f"{vec}: OUTP {outp} OUTN {outn}, a tap input at x must give x")
            continue
        want = fir(m, bits_of(m, vec))
        assert want != 0, f"vector {vec} is a tie: the model's and Python's rounding would both be right"
        if outp != str(int(want > 0)) or outn != str(int(not want > 0)):
            bad.append(f"{vec}: OUTP {outp} OUTN {outn}, the sum {want} uA gives OUTP {int(want > 0)}")
        elif with_sum and s != str(want):
            bad.append(f"{vec}: the model's sum {s} uA, Python's {want}")
    return bad


def main_tap(m):
    return next(t for t in m.taps if t.role == "main")


def against_main(m) -> str:
    """The main tap high and every other tap pulling the other way."""
    mt = main_tap(m)
    return "".join("1" if t is mt else ("1" if t.sign < 0 else "0") for t in m.taps)


def flip(text: str, port: str) -> str:
    """A copy of the model's text with tap `port`'s sign flipped (its two terms swapped)."""
    pat = re.compile(rf"\({re.escape(port)} \? (-?\d+) : (-?\d+)\)")
    new, n = pat.subn(lambda mo: f"({port} ? {mo.group(2)} : {mo.group(1)})", text)
    assert n == 1, f"the model's term of {port} was not found once ({n} times): the flip would prove nothing"
    return new


def variant(m, main_ma: float):
    """The same macro with the main tap's coefficient changed (the taps' signs as they are)."""
    return dataclasses.replace(m, taps=[dataclasses.replace(t, ma=main_ma) if t.role == "main" else t
                                        for t in m.taps])


@pytest.fixture(scope="module")
def arithmetic(tmp_path_factory):
    """Two Icarus runs: (1) the committed model and its six copies with one tap's sign flipped, on
    every tap vector and one with an x; (2) the model gtl.macro.verilog writes for the variant whose
    main tap can be overruled, and its six flipped copies."""
    m = M.load()
    text = need(MODEL, "python -m gtl.macro verilog --write").read_text()
    assert text == M.verilog(m), \
        "macro/gtl_tx6.v differs from the model its description gives (python -m gtl.macro verilog --write)"
    xvec = "x" + "0" * (len(m.taps) - 1)
    prod = run_models(m, {"good": text, **{f"flip{t.k}": flip(text, t.port) for t in m.taps}},
                      all_vectors(m) + [xvec], tmp_path_factory.mktemp("model_product"))
    mv = variant(m, VARIANT_MAIN_MA)
    vtext = M.verilog(mv)
    var = run_models(mv, {"good": vtext, **{f"flip{t.k}": flip(vtext, t.port) for t in mv.taps}},
                     all_vectors(mv), tmp_path_factory.mktemp("model_variant"))
    return m, prod, mv, var


def test_model_arithmetic_of_the_committed_model(arithmetic):
    """The committed model against gtl.macro.load() on every one of the 2^6 tap vectors (OUTP, OUTN and
    the model's sum), including the one where the main tap alone decides against all the others; x in,
    x out.  (With demo/demo.yaml's coefficients the main tap, 5.0 mA, outweighs the other five, 2.75 mA
    together, so no vector of this model has the taps' sum overrule the main tap: the next test.)"""
    m, prod, _, _ = arithmetic
    bad = wrong(m, prod["good"], with_sum=True)
    assert not bad, bad[:5]
    alone = against_main(m)
    assert fir(m, bits_of(m, alone)) > 0, "the main tap does not decide alone against the others"
    assert dict((r[0], r[1]) for r in prod["good"])[alone] == "1"


def test_model_arithmetic_when_the_taps_overrule_the_main_tap(arithmetic):
    """The model gtl.macro.verilog writes for the macro with a main coefficient below the other taps'
    sum: on every vector OUTP is Python's decision, including one where the main tap is high and the
    taps' sum flips OUTP low."""
    _, _, mv, var = arithmetic
    flips = against_main(mv)
    assert fir(mv, bits_of(mv, flips)) < 0, "the variant's taps do not overrule the main tap: the test would prove nothing"
    bad = wrong(mv, var["good"], with_sum=False)
    assert not bad, bad[:5]
    assert dict((r[0], r[1]) for r in var["good"])[flips] == "0"


@pytest.mark.parametrize("k", range(6))
def test_model_with_one_sign_flipped_fails(arithmetic, k):
    """A copy of the model with tap k's sign flipped must fail the arithmetic check: the committed
    model's copy through its sum (and through OUTP for the main tap, which decides every vector),
    the variant's copy through OUTP alone."""
    m, prod, mv, var = arithmetic
    assert len(m.taps) == 6
    t = m.taps[k]
    bad = wrong(m, prod[f"flip{k}"], with_sum=True)
    assert bad, f"the committed model with {t.port}'s sign flipped passed"
    if t.role == "main":
        assert any("gives OUTP" in x for x in bad), f"flipping the main tap must show at OUTP: {bad[:3]}"
    bad = wrong(mv, var[f"flip{k}"], with_sum=False)
    assert bad, f"the variant model with {t.port}'s sign flipped passed the OUTP check"


# ------------------------------------------------------------------------------------------ LEF

LEF = ML.lef_path(M.load())


@pytest.fixture(scope="module")
def layout():
    m = M.load()
    need(m.gds, "the macro's layout is not built (PDK=ihp-sg13g2 .venv/bin/python -m gtl.macro gds)")
    return m, ML.read_layout(m)


@pytest.fixture(scope="module")
def boundary(layout) -> tuple[float, float, float, float]:
    """The prBoundary (189/4) of the layout's top cell, read here apart from gtl/macrolef.py."""
    gds = layout[0].gds
    code = ("import klayout.db as db,sys\nly=db.Layout();ly.read(sys.argv[1])\n"
            "b=db.Region(ly.top_cell().begin_shapes_rec(ly.layer(189,4))).bbox().to_dtype(ly.dbu)\n"
            "print(b.left,b.bottom,b.right,b.top)")
    r = subprocess.run([kit_python(), "-c", code, str(gds)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr[-300:]
    return tuple(float(x) for x in r.stdout.split())


def test_committed_lef_passes_its_check(layout):
    m, d = layout
    ok, summ = ML.check(m, d, need(LEF, "python -m gtl.macrolef --write").read_text(), str(LEF))
    assert ok, summ


def test_openroad_reads_the_lef(tmp_path, layout, boundary):
    """The kit's tech LEF and macro/gtl_tx6.lef in OpenROAD: one BLOCK master of the layout's size,
    its pins the ports (order, direction, use, layers), obstructions on every routing layer."""
    m, d = layout
    need(LEF, "python -m gtl.macrolef --write")
    tcl = tmp_path / "read.tcl"
    tcl.write_text("\n".join([
        f"read_lef {kit_path(ML.TECH_LEF)}", f"read_lef {LEF}",
        "set db [ord::get_db]", f"set m [$db findMaster {m.name}]",
        'if {$m == "NULL"} { puts "NO-MASTER"; exit 1 }',
        "set u [expr {double([[$db getTech] getDbUnitsPerMicron])}]",
        'puts "MASTER [$m getName] [$m getType] [expr {[$m getWidth] / $u}] [expr {[$m getHeight] / $u}]"',
        "foreach t [$m getMTerms] {",
        "  set ls {}",
        "  foreach p [$t getMPins] { foreach g [$p getGeometry] { lappend ls [[$g getTechLayer] getName] } }",
        '  puts "PIN [$t getName] [$t getIoType] [$t getSigType] [join [lsort -unique $ls] ,]"',
        "}",
        "set ol {}",
        "foreach o [$m getObstructions] { lappend ol [[$o getTechLayer] getName] }",
        'puts "OBS [llength [$m getObstructions]] [join [lsort -unique $ol] ,]"', ""]))
    assert shutil.which("openroad"), "openroad is not on PATH"
    p = subprocess.run(["openroad", "-exit", "-no_init", str(tcl)], capture_output=True, text=True, cwd=str(tmp_path))
    out = p.stdout + p.stderr
    print(out)
    assert p.returncode == 0, out[-1500:]
    assert not [ln for ln in out.splitlines() if re.search(r"\[(ERROR|WARNING)", ln)], out[-1500:]
    master = next(ln.split() for ln in out.splitlines() if ln.startswith("MASTER "))
    assert master[1:3] == [m.name, "BLOCK"]
    x1, y1, x2, y2 = boundary
    assert (x1, y1) == (0.0, 0.0), f"the prBoundary starts at {x1} {y1}"
    assert abs(float(master[3]) - (x2 - x1)) < 1e-6 and abs(float(master[4]) - (y2 - y1)) < 1e-6, \
        f"OpenROAD's master is {master[3]} x {master[4]}, the GDS boundary {x2 - x1} x {y2 - y1}"
    pins = [ln.split() for ln in out.splitlines() if ln.startswith("PIN ")]
    assert [p[1] for p in pins] == [n for n, _, _ in M.ports(m)], "the pins are not the ports in their order"
    for (_, name, io, sig, layers), (pn, direction, use) in zip(pins, M.ports(m)):
        assert (io, sig) == (direction.upper(), use.upper()), name
        lay = layers.split(",")
        assert all(ML.routing_layers().index(x) >= 2 for x in lay), f"{name} on {lay}: below Metal3"
        if name in ("OUTP", "OUTN"):
            assert lay == ["TopMetal2"], f"{name} on {lay}"
    obs = next(ln.split() for ln in out.splitlines() if ln.startswith("OBS "))
    assert int(obs[1]) > 0 and set(obs[2].split(",")) == set(ML.routing_layers()), obs


def test_lef_size_is_the_gds_boundary(boundary):
    x1, y1, x2, y2 = boundary
    size = ML.parse_lef(need(LEF, "python -m gtl.macrolef --write").read_text())["size"]
    assert size == (round(x2 - x1, 3), round(y2 - y1, 3)), f"LEF SIZE {size}, GDS boundary {x2 - x1} x {y2 - y1}"


def _move_pin(text: str, pin: str, dx: float) -> str:
    lines = text.splitlines(keepends=True)
    i = next(k for k, ln in enumerate(lines) if ln.strip() == f"PIN {pin}")
    j = next(k for k in range(i, len(lines)) if lines[k].strip().startswith("RECT"))
    v = lines[j].split()
    x1, y1, x2, y2 = (float(x) for x in v[1:5])
    lines[j] = lines[j].replace(" ".join(v[1:5]), f"{x1 + dx:.3f} {y1:.3f} {x2 + dx:.3f} {y2:.3f}")
    return "".join(lines)


def _relayer(text: str, pin: str, layer: str) -> str:
    lines = text.splitlines(keepends=True)
    i = next(k for k, ln in enumerate(lines) if ln.strip() == f"PIN {pin}")
    j = next(k for k in range(i, len(lines)) if lines[k].strip().startswith("LAYER"))
    lines[j] = re.sub(r"LAYER \S+ ;", f"LAYER {layer} ;", lines[j])
    return "".join(lines)


def test_lef_check_passes_the_regenerated_and_fails_a_pin_moved_off(layout):
    m, d = layout
    good = ML.lef_text(m, d)
    ok, summ = ML.check(m, d, good, "gtl_tx6.lef")
    assert ok, summ
    moved = _move_pin(good, "OUTP", 10.0)
    assert moved != good
    ok, summ = ML.check(m, d, moved, "gtl_tx6.lef")
    assert not ok
    assert "differs from the regenerated abstract" in summ and "pin OUTP RECT" in summ, summ


@pytest.mark.parametrize("edit, says", [
    (lambda t: _relayer(t, "CLK", "Metal2"), "pin CLK on Metal2"),
    (lambda t: _relayer(t, "OUTN", "Metal5"), "pin OUTN on Metal5: must be on TopMetal2"),
    (lambda t: re.sub(r"  PIN IB3\n.*?  END IB3\n", "", t, flags=re.S), "ports without a pin shape: ['IB3']"),
    (lambda t: re.sub(r"SIZE ([\d.]+) BY", lambda g: f"SIZE {float(g.group(1)) + 0.48:.3f} BY", t, count=1),
         "differs from the prBoundary"),
    (lambda t: t.replace("DIRECTION OUTPUT", "DIRECTION INOUT", 1), "pin OUTP: DIRECTION INOUT"),
], ids=["pin_below_metal3", "pad_pin_off_topmetal2", "pin_missing", "size", "direction"])
def test_lef_verify_names_what_is_wrong(layout, edit, says):
    m, d = layout
    good = ML.lef_text(m, d)
    bad = edit(good)
    assert bad != good, "the edit did not apply"
    assert not ML.verify(m, good, d)
    problems = ML.verify(m, bad, d)
    assert any(says in x for x in problems), problems


def test_macrolef_missing_gds_is_bad_input(tmp_path, capsys):
    """A layout that is not there: exit 2 with a message naming it; no LEF written, no record."""
    from gtl.check import RESULTS
    rec = RESULTS / "macro_lef" / f"{M.load().name}.json"
    before = rec.stat().st_mtime_ns if rec.is_file() else None
    gds, lef = tmp_path / "none" / "gtl_tx6.gds", tmp_path / "gtl_tx6.lef"
    for argv in ([], ["--write"], ["--print"]):
        assert ML.main(argv, gds=gds, lef=lef) == 2, argv
        err = capsys.readouterr().err
        assert str(gds) in err and "not built" in err, err
        assert not lef.exists()
    assert (rec.stat().st_mtime_ns if rec.is_file() else None) == before, "a bad input wrote a record"
    env = dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(ROOT))
    p = subprocess.run([sys.executable, "-m", "gtl.macrolef", "--gds", str(gds), "--lef", str(lef)],
                       capture_output=True, text=True, cwd=str(ROOT), env=env)
    assert p.returncode == 2 and "not built" in p.stderr, (p.returncode, p.stderr)
    assert not lef.exists()
