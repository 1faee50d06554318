"""Committed reports equal the ones `make test` regenerates (check `report_fresh`).

    python -m gtl.reportfresh NAME [NAME ...]     NAME: a file under reports/, e.g. logic_vs_kit.md
    python -m gtl.reportfresh --install SRC DST   write SRC to DST only if it differs in more than
                                                  run times and core counts (write_if_changed)

`make test` writes its reports under build/reports/ (it writes nothing into the repository);
this compares each with the committed reports/NAME and records report_fresh/NAME.  Run times
and core counts ("80 s on 6 core(s)", "2 job(s)") are the machine's, not the design's, and are
compared as placeholders; every other character must match.  A committed report must also name
no absolute path (files are named relative to the repository).  After a deliberate change,
`make` rewrites the committed reports.
Exit 0 when all are fresh, 3 (gtl.check.EXIT_RECORDED) when one is not, 2 on bad input.
"""
from __future__ import annotations

import difflib
import re
import sys
import time
from pathlib import Path

from .check import exit_code, record
from .env import BUILD, ROOT

COMMITTED = ROOT / "reports"
REGEN = BUILD / "reports"
# a line that states a run time: "runtime", "run time", "... on N core(s)", "with N job(s)"
_TIMED = re.compile(r"(?i)\brun ?time\b|\b(?:on|with) \d+ (?:ngspice )?(?:core|job|process)")
_SECONDS = re.compile(r"\b\d+(?:\.\d+)?\s*(?:s|min|h)\b")
_COUNT = re.compile(r"\b(on|with) \d+ ((?:ngspice )?(?:core|job|process))")
_ABS = re.compile(r"(?<![\w.~-])/(?:tmp|work|opt|root|home|usr|var|mnt|srv)/[\w./-]+")


def normal(text: str) -> str:
    """The text with the run times and core/job counts of lines that state a run time replaced."""
    out = []
    for ln in text.split("\n"):
        if _TIMED.search(ln):
            ln = _COUNT.sub(r"\1 <n> \2", _SECONDS.sub("<time>", ln))
        out.append(ln)
    return "\n".join(out)


def write_if_changed(path: Path, text: str, normal=normal) -> bool:
    """Write a committed file only when its content changes for a reason other than run times and
    core or job counts (normal() of both equal: left as it is).  Atomic.  True if written."""
    path = Path(path)
    if path.is_file() and normal(path.read_text()) == normal(text):
        return False
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return True


def absolute_paths(text: str) -> list[str]:
    return sorted(set(_ABS.findall(text)))


def compare(name: str) -> tuple[bool, str]:
    new, old = REGEN / name, COMMITTED / name
    if not new.is_file():
        return False, f"not regenerated: {new} missing"
    if not old.is_file():
        return False, f"no committed reports/{name} (run `make` and commit it)"
    a, b = old.read_text(), new.read_text()
    paths = absolute_paths(a)
    if paths:
        return False, f"committed reports/{name} names machine paths: {', '.join(paths[:3])}"
    if normal(a) != normal(b):
        diff = [ln for ln in difflib.unified_diff(normal(a).splitlines(), normal(b).splitlines(), lineterm="", n=0)
                if ln[:1] in "+-" and not ln.startswith(("+++", "---"))]
        first = "; ".join(d[:140] for d in diff[:2])
        return False, (f"committed reports/{name} differs from the regenerated one in {len(diff)} line(s) "
                       f"(run `make` to rewrite it after a deliberate change): {first}")
    return True, f"committed reports/{name} = regenerated (run times and core counts aside)"


def main(argv=None) -> int:
    names = list(argv if argv is not None else sys.argv[1:])
    if names[:1] == ["--install"]:          # make's study targets: a regenerated report into reports/
        if len(names) != 3 or not Path(names[1]).is_file():
            print("reportfresh: --install SRC DST (SRC a regenerated report)", file=sys.stderr)
            return 2
        wrote = write_if_changed(Path(names[2]), Path(names[1]).read_text())
        print(f"reportfresh: {names[2]} {'written' if wrote else 'unchanged but for run times: not rewritten'}")
        return 0
    if not names or any("/" in n or not n.endswith(".md") for n in names):
        print(__doc__, file=sys.stderr)
        return 2
    ok_all = True
    for n in names:
        t0 = time.time()
        ok, summary = compare(n)
        record("report_fresh", n, ok, summary, REGEN / n, time.time() - t0)
        ok_all &= ok
    return exit_code(ok_all)


if __name__ == "__main__":
    sys.exit(main())
