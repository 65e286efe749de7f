#!/usr/bin/env python3
"""Least feed for a reader command."""
import datetime
import glob
import json
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

TARGET = 1.20
BAND_PCT = 2.0
RDY_FRACTION = 0.9
LOADS = (("10u", 120e3), ("100u", 12e3), ("300u", 4e3))
STORAGE = 6.8e-9
# power-up before the command, from zero; below the clamp the storage
# settles with a time constant of a few tenths of a millisecond
POWER_UP = {"model": 4e-3, "transistors": 1e-3}
# the deck keeps the waveforms from this long before the command; VRECT
# has settled when it moves by at most DRIFT_MV over DRIFT_SPAN before it
KEPT = 60e-6
DRIFT_SPAN = 50e-6
DRIFT_MV = 0.5
# the search: available power of the model's rectifier, halved this many
# times, 20 dB / 2^7 = 0.156 dB
RANGE_DBM = (-10.0, 10.0)
HALVINGS = 7
CLAMP_V = 1.85
# the model's own rectifier card at this power carries its storage and no
# current; the feed is the deck's source
MODEL_OFF_DBM = -60
CHECK_CORNER = "tt"
CHECK_LOAD = "100u"
# the transistors' own search, where they disagree: 2.5 dB / 2^4, the
# model's step
CHECK_SPAN_DB = 2.5
CHECK_HALVINGS = 4
CORNERS = ("tt", "ss_cold", "ff_hot")
# Runner.run includes model/benches/<bench>.sp, so the records' own deck is
# named from there.
DECK = "../records/command"
WAVE = "command.txt"
RESULT = "command_feed.json"
SOURCES = ("cells", "benches", "model", "layout", "signoff")


class FeedError(ValueError):
    """A run's output is missing or garbled, or the search cannot decide."""


# ---- reading ------------------------------------------------------------------

def _finite(values, what):
    out = []
    for v in values:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise FeedError(f"{what}: {v!r} is not a number")
        out.append(float(v))
    return out


def in_band(v, target=TARGET, band_pct=BAND_PCT):
    """VOUT within band_pct % of the target, compared in whole nanovolts,
    so that a reading at the band's edge is in it."""
    return abs(round((v - target) * 1e9)) <= round(target * band_pct / 100.0 * 1e9)


def _at(times, values, t):
    """values at t, interpolated between samples."""
    for k in range(1, len(times)):
        if times[k] >= t:
            t0, t1 = times[k - 1], times[k]
            if t1 == t0:
                return values[k]
            return values[k - 1] + (values[k] - values[k - 1]) * (t - t0) / (t1 - t0)
    return values[-1]


def window(times, values, t_from, t_to):
    """The samples of values within t_from..t_to, with the two ends
    interpolated."""
    inner = [v for t, v in zip(times, values) if t_from < t < t_to]
    return [_at(times, values, t_from)] + inner + [_at(times, values, t_to)]


def mean(times, values, t_from, t_to):
    """Time average over t_from..t_to, trapezoids on the samples."""
    ts = [t_from] + [t for t in times if t_from < t < t_to] + [t_to]
    vs = window(times, values, t_from, t_to)
    return sum((vs[k] + vs[k + 1]) / 2 * (ts[k + 1] - ts[k]) for k in range(len(ts) - 1)) / (t_to - t_from)


