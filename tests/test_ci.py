"""CI that holds on every machine: thread counts, the kit's name, set-up with an empty HOME,
fixtures.  Cases: tests/cases/ci_*.yaml."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gtl import env as E  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name: str) -> dict:
    return yaml.safe_load((CASES / f"{name}.yaml").read_text())


def sh(cmd, env=None, cwd=ROOT):
    e = dict(os.environ, PYTHONPATH=str(ROOT))
    for k in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):   # a make of its own, not the caller's jobs
        e.pop(k, None)
    e.update(env or {})
    return subprocess.run(cmd, cwd=cwd, env=e, capture_output=True, text=True)


def tiny_gds(path: Path, top: str = "TOP") -> Path:
    """One Metal1 rectangle (0.5 x 0.5 um), written by the klayout module of $PYTHON_EXE."""
    code = ("import klayout.db as d, sys\nl = d.Layout(); l.dbu = 0.001; c = l.create_cell(sys.argv[2])\n"
            "c.shapes(l.layer(8, 0)).insert(d.Box(0, 0, 500, 500)); l.write(sys.argv[1])\n")
    subprocess.run([E.kit_python(), "-c", code, str(path), top], check=True)
    return path


# ---------------------------------------------------------------- thread counts -----------------
@pytest.mark.parametrize("threads", ["1", "2"])
def test_kit_drc_runs_the_thread_count_asked(tmp_path, threads, monkeypatch):
    """run_drc.py's --density_thr reaches KLayout's `threads` (the kit logs it); a run that logged
    another count is refused by gtl.drc."""
    from gtl import drc
    monkeypatch.setenv("GTL_KLAYOUT_THREADS", threads)
    r = drc.run_drc(tiny_gds(tmp_path / "t.gds"), "TOP", tmp_path / "run")
    log = r["log"].read_text()
    used = set(re.findall(r"(?i)klayout will use (\d+) thread", log))
    assert used == {threads}, f"KLayout logged {used}, asked for {threads}"


def test_klayout_threads_refuses_bad_value(monkeypatch):
    monkeypatch.setenv("GTL_KLAYOUT_THREADS", "0")
    with pytest.raises(E.EnvError, match="GTL_KLAYOUT_THREADS"):
        E.klayout_threads()


def test_project_deck_needs_a_thread_count(tmp_path):
    gds = tiny_gds(tmp_path / "t.gds")
    p = sh(["klayout", "-b", "-r", str(ROOT / "klayout" / "gtl_project.drc"), "-rd", f"input={gds}",
            "-rd", "topcell=TOP", "-rd", f"report={tmp_path / 'r.lyrdb'}"])
    assert p.returncode != 0 and "give the thread count" in p.stdout + p.stderr


def test_kit_lvs_one_thread(tmp_path):
    """run_lvs.py has no thread option: its deck must not set `threads`, and KLayout's deep shape
    store must then run one thread.  Either changing (a kit or KLayout update) fails here."""
    lvs_dir = E.kit_path("libs.tech/klayout/tech/lvs")
    decks = [lvs_dir / "sg13g2.lvs", *sorted((lvs_dir / "rule_decks").glob("*.lvs"))]
    assert len(decks) > 1
    for d in decks:
        code = "\n".join(ln.split("#", 1)[0] for ln in d.read_text().splitlines())
        assert not re.search(r"\bthreads\b", code), f"{d.name} now sets KLayout's threads"
    gds = tiny_gds(tmp_path / "t.gds")
    script = tmp_path / "probe.lvs"
    script.write_text(f'deep\nsource("{gds}", "TOP")\ninput(8, 0)\n'
                      'puts "GTL_DSS_THREADS=#{instance_variable_get(:@dss).threads}"\n')
    p = sh(["klayout", "-b", "-r", str(script)])
    assert "GTL_DSS_THREADS=1" in p.stdout, p.stdout + p.stderr


# ---------------------------------------------------------------- the kit's name ----------------
@pytest.fixture
def nokit(tmp_path):
    c = case("ci_nokit")
    root = tmp_path / "pdks"
    (root / c["pdk"]).mkdir(parents=True)
    return c, {"PDK": c["pdk"], "PDK_ROOT": str(root)}


def _names_both(c, text):
    return all(n in text for n in c["must_name"])


def test_nokit_make_refused(nokit):
    c, env = nokit
    p = sh(["make", "-n", "test", f"PDK={c['pdk']}"], env=env)
    assert p.returncode == 2 and _names_both(c, p.stderr), p.stderr
    env_only = sh(["make", "-n", "test"], env=env)       # PDK from the environment, PDK_ROOT without the kit
    assert env_only.returncode == 2 and _names_both(c, env_only.stderr), env_only.stderr


def test_nokit_setup_refused(nokit):
    c, env = nokit
    p = sh(["bash", "scripts/setup.sh"], env=env)
    assert p.returncode == 2 and _names_both(c, p.stderr), p.stderr


def test_nokit_check_refused(nokit, tmp_path):
    c, env = nokit
    env["GTL_BUILD"] = str(tmp_path / "build")
    p = sh([sys.executable, "-m", "gtl.check", "drc", "gtl_inv_1"], env=env)
    assert p.returncode == 2 and _names_both(c, p.stderr), p.stderr
    assert not (tmp_path / "build" / "results").exists(), "a refused kit still wrote a record"


# ---------------------------------------------------------------- set-up with an empty HOME ----
def test_setup_and_one_check_with_empty_home(tmp_path):
    """scripts/setup.sh (apt-get update + packages + venv) and one check, HOME an empty folder."""
    home = tmp_path / "home"
    home.mkdir()
    env = {"HOME": str(home), "PDK": "ihp-sg13g2", "GTL_BUILD": str(tmp_path / "build")}
    p = sh(["bash", "scripts/setup.sh"], env=env)
    assert p.returncode == 0 and "setup: ok" in p.stdout, p.stdout + p.stderr
    py = str(ROOT / ".venv" / "bin" / "python")
    for chk in ("gds", "drc"):
        q = sh([py, "-m", "gtl.check", chk, "gtl_inv_1"], env=env)
        assert q.returncode == 0, q.stdout + q.stderr
    rec = yaml.safe_load((tmp_path / "build" / "results" / "drc" / "gtl_inv_1.json").read_text())
    assert rec["ok"], rec["summary"]


# ---------------------------------------------------------------- fixtures ----------------------
def _tracked() -> set:
    p = subprocess.run(["git", "ls-files", "tests"], cwd=ROOT, capture_output=True, text=True, check=True)
    return set(p.stdout.split())


def test_fixtures_named_and_committed():
    fx = ROOT / "tests" / "fixtures"
    table = (fx / "README.md").read_text()
    tracked = _tracked()
    for f in fx.rglob("*"):
        if f.is_file() and f.name != "README.md":
            rel = f.relative_to(ROOT).as_posix()
            assert rel in tracked, f"fixture {rel} is not committed"
            assert re.search(rf"^\|\s*`?{re.escape(f.relative_to(fx).as_posix())}`?\s*\|\s*\S", table, re.M), \
                f"fixture {rel} has no source named in tests/fixtures/README.md"


def test_every_file_a_case_names_is_committed():
    """Each file a case yaml or a test names under tests/ exists and is committed."""
    tracked = _tracked()
    names = set()
    for y in CASES.glob("*.yaml"):
        for v in re.findall(r":\s*([\w./-]+\.(?:cdl|v|sp|spice|lef|lib|gds|yaml|txt))\b", y.read_text()):
            names.add(v)
    for t in (ROOT / "tests").glob("test_*.py"):
        names.update(re.findall(r"tests/(?:cases|fixtures)/([\w./-]+\.\w+)", t.read_text()))
    assert names, "no referenced files found: the scan is broken"
    for n in sorted(names):
        hits = [p for p in ("tests/cases/" + n, "tests/fixtures/" + n) if p in tracked]
        assert hits, f"{n} is named by a test or case but not committed under tests/cases or tests/fixtures"


# ---------------------------------------------------------------- no masked crash ---------------
def test_exit_code_constant_matches_makefile():
    from gtl.check import EXIT_RECORDED
    mk = (ROOT / "Makefile").read_text()
    assert re.search(rf"^EXIT_RECORDED\s*:=\s*{EXIT_RECORDED}\s*$", mk, re.M)
    assert re.search(r"^OK_IF_RECORDED\s*=\s*\|\| \[ \$\$\? -eq \$\(EXIT_RECORDED\) \]", mk, re.M)


def _recipes() -> list[tuple[str, str]]:
    """(where, recipe line) of every Make recipe that runs a project module, generated rules too."""
    from gtl import blocks, lvsfaults, mkrules, routecheck
    out = []
    for f in [ROOT / "Makefile", *sorted((ROOT / "mk").glob("*.mk"))]:
        out += [(f.name, ln) for ln in f.read_text().splitlines() if ln.startswith("\t")]
    out += [("build/cells.mk", ln) for ln in mkrules.rules().splitlines() if ln.startswith("\t")]
    out += [("build/blocks.mk", ln) for ln in blocks.mk_rules().splitlines() if ln.startswith("\t")]
    out += [("build/lvsfaults.mk", ln) for ln in lvsfaults.mk_rules().splitlines() if ln.startswith("\t")]
    out += [("build/routecheck.mk", ln) for ln in routecheck.mk_rules().splitlines() if ln.startswith("\t")]
    return out


def test_no_recipe_accepts_exit_1():
    bad = [f"{w}: {ln.strip()}" for w, ln in _recipes() if re.search(r"-eq 1\b|\|\|\s*true|\|\|\s*:", ln)]
    assert not bad, "recipes that would let a crash pass: " + "; ".join(bad)


def test_every_check_recipe_accepts_only_recorded():
    """Every recipe that runs a check accepts its recorded failure (3) and nothing else; a layout
    build (gds) accepts nothing, so nothing downstream runs without its layout."""
    checks = re.compile(r"-m (gtl\.check (?!gds)|gtl\.blocks (?!gds|mk)|gtl\.views (lef-check|lib-check|arc)|"
                        r"gtl\.char_kit --ci|gtl\.damage|gtl\.lvsfaults (?!mk)|gtl\.routecheck (?!mk|kit-ref)|gtl\.reportfresh (?!--install)|"
                        r"gtl\.cost --record|pnr\.(flow|signoff|gls|damage)|proofs\.prbs7|proofs\.timing --fresh|"
                        r"gtl\.macro (?!gds|cdl --write|verilog --write|report)|gtl\.macrolef (?!--write)|gtl\.macrodamage|gtl\.macrosim (run|fault))")
    seen = [(w, ln) for w, ln in _recipes() if checks.search(ln)]
    assert len(seen) > 20, f"only {len(seen)} check recipes found: the scan is broken"
    missing = [f"{w}: {ln.strip()}" for w, ln in seen if "OK_IF_RECORDED" not in ln]
    assert not missing, "check recipes that fail make on a recorded failure: " + "; ".join(missing)
    gds = [ln for _, ln in _recipes() if re.search(r"-m gtl\.(check|blocks|macro) gds", ln)]
    assert gds and not any("OK_IF_RECORDED" in ln for ln in gds)


@pytest.fixture
def fake_py(tmp_path):
    def make(code: int) -> str:
        p = tmp_path / f"py_exit_{code}"
        p.write_text(f"#!/bin/sh\nexit {code}\n")
        p.chmod(0o755)
        return str(p)
    return make


def _assume_made(target: str) -> list[str]:
    """make -o for every prerequisite of target (and the generated makefiles), so that only the
    target's own recipe runs."""
    p = sh(["make", "-pq", target])
    deps = []
    for ln in p.stdout.splitlines():
        if ln.startswith(f"{target}:") and not ln.startswith(f"{target}:="):
            deps = ln.split(":", 1)[1].replace("|", " ").split()      # normal and order-only
            break
    opts = []
    for d in deps + ["build/cells.mk", "build/blocks.mk", "build/lvsfaults.mk", "build/routecheck.mk", "build/.stamps/venv"]:
        opts += ["-o", d]
    return opts


