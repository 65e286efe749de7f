#!/usr/bin/env python3
"""Trim yield on the model."""
import glob
import json
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import fit  # noqa: E402
from model.fit import FitError  # noqa: E402

TARGET = 1.20
ROW_PCT = 2.0
TRIM_TEMP, TRIM_VRECT = 27.0, 1.6
TRIM_RL = 12e3
PIN_HIGH = 1.2
JUDGE_TEMPS = (-20.0, 0.0, 27.0, 50.0, 85.0)
JUDGE_VRECT = (1.45, 1.5, 1.55, 1.6, 1.65, 1.7, 1.75)
DC_STEP = 0.01
DC_START_MAX = 1.3
DRAWS = 10000
SEED = 20261224
BATCH = 500
PARAMS = ("vmid", "s0", "s1", "s2", "s3", "s4", "tc1", "tc2", "kline", "gain", "ldo_kline")
LINE_LEVELS = (1.45, 1.6, 1.75)


class YieldError(ValueError):
    """A sample, a draw or a batch is missing, garbled or failed."""


# ---- one mismatch sample ---------------------------------------------------

def sample_params(figs):
    """The model's reference and LDO parameters of one sample from the
    readings of model/records/ref_sample.sp: VREF at code 16 (vmid), the
    bit steps and temperature terms as fit_ref_code takes them at 27 C,
    VREF's line term, the LDO's gain and its own line term."""
    ref = fit.fit_ref_code(figs, TRIM_TEMP)
    codes = fit.series(figs, "code", "vref_code")
    mid = [r["vref_code"] for r in codes if int(round(r["code"])) == 16]
    line = fit.series(figs, "vrect_line", "vref_line", "vout_line", "rdy_line")
    if len(line) != len(LINE_LEVELS):
        raise YieldError(f"{len(line)} supply levels, {len(LINE_LEVELS)} expected")
    for r in line:
        if r["rdy_line"] < 0.5 * r["vrect_line"] or not 0.3 < r["vref_line"] < 0.9:
            raise YieldError(f"the reference did not start: {r}")
    low, nominal, high = line
    span = high["vrect_line"] - low["vrect_line"]
    if span <= 0.1:
        raise YieldError(f"supply levels {low['vrect_line']!r} and {high['vrect_line']!r} V are not apart")
    kline = (high["vref_line"] - low["vref_line"]) / span
    vmid = mid[0] - kline * (nominal["vrect_line"] - TRIM_VRECT)
    vref = nominal["vref_line"] - kline * (nominal["vrect_line"] - TRIM_VRECT)
    gain = nominal["vout_line"] / nominal["vref_line"]
    if not 1.5 < gain < 2.5:
        raise YieldError(f"LDO gain {gain!r} is not a regulating LDO's")
    line_out = (high["vout_line"] - low["vout_line"]) / span
    out = dict(ref, vmid=vmid, kline=kline, gain=gain, ldo_kline=line_out - gain * kline)
    out["vout_mid"] = gain * vref
    return out


def print_sample():
    """Post step of the sample bench: the parameters from its log."""
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "run.log")) as f:
        params = sample_params(fit.figures(f.read()))
    for name in PARAMS + ("vout_mid",):
        print(f"{name} = {params[name]:.9g}")


# ---- spread and draws -------------------------------------------------------

def spread(samples):
    """Mean and covariance of the parameters over the samples, [dicts]."""
    if len(samples) < 3:
        raise YieldError(f"{len(samples)} samples; three or more are needed for a spread")
    rows = []
    for k, sample in enumerate(samples):
        try:
            row = [float(sample[name]) for name in PARAMS]
        except (KeyError, TypeError, ValueError) as exc:
            raise YieldError(f"sample {k}: parameter {exc} missing or not a number") from None
        if not all(math.isfinite(v) for v in row):
            raise YieldError(f"sample {k}: a parameter is not finite")
        rows.append(row)
    data = np.array(rows)
    return data.mean(axis=0), np.cov(data, rowvar=False)


