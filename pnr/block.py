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


# flops in the reset synchroniser: the dividers leave reset RESET_SYNC CLK edges after RESET_B rises
RESET_SYNC = 2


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
    tap_chain: list        # inverter drives between a tap's last latch-mux and its TAPt driver (odd count)
    tap_chain_n: list      # the same for TAPt_N (even count: TAPt_N is the complement)
    roles: dict
    clock_port: str = "CLK"
    search: dict = field(default_factory=dict)
    spec: dict = field(default_factory=dict)

    @property
    def taps(self) -> int:
        return len(self.tap_drives)

    def tap_ports(self) -> list[str]:
        """TAP0..TAPn-1 and their complements TAP0_N..: each differential tap is driven from both."""
        return [f"TAP{k}" for k in range(self.taps)] + [f"TAP{k}_N" for k in range(self.taps)]

    def outputs(self) -> list[str]:
        return self.tap_ports()

    def periods(self) -> list[float]:
        """The rate search's bit periods (ns), longest first: start, start - step, ... (a count)."""
        s = self.search
        return [round(s["start_ns"] - i * s["step_ns"], 4) for i in range(int(s["steps"]))]

    def inv_drives(self) -> list[int]:
        seed_invs = [_seed_inv_drive(k) for k in range(bin(self.seed).count("1"))]
        return sorted(set(self.tap_drives) | set(self.tap_chain) | set(self.tap_chain_n) | set(seed_invs))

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
                  tap_chain=list(d["tap_chain"]), tap_chain_n=list(d["tap_chain_n"]), roles=roles,
                  clock_port=d["clock"]["port"], search=dict(d["clock"]["search"]), spec=d)
        b.periods()
    except (KeyError, TypeError, ValueError) as e:
        raise BlockError(f"{path}: missing or bad entry: {e}") from None
    for need in ("flop", "flop2", "qflop", "qflop2", "sflop", "xor", "sermux", "inv"):
        if need not in roles:
            raise BlockError(f"{path}: role '{need}' not described")
    if not 1 <= b.seed <= 127:
        raise BlockError(f"{path}: seed {b.seed} is not a non-zero 7-bit value")
    if b.taps != 6:
        raise BlockError(f"{path}: six taps (the history h[0..8] holds the words of taps 0..5)")
    if any(x not in (1, 2, 4, 8) for x in b.tap_drives + b.tap_chain + b.tap_chain_n):
        raise BlockError(f"{path}: drives must be among 1, 2, 4, 8")
    if len(b.tap_chain) % 2 != 1 or len(b.tap_chain_n) % 2 != 0:
        raise BlockError(f"{path}: tap_chain needs an odd and tap_chain_n an even number of inverters "
                         "(TAPt carries the stream, TAPt_N its complement)")
    if b.search["step_ns"] <= 0 or int(b.search["steps"]) < 2 or b.periods()[-1] <= 0:
        raise BlockError(f"{path}: clock search needs step_ns > 0, steps >= 2 and periods > 0")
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
    ck = b.clock_port
    L = [f"// generated by pnr/block.py from pnr/block.yaml - do not edit",
         f"module {b.top} ({ck}, RESET_B, SCE, SCD, " + ", ".join(b.tap_ports()) + ");",
         f"  input {ck}, RESET_B, SCE, SCD;",
         "  output " + ", ".join(b.tap_ports()) + ";",
         "  wire c2, c2n, c4, c4n, rst" + "".join(f", rs{i}" for i in range(1, RESET_SYNC)) + ";",
         "  wire " + ", ".join(f"w{i}" for i in range(7)) + ";",
         "  wire " + ", ".join(f"q{i}, qn{i}, d{i}" for i in range(7)) + ";",
         "  wire x3, x4, x5, x6, p0, p1, p2, p3, pp3, pp3n;",
         "  wire " + ", ".join(f"za{t}, zb{t}, z{t}" for t in range(taps)) + ";",
         "  wire " + ", ".join(f"{n}{t}" for t in range(taps)
                               for n in [f"y{j}_" for j in range(len(b.tap_chain))]
                               + [f"yn{j}_" for j in range(len(b.tap_chain_n))]) + ";",
         "  // reset synchroniser on CLK: RESET_B asserts at once, its release reaches every flop",
         "  // as rst two CLK edges later, launched from a CLK edge (a timed path, not the port's)"]
    sync = ["1'b1"] + [f"rs{i}" for i in range(1, RESET_SYNC)] + ["rst"]
    for i in range(RESET_SYNC):
        L.append(inst("qflop", f"ursync{i}", dict(Q=sync[i + 1], CLK=ck, D=sync[i], R="RESET_B")))
    L.append("  // clock division: CLK/2 and CLK/4 from our flops (with the synchroniser, the only flops on CLK)")
    L.append(inst("flop2", "udiv2", dict(Q="c2", QN="c2n", CLK=ck, D="c2n", R="rst")))
    L.append(inst("flop2", "udiv4", dict(Q="c4", QN="c4n", CLK="c2", D="c4n", R="rst")))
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
            L.append(inst("flop", f"ulfsr{i}", dict(Q=f"q{i}", QN=f"qn{i}", CLK="c4", D=f"d{i}", R="rst")))
        else:            # Q alone: drive 2 where w[i] feeds two XORs, a history flop and the taps (i = 1..3)
            L.append(f"  assign d{i} = {nxt[i]};")
            L.append(f"  assign w{i} = q{i};")
            L.append(inst("qflop2" if 1 <= i <= 3 else "qflop", f"ulfsr{i}",
                          dict(Q=f"q{i}", CLK="c4", D=f"d{i}", R="rst")))
    L.append("  // history on c4: p[i] = the previous word (s[4k-4+i]), pp3 = s[4k-5] (the scan flop)")
    for i in range(4):
        L.append(inst("qflop2", f"uhist{i}", dict(Q=f"p{i}", CLK="c4", D=f"w{i}", R="rst")))
    L.append(inst("sflop", "uhist4", dict(Q="pp3", QN="pp3n", CLK="c4", D="p3", R="rst", SCD="SCD", SCE="SCE")))
    h = history_nets()
    L.append("  // per tap t: its word h[5-t .. 8-t] (the PRBS word shifted by t bits) through its own 4:1")
    L.append("  // latch-mux tree: two on c4, the last stage on c2 (the only stage at the bit rate)")
    for t in range(taps):
        wd = [h[5 - t + i] for i in range(4)]
        L.append(inst("sermux", f"umuxa{t}", dict(Z=f"za{t}", D0=wd[0], D1=wd[2], CLK="c4")))
        L.append(inst("sermux", f"umuxb{t}", dict(Z=f"zb{t}", D0=wd[1], D1=wd[3], CLK="c4")))
        L.append(inst("sermux", f"umuxf{t}", dict(Z=f"z{t}", D0=f"za{t}", D1=f"zb{t}", CLK="c2")))
    L.append(f"  // tap drivers: TAPt = inv_d(chain {b.tap_chain}), TAPt_N = inv_d(chain {b.tap_chain_n}), "
             f"d = tap_drives[t]")
    for chain, buf, net, drv, port in ((b.tap_chain, "utapbuf", "y", "utapdrv", "TAP{t}"),
                                        (b.tap_chain_n, "utapbufn", "yn", "utapdrvn", "TAP{t}_N")):
        for t in range(taps):
            prev = f"z{t}"
            for j, dr in enumerate(chain):
                L.append(inst("inv", f"{buf}{j}_{t}", dict(Y=f"{net}{j}_{t}", A=prev), dr))
                prev = f"{net}{j}_{t}"
            L.append(inst("inv", f"{drv}{t}", dict(Y=port.format(t=t), A=prev), b.tap_drives[t]))
    L.append("endmodule")
    return "\n".join(L) + "\n"


