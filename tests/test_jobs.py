"""Pools share make's cores (gtl/jobs.py): under `make -jN` the processes at work never exceed N.

Each probe task appends "start <t>" and "end <t>" to a shared log; the most tasks running at once
is read back from it.  The measurement is shown able to fail: the same recipes with their pools
cut off from make's jobserver run more than N at once.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from gtl import jobs as J

ROOT = Path(__file__).resolve().parent.parent


def probe_task(arg):
    log, i = arg
    with open(log, "a") as f:
        f.write(f"start {time.time():.6f}\n")
    time.sleep(0.4)
    with open(log, "a") as f:
        f.write(f"end {time.time():.6f}\n")
    return i


def probe(log: str, n: int, want: int):
    got = sorted(i for _, i in J.imap(probe_task, [(log, i) for i in range(n)], want))
    assert got == list(range(n))


def probe_slots(log: str, want: int):
    with J.slots(want) as n:
        with open(log, "a") as f:
            f.write(f"slots {n}\n")


def most_at_once(log: Path) -> int:
    ev = []
    for ln in log.read_text().split("\n"):
        if ln.startswith(("start", "end")):
            k, t = ln.split()
            ev.append((float(t), 0 if k == "end" else 1))
    assert ev, f"{log}: no task ran"
    cur = top = 0
    for _, up in sorted(ev):
        cur += 1 if up else -1
        top = max(top, cur)
    return top


def run_make(tmp_path: Path, jobs: int, recipes: int, want: int, strip: bool = False) -> Path:
    log = tmp_path / "tasks.log"
    cut = "env -u MAKEFLAGS " if strip else ""
    py = f'{cut}{sys.executable} -c "import sys; sys.path[:0] = [\'{ROOT}\', \'{ROOT}/tests\']; import test_jobs; test_jobs.probe(\'{log}\', 4, {want})"'
    names = " ".join(f"r{i}" for i in range(recipes))
    mk = f"all: {names}\n" + "".join(f"r{i}:\n\t@{py}\n" for i in range(recipes))
    (tmp_path / "Makefile").write_text(mk)
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "NPROC")}
    p = subprocess.run(["make", "-j", str(jobs), "-C", str(tmp_path)], env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-2000:]
    return log


@pytest.mark.parametrize("jobs", [1, 2, 3])
def test_pools_within_make_jobs(tmp_path, jobs):
    # three recipes, each a pool that would run 4 at once on its own
    assert most_at_once(run_make(tmp_path, jobs, 3, 4)) <= jobs


def test_measure_sees_oversubscription(tmp_path):
    # the planted case: pools cut off from make's jobserver run 2 x 4 tasks at once under make -j2
    assert most_at_once(run_make(tmp_path, 2, 2, 4, strip=True)) > 2


def test_pool_uses_free_slots(tmp_path):
    # one recipe under make -j3: its pool takes the two free slots and runs 3 at once, no more
    assert most_at_once(run_make(tmp_path, 3, 1, 4)) == 3


def test_slots_bounded_by_make(tmp_path):
    log = tmp_path / "slots.log"
    py = f'{sys.executable} -c "import sys; sys.path[:0] = [\'{ROOT}\', \'{ROOT}/tests\']; import test_jobs; test_jobs.probe_slots(\'{log}\', 8)"'
    (tmp_path / "Makefile").write_text(f"all:\n\t@{py}\n")
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "NPROC")}
    for j, want in ((3, 3), (1, 1)):      # -j1: one process at a time
        log.unlink(missing_ok=True)
        p = subprocess.run(["make", "-j", str(j), "-C", str(tmp_path)], env=env, capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
        assert re.findall(r"slots (\d+)", log.read_text()) == [str(want)]


def test_slots_outside_make(monkeypatch):
    monkeypatch.delenv("MAKEFLAGS", raising=False)
    with J.slots(5) as n:
        assert n == 5


def test_tokens_given_back_after_a_failed_task(tmp_path):
    fifo = tmp_path / "fifo"
    os.mkfifo(fifo)
    keep = os.open(fifo, os.O_RDWR | os.O_NONBLOCK)
    os.write(keep, b"++")
    flags = f" -j3 --jobserver-auth=fifo:{fifo}"
    old = os.environ.get("MAKEFLAGS")
    os.environ["MAKEFLAGS"] = flags
    try:
        with pytest.raises(ZeroDivisionError):
            for _ in J.imap(_fail_second, list(range(6)), 3, threads=True):
                pass
    finally:
        if old is None:
            os.environ.pop("MAKEFLAGS")
        else:
            os.environ["MAKEFLAGS"] = old
    assert os.read(keep, 10) == b"++"
    os.close(keep)


def _fail_second(i):
    time.sleep(0.05)
    if i == 1:
        raise ZeroDivisionError("planted")
    return i


def test_unusable_jobserver_runs_one_at_a_time(monkeypatch):
    monkeypatch.setenv("MAKEFLAGS", " -j4 --jobserver-auth=fifo:/nonexistent/fifo")
    js = J.JobServer()
    assert js.parallel and not js.usable and J.limit(4, js) == 1


@pytest.mark.parametrize("value", ["0", "-2", "two", "1.5"])
def test_nproc_garbled_is_refused(monkeypatch, value):
    monkeypatch.setenv("NPROC", value)
    with pytest.raises(J.JobServerError, match="NPROC"):
        J.workers()


# gtl/char.py keeps its own pool of GTL_JOBS workers: its text is hashed into lib/manifest.json, so
# routing it through gtl.jobs would make every committed Liberty stale (a full re-characterisation,
# tens of thousands of CPU-s).  Its callers set GTL_JOBS from make's free slots (gtl.jobs.char_jobs).
OWN_POOL = {Path("gtl/char.py"): "the characteriser (lib/manifest.json hashes its text)"}


def test_no_pool_outside_gtl_jobs():
    pat = re.compile(r"\b(ProcessPoolExecutor|ThreadPoolExecutor|multiprocessing\.Pool|from multiprocessing import Pool)\b")
    bad = []
    for p in ROOT.rglob("*.py"):
        rel = p.relative_to(ROOT)
        if rel.parts[0] in (".venv", "build") or rel in (Path("gtl/jobs.py"), Path("tests/test_jobs.py")) or rel in OWN_POOL:
            continue
        if pat.search(p.read_text()):
            bad.append(str(rel))
    assert not bad, f"pools outside gtl/jobs.py (they would not share make's job slots): {bad}"


def test_characteriser_pool_sized_by_its_callers():
    """Every module that runs the characteriser's decks sets GTL_JOBS through gtl.jobs.char_jobs."""
    callers = []
    for p in ROOT.rglob("*.py"):
        rel = p.relative_to(ROOT)
        if rel.parts[0] in (".venv", "build", "tests") or rel in OWN_POOL or rel.name.startswith("char_seq"):
            continue
        t = p.read_text()
        if re.search(r"\bchar\.(characterise|run_jobs|run_decks)\(", t):
            callers.append(rel)
            assert "char_jobs()" in t, f"{rel} runs the characteriser without gtl.jobs.char_jobs"
    assert callers, "no caller of the characteriser found (the test looks for none)"