def read_command(wave, t_from, t_to, target=TARGET, band_pct=BAND_PCT):
    """The command's reading from the waveforms {time, vout, vrect, rdy}:
    VOUT's worst error from t_from to t_to in % of the target, RDY's least
    margin over RDY_FRACTION VRECT (V), VRECT's extremes, its level at
    t_from and its drift over the DRIFT_SPAN before; the command is carried
    when VOUT stays in its band and RDY above RDY_FRACTION VRECT."""
    try:
        times, vout, vrect, rdy = (wave[k] for k in ("time", "vout", "vrect", "rdy"))
    except (KeyError, TypeError):
        raise FeedError("the waveforms need time, vout, vrect and rdy") from None
    times = _finite(times, "time")
    vout, vrect, rdy = (_finite(v, k) for v, k in ((vout, "VOUT"), (vrect, "VRECT"), (rdy, "RDY")))
    if not len(times) == len(vout) == len(vrect) == len(rdy) or len(times) < 2:
        raise FeedError(f"{len(times)} times for {len(vout)}, {len(vrect)} and {len(rdy)} readings")
    if any(b < a for a, b in zip(times, times[1:])):
        raise FeedError("times are not in order")
    t_from, t_to = _finite((t_from, t_to), "the command's window")
    if not t_from < t_to:
        raise FeedError(f"the command's window {t_from!r}..{t_to!r} s is empty")
    start = t_from - KEPT
    if times[0] > start * (1 + 1e-9) + 1e-15 or times[-1] < t_to * (1 - 1e-9):
        raise FeedError(f"the waveforms span {times[0]!r}..{times[-1]!r} s, not {start!r}..{t_to!r} s")
    vo = window(times, vout, t_from, t_to)
    margin = [r - RDY_FRACTION * v for r, v in zip(window(times, rdy, t_from, t_to),
                                                    window(times, vrect, t_from, t_to))]
    vr = window(times, vrect, t_from, t_to)
    err = max(abs(v - target) for v in vo) / target * 100.0
    early = mean(times, vrect, t_from - DRIFT_SPAN - 10e-6, t_from - DRIFT_SPAN)
    late = mean(times, vrect, t_from - 10e-6, t_from)
    before = window(times, vout, t_from - KEPT, t_from)
    return {"err_pct": err, "vout_min": min(vo), "vout_max": max(vo), "rdy_margin": min(margin),
            "vrect_min": min(vr), "vrect_max": max(vr), "vrect_start": late,
            "drift_mv": (late - early) * 1e3,
            "regulating": all(in_band(v, target, band_pct) for v in before),
            "carries": all(in_band(v, target, band_pct) for v in vo) and min(margin) > 0}


def decide(reading, drift_mv=DRIFT_MV):
    """The verdict of a reading: as read where VRECT had settled before the
    command; False where VOUT was out of its band before the command (the
    feed does not hold the load even without one). Otherwise the point
    cannot be decided, and this raises."""
    try:
        settled = abs(_finite([reading["drift_mv"]], "drift")[0]) <= drift_mv
        regulating, carries = reading["regulating"], reading["carries"]
    except (KeyError, TypeError):
        raise FeedError(f"reading garbled: {reading!r}") from None
    if not (isinstance(regulating, bool) and isinstance(carries, bool)):
        raise FeedError(f"reading garbled: {reading!r}")
    if settled:
        return carries
    if not regulating:
        return False
    raise FeedError(f"undecided: VRECT still moves {reading['drift_mv']:+.2f} mV over the "
                    f"{DRIFT_SPAN * 1e6:g} us before the command")


# ---- search -------------------------------------------------------------------

def least_feed(carries, low=RANGE_DBM[0], high=RANGE_DBM[1], halvings=HALVINGS):
    """The least feed that carries the command, by bisection of low..high:
    (least, below), a feed that carries and one a step below it that does
    not, the step being (high - low) / 2^halvings. carries(feed) returns
    True or False. The ends are tried first, the high one first: if it
    fails, or the low one carries, the search cannot decide and raises."""
    low, high = _finite((low, high), "the search's range")
    if not low < high:
        raise FeedError(f"the range {low!r}..{high!r} is empty")
    if isinstance(halvings, bool) or not isinstance(halvings, int) or halvings < 1:
        raise FeedError(f"{halvings!r} halvings")

    def ask(feed):
        answer = carries(feed)
        if not isinstance(answer, bool):
            raise FeedError(f"at {feed:+g}: {answer!r} is not a verdict")
        return answer

    if not ask(high):
        raise FeedError(f"undecided: no feed up to {high:+g} carries the command")
    if ask(low):
        raise FeedError(f"undecided: every feed from {low:+g} carries the command")
    for _ in range(halvings):
        mid = (low + high) / 2
        if ask(mid):
            high = mid
        else:
            low = mid
    return high, low


def norton(rect, pav):
    """The model's rectifier at pav (model/rectifier.va): its current
    isc - g VRECT as (isc, g)."""
    from model import fit
    isc = fit.rectifier_current(rect, pav, 0.0)
    g = isc - fit.rectifier_current(rect, pav, 1.0)
    if not isc > 0:
        raise FeedError(f"the rectifier's current at {pav:+g} dBm is {isc!r} A")
    return isc, g


# ---- one corner ---------------------------------------------------------------