def draw(mean, cov, count, seed):
    """count parts from a normal distribution of that mean and covariance,
    [{name: value}], the same for the same seed."""
    mean, cov = np.asarray(mean, float), np.asarray(cov, float)
    if mean.shape != (len(PARAMS),) or cov.shape != (len(PARAMS), len(PARAMS)):
        raise YieldError(f"mean {mean.shape} and covariance {cov.shape} do not match {len(PARAMS)} parameters")
    if count < 1:
        raise YieldError(f"{count} draws")
    rng = np.random.default_rng(seed)
    values = rng.multivariate_normal(mean, cov, size=count, method="eigh")
    return [dict(zip(PARAMS, map(float, row))) for row in values]


def draw_cards(ref, ldo, part, k):
    """The .model lines of part k: the corner's fit with the part's own
    reference and LDO parameters, at the trim's temperature."""
    ref_k = dict(ref, **{name: part[name] for name in ("vmid", "s0", "s1", "s2", "s3", "s4", "tc1", "tc2", "kline")})
    ldo_k = dict(ldo, gain=part["gain"], kline=part["ldo_kline"])
    lines = [line for line in fit.cards({}, ref_k, ldo_k, {}, TRIM_TEMP).splitlines()
             if line.startswith((".model nh_ref ", ".model nh_ldo "))]
    if len(lines) != 2:
        raise YieldError("the model cards lack the reference or the LDO")
    return "\n".join(line.replace(".model nh_ref ", f".model nh_ref_{k} ").replace(".model nh_ldo ", f".model nh_ldo_{k} ")
                     for line in lines) + "\n"


# ---- verdicts ------------------------------------------------------------------

def judge(readings, target=TARGET):
    """Worst |VOUT - target| over a trimmed part's sweep in %, and the same
    with its sign."""
    from trim.procedure import worst_error_pct, worst_signed
    worst = worst_error_pct(readings, target)
    return worst, worst_signed([(v - target) / target * 100.0 for v in readings])


def summarize(parts, target=TARGET, row_pct=ROW_PCT):
    """Yield and spread over the parts, each a dict with vout16 (VOUT at
    code 16 before trim), verdict, and worst_pct / worst_signed_pct (None
    where no code was chosen)."""
    if not parts:
        raise YieldError("no parts")
    for k, p in enumerate(parts):
        if p.get("verdict") not in ("pass", "fail", "refused"):
            raise YieldError(f"part {k}: verdict {p.get('verdict')!r}")
        if p.get("code") is not None and p.get("worst_pct") is None:
            raise YieldError(f"part {k}: trimmed to code {p['code']} but not judged")
    pre = np.array([(p["vout16"] - target) / target * 100.0 for p in parts])
    if not np.all(np.isfinite(pre)):
        raise YieldError("a reading before trim is not a number")
    good = [p for p in parts if p["verdict"] == "pass" and p["worst_pct"] <= row_pct]
    judged = [(p["worst_pct"], k) for k, p in enumerate(parts) if p.get("worst_pct") is not None]
    worst = max(judged) if judged else None
    passed = [(p["worst_pct"], k) for k, p in enumerate(parts) if p["verdict"] == "pass"]
    worst_pass = max(passed) if passed else None
    return {
        "parts": len(parts),
        "pretrim_mean_pct": float(pre.mean()),
        "pretrim_sigma_pct": float(pre.std(ddof=1)) if len(parts) > 1 else 0.0,
        "pretrim_min_pct": float(pre.min()),
        "pretrim_max_pct": float(pre.max()),
        "pass": sum(p["verdict"] == "pass" for p in parts),
        "fail": sum(p["verdict"] == "fail" for p in parts),
        "refused": sum(p["verdict"] == "refused" for p in parts),
        "good": len(good),
        "yield_pct": 100.0 * len(good) / len(parts),
        "worst_pct": None if worst is None else worst[0],
        "worst_signed_pct": None if worst is None else parts[worst[1]]["worst_signed_pct"],
        "worst_part": None if worst is None else worst[1],
        "worst_pass_signed_pct": None if worst_pass is None else parts[worst_pass[1]]["worst_signed_pct"],
    }


# ---- one batch of parts in one ngspice session ----------------------------------

class Pending(Exception):
    """A reading the session has not made yet."""

    def __init__(self, code):
        super().__init__(f"code {code} not read yet")
        self.code = code