def history_nets() -> list[str]:
    """h[0..8] = s[4k-5 .. 4k+3] in c4 clock k: the scan flop, the previous word, the PRBS word."""
    return ["pp3", "p0", "p1", "p2", "p3", "w0", "w1", "w2", "w3"]


def sdc(b: Block, standin: set[str], period: float | None = None) -> str:
    """The block's SDC at bit period `period` (default: the flow's target, clock.period_ns); the
    I/O delays scale with it (clock.io_delay_frac)."""
    q = b.roles["flop2"].pins["Q"]          # the dividers udiv2 / udiv4
    p = round(float(period if period is not None else b.period), 4)
    io = round(b.io_frac * p, 4)
    ck = b.clock_port
    return "\n".join([
        "# generated by pnr/block.py from pnr/block.yaml - do not edit",
        f"# bit clock {ck}: period {p} ns (one symbol); c2 = {ck}/2 and c4 = {ck}/4 from our flops",
        f"set clk_period {p}",
        f"create_clock -name clk -period {p} [get_ports {ck}]",
        f"create_generated_clock -name c2 -source [get_ports {ck}] -divide_by 2 [get_pins udiv2/{q}]",
        f"create_generated_clock -name c4 -source [get_pins udiv2/{q}] -divide_by 2 [get_pins udiv4/{q}]",
        # one command per port (a damaged copy can leave out one)
        *[f"set_input_delay {io} -clock clk [get_ports {{{x}}}]" for x in ("RESET_B", "SCE", "SCD")],
        *[f"set_output_delay {io} -clock clk [get_ports {{{x}}}]" for x in b.outputs()],
        "set_load 0.010 [all_outputs]",
        *sermux_sdc(b, standin),
        "set_driving_cell -lib_cell sg13g2_buf_4 -pin X [delete_from_list [all_inputs] [get_ports " + ck + "]]",
        "",
    ])