def sources_commit(sources=SOURCES):
    """The commit the sources ran on, marked if those paths differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", *sources], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def corner_run():
    from model import records
    from model.run_model import Runner, SimError, fit_all, parallel

    work = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    record = {"corner": corner, "commit": sources_commit(), "date": datetime.date.today().isoformat(),
              "storage_f": STORAGE, "power_up_s": POWER_UP, "range_dbm": list(RANGE_DBM),
              "halvings": HALVINGS, "drift_mv": DRIFT_MV}
    print(f"# command feed {corner}: sources of commit {record['commit']}", flush=True)
    runner = Runner(work)
    runner.compile()
    rect, _, _, _, _ = fit_all(runner)

    def point(label, rl, pav, kind):
        isc, g = norton(rect, pav)
        name = f"{kind}_{label}_{pav:+.5f}"
        params = {"isc": f"{isc:.9g}", "gfeed": f"{g:.9g}", "rl": rl, "cs": STORAGE, "tc": POWER_UP[kind],
                  "pav": MODEL_OFF_DBM}
        figs = runner.run(name, DECK, params, model=kind == "model")
        wave = records.read_wrdata(os.path.join(work, "runs", name, WAVE), ("vout", "vrect", "rdy"))
        try:
            reading = read_command(wave, figs["command_from_us"] * 1e-6, figs["command_to_us"] * 1e-6)
        except KeyError as exc:
            raise FeedError(f"{name}: {exc.args[0]} not printed") from None
        reading.update(pav=pav, isc=isc, g=g, clamp_ua=(isc - g * CLAMP_V) * 1e6)
        print(f"# {kind} {label}A {pav:+.4f} dBm ({reading['clamp_ua']:.1f} uA at {CLAMP_V} V): "
              f"{'carries' if reading['carries'] else 'does not carry'}, VOUT {reading['err_pct']:.3f} %, "
              f"RDY margin {reading['rdy_margin']:+.3f} V, VRECT {reading['vrect_min']:.3f}-"
              f"{reading['vrect_max']:.3f} V, from {reading['vrect_start']:.4f} V "
              f"(drift {reading['drift_mv']:+.2f} mV)", flush=True)
        return reading

    def search(label, rl, kind="model", low=RANGE_DBM[0], high=RANGE_DBM[1], halvings=HALVINGS, known=()):
        trail = list(known)

        def carries(pav):
            done = [r for r in trail if r["pav"] == pav]
            if not done:
                trail.append(point(label, rl, pav, kind))
                done = trail[-1:]
            return decide(done[0])
        try:
            least, below = least_feed(carries, low, high, halvings)
        except (FeedError, SimError) as exc:
            return {"least": None, "below": None, "trail": trail, "failed": str(exc)[:300]}
        return {"least": least, "below": below, "trail": trail}

    found = parallel([(label, lambda label=label, rl=rl: search(label, rl)) for label, rl in LOADS])
    record["loads"] = {label: found[label] for label, _ in LOADS}
    record["check"] = check(found, point, search, parallel) if corner == CHECK_CORNER else None

    with open(os.path.join(work, RESULT), "w") as f:
        json.dump(record, f, indent=1)
    for label, _ in LOADS:
        got = record["loads"][label]
        if got["least"] is None:
            print(f"# {label}A: no figure: {got['failed']}")
        else:
            print(f"least_feed_dbm_{label} = {got['least']:.5f}")
    own = (record["check"] or {}).get("search") or {}
    if own.get("least") is not None:
        print(f"transistors_least_feed_dbm_{CHECK_LOAD} = {own['least']:.5f}")
    trouble = failures(record)
    if trouble:
        raise FeedError("; ".join(trouble))


def check(found, point, search, parallel):
    """The transistors at the model's least feed and a step below it; where
    they do not agree, their own least feed by the same bisection within
    CHECK_SPAN_DB of the model's."""
    from model.run_model import SimError

    got = found[CHECK_LOAD]
    rl = dict(LOADS)[CHECK_LOAD]
    if got["least"] is None:
        return {"failed": "no least feed from the model"}

    def side(pav):
        try:
            return point(CHECK_LOAD, rl, pav, "transistors")
        except (FeedError, SimError) as exc:
            return {"pav": pav, "failed": str(exc)[:300]}
    out = {"load": CHECK_LOAD}
    out.update(parallel([(k, lambda pav=pav: side(pav)) for k, pav in (("least", got["least"]),
                                                                       ("below", got["below"]))]))
    if "failed" in out["least"] or "failed" in out["below"]:
        return out
    try:
        at, under = decide(out["least"]), decide(out["below"])
    except FeedError as exc:
        out["failed"] = str(exc)
        return out
    if at and not under:
        out["search"] = {"least": got["least"], "below": got["below"], "trail": [out["least"], out["below"]]}
    elif not at:
        out["search"] = search(CHECK_LOAD, rl, "transistors", got["least"], got["least"] + CHECK_SPAN_DB,
                               CHECK_HALVINGS, [out["least"]])
    else:
        out["search"] = search(CHECK_LOAD, rl, "transistors", got["below"] - CHECK_SPAN_DB, got["below"],
                               CHECK_HALVINGS, [out["below"]])
    return out