def test_crash_fails_make(fake_py):
    c = case("ci_check_crash")
    for t in c["targets"]:
        for code in c["crash_exits"]:
            crash = sh(["make", t, f"PY={fake_py(code)}", *_assume_made(t)])
            assert crash.returncode != 0, f"make {t}: a check that exited {code} (not a recorded failure) passed make"
        rec = sh(["make", t, f"PY={fake_py(c['recorded_exit'])}", *_assume_made(t)])
        assert rec.returncode == 0, f"make {t}: a recorded failure (exit {c['recorded_exit']}) stopped make: {rec.stderr[-300:]}"


# ---------------------------------------------------------------- the check table ---------------
def _write_records(results: Path, pairs):
    import json
    for chk, subj in pairs:
        d = results / chk
        d.mkdir(parents=True, exist_ok=True)
        (d / f"{subj}.json").write_text(json.dumps(dict(check=chk, cell=subj, ok=True, summary="ok", report=None,
                                                        seconds=0)))


def test_checktable_missing_and_stray_records(tmp_path):
    from gtl.expected import expected
    c = case("ci_record_deleted")
    want = expected()
    assert tuple(c["delete"]) in want and tuple(c["stray"]) not in want
    build = tmp_path / "build"
    _write_records(build / "results", want)
    env = {"GTL_BUILD": str(build), "PDK": "ihp-sg13g2"}
    full = sh([sys.executable, "-m", "gtl.checktable"], env=env)
    assert full.returncode == 0, full.stdout[-500:]
    chk, subj = c["delete"]
    (build / "results" / chk / f"{subj}.json").unlink()
    miss = sh([sys.executable, "-m", "gtl.checktable"], env=env)
    assert miss.returncode == 1 and "MISSING" in miss.stdout and f"{subj} / {chk}" in miss.stdout, miss.stdout[-500:]
    _write_records(build / "results", [tuple(c["delete"]), tuple(c["stray"])])
    stray = sh([sys.executable, "-m", "gtl.checktable"], env=env)
    s_chk, s_subj = c["stray"]
    assert stray.returncode == 1 and "NOT EXPECTED" in stray.stdout and f"{s_subj} / {s_chk}" in stray.stdout