def batch_deck(cards, count):
    lines = ["* Trim yield: parts side by side on one supply", cards.rstrip("\n"),
             f"VSUP VRECT 0 {TRIM_VRECT}"]
    for k in range(count):
        pins = " ".join(f"P{b}_{k}" for b in (4, 3, 2, 1, 0))
        lines += [f"NREF{k} VRECT VREF{k} RDY{k} {pins} 0 nh_ref_{k}",
                  f"NLDO{k} VRECT VREF{k} VOUT{k} 0 nh_ldo_{k}",
                  f"RL{k} VOUT{k} 0 {TRIM_RL:g}"]
        lines += [f"VP{b}_{k} P{b}_{k} 0 {PIN_HIGH if (16 >> b) & 1 else 0}" for b in (4, 3, 2, 1, 0)]
    return "\n".join(lines) + "\n.end\n"


def run_batch(job):
    """The production step and the judging of one batch: job holds osdi
    (paths), cards and count; returns a part dict each."""
    from trim.procedure import TrimError, production_trim
    from trim.spice import Session

    count = job["count"]
    deck = os.path.join(job["folder"], "batch.cir")
    with open(deck, "w") as f:
        f.write(batch_deck(job["cards"], count))
    s = Session()
    for path in job["osdi"]:
        s.cmd(f"osdi {path}")
    s.load(deck)
    pins = [16] * count

    def set_codes(codes):
        for k, code in codes.items():
            for b in range(5):
                if (code >> b) & 1 != (pins[k] >> b) & 1:
                    s.cmd(f"alter vp{b}_{k} dc={PIN_HIGH if (code >> b) & 1 else 0}")
            pins[k] = code

    def read(ks):
        s.cmd("op")
        return {k: s.value(f"v(vout{k})") for k in ks}

    # the step's readings: mid code and each bit toggled, then each part's own
    s.cmd(f"option temp={TRIM_TEMP}")
    cache = [dict() for _ in range(count)]
    for code in (16, 17, 18, 20, 24, 0):
        set_codes({k: code for k in range(count)})
        for k, v in read(range(count)).items():
            cache[k][code] = v
    results = [None] * count
    todo = list(range(count))
    for _ in range(3):
        need = {}
        for k in todo:
            def measure(code, k=k):
                if code not in cache[k]:
                    raise Pending(code)
                return cache[k][code]
            try:
                results[k] = production_trim(measure, TARGET)
            except TrimError as exc:
                if not isinstance(exc.__cause__, Pending):
                    raise
                need[k] = exc.__cause__.code
        if not need:
            break
        set_codes(need)
        for k, v in read(need).items():
            cache[k][need[k]] = v
        todo = list(need)
    else:
        raise YieldError(f"parts {sorted(need)[:5]} still want readings")

    # the trimmed parts over supply and temperature
    trimmed = {k: r["code"] for k, r in enumerate(results) if r["code"] is not None}
    set_codes(trimmed)
    sweeps = {k: [] for k in trimmed}
    for temp in JUDGE_TEMPS:
        s.cmd(f"option temp={temp}")
        for stop in (min(JUDGE_VRECT), max(JUDGE_VRECT)):
            values = dc_sweep(s, stop, trimmed)
            for k in trimmed:
                sweeps[k] += values[k]
    parts = []
    for k, r in enumerate(results):
        part = {"vout16": cache[k][16], "verdict": r["verdict"], "reason": r["reason"], "code": r["code"],
                "verified": r["verified"], "worst_pct": None, "worst_signed_pct": None}
        if k in sweeps:
            part["worst_pct"], part["worst_signed_pct"] = judge(sweeps[k])
        parts.append(part)
    return parts


def dc_sweep(s, stop, parts):
    """VOUT of the parts at the judged levels from 1.6 V to stop (1.6 V
    itself on the way down). From scratch, Newton found no solution for
    some parts below about 1.48 V, so the sweep starts at 1.6 V and steps
    10 mV, each point from the one before."""
    up = stop > TRIM_VRECT
    step = DC_STEP if up else -DC_STEP
    count = round((stop - TRIM_VRECT) / step) + 1
    s.cmd(f"dc vsup {TRIM_VRECT} {stop} {step}")
    sweep = s.vector("v-sweep")
    if len(sweep) != count or abs(sweep[-1] - stop) > 1e-9:
        raise YieldError(f"the sweep to {stop} V has {len(sweep)} points, {count} expected")
    levels = [v for v in JUDGE_VRECT if (v > TRIM_VRECT if up else v <= TRIM_VRECT)]
    picks = [i for i, v in enumerate(sweep) if any(abs(v - level) < 1e-6 for level in levels)]
    if len(picks) != len(levels):
        raise YieldError(f"the sweep to {stop} V misses a judged level")
    return {k: [s.vector(f"v(vout{k})")[i] for i in picks] for k in parts}