# ---- gathering ----------------------------------------------------------------

def failures(record):
    """What keeps a corner's record from being whole."""
    out = [f"{record['corner']} {label}A: {got['failed']}" for label, got in record["loads"].items()
           if got["least"] is None]
    check = record.get("check")
    if record["corner"] == CHECK_CORNER:
        if not check:
            out.append("no transistor check")
        elif "failed" in check:
            out.append(f"transistor check: {check['failed']}")
        else:
            out += [f"transistor check {side}: {check[side]['failed']}" for side in ("least", "below")
                    if "failed" in check[side]]
            if "failed" not in check["least"] and "failed" not in check["below"] and check["search"]["least"] is None:
                out.append(f"transistors' own search: {check['search']['failed']}")
    return out


def _check_search(got, step, where):
    """A search's result: a figure a step above a feed that does not
    carry, both in its trail; or no figure and the reason."""
    if got["least"] is None:
        if not got.get("failed"):
            raise FeedError(f"{where}: no figure and no reason")
        return
    least, below = _finite((got["least"], got["below"]), where)
    if abs(least - below - step) > 1e-9:
        raise FeedError(f"{where}: {least!r} and {below!r} are not a step apart")
    verdicts = {r["pav"]: decide(r) for r in got["trail"]}
    if verdicts.get(least) is not True or verdicts.get(below) is not False:
        raise FeedError(f"{where}: the trail does not show the least feed")


def check_record(record):
    """A record holds a corner, its commit and every load's search, and at
    the check's corner the transistor check."""
    try:
        corner = record["corner"]
        if corner not in CORNERS:
            raise FeedError(f"corner {corner!r}")
        if not isinstance(record["commit"], str) or not record["commit"]:
            raise FeedError("no commit")
        for label, _ in LOADS:
            _check_search(record["loads"][label], (RANGE_DBM[1] - RANGE_DBM[0]) / 2 ** HALVINGS,
                          f"{corner} {label}A")
        check = record["check"]
        if check and "failed" not in check and "failed" not in check["least"] and "failed" not in check["below"]:
            _check_search(check["search"], CHECK_SPAN_DB / 2 ** CHECK_HALVINGS, f"{corner} transistors")
    except (KeyError, TypeError) as exc:
        raise FeedError(f"record garbled: {exc!r}") from None


def load(folders):
    """The records under the corners' folders, {corner: record}; a folder
    without one is listed with the reason, a corner twice or a garbled
    record fails."""
    out, missing = {}, {}
    for folder in folders:
        found = glob.glob(os.path.join(folder, "**", RESULT), recursive=True)
        if len(found) > 1:
            raise FeedError(f"{folder}: {len(found)} records")
        if not found:
            missing[folder] = "no record written"
            continue
        try:
            with open(found[0]) as f:
                record = json.load(f)
        except ValueError as exc:
            raise FeedError(f"{found[0]}: {exc}") from None
        check_record(record)
        if record["corner"] in out:
            raise FeedError(f"corner {record['corner']} twice")
        out[record["corner"]] = record
    commits = {r["commit"] for r in out.values()}
    if len(commits) > 1:
        raise FeedError(f"the corners ran on different sources: {sorted(commits)}")
    return out, missing


def _reading(r):
    return (f"{'carries' if r['carries'] else 'does not carry'}, VOUT {r['err_pct']:.2f} %, "
            f"VRECT down to {r['vrect_min']:.3f} V, RDY {'high' if r['rdy_margin'] > 0 else 'fell'}")