def test_expected_records_cover_every_case():
    """Each damaged copy in tests/cases gives at least one expected record; CI cases none."""
    from gtl.expected import damage_subjects, expected
    want = expected()
    for p in sorted(CASES.glob("*.yaml")):
        subs = damage_subjects(p)
        if p.stem.startswith("ci_"):
            assert subs == [], p.name
        else:
            assert subs and all(("damage", s) in want for s in subs), p.name


# ---------------------------------------------------------------- NaN fails ---------------------
def test_nan_measurement_fails():
    from gtl.num import worst_max
    from taps import bench as TB, checks as TC
    from demo import bench as D
    c = case("ci_meas_nan")
    nan, ok = float("nan"), float(c["vce_ok"])
    meas = {f"vce_max_{s}": (nan if s == c["nan_side"] else ok) for s in ("p", "n")}
    assert ok < TB.supply()["vce_limit"]
    assert max(meas["vce_max_p"], meas["vce_max_n"]) == ok        # what Python's max() did: the NaN vanished
    vce = worst_max(meas["vce_max_p"], meas["vce_max_n"])
    d = TB.design()
    nominal = d["swing_se"]
    m = dict(vce_max=vce, itail=2e-3, r_load=nominal / 2e-3, swing=2 * nominal, swing_p=nominal, swing_n=nominal)
    j = TC.judge(TB.Case(kind="bcml", itail_ma=2, cl=50e-15, corner=TB.Corner.named("tt27")), m)
    assert not j["vce"]["ok"] and j["swing"]["ok"], j
    m2 = dict(m, vce_max=ok, swing_n=nan)
    assert not TC.judge(TB.Case(kind="bcml", itail_ma=2, cl=50e-15, corner=TB.Corner.named("tt27")), m2)["swing"]["ok"]
    ports = [t["port"].lower() for t in D.taps()]
    r = {"vce": {p: worst_max(ok, nan if p == ports[0] else ok) for p in ports}, "err010": 0.0, "err111": 0.0,
         "v010": 1.0, "v111": 1.0, "f010": 1.0, "f111": 1.0, "err_p": 0.0, "p_static": 1.0, "p_taps": 1.0,
         "currents": [float(t["ma"]) * 1e-3 for t in D.taps()]}
    ch = D.judge(r)
    assert not ch["vce"]["ok"] and ch["swing"]["ok"] and ch["coef"]["ok"], ch
    ch = D.judge(dict(r, vce={p: ok for p in ports}, err111=nan))
    assert ch["vce"]["ok"] and not ch["swing"]["ok"], ch


