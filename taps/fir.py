"""the 33 mW 12.5 Gbps BiCMOS transmitter paper's swing formulas on an N-tap FIR (three taps here; six in the demonstrator later).

Interpretation (“A 33 mW 12.5 Gbps BiCMOS transmitter for high speed backplane applications”, eqs. (1) and (2)).  The driver is a CML output stage doubly terminated:
R_L on chip per side (our rppd loads) and R_L at the far end per side, so each output node sees
R_L/2.  I_tail is the *total* current of the output stage, I_tail = I_main + I_pre + I_post (eq. (2)
shows R_L*(I_main - I_pre - I_post)/4 = R_L*(I_tail/4 - I_pre/2 - I_post/2), which holds only with that
definition).  V is the single-ended amplitude about the common mode, i.e. a quarter of the
differential peak-to-peak for that pattern: with all of I_tail on one side the differential output
is I_tail*R_L/2, so V = I_tail*R_L/4.
  pattern 010 (isolated bit): main, pre (inverted next bit) and post (inverted previous bit) all steer
  the same way -> V = R_L*I_tail/4.
  pattern 111 (steady): pre and post steer against main -> V = R_L*(I_main - I_pre - I_post)/4.
We measure V_010 = (vd(010) - vd(101))/4 and V_111 = (vd(111) - vd(000))/4 at the bit centre and
recompute the formulas from the *simulated* tap currents (each tail's sense source) and the simulated
R_L: the on-chip rppd (probe at the corner) in parallel with the far-end R_L, R_L,eff = 2*(R_on || R_far),
which is R_L when they match.
Static power: P = vcc*I(vcc) + vdd*I(vdd) at the DC point vs sum(I_tap) * supply (“A Low Switching Time BiCMOS CML Transmitter”, eq. (1)).
"""
from __future__ import annotations

import numpy as np

from gtl import spice
from taps import bench
from taps.bench import Corner, fmt, si
from gtl.num import worst_max

# the data word: runs that contain 010, 101, 111 and 000 with settled neighbours
WORD = [0, 0, 0, 0, 1, 0, 0, 0, 0, 1, 1, 1, 1, 1, 0, 0, 0, 1, 0, 1, 1, 1, 0, 1, 0, 0, 0, 0]


def patterns(word):
    """Bit indices whose (prev, bit, next) is 010 / 101 / 111 / 000."""
    out = {"010": [], "101": [], "111": [], "000": []}
    for i in range(1, len(word) - 1):
        k = f"{word[i-1]}{word[i]}{word[i+1]}"
        if k in out:
            out[k].append(i)
    return out


def fir_deck(corner: Corner, word=WORD, override=None):
    d = bench.design()["fir3"]
    vcc, vdd = bench.rails(corner)
    ui = si(d["ui"])
    t0 = 200e-12
    rl = float(d["r_l"])
    w = si(d["load_w"])
    L = bench.rppd_length(rl, w)
    net = bench.header(corner)
    names = []
    for k, tap in enumerate(d["taps"]):
        nm = tap["name"]
        if nm == "main":
            bits = word
        elif nm == "pre":
            bits = [1 - b for b in word[1:] + word[-1:]]
        elif nm == "post":
            bits = [1 - b for b in word[:1] + word[:-1]]
        else:
            raise ValueError(f"fir3: tap name must be pre/main/post, not {nm}")
        pre = bench.design()["tails"][int(tap["design"])][d["kind"]]["inverter"]
        net += bench.sources(bits, ui, t0, vdd, names=(f"dp_{nm}", f"dn_{nm}"), tag=f"s{nm}", predriver=pre)
        net += bench.tap_instance(d["kind"], int(tap["design"]), f"tap_{nm}", "outp", "outn",
                                  f"dp_{nm}", f"dn_{nm}", f"e_{nm}")
        net += f"Vsense_{nm} e_{nm} et_{nm} 0\n"
        scale = float(tap["ma"]) / int(tap["design"])
        net += bench.tail_instance(int(tap["design"]), f"tail_{nm}", f"et_{nm}", f"ib_{nm}", scale=scale)
        names.append(nm)
    net += f"Xterm outp outn vcc 0 term_rppd w={fmt(w)} l={fmt(L)}\n"
    net += f"Rfarp outp vcc {fmt(rl)}\nRfarn outn vcc {fmt(rl)}\n"
    net += f"Vrlprobe rlprobe 0 0.3\nXrlprobe rlprobe 0 0 rppd w={fmt(w)} l={fmt(L)}\n"
    vce = []
    for nm in names:
        vce += [f".meas tran vce_{nm}_p max par('v(outp)-v(e_{nm})')\n",
                f".meas tran vce_{nm}_n max par('v(outn)-v(e_{nm})')\n"]
    net += "".join(vce)
    tstop = t0 + len(word) * ui
    step = 1e-12
    ctl = [".control", "set wr_singlescale", "op",
           "let p_static = -(v(vcc)*i(vcc) + v(vdd)*i(vdd))", "print p_static",
           "let i_rl = -i(vrlprobe)", "print i_rl"]
    for nm in names:
        ctl += [f"let i_{nm} = i(vsense_{nm})", f"print i_{nm}"]
    ctl += [f"tran {fmt(step)} {fmt(tstop)} 0 {fmt(step)}",
            "wrdata fir.txt v(outp) v(outn) " + " ".join(f"i(vsense_{nm})" for nm in names),
            ".endc", ".end"]
    return net + "\n".join(ctl) + "\n", dict(ui=ui, t0=t0, rl=rl, names=names)


