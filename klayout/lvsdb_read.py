"""Read a KLayout .lvsdb and print a JSON verdict (run with $PYTHON_EXE, which has klayout.db).

Checks every circuit pair's status and, for the top circuit, that each schematic pin lands on the
layout net of the same name (the kit deck's cross-reference alone says 'Match' for an inverter
whose A and Y are swapped, because the swap is topologically identical)."""
import json
import sys

import klayout.db as kdb

path, top = sys.argv[1], sys.argv[2]
lvs = kdb.LayoutVsSchematic()
lvs.read(path)
x = lvs.xref()
res = {"circuits": {}, "pin_mismatch": [], "unmatched_nets": [], "unmatched_devices": 0}
for cp in x.each_circuit_pair():
    a, b = cp.first(), cp.second()
    name = (a or b).name
    res["circuits"][name] = str(cp.status())
    if a is None or b is None:
        continue
    for np_ in x.each_net_pair(cp):
        na, nb = np_.first(), np_.second()
        if na is None or nb is None:
            res["unmatched_nets"].append([na.name if na else None, nb.name if nb else None])
    for dp in x.each_device_pair(cp):
        if dp.first() is None or dp.second() is None:
            res["unmatched_devices"] += 1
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