def batch_main(job_path, out_path):
    with open(job_path) as f:
        job = json.load(f)
    parts = run_batch(job)
    with open(out_path, "w") as f:
        json.dump(parts, f)
    print(f"# batch of {len(parts)} parts done", flush=True)


# ---- one corner ---------------------------------------------------------------

def read_samples(folder, corner):
    logs = sorted(glob.glob(os.path.join(folder, "spec", "yield_samples", f"{corner}_sample_*", "run.log")))
    if not logs:
        raise YieldError(f"no sample runs at {corner} in {folder} (make yield runs them first)")
    samples = []
    for path in logs:
        with open(path) as f:
            try:
                samples.append(sample_params(fit.figures(f.read())))
            except (FitError, YieldError) as exc:
                raise YieldError(f"{path}: {exc}") from None
    return samples


def corner_run():
    from model.run_model import Runner, fit_all, parallel

    work = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    folder = os.environ.get("YIELD_SAMPLES", os.path.join(ROOT, "build", "signoff", f"yield_samples_{corner}"))
    samples = read_samples(folder, corner)
    mean, cov = spread(samples)
    sigma = np.sqrt(np.diag(cov))
    print(f"# {len(samples)} samples at {corner}: " + ", ".join(
        f"{n} {m:.4g} (sigma {sd:.2g})" for n, m, sd in zip(PARAMS, mean, sigma)), flush=True)
    vmid = np.array([s["vout_mid"] for s in samples])
    pre = (vmid - TARGET) / TARGET * 100.0
    print(f"# samples, VOUT at code 16, 27 C, 1.6 V, 10 uA (transistors): mean {pre.mean():+.3f} %, "
          f"sigma {pre.std(ddof=1):.3f} %, {pre.min():+.3f} to {pre.max():+.3f} %", flush=True)

    runner = Runner(work)
    runner.compile()
    rect, ref, ldo, lim, _ = fit_all(runner)
    # The model's start threshold has no hysteresis, so below it the DC
    # solution is the unstarted part; a part under test has started.
    if ref["vstart"] > DC_START_MAX:
        print(f"# the reference's start threshold, {ref['vstart']:g} V, held at {DC_START_MAX:g} V for the DC solutions")
        ref = dict(ref, vstart=DC_START_MAX)
    parts = draw(mean, cov, DRAWS, SEED)
    osdi = [p for p in runner.osdi if os.path.basename(p) in ("reference.osdi", "ldo.osdi")]
    jobs = []
    for b, first in enumerate(range(0, DRAWS, BATCH)):
        chunk = parts[first:first + BATCH]
        bdir = os.path.join(work, "yield", f"batch_{b}")
        os.makedirs(bdir, exist_ok=True)
        job = {"folder": bdir, "osdi": osdi, "count": len(chunk),
               "cards": "".join(draw_cards(ref, ldo, part, k) for k, part in enumerate(chunk))}
        with open(os.path.join(bdir, "job.json"), "w") as f:
            json.dump(job, f)
        jobs.append((b, lambda bdir=bdir: _batch_process(bdir)))
    done = parallel(jobs)
    results = [part for b in sorted(done) for part in done[b]]
    if len(results) != DRAWS:
        raise YieldError(f"{len(results)} parts judged of {DRAWS}")
    summary = summarize(results)
    summary.update(corner=corner, samples=len(samples), draws=DRAWS, seed=SEED,
                   sample_pretrim_mean_pct=float(pre.mean()), sample_pretrim_sigma_pct=float(pre.std(ddof=1)),
                   mean=dict(zip(PARAMS, map(float, mean))), sigma=dict(zip(PARAMS, map(float, sigma))))
    worst = summary["worst_part"]
    if worst is not None:
        w = results[worst]
        print(f"# worst trimmed part {worst}: code {w['code']}, {w['verdict']} ({w['reason']}), "
              f"{w['worst_signed_pct']:+.3f} % over the sweep")
    for verdict in ("fail", "refused"):
        for k, p in [(k, p) for k, p in enumerate(results) if p["verdict"] == verdict][:5]:
            print(f"# part {k} {verdict}: {p['reason']}")
    with open(os.path.join(work, "yield.json"), "w") as f:
        json.dump({"summary": summary, "parts": results}, f)
    for name in ("parts", "pretrim_mean_pct", "pretrim_sigma_pct", "pretrim_min_pct", "pretrim_max_pct",
                 "pass", "fail", "refused", "good", "yield_pct", "worst_pct"):
        if summary[name] is not None:
            print(f"{name} = {summary[name]:.6g}")


