"""The issue-5 block: structural Verilog, SDC and the expected behaviour, from pnr/block.yaml.

    python -m pnr.block [--out DIR] [--standin all|none|auto]

The netlist instantiates our row cells by name (roles in block.yaml); a role whose cell has not
landed yet is filled by the kit stand-in named in block.yaml (development runs only; pnr_cover
fails while any stand-in is used).  `expected()` gives, from the Python PRBS7 reference
(proofs/prbs7.py), the bit each output must carry in every bit period after reset; the gate-level
simulation (pnr/gls.py) compares the routed netlist against it.
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from gtl.env import ROOT

BLOCK_YAML = ROOT / "pnr" / "block.yaml"


class BlockError(ValueError):
    pass


# the kit's latch + mux stand-in for the 2:1 serialiser latch-mux (same behaviour as the cell:
# Z = D0 while CLK is low; while CLK is high Z = D1 as latched during the preceding low phase),
# written flat into the block as <inst>_i0 / _l0 / _m0 (no hierarchy: plain names for SDF)
def standin_sermux(name: str, conn: dict) -> list[str]:
    z, d0, d1, ck = conn["Z"], conn["D0"], conn["D1"], conn["CLK"]
    return [f"  wire {name}_ckb, {name}_d1l;",
            f"  sg13g2_inv_1 {name}_i0 (.Y({name}_ckb), .A({ck}));",
            f"  sg13g2_dlhq_1 {name}_l0 (.Q({name}_d1l), .D({d1}), .GATE({name}_ckb));",
            f"  sg13g2_mux2_1 {name}_m0 (.X({z}), .A0({d0}), .A1({name}_d1l), .S({ck}));"]


@dataclass
class Role:
    name: str
    cell: str            # may contain {drive}
    pins: dict
    standin: str

    def master(self, use_standin: bool, drive: int | None = None) -> str:
        m = self.standin if use_standin else self.cell
        return m.format(drive=drive) if "{drive}" in m else m

    def cells(self, drives) -> list[str]:
        return [self.cell.format(drive=d) for d in drives] if "{drive}" in self.cell else [self.cell]


@dataclass
class Block:
    top: str
    seed: int
    period: float
    io_frac: float
    tap_drives: list
    out_drives: list
    roles: dict
    clock_port: str = "CLK"
    spec: dict = field(default_factory=dict)

    @property
    def taps(self) -> int:
        return len(self.tap_drives)

    def tap_ports(self) -> list[str]:
        """TAP0..TAPn-1 and their complements TAP0_N..: each differential tap is driven from both."""
        return [f"TAP{k}" for k in range(self.taps)] + [f"TAP{k}_N" for k in range(self.taps)]

    def outputs(self) -> list[str]:
        return ["SER"] + self.tap_ports()

    def inv_drives(self) -> list[int]:
        seed_invs = [_seed_inv_drive(k) for k in range(bin(self.seed).count("1"))]
        return sorted(set(self.tap_drives) | set(self.out_drives) | set(seed_invs))

    def our_cells(self) -> list[str]:
        out = []
        for r in self.roles.values():
            out += r.cells(self.inv_drives() if "{drive}" in r.cell else [None])
        return out


def _seed_inv_drive(k: int) -> int:
    return (1, 2, 4, 8)[k % 4]


def load(path: Path = BLOCK_YAML) -> Block:
    try:
        d = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise BlockError(f"{path}: {e}") from None
    try:
        roles = {k: Role(k, v["cell"], dict(v["pins"]), v["standin"]) for k, v in d["roles"].items()}
        b = Block(top=d["top"], seed=int(d["seed"]), period=float(d["clock"]["period_ns"]),
                  io_frac=float(d["clock"]["io_delay_frac"]), tap_drives=list(d["tap_drives"]),
                  out_drives=list(d["out_drives"]), roles=roles, clock_port=d["clock"]["port"], spec=d)
    except (KeyError, TypeError, ValueError) as e:
        raise BlockError(f"{path}: missing or bad entry: {e}") from None
    for need in ("flop", "flop2", "qflop", "qflop2", "sflop", "xor", "sermux", "inv"):
        if need not in roles:
            raise BlockError(f"{path}: role '{need}' not described")
    if not 1 <= b.seed <= 127:
        raise BlockError(f"{path}: seed {b.seed} is not a non-zero 7-bit value")
    if b.taps < 1 or any(x not in (1, 2, 4, 8) for x in b.tap_drives + b.out_drives):
        raise BlockError(f"{path}: drives must be among 1, 2, 4, 8")
    if b.period <= 0:
        raise BlockError(f"{path}: clock period must be positive")
    return b


# ----------------------------------------------------------------------------------------------
def verilog(b: Block, standin: set[str]) -> str:
    """Structural Verilog of the block; `standin` names the roles filled by kit stand-ins."""
    R = b.roles

    def inst(role: str, name: str, conn: dict, drive: int | None = None) -> str:
        r = R[role]
        if role == "sermux" and role in standin:
            return "\n".join(standin_sermux(name, conn))
        master = r.master(role in standin, drive)
        pins = ", ".join(f".{r.pins[k]}({v})" for k, v in conn.items())
        return f"  {master} {name} ({pins});"

    bits = [(b.seed >> i) & 1 for i in range(7)]
    taps = b.taps
    L = [f"// generated by pnr/block.py from pnr/block.yaml - do not edit",
         f"module {b.top} ({b.clock_port}, RESET_B, SCE, SCD, SER, " + ", ".join(b.tap_ports()) + ");",
         f"  input {b.clock_port}, RESET_B, SCE, SCD;",
         "  output SER, " + ", ".join(b.tap_ports()) + ";",
         "  wire c2, c2n, c4, c4n;",
         "  wire " + ", ".join(f"w{i}" for i in range(7)) + ";",
         "  wire " + ", ".join(f"q{i}, qn{i}, d{i}" for i in range(7)) + ";",
         "  wire x3, x4, x5, x6, za, zb, zs, zs1;",
         "  wire " + ", ".join(f"t{k}, tn{k}" for k in range(taps)) + ";",
         "  // clock division: CLK/2 and CLK/4 from our flops"]
    ck = b.clock_port
    L.append(inst("flop2", "udiv2", dict(Q="c2", QN="c2n", CLK=ck, D="c2n", R="RESET_B")))
    L.append(inst("flop2", "udiv4", dict(Q="c4", QN="c4n", CLK="c2", D="c4n", R="RESET_B")))
    L.append("  // PRBS7 x^7+x^6+1, four bits per c4 clock: w[i] = s[4k+i]")
    nxt = {0: "w4", 1: "w5", 2: "w6", 3: "x3", 4: "x4", 5: "x5", 6: "x6"}
    for j in range(4):
        L.append(inst("xor", f"ux{3 + j}", dict(Y=f"x{3 + j}", A=f"w{j}", B=f"w{j + 1}")))
    k = 0
    for i in range(7):
        if bits[i]:      # seed bit 1: the flop resets to 0 and stores the complement
            L.append(inst("inv", f"useed{i}", dict(Y=f"d{i}", A=nxt[i]), _seed_inv_drive(k)))
            k += 1
            L.append(f"  assign w{i} = qn{i};")
            L.append(inst("flop", f"ulfsr{i}", dict(Q=f"q{i}", QN=f"qn{i}", CLK="c4", D=f"d{i}", R="RESET_B")))
        else:            # Q alone: drive 2 where w[i] feeds two XORs and a latch-mux (i = 1..3)
            L.append(f"  assign d{i} = {nxt[i]};")
            L.append(f"  assign w{i} = q{i};")
            L.append(inst("qflop2" if 1 <= i <= 3 else "qflop", f"ulfsr{i}",
                          dict(Q=f"q{i}", CLK="c4", D=f"d{i}", R="RESET_B")))
    L.append("  // 4:1 serialiser: two levels of the 2:1 latch-mux")
    L.append(inst("sermux", "umuxa", dict(Z="za", D0="w0", D1="w2", CLK="c4")))
    L.append(inst("sermux", "umuxb", dict(Z="zb", D0="w1", D1="w3", CLK="c4")))
    L.append(inst("sermux", "umuxf", dict(Z="zs", D0="za", D1="zb", CLK="c2")))
    L.append(inst("inv", "user0", dict(Y="zs1", A="zs"), b.out_drives[0]))
    prev = "zs1"
    for n, dr in enumerate(b.out_drives[1:], 1):
        out = "SER" if n == len(b.out_drives) - 1 else f"zs{n + 1}"
        L.append(inst("inv", f"user{n}", dict(Y=out, A=prev), dr))
        prev = out
    if len(b.out_drives) % 2:
        raise BlockError("out_drives must have an even length (SER keeps the polarity)")
    L.append("  // symbol-spaced delay line on CLK: tap 0 is the scan flop")
    L.append(inst("sflop", "utap0", dict(Q="t0", QN="tn0", CLK=ck, D="zs", R="RESET_B", SCD="SCD", SCE="SCE")))
    for t in range(1, taps):
        L.append(inst("flop", f"utap{t}", dict(Q=f"t{t}", QN=f"tn{t}", CLK=ck, D=f"t{t - 1}", R="RESET_B")))
    for t in range(taps):
        L.append(inst("inv", f"utapdrv{t}", dict(Y=f"TAP{t}", A=f"tn{t}"), b.tap_drives[t]))
    for t in range(taps):   # the complement, same drive, from Q: the tap's other base / gate
        L.append(inst("inv", f"utapdrvn{t}", dict(Y=f"TAP{t}_N", A=f"t{t}"), b.tap_drives[t]))
    L.append("endmodule")
    return "\n".join(L) + "\n"


def sdc(b: Block, standin: set[str]) -> str:
    q = b.roles["flop2"].pins["Q"]          # the dividers udiv2 / udiv4
    p = b.period
    io = round(b.io_frac * p, 4)
    ck = b.clock_port
    return "\n".join([
        "# generated by pnr/block.py from pnr/block.yaml - do not edit",
        f"# bit clock {ck}: period {p} ns (one symbol); c2 = {ck}/2 and c4 = {ck}/4 from our flops",
        f"set clk_period {p}",
        f"create_clock -name clk -period {p} [get_ports {ck}]",
        f"create_generated_clock -name c2 -source [get_ports {ck}] -divide_by 2 [get_pins udiv2/{q}]",
        f"create_generated_clock -name c4 -source [get_pins udiv2/{q}] -divide_by 2 [get_pins udiv4/{q}]",
        f"set_input_delay {io} -clock clk [delete_from_list [all_inputs] [get_ports {ck}]]",
        f"set_output_delay {io} -clock clk [all_outputs]",
        "set_load 0.010 [all_outputs]",
        *sermux_sdc(b, standin),
        "set_driving_cell -lib_cell sg13g2_buf_4 -pin X [delete_from_list [all_inputs] [get_ports " + ck + "]]",
        "",
    ])


def sermux_pins(b: Block, standin: set[str]) -> list[dict]:
    """Per latch-mux instance, the flat-netlist pins of its roles Z, D0, D1 (as seen by the output
    multiplexer) and CLK (its select)."""
    out = []
    for x in "abf":
        if "sermux" in standin:   # stand-in: mux <inst>_m0 (A0 = D0, A1 = latched D1, S = CLK)
            out.append({k: f"umux{x}_m0/{p}" for k, p in dict(Z="X", D0="A0", D1="A1", CLK="S").items()})
        else:
            pins = b.roles["sermux"].pins
            out.append({k: f"umux{x}/{pins[k]}" for k in ("Z", "D0", "D1", "CLK")})
    return out


def sermux_sdc(b: Block, standin: set[str]) -> list[str]:
    """Timing of the serialiser latch-mux: its select is a clock.  The output follows D0 while CLK
    is low and the latched D1 while CLK is high, so a data input never reaches Z combinationally
    while it may change: the D->Z arcs are false paths, D0 is checked against the CLK edges that
    open (fall, setup) and close (rise, hold) its window, D1 by the cell's own latch checks, and Z
    is timed from the CLK edges (the clock used as data)."""
    L = ["# serialiser latch-mux: the select is a clock, Z is data timed from the CLK edges"]
    for m in sermux_pins(b, standin):
        L += [f"set_sense -type clock -stop_propagation [get_pins {{{m['Z']}}}]",
              f"set_false_path -through [get_pins {{{m['D0']}}}] -through [get_pins {{{m['Z']}}}]",
              f"set_false_path -through [get_pins {{{m['D1']}}}] -through [get_pins {{{m['Z']}}}]",
              f"set_data_check -fall_from [get_pins {{{m['CLK']}}}] -to [get_pins {{{m['D0']}}}] -setup 0",
              f"set_data_check -rise_from [get_pins {{{m['CLK']}}}] -to [get_pins {{{m['D0']}}}] -hold 0",
              # OpenSTA pairs a data check zero-cycle (setup at the fall edge before the launch,
              # hold at the rise edge one period before); these put the checks at the intended
              # edges: D0 launched at CLK/c4 rise t must settle before the fall at t + T/2 and
              # hold until the rise at t (reports: pnr/signoff sta logs)
              f"set_multicycle_path 1 -setup -through [get_pins {{{m['D0']}}}]",
              f"set_multicycle_path -1 -hold -through [get_pins {{{m['D0']}}}]"]
    return L


# ----------------------------------------------------------------------------------------------
def reference(b: Block, n: int) -> list[int]:
    from proofs.prbs7 import lfsr, seed_bits
    return lfsr(seed_bits(b.seed), n)


def expected(b: Block, n: int, ser_latency: int) -> dict[str, list]:
    """Per output, the bit in each of n bit periods (None before the pipeline is filled).

    SER carries s[j - L] in bit period j (L = ser_latency, measured from the first CLK edge after
    reset); tap k is the tap flop k+1 periods behind SER: TAPk = s[j - L - 1 - k], TAPk_N its
    complement."""
    s = reference(b, n + 8)
    out = {"SER": [s[j - ser_latency] if j >= ser_latency else None for j in range(n)]}
    for k in range(b.taps):
        lat = ser_latency + 1 + k
        out[f"TAP{k}"] = [s[j - lat] if j >= lat else None for j in range(n)]
        out[f"TAP{k}_N"] = [None if v is None else 1 - v for v in out[f"TAP{k}"]]
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default=None)
    ap.add_argument("--standin", default="none", help="comma list of roles to fill with kit stand-ins, or all")
    a = ap.parse_args(argv)
    try:
        b = load()
        st = set(b.roles) if a.standin == "all" else (set() if a.standin == "none" else set(a.standin.split(",")))
        v = verilog(b, st)
    except BlockError as e:
        print(f"block: error: {e}", file=sys.stderr)
        return 2
    if a.out:
        Path(a.out).mkdir(parents=True, exist_ok=True)
        (Path(a.out) / f"{b.top}.v").write_text(v)
        (Path(a.out) / f"{b.top}.sdc").write_text(sdc(b, st))
    else:
        print(v)
    print(json.dumps({"our_cells": b.our_cells()}), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