def test_char_jobs_sets_and_restores(monkeypatch):
    monkeypatch.delenv("MAKEFLAGS", raising=False)
    monkeypatch.setenv("NPROC", "3")
    monkeypatch.delenv("GTL_JOBS", raising=False)
    with J.char_jobs() as n:
        assert n == 3 and os.environ["GTL_JOBS"] == "3"
    assert "GTL_JOBS" not in os.environ
    monkeypatch.setenv("GTL_JOBS", "2")          # the caller's own bound is kept
    with J.char_jobs() as n:
        assert n == 2
    assert os.environ["GTL_JOBS"] == "2"


def test_pool_takes_a_slot_freed_later(tmp_path):
    """Under make -j2 a recipe that sleeps holds the second slot at first; the pool of the other
    recipe waits for it (no time limit, a select on make's fifo) and then runs 2 at once."""
    log = tmp_path / "tasks.log"
    py = f'{sys.executable} -c "import sys; sys.path[:0] = [\'{ROOT}\', \'{ROOT}/tests\']; import test_jobs; test_jobs.probe(\'{log}\', 6, 2)"'
    (tmp_path / "Makefile").write_text(f"all: a b\na:\n\t@sleep 1\nb:\n\t@{py}\n")
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "NPROC")}
    p = subprocess.run(["make", "-j", "2", "-C", str(tmp_path)], env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert most_at_once(log) == 2
