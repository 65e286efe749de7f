#!/usr/bin/env python3
"""Datasheet curves."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from trim.spice import Session, SpiceError  # noqa: E402

FIXTURE = """
.param mode=0 code=16
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle
* mode 0: 10 Ohm supply, 0 -> 1.6 V in 1 us; mode 1: a 1 mA source from zero
VSUP VS 0 PWL(0 0 1u {1.6*(1-mode)})
RSUP VS VRECT {10 + mode*1e12}
ISRC 0 VRECT PWL(0 0 10n {mode*1m})
CL VOUT 0 100p
RLOAD VOUT 0 12k
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code}
.save v(vout) v(vrect) v(xdut.rdy)
"""


def code_typ():
    for line in open(os.path.join(ROOT, "benches", "trim_code.spice")):
        if line.startswith(".param code_typ="):
            return int(line.split("=")[1])
    raise SpiceError("no code_typ in benches/trim_code.spice")


def waveform(s, mode, code, t_stop):
    s.cmd(f"alterparam mode={mode}")
    s.cmd(f"alterparam code={code}")
    s.cmd("reset")
    s.cmd(f"tran 20n {t_stop} 0 20n uic" if mode else f"tran 10n {t_stop} 0 20n")
    return [s.vector(n) for n in ("time", "v(vrect)", "v(vout)", "v(xdut.rdy)")]


def plot_wave(path, title, t, vrect, vout, rdy):
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=80)
    us = [x * 1e6 for x in t]
    ax.plot(us, vrect, label="VRECT")
    ax.plot(us, vout, label="VOUT")
    ax.plot(us, rdy, ":", label="RDY")
    ax.axhline(1.95, color="grey", lw=0.6, ls="--")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_ylim(0, 2.1)
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    work = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(work, "plots.cir")
    with open(deck, "w") as f:
        f.write("* nanoharvest datasheet curves\n")
        f.write(open(os.environ["SIGNOFF_HEADER"]).read())
        f.write(open(os.environ["SIGNOFF_NETLIST"]).read())
        f.write(f".include {ROOT}/cells/nanoharvest.spice\n.include {ROOT}/benches/fixture.spice\n")
        f.write(FIXTURE + ".end\n")
    s = Session()
    s.load(deck)
    code = code_typ()
    n = 0
    t, vr, vo, rdy = waveform(s, 0, code, 120e-6)
    plot_wave(os.path.join(work, f"startup_{corner}.png"),
              f"Start-up, {corner}: VRECT ramped to 1.6 V in 1 us (10 Ohm), 100 uA, code {code}",
              t, vr, vo, rdy)
    n += 1
    t, vr, vo, rdy = waveform(s, 1, code, 150e-6)
    plot_wave(os.path.join(work, f"onset_{corner}.png"),
              f"Onset, {corner}: 1 mA into VRECT from zero, 100 uA, code {code}",
              t, vr, vo, rdy)
    n += 1
    if corner == "tt":
        codes, vouts = list(range(32)), []
        for c in codes:
            t, vr, vo, rdy = waveform(s, 0, c, 30e-6)
            tail = [v for x, v in zip(t, vo) if x >= 28e-6]
            vouts.append(sum(tail) / len(tail))
        fig, ax = plt.subplots(figsize=(6, 3.2), dpi=80)
        ax.plot(codes, vouts, "o-", ms=3)
        ax.axhline(1.2, color="grey", lw=0.6, ls="--")
        ax.set_xlabel("trim code")
        ax.set_ylabel("VOUT (V)")
        ax.set_title("VOUT against trim code, tt, VRECT 1.6 V, 100 uA (no mismatch)", fontsize=9)
        ax.grid(alpha=0.3)
        fig.tight_layout()
        fig.savefig(os.path.join(work, "trim_tt.png"))
        plt.close(fig)
        print("# " + " ".join(f"{c}:{v:.4f}" for c, v in zip(codes, vouts)))
        n += 1
    print(f"plots = {n}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, KeyError, OSError) as exc:
        print(f"plots failed: {exc}", file=sys.stderr)
        sys.exit(1)
