"""Write the Liberty (NLDM) files from the characteriser's results (build/char/<corner>/<cell>.json).

    python -m gtl.liberty --corner tt25 [--cells a,b] [--results DIR] [--out FILE]

One library per corner, named in the kit's style (gtl_stdcell_typ_1p20V_25C, ...), with the kit's
units (1 ns, 1 pF, 1 V, 1 uA, 1 pW, 1 kohm; internal power in pJ = V^2 * pF), 50 % delay and
20/80 % slew thresholds (slew_derate 1), an operating_conditions group equal to the corner, and
per cell: area, footprint, leakage per state, pins with direction / capacitance / function,
timing groups (7 x 7 tables over input slew x output load, the kit's indices), internal power,
ff / latch groups and the sequential constraints.  The output is deterministic text (6
significant digits), so a regenerated file can be compared byte for byte with the committed one.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from .env import ROOT

LIB_DIR = ROOT / "lib"
PREFIX = "gtl_stdcell"


def lib_name(corner: str) -> str:
    from .char import LIB_CORNERS
    return f"{PREFIX}_{LIB_CORNERS[corner]['libname']}"


def lib_path(corner: str, root: Path = LIB_DIR) -> Path:
    return root / f"{lib_name(corner)}.lib"


def g(x: float) -> str:
    if x is None:
        raise ValueError("missing table value")
    v = float(f"{x:.6g}")
    return f"{v:.6g}" if v != 0 else "0"


def _idx(vals) -> str:
    return '"' + ", ".join(g(v) for v in vals) + '"'


def _table(ind: str, kind: str, tmpl: str, i1, i2, rows) -> list[str]:
    out = [f"{ind}{kind} ({tmpl}) {{", f"{ind}  index_1 ({_idx(i1)});"]
    if i2 is not None:
        out.append(f"{ind}  index_2 ({_idx(i2)});")
    body = [f'{ind}    "' + ", ".join(g(v) for v in r) + '"' for r in rows]
    out.append(f"{ind}  values ( \\")
    out += [b + (", \\" if k < len(body) - 1 else " \\") for k, b in enumerate(body)]
    out += [f"{ind}  );", f"{ind}}}"]
    return out


def _scalar(ind: str, kind: str, v: float) -> list[str]:
    return [f"{ind}{kind} (scalar) {{", f'{ind}  values ("{g(v)}");', f"{ind}}}"]


def _q(s: str) -> str:
    return f'"{s}"'


def _lib_when(w: str) -> str:
    return w.replace("&", " & ")


def _sdf_cond(w: str) -> str:
    """A `when` of literals joined by & and | (with parentheses) in SDF's syntax."""
    out = re.sub(r"(!?)([A-Za-z_]\w*)", lambda m: f"{m.group(2)} == 1'b{0 if m.group(1) else 1}", w)
    return out.replace("&", " && ").replace("|", " || ").replace("  ", " ")


