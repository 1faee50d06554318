"""Issue 3 proofs: the PRBS7 reference and harness can fail, and every planted fault
(tests/cases/proof_*.yaml) is caught.  Each fault case records check 'damage' (subject = case)."""
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gtl.check import record  # noqa: E402
from proofs import faults, prbs7, timing  # noqa: E402


# --- the reference -----------------------------------------------------------------------------
def shift_register_prbs7(state: int, n: int) -> list[int]:
    """Independent textbook form: 7-bit register, new bit = r7 XOR r6 shifted in, output r7.
    Register bit 1 is the newest; the output stream is the same sequence read from its start."""
    r = [(state >> i) & 1 for i in range(7)]        # r[0] = r1 (newest) ... r[6] = r7 (oldest)
    out = []
    for _ in range(n):
        out.append(r[6])
        new = r[6] ^ r[5]
        r = [new] + r[:6]
    return out


def test_reference_is_maximal_length_for_every_seed():
    for seed in range(1, 128):
        s = prbs7.lfsr(prbs7.seed_bits(seed), 127 + 7)
        assert prbs7.period(seed) == 127
        assert sum(s[:127]) == 64                    # m-sequence balance
        windows = {tuple(s[i:i + 7]) for i in range(127)}
        assert len(windows) == 127                   # every non-zero 7-bit window exactly once


def test_reference_equals_textbook_shift_register():
    for seed in (1, 0x40, 0x7F, 0x55, 0x2A):
        bits = prbs7.seed_bits(seed)
        # the register holding s[0..6] oldest-first outputs s[0] first: r7 = s[0], r1 = s[6]
        state = sum(bits[6 - i] << i for i in range(7))
        assert shift_register_prbs7(state, 300) == prbs7.lfsr(bits, 300)


def test_reference_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs7.lfsr([0] * 7, 10)


def test_wrong_taps_would_be_seen(monkeypatch):
    """The comparison is sensitive: a reference with other taps disagrees with the true one."""
    good = prbs7.lfsr(prbs7.seed_bits(1), 254)
    monkeypatch.setattr(prbs7, "POLY_TAPS", (7, 5))
    assert prbs7.lfsr(prbs7.seed_bits(1), 254) != good


# --- the swap tool -----------------------------------------------------------------------------
def test_swap_keeps_header_and_crosses_body():
    v = ("module m (Z, D0, D1, CLK);\n\toutput Z;\n\tinput D0, D1, CLK;\n"
         "\tihp_mux2 (Z, D0, D1, CLK);\nendmodule\n")
    out, n = faults.swap_pins(v, "CLK", "D0", "v")
    assert "module m (Z, D0, D1, CLK);" in out and "input D0, D1, CLK;" in out
    assert "ihp_mux2 (Z, CLK, D1, D0);" in out and n == 2
    cdl = ".SUBCKT m Z D0 D1 CLK VDD VSS\n*.PININFO D0:I CLK:I\nMN0 a CLK b VSS sg13_lv_nmos w=1u\nMN1 D0 x y VSS sg13_lv_nmos\n.ENDS\n"
    out, n = faults.swap_pins(cdl, "CLK", "D0", "cdl")
    assert out.splitlines()[0] == ".SUBCKT m Z D0 D1 CLK VDD VSS"
    assert "MN0 a D0 b" in out and "MN1 CLK x y" in out and n == 2


def test_case_files_are_well_formed():
    paths = faults.cases()
    assert {faults.load(p)["case"] for p in paths} >= {
        "proof_sermux_swap_model", "proof_sermux_swap_cdl", "proof_dfrbp_inner_cut"}


def test_bad_case_is_refused(tmp_path):
    p = tmp_path / "x.yaml"
    p.write_text("case: x\ncell: gtl_inv_1\ncheck: prbs7\nswap: [A]\n")
    with pytest.raises(faults.CaseError, match="two pins"):
        faults.load(p)


# --- the chain ---------------------------------------------------------------------------------
def test_chain_of_kit_standins_matches():
    """The harness itself (netlist, seeding, phases) on kit stand-ins, independent of our cells."""
    r = prbs7.run([1, 0x40, 0x7F, 0x35], standin=True, workdir=ROOT / "build" / "proofs" / "prbs7_standin")
    assert not any(r["seeds"].values()), r["seeds"]


def test_chain_catches_wrong_seed_wiring(monkeypatch):
    """A chain wired for one seed but compared with another's reference mismatches."""
    orig = prbs7.chain_module
    monkeypatch.setattr(prbs7, "chain_module", lambda seed, *a, **k: orig(seed ^ 0x08, *a, **k).replace(
        f"chain_{seed ^ 0x08:03d}", f"chain_{seed:03d}"))
    r = prbs7.run([1, 0x40], standin=True, workdir=ROOT / "build" / "proofs" / "prbs7_wrongseed")
    assert all(r["seeds"].values())


def test_timing_names_missing_netlist(monkeypatch, tmp_path):
    from gtl import cells as C
    c = C.get("gtl_inv_1")
    monkeypatch.setattr(C.Cell, "build", property(lambda self: tmp_path / self.name))
    with pytest.raises(timing.TimingError, match="gtl_inv_1: extracted netlist .* missing"):
        timing.ours(c.name)


# --- the planted faults (each must be caught; recorded as check 'damage') -------------------------
@pytest.mark.parametrize("path", faults.cases(), ids=lambda p: p.stem)
def test_planted_fault_is_caught(path):
    case = faults.load(path)
    t0 = time.time()
    try:
        caught, detail, rep = faults.run_case(case)
    except Exception as e:  # noqa: BLE001 - recorded, then re-raised as a test failure
        caught, detail, rep = False, f"case could not run: {type(e).__name__}: {e}", path
    record("damage", case["case"], caught, f"{case['cell']}: {detail}", rep or path, time.time() - t0)
    assert caught, detail