def sermux_pins(b: Block, standin: set[str]) -> list[dict]:
    """Per latch-mux instance, the flat-netlist pins of its roles Z, D0, D1 (as seen by the output
    multiplexer) and CLK (its select)."""
    out = []
    for t in range(b.taps):
        for x in "abf":
            if "sermux" in standin:   # stand-in: mux <inst>_m0 (A0 = D0, A1 = latched D1, S = CLK)
                out.append({k: f"umux{x}{t}_m0/{p}" for k, p in dict(Z="X", D0="A0", D1="A1", CLK="S").items()})
            else:
                pins = b.roles["sermux"].pins
                out.append({k: f"umux{x}{t}/{pins[k]}" for k in ("Z", "D0", "D1", "CLK")})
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


def expected(b: Block, n: int, scan: dict | None = None, lead: int = 0) -> dict[str, list]:
    """Per output, the bit in each of n bit periods after reset (None before the history is filled).

    Tap t carries the serial stream t symbols late: TAPt = s[j - t] in bit period j (period 0 is
    the one that ends at the first CLK rising edge after reset), TAPt_N its complement.
    `scan` = {period j0: SCD bit}: SCD set (with SCE = 1) in bit period j0 = 4m + 1 is taken by
    the scan flop (h[0], s[4k-5]) at the c4 rising edge that ends period j0 + 3, and is the bit
    TAP(taps-1) shows in period j0 + 7 (its word's first slot, j0 + 7 = 4(m + 2)) in place of the
    PRBS bit; every other output keeps the PRBS7 reference.  `lead` delays every tap by that many
    more periods (TAPt = s[j - lead - t]: the analogue bench's own choice, demo/demo.yaml)."""
    s = reference(b, n + 8)
    out = {}
    for k in range(b.taps):
        out[f"TAP{k}"] = [s[j - lead - k] if j >= lead + k else None for j in range(n)]
    last = f"TAP{b.taps - 1}"
    for j0, bit in (scan or {}).items():     # h[0] (the scan flop) is read by tap 5 only (5 - t + i = 0)
        if j0 % 4 != 1:
            raise BlockError(f"scan bit set in period {j0}: the scan flop loads every fourth period (4m + 1)")
        if j0 + 7 < n:
            out[last][j0 + 7] = bit
    for k in range(b.taps):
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