# ---------------------------------------------------------------- nothing passes on nothing -----
def test_pex_device_count_compares(tmp_path):
    """The pex check compares the extracted devices (per model, in fingers) with the schematic's:
    one device fewer, or a netlist with none, does not pass."""
    from gtl import cells as C
    from gtl.pex import device_count
    cell = C.get("gtl_inv_2")
    want = device_count(cell.cdl, cell.name)
    assert want == {"sg13_lv_pmos": 2, "sg13_lv_nmos": 2}            # m=1 ng=2 each
    ext = tmp_path / "x.spice"
    ext.write_text(".subckt gtl_inv_2 Y A VDD VSS\n"
                   "X0 Y A VDD VDD sg13_lv_pmos w=1.18u l=0.13u\nX1 VDD A Y VDD sg13_lv_pmos w=1.18u l=0.13u\n"
                   "X2 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nR0 Y Y.t0 8.4\nC0 Y VSS 0.1f\n.ends\n")
    assert device_count(ext, cell.name) != want
    ext.write_text(ext.read_text().replace("R0", "X3 VSS A Y VSS sg13_lv_nmos w=0.74u l=0.13u\nR0"))
    assert device_count(ext, cell.name) == want                       # just inside: equal
    ext.write_text(ext.read_text().replace("R0", "X4 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nR0"))
    assert device_count(ext, cell.name) != want                       # one device over


