"""Every record a `make test` run must produce: (check, subject) pairs, from the descriptions.

    python -m gtl.expected        prints them, one per line

The sources: cells/*/cells.yaml (per-cell checks), corners.yaml (the CI and Liberty corner sets),
blocks/blocks.yaml (per-block checks), tests/cases/*.yaml (one 'damage' record per damaged copy,
or one per entry of a case that lists several), the demonstrator at the CI corners,
pnr/block.yaml (the routed block), macro/gtl_tx6.yaml (the six-tap macro), demo/channel.yaml (the far-end
eye's channels), the committed reports that `make test` checks for freshness, and
the cost budget of the run (.ci/budget.yaml).
gtl.checktable fails on a record missing from a run and on one that is not expected (left from an
earlier run, or written by a check nobody declared here).
"""
from __future__ import annotations

import sys

import yaml

from . import cells as C
from . import corners as K
from .env import ROOT

CASES = ROOT / "tests" / "cases"
# per-cell checks of mk/views.mk (gtl/views.py); those of mk/cells.mk come from gtl/mkrules.py
VIEW_CHECKS = ("lef", "lef_regen", "lib_fresh", "arc", "lib_bench")    # lib_bench: mk/libbench.mk
ROUTE_CHECKS = ("pins", "access", "route")                                # mk/route.mk
PNR_CHECKS = ("pnr_lef", "pnr_flow", "pnr_cover", "pnr_drc", "pnr_lvs", "pnr_rate")
# reports `make test` regenerates under build/reports and compares with the committed ones
FRESH_REPORTS = ("logic_vs_kit.md", "pnr.md", "macro.md")
# the six-tap macro's checks (mk/macro.mk, gtl/macro.py RECORDS), subject: its name in macro/gtl_tx6.yaml


def damage_subjects(path) -> list[str]:
    """The 'damage' record subjects one case file produces (none for a case of the CI itself)."""
    d = yaml.safe_load(path.read_text())
    if not isinstance(d, dict) or "case" not in d:
        raise ValueError(f"{path.name}: not a case (no 'case' key)")
    if d.get("record") is False:
        return []
    if d.get("kind") == "lib_delay":
        return [f"{d['case']}_{x['cell']}_{x['corner']}" for x in d["damages"]]
    if d.get("kind") == "lib_edit":
        return [f"{d['case']}_{x['name']}" for x in d["edits"]]
    if d.get("kind") == "lvs_faults":                 # every row cell and tap block x every fault
        from .lvsfaults import record_names
        return record_names()
    if d.get("kind") == "macrosim":                  # gtl/macrosim.py: the case at every CI corner
        return [f"{d['case']}_{c}" for c in K.corner_set("ci")]
    if d.get("kind") == "libbench":
        return [f"{d['case']}_{x['name']}" for x in d["mutations"]]
    if d.get("kind") == "pinaccess":                  # recorded by tests/test_pinaccess.py
        return [f"{d['case']}_{x['name']}" for x in d["cases"]]
    return [d["case"]]


def expected() -> set[tuple[str, str]]:
    from . import mkrules, views
    from .blocks import CHECKS as BLOCK_CHECKS, all_blocks
    cell_checks = ("gds",) + mkrules.checks(K.corner_set("ci")) + VIEW_CHECKS + ROUTE_CHECKS
    out: set[tuple[str, str]] = set()
    for name, cell in C.all_cells().items():
        out |= {(c, name) for c in cell_checks}
        if views.is_ci(cell):
            out.add(("lib_regen", name))
    for k in K.corner_set("liberty"):
        out |= {("lib_struct", k), ("lib_sta", k)}
    out.add(("lef_openroad", "library"))
    out.add(("char_accuracy", f"{K.corner_set('liberty')[0]}_ci"))
    for b in all_blocks():
        out |= {(f"blk_{c}", b) for c in BLOCK_CHECKS}
    for p in sorted(CASES.glob("*.yaml")):
        out |= {("damage", s) for s in damage_subjects(p)}
    out |= {("demo", c) for c in K.corner_set("ci")}          # demo/bench.py ci_corners()
    top = yaml.safe_load((ROOT / "pnr" / "block.yaml").read_text())["top"]
    out |= {(c, top) for c in PNR_CHECKS}
    for k in K.corner_set("signoff"):
        out |= {(f"pnr_sta_{k}", top), (f"pnr_skew_{k}", top), (f"pnr_gls_{k}", top)}
    out.add(("prbs7", "chain_127_seeds"))
    from .macro import RECORDS as MACRO_RECORDS, SPEC as MACRO_SPEC
    mname = yaml.safe_load(MACRO_SPEC.read_text())["name"]
    out |= {(c, mname) for c in MACRO_RECORDS}
    out |= {(f"macro_sim_{k}", mname) for k in K.corner_set("ci")}          # gtl/macrosim.py
    chan = yaml.safe_load((ROOT / "demo" / "channel.yaml").read_text())     # mk/farend.mk, demo/farend.py
    out |= {("farend", ch) for ch in chan["channels"]}
    gcd = yaml.safe_load((ROOT / "pnr" / "gcd.yaml").read_text())          # mk/gcd.mk
    out |= {("gcd", v) for v in gcd["variants"]}
    out |= {("report_fresh", r) for r in FRESH_REPORTS}
    out.add(("budget", "make_test"))          # gtl/cost.py: the run's cost against .ci/budget.yaml
    return out


def main(argv=None) -> int:
    for check, subject in sorted(expected()):
        print(f"{check} {subject}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
