#!/usr/bin/env python3
"""Reader command curve."""
import datetime
import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model.command_feed import sources_commit  # noqa: E402
from model.fit import FitError, figures  # noqa: E402
from model.records import RecordError, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
BENCH = "benches/command.sp"
WAVE = "command_curve.txt"
RESULT = "curve.json"
FIGURES = ("started_at_command", "measures_ran", "vout_err_pct", "rdy_high", "vrect_max_v", "vrect_min_v",
           "vout_min_v", "vout_max_v")
# drawn from this long before the delimiter to the bench's end
SHOWN_BEFORE = 20e-6
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""
BAD = ("error", "timestep too small", "singular matrix", "failed")


class CurveError(RuntimeError):
    """The bench failed, or its output is missing or garbled."""


def say(text):
    print(text, flush=True)


def thin(wave, t_from, spacing=0.1e-6):
    """The waveforms from t_from on, samples at least spacing apart."""
    out = {k: [] for k in wave}
    last = None
    times = wave["time"]
    for i, t in enumerate(times):
        if t < t_from:
            continue
        if last is None or t - last >= spacing * (1 - 1e-6) or i == len(times) - 1:
            for k in wave:
                out[k].append(wave[k][i])
            last = t
    if len(out["time"]) < 2:
        raise CurveError(f"no samples after {t_from!r} s")
    return out


def simulate():
    """The command bench as it stands, with its waveforms written after
    its own control block."""
    work = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    commit = sources_commit()
    say(f"command curve {corner}: {BENCH}, sources of commit {commit}")
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write(SPICEINIT.format(root=ROOT))
    with open(os.path.join(work, "curve.sp"), "w") as f:
        f.write(f"* command bench with its waveforms\n"
                f".include {os.environ['SIGNOFF_HEADER']}\n"
                f".include {os.environ['SIGNOFF_NETLIST']}\n"
                f".include {os.path.join(ROOT, BENCH)}\n"
                f".control\nwrdata {WAVE} v(vrect) v(vout) v(xdut.rdy) v(env)\n"
                f"echo \"command_from_s = $&tc_c\"\n.endc\n.end\n")
    r = subprocess.run(["ngspice", "-b", "curve.sp"], cwd=work, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(work, "curve.log"), "w") as f:
        f.write(log)
    bad = [ln for ln in log.splitlines() if any(w in ln.lower() for w in BAD) and "stepping failed" not in ln.lower()]
    if r.returncode != 0 or bad:
        raise CurveError(f"ngspice failed ({r.returncode}): {' | '.join(bad[:3])}")
    figs = figures(log)
    missing = [k for k in FIGURES + ("command_from_s",) if k not in figs]
    if missing:
        raise CurveError(f"the bench printed no {', '.join(missing)}")
    if figs["started_at_command"] != 1 or figs["measures_ran"] != 1:
        raise CurveError("the macro was not in its started state at the command, or a measure failed")
    t_from = figs.pop("command_from_s")
    wave = read_wrdata(os.path.join(work, WAVE), ("vrect", "vout", "rdy", "env"))
    data = {"corner": corner, "commit": commit, "date": datetime.date.today().isoformat(),
            "figures": {k: figs[k] for k in FIGURES}, "command_from_s": t_from,
            "wave": thin(wave, t_from - SHOWN_BEFORE)}
    with open(os.path.join(work, RESULT), "w") as f:
        json.dump(data, f)
    for k in FIGURES:
        print(f"{k} = {figs[k]:.6g}")


def load_runs(src):
    runs = {}
    for corner in CORNERS:
        path = os.path.join(src, "spec", "command_curve", corner, RESULT)
        try:
            with open(path) as f:
                runs[corner] = json.load(f)
        except (OSError, ValueError) as exc:
            raise CurveError(f"{path}: {exc}") from None
        if runs[corner]["corner"] != corner:
            raise CurveError(f"{path} holds {runs[corner]['corner']}")
    commits = {r["commit"] for r in runs.values()}
    if len(commits) != 1:
        raise CurveError(f"the corners ran on different sources: {sorted(commits)}")
    return runs, commits.pop()


def draw(src, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs, commit = load_runs(src)
    dates = ", ".join(sorted({r["date"] for r in runs.values()}))
    say(f"drawing the command bench's run on commit {commit} ({dates})")
    fig, axes = plt.subplots(2, 3, figsize=(9, 5), dpi=80, sharex=True, gridspec_kw={"height_ratios": (3, 2)})
    fig.suptitle("Reader command, 6.8 nF on VRECT, rectifier's Norton equivalent at +3 dBm, 100 uA + 100 pF",
                 fontsize=10)
    fig.text(0.01, 0.01, f"make command-curve (the command bench), sources of commit {commit}, {dates};\n"
             "schematic blocks with wire loads, extracted rectifier (RF port idle); grey: the carrier's low pulses",
             fontsize=7, color="grey")
    for column, (corner, r) in enumerate(runs.items()):
        w, t0 = r["wave"], r["command_from_s"]
        us = [(t - t0) * 1e6 for t in w["time"]]
        top, bottom = axes[0][column], axes[1][column]
        for ax in (top, bottom):
            low = [e < 0.5 for e in w["env"]]
            ax.fill_between(us, 0, 1, where=low, transform=ax.get_xaxis_transform(), color="grey", alpha=0.15,
                            lw=0)
            ax.grid(alpha=0.3)
        top.plot(us, w["vrect"], label="VRECT")
        top.plot(us, w["rdy"], ":", label="RDY (on VRECT while high)")
        top.set_ylim(1.3, 1.95)
        top.set_title(f"{corner}: VOUT within {r['figures']['vout_err_pct']:.2f} %", fontsize=9)
        bottom.plot(us, w["vout"], color="tab:green", label="VOUT")
        for level in (1.2 * 0.98, 1.2 * 1.02):
            bottom.axhline(level, color="grey", lw=0.6, ls="--")
        bottom.set_ylim(1.17, 1.23)
        bottom.set_xlabel("time from the delimiter (us)")
    axes[0][0].set_ylabel("V")
    axes[1][0].set_ylabel("VOUT (V)")
    axes[0][0].legend(fontsize=7, loc="lower left")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(path)
    plt.close(fig)
    say(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 4 and sys.argv[1] == "--draw":
            draw(sys.argv[2], sys.argv[3])
        elif len(sys.argv) == 1:
            simulate()
        else:
            sys.exit("usage: command_curve.py (as signoff's command_curve bench) | "
                     "command_curve.py --draw RUN_DIR OUT_PNG")
    except (CurveError, FitError, RecordError, KeyError, OSError, subprocess.CalledProcessError) as exc:
        print(f"command curve failed: {exc}", file=sys.stderr)
        sys.exit(1)