# ---------------------------------------------------------------- bounded by count --------------
def test_no_wall_clock_limits():
    """Runs are bounded by counts (steps, iterations, rounds, points), never by seconds."""
    hits = []
    for d in ("gtl", "pnr", "taps", "demo", "proofs"):
        for f in (ROOT / d).rglob("*.py"):
            for i, ln in enumerate(f.read_text().splitlines(), 1):
                if re.search(r"\btimeout\s*=|TIMEOUT\b", ln.split("#", 1)[0]):
                    hits.append(f"{f.relative_to(ROOT)}:{i}")
    assert not hits, "wall-clock limits: " + ", ".join(hits)
    cfg = (ROOT / "pnr" / "config.mk").read_text()
    assert re.search(r"^export OR_SEED\s*=\s*\d+", cfg, re.M), "pnr/config.mk: the router seed is not fixed"


def test_gitignore_hides_generated():
    gi = (ROOT / ".gitignore").read_text().split()
    for pat in ("*.spef", "*.def", "*.log"):
        assert pat in gi, f".gitignore does not hide {pat}"


def test_committed_reports_name_no_machine_path():
    from gtl.reportfresh import absolute_paths
    bad = {}
    for f in [*(ROOT / "reports").rglob("*.md"), ROOT / "NOT_MET.md"]:
        p = absolute_paths(f.read_text())
        if p:
            bad[f.relative_to(ROOT).as_posix()] = p[:2]
    assert not bad, f"reports naming machine paths: {bad}"


def test_liberty_stale_when_its_corner_changes(monkeypatch):
    """The manifest's fingerprint of the characteriser covers the corners it characterises at: a
    Liberty corner moved in corners.yaml (here ss125 at 124 C) makes every committed Liberty stale."""
    from gtl import char, views
    before = views.code_hash()
    moved = {k: dict(v) for k, v in char.LIB_CORNERS.items()}
    moved["ss125"]["temp"] = 124.0
    monkeypatch.setattr(char, "LIB_CORNERS", moved)
    assert views.code_hash() != before


# ---------------------------------------------------------------- gates just past their limits --
@pytest.mark.parametrize("logged,ok", [("1", True), ("2", False), ("0", False), ("", False), ("1 2", False)])
def test_thread_log_gate(logged, ok, monkeypatch):
    """Asked for 1 thread: a log of 1 passes; one over (2), one under (0), none, or two counts fail."""
    from gtl.drc import threads_as_asked
    monkeypatch.setenv("GTL_KLAYOUT_THREADS", "1")
    text = "\n".join(f"Klayout will use {n} thread(s)" for n in logged.split())
    if ok:
        threads_as_asked(text, "probe", "log")
    else:
        with pytest.raises(RuntimeError, match="thread count"):
            threads_as_asked(text, "probe", "log")


def test_report_fresh_gate(tmp_path, monkeypatch):
    """A regenerated report that differs from the committed one in one digit fails; one that differs
    only in its run time and core count passes; a committed report with a machine path fails."""
    from gtl import reportfresh as R
    com, new = tmp_path / "reports", tmp_path / "build" / "reports"
    com.mkdir(parents=True)
    new.mkdir(parents=True)
    monkeypatch.setattr(R, "COMMITTED", com)
    monkeypatch.setattr(R, "REGEN", new)
    base = "| worst slack ss125 | hold +0.301 ns |\n| flow runtime | 285 s on 2 core(s) |\n"
    (com / "r.md").write_text(base)
    (new / "r.md").write_text(base.replace("285 s on 2", "64 s on 8"))
    assert R.compare("r.md")[0]
    (new / "r.md").write_text(base.replace("+0.301", "+0.300"))
    assert not R.compare("r.md")[0]
    (new / "r.md").write_text(base)
    (com / "r.md").write_text(base + "see /tmp/ci3/build/x.v\n")
    (new / "r.md").write_text(base + "see /tmp/ci3/build/x.v\n")
    assert not R.compare("r.md")[0]