def cell_text(r: dict) -> str:
    """One cell group (2-space indented inside the library)."""
    I = "  "
    name = r["cell"]
    slews, loads = r["slews"], r["loads"]
    lines = [f"{I}cell ({name}) {{",
             f"{I}  area : {g(r['area'])};",
             f"{I}  cell_footprint : {_q(r['footprint'])};",
             f"{I}  cell_leakage_power : {g(r['cell_leakage_power'])};"]
    for lk in r["leakage"]:
        lines += [f"{I}  leakage_power () {{", f"{I}    value : {g(lk['value'])};",
                  f"{I}    when : {_q(_lib_when(lk['when']))};", f"{I}  }}"]
    pins = r["pins"]
    seq = r.get("seq")
    clock_pins = set(r.get("clock_pins") or [])
    cons = r.get("constraints") or {}
    # outputs first, as the kit does
    for o in [p for p, d in pins.items() if d == "output"]:
        lines += [f"{I}  pin ({o}) {{", f"{I}    direction : output;",
                  f"{I}    function : {_q(r['functions'][o])};",
                  f"{I}    min_capacitance : {g(loads[0])};",
                  f"{I}    max_capacitance : {g(loads[-1])};"]
        arcs = [a for a in r["arcs"] if a["out"] == o]
        for a in arcs:
            lines += [f"{I}    timing () {{", f"{I}      related_pin : {_q(a['pin'])};"]
            if a.get("when"):
                lines += [f"{I}      when : {_q(_lib_when(a['when']))};",
                          f"{I}      sdf_cond : {_q(_sdf_cond(a['when']))};"]
            if a["timing_type"] in ("rising_edge", "falling_edge", "clear", "preset"):
                lines.append(f"{I}      sdf_edges : start_edge;")
            lines += [f"{I}      timing_sense : {a['sense']};", f"{I}      timing_type : {a['timing_type']};"]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if kind in a["tables"]:
                    lines += _table(I + "      ", kind, "delay_7x7", slews, loads, a["tables"][kind])
            lines.append(f"{I}    }}")
        for a in arcs:
            pw = [k for k in ("rise_power", "fall_power") if k in a["tables"]]
            if not pw:
                continue
            lines += [f"{I}    internal_power () {{", f"{I}      related_pin : {_q(a['pin'])};"]
            if a.get("when"):
                lines.append(f"{I}      when : {_q(_lib_when(a['when']))};")
            for kind in pw:
                lines += _table(I + "      ", kind, "power_7x7", slews, loads, a["tables"][kind])
            lines.append(f"{I}    }}")
        lines.append(f"{I}  }}")
    for p in [p for p, d in pins.items() if d != "output"]:
        d = r["pin_data"][p]
        lines += [f"{I}  pin ({p}) {{", f"{I}    direction : input;"]
        if p in clock_pins:
            lines.append(f"{I}    clock : true;")
        lines += [f"{I}    max_transition : {g(slews[-1])};",
                  f"{I}    capacitance : {g(d['capacitance'])};",
                  f"{I}    rise_capacitance : {g(d['rise_capacitance'])};",
                  f"{I}    rise_capacitance_range ({g(d['rise_capacitance_range'][0])}, {g(d['rise_capacitance_range'][1])});",
                  f"{I}    fall_capacitance : {g(d['fall_capacitance'])};",
                  f"{I}    fall_capacitance_range ({g(d['fall_capacitance_range'][0])}, {g(d['fall_capacitance_range'][1])});"]
        # constraints on this pin, grouped by (related pin, timing type)
        groups: dict = {}
        for key in sorted(cons):
            c = cons[key]
            if c["pin"] == p:
                groups.setdefault((c["related"], c["timing_type"]), []).append(c)
        for (rel, tt), cs in sorted(groups.items(), key=lambda kv: (kv[0][1] == "min_pulse_width", kv[0])):
            lines += [f"{I}    timing () {{", f"{I}      related_pin : {_q(rel)};"]
            if tt != "min_pulse_width":
                lines.append(f"{I}      sdf_edges : both_edges;")
            lines.append(f"{I}      timing_type : {tt};")
            for c in sorted(cs, key=lambda c: c["table"] != "rise_constraint"):
                if tt == "min_pulse_width":
                    lines += _table(I + "      ", c["table"], "mpw_4", c["index_1"], None, c["values"])
                else:
                    lines += _table(I + "      ", c["table"], "constraint_4x4", c["index_1"], c["index_2"], c["values"])
            lines.append(f"{I}    }}")
        # the pin's own internal power: one group per state (`when`: the other inputs and the
        # stored bit), 0 (scalar) for an edge that moves an output (charged through the output's
        # tables) or that the state cannot make, and a default group (the mean over the states)
        if d.get("power_groups"):
            for w, pg in d["power_groups"].items():
                lines.append(f"{I}    internal_power () {{")
                if w:
                    lines.append(f"{I}      when : {_q(_lib_when(w))};")
                for k in ("rise", "fall"):
                    lines += (_table(I + "      ", f"{k}_power", "passive_power_7", slews, None, [pg[k]])
                              if pg[k] else _scalar(I + "      ", f"{k}_power", 0.0))
                lines.append(f"{I}    }}")
            lines.append(f"{I}    internal_power () {{")
            for k in ("rise", "fall"):
                lines += _table(I + "      ", f"{k}_power", "passive_power_7", slews, None, [d["power_default"][k]])
            lines.append(f"{I}    }}")
        lines.append(f"{I}  }}")
    if seq:
        kind = seq["type"]
        lines.append(f"{I}  {kind} (IQ,IQN) {{")
        keys = ("clear", "clear_preset_var1", "clear_preset_var2", "clocked_on", "next_state", "preset") \
            if kind == "ff" else ("clear", "data_in", "enable", "preset")
        for k in keys:
            if k in seq:
                lines.append(f"{I}    {k} : {_q(str(seq[k]))};")
        lines.append(f"{I}  }}")
    lines.append(f"{I}}}")
    return "\n".join(lines) + "\n"