def run_fir(corner: Corner = bench.TT27, keep=None, override=None) -> dict:
    deck, info = fir_deck(corner, override=override)
    r = spice.run(deck, files=bench.circuit_files(override), tag=f"fir3 {corner.name}", keep=keep)
    a = r["data"]["fir.txt"]
    t, vd = a[:, 0], a[:, 1] - a[:, 2]
    ui, t0 = info["ui"], info["t0"]
    m = r["meas"]
    vcc, vdd = bench.rails(corner)
    cur = {nm: abs(m[f"i_{nm}"]) for nm in info["names"]}
    # simulated tap currents during the pattern (mean of each tail's sense source)
    cur_tr = {nm: float(np.mean(np.abs(a[t > t0, 3 + k]))) for k, nm in enumerate(info["names"])}
    r_on = 0.3 / abs(m["i_rl"])
    r_eff = 2 * (r_on * info["rl"]) / (r_on + info["rl"])
    pats = patterns(WORD)

    def vd_at(idx):
        return float(np.mean([np.interp(t0 + (i + 0.75) * ui, t, vd) for i in idx]))
    v010 = (vd_at(pats["010"]) - vd_at(pats["101"])) / 4
    v111 = (vd_at(pats["111"]) - vd_at(pats["000"])) / 4
    it = sum(cur_tr.values())
    f010 = r_eff * it / 4
    f111 = r_eff * (it / 4 - cur_tr["pre"] / 2 - cur_tr["post"] / 2)
    p = m["p_static"]
    p_taps = sum(cur.values()) * vcc
    vce = worst_max(v for k, v in m.items() if k.startswith("vce_"))
    return dict(corner=corner.name, currents=cur_tr, currents_dc=cur, i_tail=it, r_on=r_on, r_eff=r_eff,
                v010=v010, f010=f010, err010=v010 / f010 - 1, v111=v111, f111=f111, err111=v111 / f111 - 1,
                p_static=p, p_taps=p_taps, err_p=p / p_taps - 1, vcc=vcc, vce_max=vce)


def line(r: dict) -> str:
    return (f"fir3 {r['corner']}: I_pre/main/post {r['currents']['pre']*1e3:.3f}/{r['currents']['main']*1e3:.3f}/"
            f"{r['currents']['post']*1e3:.3f} mA, R_L,eff {r['r_eff']:.1f} ohm | "
            f"V010 {r['v010']*1e3:.1f} mV vs R_L*I_tail/4 {r['f010']*1e3:.1f} ({r['err010']:+.1%}) | "
            f"V111 {r['v111']*1e3:.1f} mV vs formula {r['f111']*1e3:.1f} ({r['err111']:+.1%}) | "
            f"P {r['p_static']*1e3:.2f} mW vs sum(I)*vcc {r['p_taps']*1e3:.2f} ({r['err_p']:+.1%}) | "
            f"max VCE {r['vce_max']:.3f} V")
