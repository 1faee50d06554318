"""Read a KLayout .lvsdb and print a JSON summary of its cross-reference (run with $PYTHON_EXE,
which has klayout.db).  gtl/lvs.py judges it; this script only reports.

    $PYTHON_EXE klayout/lvsdb_read.py <file.lvsdb> <topcell>

Printed (one JSON line):
  circuits          circuit name -> the pair's status (Match, NoMatch, Mismatch, ...)
  pin_mismatch      top circuit: schematic pins that land on a layout net of another name, unpaired pins
  unmatched_nets    [layout net, schematic net] pairs with one side missing (every paired circuit)
  unmatched_devices [layout device, schematic device] pairs with one side missing
  device_mismatch   device pairs whose status is not Match (MatchWithWarning: the primary parameters
                    differ beyond the compare's tolerance), with the differing parameters of both sides
  counts            per circuit: nets, devices, pins compared (so an empty cross-reference is visible)
The kit deck's cross-reference alone says 'Match' for an inverter whose A and Y are swapped (the
swap is topologically identical), hence the pin/net name comparison of the top circuit.
"""
import json
import sys

import klayout.db as kdb


def _dev_name(d):
    return d.expanded_name() if d is not None else None


def _primary_diff(a, b):
    """The primary parameters (those the compare judges) whose values differ, as name: [layout, schematic]."""
    out = {}
    for p in a.device_class().parameter_definitions():
        if not p.is_primary:
            continue
        va, vb = a.parameter(p.name), b.parameter(p.name)
        if va != vb:
            out[p.name] = [va, vb]
    return out


def main(path, top):
    lvs = kdb.LayoutVsSchematic()
    lvs.read(path)
    x = lvs.xref()
    res = {"circuits": {}, "pin_mismatch": [], "unmatched_nets": [], "unmatched_devices": [],
           "device_mismatch": [], "counts": {}}
    for cp in x.each_circuit_pair():
        a, b = cp.first(), cp.second()
        name = (a or b).name
        res["circuits"][name] = str(cp.status())
        if a is None or b is None:
            continue
        n_nets = n_dev = n_pin = 0
        for np_ in x.each_net_pair(cp):
            n_nets += 1
            na, nb = np_.first(), np_.second()
            if na is None or nb is None:
                res["unmatched_nets"].append([f"{name}:{na.expanded_name() if na else None}",
                                              f"{name}:{nb.expanded_name() if nb else None}"])
        for dp in x.each_device_pair(cp):
            n_dev += 1
            da, db = dp.first(), dp.second()
            if da is None or db is None:
                res["unmatched_devices"].append([f"{name}:{_dev_name(da)}", f"{name}:{_dev_name(db)}"])
            elif str(dp.status()) != "Match":
                res["device_mismatch"].append({"circuit": name, "layout": _dev_name(da), "schematic": _dev_name(db),
                                               "status": str(dp.status()), "class": db.device_class().name,
                                               "params": _primary_diff(da, db)})
        for pp in x.each_pin_pair(cp):
            n_pin += 1
        res["counts"][name] = {"nets": n_nets, "devices": n_dev, "pins": n_pin}
        if name.upper() == top.upper():
            for pp in x.each_pin_pair(cp):
                pa, pb = pp.first(), pp.second()
                if pa is None or pb is None:
                    res["pin_mismatch"].append(f"unpaired pin {pa.name() if pa else None} / {pb.name() if pb else None}")
                    continue
                # the net attached to each pin carries the label name
                la, lb = pa.name(), pb.name()
                if la and lb and la.upper() != lb.upper():
                    res["pin_mismatch"].append(f"layout pin {la} <-> schematic pin {lb}")
            for np_ in x.each_net_pair(cp):
                na, nb = np_.first(), np_.second()
                if na and nb and na.name and nb.name and na.name.upper() != nb.name.upper() \
                   and not na.name.startswith("$") and not nb.name.startswith("$"):
                    res["pin_mismatch"].append(f"layout net {na.name} <-> schematic net {nb.name}")
    print(json.dumps(res))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