def header(corner: str, results: list[dict]) -> str:
    from . import char
    cor = char.LIB_CORNERS[corner]
    name = lib_name(corner)
    slews = list(char.slew_index())
    base_loads = list(char.load_index(None, 1))
    ci = list(char.constraint_index())
    L = [f"/* {name}: GoTapLink row cells for IHP SG13G2 (sg13g2_stdcell rows).",
         f"   Generated by gtl/liberty.py from gtl/char.py results: ngspice, kit models {cor['mos']},",
         f"   {g(cor['vdd'])} V, {g(cor['temp'])} C, on the Magic RC-extracted netlists.  Do not edit. */",
         f"library ({name}) {{",
         '  comment : "GoTapLink (gtl) row cells; characterised by gtl/char.py";',
         "  delay_model : table_lookup;",
         "  capacitive_load_unit (1,pf);",
         '  current_unit : "1uA";',
         '  leakage_power_unit : "1pW";',
         '  pulling_resistance_unit : "1kohm";',
         '  time_unit : "1ns";',
         '  voltage_unit : "1V";',
         "  default_cell_leakage_power : 0;",
         "  default_fanout_load : 1;",
         "  default_inout_pin_cap : 0.006;",
         "  default_input_pin_cap : 0.006;",
         "  default_leakage_power_density : 0;",
         f"  default_max_transition : {g(slews[-1])};",
         "  default_output_pin_cap : 0;",
         "  in_place_swap_mode : match_footprint;",
         "  input_threshold_pct_fall : 50;",
         "  input_threshold_pct_rise : 50;",
         "  output_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;",
         "  slew_derate_from_library : 1;",
         "  slew_lower_threshold_pct_fall : 20;",
         "  slew_lower_threshold_pct_rise : 20;",
         "  slew_upper_threshold_pct_fall : 80;",
         "  slew_upper_threshold_pct_rise : 80;",
         "  nom_process : 1;",
         f"  nom_temperature : {g(cor['temp'])};",
         f"  nom_voltage : {g(cor['vdd'])};",
         f"  operating_conditions ({name}) {{",
         "    process : 1;",
         f"    temperature : {g(cor['temp'])};",
         f"    voltage : {g(cor['vdd'])};",
         "  }",
         f"  default_operating_conditions : {name};",
         "  lu_table_template (delay_7x7) {",
         "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;",
         f"    index_1 ({_idx(slews)});",
         f"    index_2 ({_idx(base_loads)});",
         "  }",
         "  power_lut_template (power_7x7) {",
         "    variable_1 : input_transition_time;",
         "    variable_2 : total_output_net_capacitance;",
         f"    index_1 ({_idx(slews)});",
         f"    index_2 ({_idx(base_loads)});",
         "  }",
         "  power_lut_template (passive_power_7) {",
         "    variable_1 : input_transition_time;",
         f"    index_1 ({_idx(slews)});",
         "  }",
         "  lu_table_template (constraint_4x4) {",
         "    variable_1 : constrained_pin_transition;",
         "    variable_2 : related_pin_transition;",
         f"    index_1 ({_idx(ci)});",
         f"    index_2 ({_idx(ci)});",
         "  }",
         "  lu_table_template (mpw_4) {",
         "    variable_1 : constrained_pin_transition;",
         f"    index_1 ({_idx(ci)});",
         "  }"]
    return "\n".join(L) + "\n"


def library_text(corner: str, results: list[dict]) -> str:
    return header(corner, results) + "".join(cell_text(r) for r in results) + "}\n"


def load_results(corner: str, cells: list[str], results_dir: Path) -> list[dict]:
    out = []
    for c in cells:
        f = Path(results_dir) / corner / f"{c}.json"
        if not f.is_file():
            raise FileNotFoundError(f"{c}: no characterisation result {f} (run `make lib`)")
        out.append(json.loads(f.read_text()))
    return out


def write_text(corner: str, groups: list[str], out: Path) -> Path:
    """Write a library from ready cell-group texts (cell_text output)."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(header(corner, []) + "".join(groups) + "}\n")
    tmp.replace(out)
    return out


def write(corner: str, results: list[dict], out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(library_text(corner, results))
    tmp.replace(out)
    return out


def main(argv=None):
    from . import cells as C
    from .char import OUT, LIB_CORNERS
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", required=True, choices=sorted(LIB_CORNERS))
    ap.add_argument("--cells")
    ap.add_argument("--results", default=str(OUT))
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    try:
        cells = a.cells.split(",") if a.cells else list(C.all_cells())
        res = load_results(a.corner, cells, Path(a.results))
    except (FileNotFoundError, C.SpecError) as e:
        print(f"liberty: error: {e}", file=sys.stderr)
        return 2
    out = write(a.corner, res, Path(a.out) if a.out else lib_path(a.corner))
    print(f"liberty: {out} ({len(res)} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