def _batch_process(bdir):
    r = subprocess.run([sys.executable, os.path.abspath(__file__), "batch", os.path.join(bdir, "job.json"),
                        os.path.join(bdir, "parts.json")], capture_output=True, text=True)
    with open(os.path.join(bdir, "batch.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise YieldError(f"batch {bdir} failed: {(r.stdout + r.stderr)[-600:]}")
    with open(os.path.join(bdir, "parts.json")) as f:
        return json.load(f)


# ---- gathering -------------------------------------------------------------------

CORNERS = ("tt", "ss_cold", "ff_hot")


def load(folders):
    """The yields in the corners' folders, one yield.json under each:
    ({corner: summary}, {folder: why there is none}). A garbled file, or a
    corner twice, fails."""
    from model.records import failure, find_one

    out, missing = {}, {}
    for folder in folders:
        path = find_one(folder, "yield.json", YieldError)
        if path is None:
            missing[folder] = failure(folder)
            continue
        try:
            with open(path) as f:
                stored = json.load(f)
            summary = dict(stored["summary"], **summarize(stored["parts"]))
            corner = summary["corner"]
        except (ValueError, KeyError, TypeError) as exc:
            raise YieldError(f"{path}: {exc!r}") from None
        if corner in out:
            raise YieldError(f"corner {corner} twice")
        out[corner] = summary
    return out, missing


def table(summaries):
    """Markdown table of the corners that have a yield."""
    corners = [c for c in CORNERS if c in summaries]
    if not corners:
        raise YieldError("no corner has a yield")
    lines = ["| Corner | Samples | Draws | VOUT before trim, samples (mean, sigma) | VOUT before trim, draws (mean, sigma, range) "
             "| Pass | Fail | Refused | Pass and within 2 % | Yield | Worst trimmed error, passed parts | Worst trimmed error, all |",
             "|---" * 12 + "|"]
    for c in corners:
        s = summaries[c]
        worst = "none trimmed" if s["worst_pct"] is None else f"{s['worst_signed_pct']:+.3f} % (part {s['worst_part']})"
        worst_pass = "none passed" if s["worst_pass_signed_pct"] is None else f"{s['worst_pass_signed_pct']:+.3f} %"
        lines.append(
            f"| {c} | {s['samples']} | {s['parts']} | {s['sample_pretrim_mean_pct']:+.3f} %, "
            f"{s['sample_pretrim_sigma_pct']:.3f} % | {s['pretrim_mean_pct']:+.3f} %, {s['pretrim_sigma_pct']:.3f} %, "
            f"{s['pretrim_min_pct']:+.2f} to {s['pretrim_max_pct']:+.2f} % | {s['pass']} | {s['fail']} | {s['refused']} "
            f"| {s['good']} | {s['yield_pct']:.2f} % | {worst_pass} | {worst} |")
    return "\n".join(lines) + "\n"


def gather(folders):
    summaries, missing = load(folders)
    print(table(summaries), end="")
    trouble = [f"{folder}: {why}" for folder, why in missing.items()]
    trouble += [f"no yield at {c}" for c in CORNERS if c not in summaries]
    for line in trouble:
        print(f"# {line}")
    if trouble:
        raise YieldError(f"{len(trouble)} yields missing or failed")


def main():
    args = sys.argv[1:]
    if args == ["sample"]:
        print_sample()
    elif len(args) == 3 and args[0] == "batch":
        batch_main(args[1], args[2])
    elif len(args) >= 2 and args[0] == "table":
        gather(args[1:])
    elif not args:
        corner_run()
    else:
        raise YieldError(f"unknown arguments {args}")


if __name__ == "__main__":
    from trim.procedure import TrimError
    from trim.spice import SpiceError
    try:
        main()
    except (YieldError, FitError, TrimError, SpiceError, KeyError, OSError) as exc:
        print(f"yield failed: {exc}", file=sys.stderr)
        sys.exit(1)
