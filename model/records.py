#!/usr/bin/env python3
"""Model records: VOUT and turn-on against available power."""
import glob
import json
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

TARGET = 1.20
BAND_PCT = 2.0
POWERS = tuple(float(p) for p in range(-10, 11))
LOADS = (("10u", 120e3), ("100u", 12e3), ("300u", 4e3))
TURN_ON_LOAD = ("100u", 12e3)
TRANSISTOR_POWERS = (-3.0, 0.0, 3.0)
TRANSISTOR_CORNER = "tt"
CORNERS = ("tt", "ss_cold", "ff_hot")
# Runner.run includes model/benches/<bench>.sp, so the records' own deck is
# named from there.
TURN_ON_DECK = "../records/turn_on"
TURN_ON_STOP = 200e-6
RESULT = "records.json"


class RecordError(ValueError):
    """A run's output is missing or garbled, or a record cannot be made."""


# ---- measurements ----------------------------------------------------------

def _finite(values, what):
    out = []
    for v in values:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise RecordError(f"{what}: {v!r} is not a number")
        out.append(float(v))
    return out


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (each vector after its own time
    column): {"time": [...], name: [...]} in the order of names."""
    try:
        with open(path) as f:
            rows = [line.split() for line in f if line.strip()]
    except OSError as exc:
        raise RecordError(f"no waveform {path}: {exc}") from None
    width = 2 * len(names)
    if not rows:
        raise RecordError(f"{path}: no samples")
    try:
        table = [[float(x) for x in row] for row in rows]
    except ValueError:
        raise RecordError(f"{path}: a sample is not a number") from None
    if any(len(row) != width for row in table):
        raise RecordError(f"{path}: rows of {width} columns expected")
    out = {"time": _finite([row[0] for row in table], f"{path} time")}
    for k, name in enumerate(names):
        out[name] = _finite([row[2 * k + 1] for row in table], f"{path} {name}")
    return out


def _in_band(v, target, band_pct):
    # compared in whole nanovolts, so that a reading at the band's edge is in it
    return abs(round((v - target) * 1e9)) <= round(target * band_pct / 100.0 * 1e9)


def turn_on(times, vout, target=TARGET, band_pct=BAND_PCT):
    """Turn-on from t = 0: the first time VOUT is within band_pct % of the
    target, interpolated between samples, and the time from which it stays
    there to the end of the run. Each is None where VOUT never enters, or
    has left the band at the end."""
    times = _finite(times, "times")
    vout = _finite(vout, "VOUT")
    if len(times) != len(vout) or len(times) < 2:
        raise RecordError(f"{len(times)} times for {len(vout)} readings")
    if any(b < a for a, b in zip(times, times[1:])):
        raise RecordError("times are not in order")
    half = target * band_pct / 100.0

    def entry(k):
        # the band's edge crossed between samples k - 1 and k
        if k == 0:
            return times[0]
        v0, v1 = vout[k - 1], vout[k]
        edge = target - half if v0 < target - half else target + half
        if v1 == v0:
            return times[k]
        return times[k - 1] + (edge - v0) / (v1 - v0) * (times[k] - times[k - 1])

    inside = [_in_band(v, target, band_pct) for v in vout]
    first = next((k for k, ok in enumerate(inside) if ok), None)
    if first is None:
        return None, None
    if not inside[-1]:
        return entry(first), None
    last = len(inside) - 1
    while last > 0 and inside[last - 1]:
        last -= 1
    return entry(first), entry(last)


def regulation_edge(points, target=TARGET, band_pct=BAND_PCT):
    """The lowest power from which VOUT is within the band at every higher
    power of the sweep, from (pav, vout) pairs; None where the highest power
    is out of it."""
    if not points:
        raise RecordError("no points")
    pairs = sorted((float(p), v) for p, v in points)
    _finite([v for _, v in pairs], "VOUT")
    if len({p for p, _ in pairs}) != len(pairs):
        raise RecordError("a power appears twice")
    edge = None
    for p, v in reversed(pairs):
        if not _in_band(v, target, band_pct):
            break
        edge = p
    return edge


def edge_of(rows):
    """regulation_edge over a load's rows, failed model points left out;
    'unknown' where a failed point lies at or above the edge, 'none' where
    the highest power is out of the band."""
    edge = regulation_edge([(r["pav"], r["vout"]) for r in rows if r["vout"] is not None])
    if edge is None:
        return "none"
    if any(r["vout"] is None and float(r["pav"]) >= edge for r in rows):
        return "unknown (a failed point at or above it)"
    return edge


# ---- one corner -------------------------------------------------------------

def corner_run():
    from model.fit import FitError
    from model.run_model import Runner, SimError, fit_all, parallel, transistor_point

    work = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    runner = Runner(work)
    runner.compile()
    rect, ref, ldo, lim, _ = fit_all(runner)
    fits = (rect, ref, ldo, lim)

    # model: VOUT over power and load; a model run that fails is recorded
    # as failed, and fails the run once the rest is written
    def point(p, rl, label):
        try:
            figs = runner.run(f"vout_{p:+g}_{label}", "model_point", {"pav": p, "rl": rl}, model=True)
        except SimError as exc:
            return {"vout": None, "vrect": None, "rdy": None, "failed": str(exc)[:200]}
        for name in ("vout", "vrect", "rdy"):
            if name not in figs:
                raise RecordError(f"model point {p:+g} dBm {label}: no {name}")
        return figs

    vout = parallel([((p, label), lambda p=p, rl=rl, label=label: point(p, rl, label))
                     for p in POWERS for label, rl in LOADS])
    print("# model VOUT sweep done", flush=True)

    # model: turn-on from carrier onset
    label, rl = TURN_ON_LOAD

    def onset(p):
        name = f"turn_on_{p:+g}"
        try:
            figs = runner.run(name, TURN_ON_DECK, {"pav": p, "rl": rl}, model=True)
        except SimError as exc:
            return {"first_us": None, "settled_us": None, "rdy_us": None, "vout_end": None, "vrect_end": None,
                    "failed": str(exc)[:200]}
        wave = read_wrdata(os.path.join(work, "runs", name, "turn_on.txt"), ("vout", "vrect", "rdy"))
        if wave["time"][-1] < TURN_ON_STOP * (1 - 1e-6):
            raise RecordError(f"{name}: the run ends at {wave['time'][-1]!r} s")
        first, settled = turn_on(wave["time"], wave["vout"])
        rdy = next((t for t, r, v in zip(wave["time"], wave["rdy"], wave["vrect"]) if v > 0.5 and r > 0.5 * v), None)
        return {"first_us": None if first is None else first * 1e6,
                "settled_us": None if settled is None else settled * 1e6,
                "rdy_us": None if rdy is None else rdy * 1e6,
                "vout_end": figs["vout"], "vrect_end": figs["vrect"]}

    turn = parallel([(p, lambda p=p: onset(p)) for p in POWERS])
    print("# model turn-on sweep done", flush=True)

    # transistors: a few points of the VOUT curve
    trans = {}
    if corner == TRANSISTOR_CORNER:
        label, rl = TURN_ON_LOAD

        def chain(p):
            # a failed point is recorded, and fails the run once the rest is written
            try:
                return transistor_point(runner, p, label, rl, vout[(p, label)], fits)
            except (SimError, FitError) as exc:
                return {"vout": None, "vrect": None, "note": f"failed: {exc}"}

        trans = parallel([(p, lambda p=p: chain(p)) for p in TRANSISTOR_POWERS])

    # report
    for label, _ in LOADS:
        for p in POWERS:
            m = vout[(p, label)]
            if m["vout"] is None:
                print(f"# {p:+g} dBm, {label}A: the model run failed ({m['failed']})")
                continue
            print(f"# {p:+g} dBm, {label}A: VOUT {m['vout']:.4f} V, VRECT {m['vrect']:.3f} V, RDY {m['rdy']:.2f} V")
    for p in POWERS:
        t = turn[p]
        if t.get("failed"):
            print(f"# {p:+g} dBm, 100uA: the model's onset failed ({t['failed']})")
            continue
        words = "never within 2 %" if t["first_us"] is None else f"first within 2 % at {t['first_us']:.2f} us"
        if t["first_us"] is not None:
            words += ", stays from " + ("-" if t["settled_us"] is None else f"{t['settled_us']:.2f} us")
        print(f"# {p:+g} dBm, 100uA: {words}, RDY at "
              + ("-" if t["rdy_us"] is None else f"{t['rdy_us']:.2f} us"))
    for p, t in trans.items():
        m = vout[(p, TURN_ON_LOAD[0])]
        if t["vout"] is None:
            print(f"# transistors {p:+g} dBm, 100uA: failed ({t['note']})")
        elif m["vout"] is None:
            print(f"# transistors {p:+g} dBm, 100uA: VOUT {t['vout']:.4f} V ({t['note']}), model failed")
        else:
            print(f"# transistors {p:+g} dBm, 100uA: VOUT {t['vout']:.4f} V ({t['note']}), "
                  f"model {m['vout']:.4f} V, difference {(m['vout'] - t['vout']) * 1e3:+.1f} mV")
    for label, _ in LOADS:
        edge = edge_of([dict(vout[(p, label)], pav=p) for p in POWERS])
        print(f"reg_edge_dbm_{label} = {edge:g}" if isinstance(edge, float) else f"# {label}A: edge {edge}")
    on0 = turn[0.0]["first_us"]
    print(f"turn_on_0dbm_us = {on0:.4f}" if on0 is not None else "# 0 dBm, 100uA: VOUT never within 2 %")
    record = {
        "corner": corner, "temp": float(os.environ["SIGNOFF_TEMP"]),
        "fit": {"rectifier": rect, "reference": ref, "ldo": ldo, "limiter": lim},
        "vout": {label: [dict(vout[(p, label)], pav=p) for p in POWERS] for label, _ in LOADS},
        "turn_on": [dict(turn[p], pav=p) for p in POWERS],
        "transistors": [dict(trans[p], pav=p) for p in sorted(trans)],
    }
    with open(os.path.join(work, RESULT), "w") as f:
        json.dump(record, f, indent=1)
    failed = failures(corner, record)
    if failed:
        raise RecordError("; ".join(failed))


# ---- gathering ---------------------------------------------------------------

def load(folders):
    """The records in the corners' folders, one records.json under each:
    ({corner: record}, {folder: why there is none}). A garbled record, or a
    corner twice, fails."""
    out, missing = {}, {}
    for folder in folders:
        path = find_one(folder, RESULT, RecordError)
        if path is None:
            missing[folder] = failure(folder)
            continue
        try:
            with open(path) as f:
                record = json.load(f)
        except ValueError as exc:
            raise RecordError(f"{path}: {exc}") from None
        check(record)
        if record["corner"] in out:
            raise RecordError(f"corner {record['corner']} twice")
        out[record["corner"]] = record
    return out, missing


def find_one(folder, name, error):
    """The one file `name` under folder, or None where there is none; two
    or more raise `error`."""
    found = glob.glob(os.path.join(folder, "**", name), recursive=True)
    if len(found) > 1:
        raise error(f"{folder}: {len(found)} files {name}, one expected")
    return found[0] if found else None


def failure(folder):
    """The reason a corner's run left no record: its command's last words."""
    logs = glob.glob(os.path.join(folder, "**", "command.log"), recursive=True)
    if not logs:
        return "not run"
    with open(logs[0]) as f:
        lines = [line.strip() for line in f if "failed" in line]
    return lines[-1] if lines else "no record written"


def problems(records, missing):
    """What keeps the records from being whole: corners without a record
    and transistor points that failed."""
    out = [f"{folder}: {why}" for folder, why in missing.items()]
    out += [f"no record at {c}" for c in CORNERS if c not in records]
    for c in CORNERS:
        if c in records:
            out += failures(c, records[c])
    return out


def failures(corner, record):
    """The failed runs of one corner's record: transistor points, model
    points, model onsets."""
    out = [f"transistor point {corner} {r['pav']:+g} dBm: {r['note']}" for r in record["transistors"]
           if r["vout"] is None]
    out += [f"model point {corner} {r['pav']:+g} dBm {label}A: {r['failed']}" for label, _ in LOADS
            for r in record["vout"][label] if r["vout"] is None]
    out += [f"model onset {corner} {r['pav']:+g} dBm: {r['failed']}" for r in record["turn_on"] if r.get("failed")]
    return out


def check(record):
    """A record holds every power at every load, and a turn-on at each."""
    try:
        corner = record["corner"]
        for label, _ in LOADS:
            got = [float(r["pav"]) for r in record["vout"][label]]
            if got != list(POWERS):
                raise RecordError(f"{corner} {label}A: powers {got}")
            for r in record["vout"][label]:
                if r["vout"] is None and not r.get("failed"):
                    raise RecordError(f"{corner} {label}A: a model point failed without a reason")
            _finite([r["vout"] for r in record["vout"][label] if r["vout"] is not None], f"{corner} {label}A VOUT")
        if [float(r["pav"]) for r in record["turn_on"]] != list(POWERS):
            raise RecordError(f"{corner}: turn-on powers")
        for r in record["turn_on"]:
            if r["first_us"] is not None:
                _finite([r["first_us"]], f"{corner} turn-on")
        for r in record["transistors"]:
            if r["vout"] is None and not r["note"]:
                raise RecordError(f"{corner}: a transistor point failed without a reason")
            if r["vout"] is not None:
                _finite([r["vout"]], f"{corner} transistor VOUT")
    except (KeyError, TypeError) as exc:
        raise RecordError(f"record garbled: {exc!r}") from None


def _volts(v):
    # a collapsed rail reads a few hundred nanovolts either side of zero
    return f"{v:.4f}" if abs(v) >= 5e-5 else "0.0000"


def table(records):
    """Markdown tables for the run records: VOUT at each load, and the
    turn-on at 100 uA, over power and corner (those with a record)."""
    corners = [c for c in CORNERS if c in records]
    if not corners:
        raise RecordError("no corner has a record")
    head = "| Power (dBm) | " + " | ".join(f"{c} VOUT (V) 10 / 100 / 300 uA" for c in corners) + " |"
    lines = [head, "|---" * (len(corners) + 1) + "|"]
    for k, p in enumerate(POWERS):
        cells = []
        for c in corners:
            cells.append(" / ".join("failed" if records[c]["vout"][label][k]["vout"] is None
                                    else _volts(records[c]["vout"][label][k]["vout"]) for label, _ in LOADS))
        lines.append(f"| {p:+g} | " + " | ".join(cells) + " |")
    lines += ["", "| Power (dBm) | " + " | ".join(f"{c} turn-on (us), stays from (us)" for c in corners) + " |",
              "|---" * (len(corners) + 1) + "|"]
    for k, p in enumerate(POWERS):
        cells = []
        for c in corners:
            r = records[c]["turn_on"][k]
            if r.get("failed"):
                cells.append("model failed")
            elif r["first_us"] is None:
                cells.append("not within 2 %")
            else:
                cells.append(f"{r['first_us']:.2f}, " + ("left the band" if r["settled_us"] is None
                                                         else f"{r['settled_us']:.2f}"))
        lines.append(f"| {p:+g} | " + " | ".join(cells) + " |")
    trans = [(c, r) for c in corners for r in records[c]["transistors"]]
    if trans:
        lines += ["", "| Corner | Power (dBm) | VOUT model (V) | VOUT transistors (V) | Difference (mV) | Transistor run |",
                  "|---|---|---|---|---|---|"]
        for c, r in trans:
            m = next(x for x in records[c]["vout"][TURN_ON_LOAD[0]] if float(x["pav"]) == float(r["pav"]))
            if r["vout"] is None or m["vout"] is None:
                model = "failed" if m["vout"] is None else f"{m['vout']:.4f}"
                trans_v = "none" if r["vout"] is None else f"{r['vout']:.4f}"
                lines.append(f"| {c} | {r['pav']:+g} | {model} | {trans_v} | none | {r['note'][:160]} |")
            else:
                lines.append(f"| {c} | {r['pav']:+g} | {m['vout']:.4f} | {r['vout']:.4f} | "
                             f"{(m['vout'] - r['vout']) * 1e3:+.1f} | {r['note']} |")
    edges = ["", "| Corner | " + " | ".join(f"lowest power in regulation, {label}A (dBm)" for label, _ in LOADS) + " |",
             "|---" * (len(LOADS) + 1) + "|"]
    for c in corners:
        cells = []
        for label, _ in LOADS:
            e = edge_of(records[c]["vout"][label])
            cells.append(f"{e:+g}" if isinstance(e, float) else e)
        edges.append(f"| {c} | " + " | ".join(cells) + " |")
    return "\n".join(lines + edges) + "\n"


def plots(records, out_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    colours = {"10u": "tab:blue", "100u": "tab:orange", "300u": "tab:green"}
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=80)
    for c in [c for c in CORNERS if c in records]:
        for label, _ in LOADS:
            rows = [r for r in records[c]["vout"][label] if r["vout"] is not None]
            ax.plot([r["pav"] for r in rows], [r["vout"] for r in rows], styles[c] + ".", color=colours[label],
                    lw=1.2, ms=4, label=f"{c}, {label}A")
        trans = [r for r in records[c]["transistors"] if r["vout"] is not None]
        if trans:
            ax.plot([r["pav"] for r in trans], [r["vout"] for r in trans], "kx", ms=6,
                    label=f"transistors, {c}, 100uA")
    for level in (TARGET * (1 - BAND_PCT / 100), TARGET * (1 + BAND_PCT / 100)):
        ax.axhline(level, color="grey", lw=0.6, ls="--")
    ax.set_xlabel("available power (dBm)")
    ax.set_ylabel("VOUT (V)")
    ax.set_ylim(0, 1.35)
    ax.set_xlim(POWERS[0], POWERS[-1])
    ax.set_title("VOUT against available power, model fitted at each corner (make model-records)", fontsize=8)
    ax.legend(fontsize=6, ncol=2, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out_dir, "vout_pav.png"))
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=80)
    for c in [c for c in CORNERS if c in records]:
        rows = [r for r in records[c]["turn_on"] if r["first_us"] is not None]
        ax.plot([r["pav"] for r in rows], [r["first_us"] for r in rows], styles[c] + "o", ms=3, label=c)
    ax.set_xlabel("available power (dBm)")
    ax.set_ylabel("turn-on (us)")
    ax.set_xlim(POWERS[0], POWERS[-1])
    ax.set_ylim(bottom=0)
    ax.set_title("Turn-on from carrier onset to VOUT within 2 % of 1.20 V, 100 uA, model", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out_dir, "turn_on_pav.png"))
    plt.close(fig)


def gather(out_dir, folders):
    records, missing = load(folders)
    os.makedirs(out_dir, exist_ok=True)
    plots(records, out_dir)
    for name in ("vout_pav.png", "turn_on_pav.png"):
        size = os.path.getsize(os.path.join(out_dir, name))
        print(f"# {name}: {size / 1024:.0f} kB")
        if size > 100 * 1024:
            raise RecordError(f"{name} is {size} bytes, over 100 kB")
    print(table(records), end="")
    trouble = problems(records, missing)
    for line in trouble:
        print(f"# {line}")
    if trouble:
        raise RecordError(f"{len(trouble)} records missing or failed")


def main():
    if sys.argv[1:2] == ["gather"]:
        if len(sys.argv) < 4:
            raise RecordError("gather OUT_DIR FOLDER...")
        gather(sys.argv[2], sys.argv[3:])
    elif len(sys.argv) == 1:
        corner_run()
    else:
        raise RecordError(f"unknown arguments {sys.argv[1:]}")


if __name__ == "__main__":
    from model.fit import FitError
    from model.run_model import SimError
    try:
        main()
    except (RecordError, SimError, FitError, KeyError, OSError) as exc:
        print(f"model records failed: {exc}", file=sys.stderr)
        sys.exit(1)