def table(records):
    """Markdown tables for the run records: the least feed at each corner
    and load, and the transistor check."""
    corners = [c for c in CORNERS if c in records]
    if not corners:
        raise FeedError("no corner has a record")
    lines = ["| Corner | Load | Least feed (dBm) | Its current at 1.85 V (uA) | VOUT's worst error (%) "
             "| VRECT's lowest (V) | VRECT at the command (V), drift over 50 us (mV) "
             "| One step below (dBm) | There |",
             "|---|---|---|---|---|---|---|---|---|"]
    for c in corners:
        for label, _ in LOADS:
            got = records[c]["loads"][label]
            if got["least"] is None:
                tried = max(got["trail"], key=lambda r: r["pav"]) if got["trail"] else None
                words = f"; at {tried['pav']:+.2f} dBm {_reading(tried)}" if tried else ""
                lines.append(f"| {c} | {label}A | none | | | | | | {got['failed'][:160]}{words} |")
                continue
            by = {r["pav"]: r for r in got["trail"]}
            r, b = by[got["least"]], by[got["below"]]
            lines.append(f"| {c} | {label}A | {r['pav']:+.2f} | {r['clamp_ua']:.0f} | {r['err_pct']:.2f} "
                         f"| {r['vrect_min']:.3f} | {r['vrect_start']:.3f}, {r['drift_mv']:+.1f} "
                         f"| {b['pav']:+.2f} | {_reading(b)} |")
    check = records.get(CHECK_CORNER, {}).get("check")
    if check and "least" in check:
        model = {r["pav"]: r for r in records[CHECK_CORNER]["loads"][check["load"]]["trail"]}
        lines += ["", "| Corner, load | Feed (dBm) | Model | Transistors |", "|---|---|---|---|"]
        for side in ("least", "below"):
            t = check[side]
            words = f"failed: {t['failed'][:120]}" if "failed" in t else _reading(t)
            lines.append(f"| {CHECK_CORNER}, {check['load']}A | {t['pav']:+.2f} | {_reading(model[t['pav']])} "
                         f"| {words} |")
        own = check.get("search")
        if own and own["least"] is not None:
            by = {r["pav"]: r for r in own["trail"]}
            extra = sorted((r for r in own["trail"] if r["pav"] not in (check["least"]["pav"], check["below"]["pav"])),
                           key=lambda r: r["pav"])
            for r in extra:
                lines.append(f"| {CHECK_CORNER}, {check['load']}A | {r['pav']:+.2f} | not run | {_reading(r)} |")
            lines += ["", f"Transistors' least feed at {CHECK_CORNER}, {check['load']}A: {own['least']:+.2f} dBm "
                      f"({by[own['least']]['clamp_ua']:.0f} uA at 1.85 V); {own['below']:+.2f} dBm does not carry."]
        elif own:
            lines += ["", f"Transistors' own search: {own['failed']}"]
    return "\n".join(lines) + "\n"


def gather(folders):
    records, missing = load(folders)
    commit = next(iter(records.values()))["commit"] if records else "none"
    dates = sorted({r["date"] for r in records.values()})
    print(f"# make command-feed, sources of commit {commit}, {', '.join(dates)}")
    print(table(records), end="")
    trouble = [f"{folder}: {why}" for folder, why in missing.items()]
    trouble += [f"no record at {c}" for c in CORNERS if c not in records]
    for c in CORNERS:
        if c in records:
            trouble += failures(records[c])
    for line in trouble:
        print(f"# {line}")
    if trouble:
        raise FeedError(f"{len(trouble)} searches or checks without a figure")


def main():
    if sys.argv[1:2] == ["gather"]:
        if len(sys.argv) < 3:
            raise FeedError("gather FOLDER...")
        gather(sys.argv[2:])
    elif len(sys.argv) == 1:
        corner_run()
    else:
        raise FeedError(f"unknown arguments {sys.argv[1:]}")


if __name__ == "__main__":
    from model.fit import FitError
    from model.records import RecordError
    from model.run_model import SimError
    try:
        main()
    except (FeedError, RecordError, SimError, FitError, KeyError, OSError) as exc:
        print(f"command feed failed: {exc}", file=sys.stderr)
        sys.exit(1)
