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


# --- the comparison with the kit: the kit side is the kit's layout, extracted like ours -----------
FAKE_INV = (".subckt sg13g2_inv_1 Y A VDD VSS\n"
            "X0 Y.t0 A.t0 VSS.t0 VSS.t1 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u\n"
            "X1 Y.t1 A.t1 VDD.t0 VDD.t1 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.12u l=0.13u\n"
            "R0 Y.t0 Y 1.0\nC0 A VSS 0.1f\n.ends\n")


def test_timing_kit_side_is_the_extracted_kit_cell(monkeypatch, tmp_path):
    """The kit Dut includes build/kitcells/<cell>.pex.spice, never the kit's schematic netlist."""
    from proofs import kitcells
    monkeypatch.setattr(kitcells, "DIR", tmp_path)
    with pytest.raises(timing.TimingError, match="sg13g2_inv_1: extracted kit netlist .* missing"):
        timing.kit("sg13g2_inv_1")
    (tmp_path / "sg13g2_inv_1.pex.spice").write_text(FAKE_INV)
    d = timing.kit("sg13g2_inv_1")
    assert d.include == f".include {(tmp_path / 'sg13g2_inv_1.pex.spice').resolve()}"
    assert d.ports == ["Y", "A", "VDD", "VSS"] and "stdcell.spice" not in d.include


def test_kit_extraction_with_other_devices_is_refused(monkeypatch, tmp_path):
    """An extracted kit cell whose devices differ from the kit CDL's, or that has no parasitics,
    is an error, not a comparison."""
    from proofs import kitcells
    monkeypatch.setattr(kitcells, "DIR", tmp_path)
    net = tmp_path / "sg13g2_inv_1.pex.spice"
    net.write_text(FAKE_INV)
    assert kitcells.check("sg13g2_inv_1")["devices"] == 2
    net.write_text("".join(ln + "\n" for ln in FAKE_INV.splitlines() if not ln.startswith("X1")))
    with pytest.raises(kitcells.KitPexError, match="Magic extracted devices"):
        kitcells.check("sg13g2_inv_1")
    net.write_text("".join(ln + "\n" for ln in FAKE_INV.splitlines() if not ln.startswith(("R0", "C0"))))
    with pytest.raises(kitcells.KitPexError, match="no parasitic"):
        kitcells.check("sg13g2_inv_1")


def test_kit_cells_cover_every_comparison():
    ks = timing.kit_cells()
    assert set(ks) >= {"sg13g2_inv_1", "sg13g2_inv_8", "sg13g2_xor2_1", "sg13g2_dfrbp_1", "sg13g2_sdfrbp_1",
                       "sg13g2_mux2_1", "sg13g2_dlhq_1"} and len(ks) == len(set(ks))


def test_leakage_states_are_every_reachable_state():
    """Equal-weight leakage means over (inputs, stored bit): a reset flop stores 0 only while reset
    is low; the latch-mux's bit equals D1 while its latch is transparent (CLK low)."""
    from gtl import cells as C

    def n(cell):
        clock, capture, reset, reach, _ = timing.LEAK[cell]
        inputs = [p for p, d in C.get(cell).pins.items() if d in ("input", "clock")]
        return len(timing.leak_states(inputs, clock, capture, reset, reach))
    assert (n("gtl_inv_1"), n("gtl_xor2_1"), n("gtl_dfrbp_1"), n("gtl_sdfrbp_1"), n("gtl_sermux2_1")) == (2, 4, 12, 48, 12)


def test_setup_and_hold_stimuli_are_valid_waveforms():
    """Every D waveform of the setup/hold grids, at both ends, is a PWL with rising times."""
    for kind in ("settled",) + timing.KINDS:
        g = timing.GRIDS[kind.split("_")[0]] if kind != "settled" else (0, 0, 1)
        for x in (g[0], g[1]):
            w = timing.pwl(timing.d_points(kind, x), 1.0)
            ts = [float(v) for v in w[4:-1].split()[0::2]]
            assert all(b > a for a, b in zip(ts, ts[1:])), (kind, x, w)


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
