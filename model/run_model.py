#!/usr/bin/env python3
"""Model bench: fit, then the model against the transistors."""
import concurrent.futures
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import fit  # noqa: E402
from model.fit import FitError  # noqa: E402

MODULES = ("rectifier", "reference", "ldo", "limiter")
POWERS = (-3.0, 0.0, 3.0)
LOADS = (("10u", 120e3), ("100u", 12e3), ("300u", 4e3))
ONSET_FEEDS = (1e-3, 2e-4)
FIT_FEEDS = (1.5e-4, 1.5e-3)
CLAMP_FEEDS = (5e-4, 1e-3, 2e-3)
CLAMP_RL = 12e3
# below regulation each point runs from two presets, VOUT this far above
# and below the model's, until the two agree within AGREE; rounds by cycles.
# On the whole run of commit 747017a the five such points' presets were
# 2.2-4.1 mV apart after 800 cycles, 1.5-3.2 mV after 900 and 0.9-2.6 mV
# after 1000.
PRESET_STEP = 0.010
AGREE = 0.004
ROUNDS = (900, 3000)
# a point in regulation: VRECT held at the model's level and this much
# above, with the carrier on, for this many cycles, the mean current into
# the hold read over the second half
BALANCE_STEP = 0.05
BALANCE_CYCLES = 200
# then held where the line through the last two crosses zero, at most
# BALANCE_ROUNDS times, until the hold's mean current is within BALANCE_TOL
BALANCE_ROUNDS = 3
BALANCE_TOL = 0.5e-6
# a point at the clamp starts from a preset with VRECT this near the
# clamp's level (a preset of the limiter's hand-over node above VRECT can
# hold VRECT 0.12 V under it for longer than the run)
CLAMP_TOL = 0.03
WORKERS = int(os.environ.get("MODEL_WORKERS", "3"))
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class SimError(RuntimeError):
    """ngspice failed or printed an error."""


class Runner:
    def __init__(self, work):
        self.work = work
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.osdi = []
        self.cards = None

    def compile(self):
        out = os.path.join(self.work, "osdi")
        os.makedirs(out, exist_ok=True)
        for m in MODULES:
            target = os.path.join(out, f"{m}.osdi")
            r = subprocess.run(["openvaf", os.path.join(ROOT, "model", f"{m}.va"), "-o", target],
                               capture_output=True, text=True)
            if r.returncode != 0 or not os.path.exists(target):
                raise SimError(f"openvaf {m}.va failed: {r.stdout[-400:]} {r.stderr[-400:]}")
            self.osdi.append(target)
        print(f"# compiled {len(self.osdi)} modules with OpenVAF", flush=True)

    def run(self, name, bench, params, model=False, lines=()):
        """One ngspice run in its own folder, with any extra netlist lines;
        its figures."""
        folder = os.path.join(self.work, "runs", name)
        os.makedirs(folder, exist_ok=True)
        init = SPICEINIT.format(root=ROOT)
        extra, lines = lines, [f"* {name}\n"]
        if model:
            init += "".join(f"osdi {p}\n" for p in self.osdi)
            lines += [f".include {self.cards}\n", f".include {ROOT}/model/nanoharvest.spice\n",
                      f".temp {os.environ['SIGNOFF_TEMP']}\n"]
        else:
            lines += [f".include {self.header}\n", f".include {self.netlist}\n",
                      f".include {ROOT}/cells/nanoharvest.spice\n"]
        lines.append(".param " + " ".join(f"{k}={v}" for k, v in params.items()) + "\n" if params else "")
        lines += [ln + "\n" for ln in extra]
        lines += [f".include {ROOT}/model/benches/{bench}.sp\n", ".end\n"]
        with open(os.path.join(folder, ".spiceinit"), "w") as f:
            f.write(init)
        deck = os.path.join(folder, "run.sp")
        with open(deck, "w") as f:
            f.writelines(lines)
        r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, "run.log"), "w") as f:
            f.write(r.stdout + r.stderr)
        bad = [ln for ln in (r.stdout + r.stderr).splitlines()
               if any(w in ln.lower() for w in ("error", "timestep too small", "singular matrix", "failed"))
               and "stepping failed" not in ln.lower()]
        if r.returncode != 0 or bad:
            raise SimError(f"{name}: ngspice failed ({r.returncode}): {' | '.join(bad[:3])}")
        try:
            return fit.figures(r.stdout)
        except FitError as exc:
            raise SimError(f"{name}: {exc}") from None


def parallel(jobs):
    """Run (key, callable) pairs in WORKERS threads; {key: result}."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(job) for key, job in jobs}
        return {key: f.result() for key, f in futures.items()}


def fit_all(runner, extra=()):
    """Phase 1: block benches, and any extra (key, job) pairs side by side;
    the model cards. Returns the four blocks' parameters and the extra
    results."""
    jobs = [(("rect", p), lambda p=p: runner.run(f"rect_{p:+g}", "rect_iv", {"arf": f"{fit.amplitude(p):.6g}"}))
            for p in fit.KNOTS_DBM]
    jobs += [(("supply", rl), lambda rl=rl: runner.run(f"supply_{int(rl)}", "supply", {"rl": rl}))
             for rl in (120e3, 12e3, 4e3)]
    jobs.append((("clamp",), lambda: runner.run("clamp", "clamp_fit", {})))
    jobs += [(("onset", i), lambda i=i: runner.run(f"onset_fit_{i * 1e3:g}m", "onset_point", {"isrc": i}))
             for i in FIT_FEEDS]
    jobs.append((("code",), lambda: runner.run("ref_code", "ref_code", {})))
    jobs.append((("ramp",), lambda: runner.run("ref_ramp", "ref_ramp", {})))
    jobs += [(key, job) for key, job in extra]
    res = parallel(jobs)
    print("# block benches done", flush=True)

    points = {}
    for p in fit.KNOTS_DBM:
        figs = res[("rect", p)]
        points[p] = [(figs[f"vrect_{k}"], figs[f"iout_{k}"]) for k in range(3)]
    rect = fit.fit_rectifier(points)
    supply = {rl: fit.series(res[("supply", rl)], "vrect", "vout", "vref", "ibg", "ildo", "ilim", "rdy")
              for rl in (120e3, 12e3, 4e3)}
    ref, ldo, lim = fit.fit_supply(supply)
    temp = float(os.environ["SIGNOFF_TEMP"])
    ref.update(fit.fit_ref_code(res[("code",)], temp))
    clamp_rows = fit.series(res[("clamp",)], "vrect", "vout", "vref", "rdy")
    lim.update(fit.fit_clamp(clamp_rows, CLAMP_FEEDS, CLAMP_RL, ref, ldo, lim))
    store, start, settle, coarse = fit.fit_onset({i: res[("onset", i)] for i in FIT_FEEDS}, 12e3, ref, ldo, lim,
                                                 res[("ramp",)]["vrect_ref_half"])
    rect.update(store)
    ref.update(start)
    ldo.update(settle)
    lim.update(coarse)
    runner.cards = os.path.join(runner.work, "model_cards.spice")
    with open(runner.cards, "w") as f:
        f.write("* Model cards, fitted at this corner by model/run_model.py\n")
        f.write(fit.cards(rect, ref, ldo, lim, temp))
    for name, params in (("rectifier", rect), ("reference", ref), ("ldo", ldo), ("limiter", lim)):
        print(f"# {name}: " + " ".join(f"{k}={v:.4g}" for k, v in sorted(params.items())), flush=True)
    return rect, ref, ldo, lim, {key: res[key] for key, _ in extra}


def started(figs, where):
    """The chain's preset must be the started state (RDY high, VREF
    0.3-0.65 V) at one of its RG fractions."""
    if figs.get("preset_found") != 1:
        raise SimError(f"{where}: no preset reached the started state")


def preset_run(runner, name, where, params, hint, held=None):
    """A chain point from the feed's preset; if its operating point is not
    the started state, VRECT is held instead (at held, or the feed's
    level)."""
    figs = runner.run(name, "chain_point", params, lines=[hint])
    if figs.get("preset_found") == 1:
        return figs
    print(f"# {where}: the feed's preset is not started; VRECT held instead", flush=True)
    params = dict(params, pvr=held or params["pvr"], vtol=1)
    figs = runner.run(name + "_held", "chain_point", params, lines=[".ic v(vrect)={pvr}"])
    started(figs, where)
    return figs


def regime(expect, fits):
    """Where the model puts a grid point: "clamp" (VRECT within 30 mV of
    the clamp's level), "regulation" (VOUT within 1 % of its target) or
    "below" (the rectifier cannot carry the load)."""
    _, ref, ldo, lim = fits
    if expect["vrect"] > lim["kclamp"] * ref["vmid"] - 0.03:
        return "clamp"
    if expect["vout"] > 0.99 * ldo["gain"] * ref["vmid"]:
        return "regulation"
    return "below"


# the points' run lengths: below regulation two presets of at least 1000
# cycles each, in regulation two to five holds of 200, at the clamp one of 300
COST = {"below": 0, "regulation": 1, "clamp": 2}


def longest_first(grid, model, fits):
    """The grid in the order the workers take it: the longest points
    first, so that the short ones fill in behind them."""
    return sorted(grid, key=lambda g: COST[regime(model[(g[0], g[1])], fits)])


def transistor_point(runner, pav, label, rl, expect, fits):
    """VOUT of the transistor chain at one grid point: at the clamp from
    one preset; below it with VOUT in regulation, with VRECT held where the
    mean current into the hold is zero; below regulation from two presets,
    a feed that puts VOUT 10 mV above and one 10 mV below the model's,
    until they agree."""
    rect, ref, ldo, lim = fits
    arf = f"{fit.amplitude(pav):.6g}"
    vrect_m, vout_m = expect["vrect"], expect["vout"]
    clamp = lim["kclamp"] * ref["vmid"]
    where = f"{pav:+g} dBm {label}"

    def at_clamp():
        ipre = fit.rectifier_current(rect, pav, clamp)
        params = {"arf": arf, "rl": rl, "ipre": f"{ipre:.6g}", "pvr": f"{clamp:.4g}", "ncyc": 300,
                  "vtol": CLAMP_TOL, "hold": 0}
        figs = runner.run(f"tr_{pav:+g}_{label}", "chain_point", params, lines=[".nodeset v(vrect)={pvr} v(vout)=1.2"])
        if figs.get("preset_found") == 1:
            rows = fit.series(figs, "vout", "vrect", "rdy")
            note = "at the clamp, 300 cycles"
            if rows[-1]["vrect"] < clamp - 0.03:
                # the limiter's shunt still sinks the feed below its level
                note = f"clamp expected, VRECT {clamp - rows[-1]['vrect']:.3f} V below it after 300 cycles"
        else:
            # released from a held VRECT the shunt carries none of the feed,
            # and VRECT swings; so VRECT stays held at the level
            print(f"# {where}: the feed's preset is not started; VRECT held at the clamp's level instead",
                  flush=True)
            figs = runner.run(f"tr_{pav:+g}_{label}_held", "chain_hold", dict(params, vtol=1, hold=1),
                              lines=[".nodeset v(vout)=1.2"])
            started(figs, where)
            rows = fit.series(figs, "vout", "vrect", "rdy")
            note = "VRECT held at the clamp's level, 300 cycles"
        return {"vout": rows[-1]["vout"], "vrect": rows[-1]["vrect"], "note": note}

    kind = regime(expect, fits)
    if kind == "clamp":
        return at_clamp()
    iq = fit.supply_current(ref, ldo, lim, vrect_m, vout_m)
    if kind == "regulation":
        # In regulation VRECT sits where the rectifier's current, falling
        # slowly with VRECT, meets the macro's, nearly flat: a few uA move
        # it by tens of mV, and a free-running point takes microseconds to
        # get there while VOUT follows VRECT through the slow loops. So the
        # chain runs with the carrier on and VRECT held: at two levels, then
        # where the mean current into the hold is zero, the transistors' own
        # level; VOUT is read there.
        params = {"arf": arf, "rl": rl, "ipre": f"{vout_m / rl + iq:.6g}", "ncyc": BALANCE_CYCLES,
                  "vtol": 1, "hold": 1}

        def held(v):
            figs = runner.run(f"tr_{pav:+g}_{label}_hold_{v:.4f}", "chain_hold", dict(params, pvr=f"{v:.4f}"),
                              lines=[f".nodeset v(vout)={vout_m:.4f}"])
            started(figs, where)
            return figs
        levels = [vrect_m, vrect_m + BALANCE_STEP]
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            runs = list(pool.map(held, levels))
        for _ in range(BALANCE_ROUNDS):
            vbal = fit.balance(levels[-2], runs[-2]["ihold"], levels[-1], runs[-1]["ihold"])
            print(f"# {where}: {runs[-2]['ihold'] * 1e6:+.2f} and {runs[-1]['ihold'] * 1e6:+.2f} uA into VRECT "
                  f"held at {levels[-2]:.4f} and {levels[-1]:.4f} V: balance at {vbal:.4f} V", flush=True)
            if vbal >= clamp:
                return at_clamp()
            levels.append(vbal)
            runs.append(held(vbal))
            if abs(runs[-1]["ihold"]) <= BALANCE_TOL:
                break
        rows = fit.series(runs[-1], "vout", "vrect", "rdy")
        note = (f"in regulation, VRECT held at the transistors' balance {levels[-1]:.4f} V "
                f"({runs[-1]['ihold'] * 1e6:+.2f} uA), {BALANCE_CYCLES} cycles")
        if abs(runs[-1]["ihold"]) > BALANCE_TOL:
            note += f"; the hold's current still above {BALANCE_TOL * 1e6:g} uA"
        return {"vout": rows[-1]["vout"], "vrect": rows[-1]["vrect"], "note": note}
    for ncyc in ROUNDS:
        def one(sign, ncyc=ncyc):
            vo = vout_m + sign * PRESET_STEP
            name = f"tr_{pav:+g}_{label}_{'hi' if sign > 0 else 'lo'}_{ncyc}"
            params = {"ipre": f"{vo / rl + iq:.6g}", "pvr": f"{vrect_m:.4g}", "arf": arf, "rl": rl, "ncyc": ncyc,
                      "vtol": 1, "hold": 0}
            figs = preset_run(runner, name, where, params,
                              f".nodeset v(vrect)={{pvr}} v(vout)={vo:.4f}",
                              f"{vrect_m + sign * PRESET_STEP:.4g}")
            print(f"# {pav:+g} dBm {label}: preset VOUT {figs['preset_vout']:.4f} V, "
                  f"VRECT {figs['preset_vrect']:.4f} V (the model's {vout_m:.4f} and {vrect_m:.4f} V)",
                  flush=True)
            return fit.series(figs, "vout", "vrect", "rdy")[-1]
        # the two presets side by side
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            ends = list(pool.map(one, (1, -1)))
        gap = abs(ends[0]["vout"] - ends[1]["vout"])
        print(f"# {pav:+g} dBm {label}: presets end at VOUT {ends[0]['vout']:.4f} and {ends[1]['vout']:.4f} V, "
              f"VRECT {ends[0]['vrect']:.4f} and {ends[1]['vrect']:.4f} V after {ncyc} cycles", flush=True)
        if gap <= AGREE:
            return {"vout": (ends[0]["vout"] + ends[1]["vout"]) / 2,
                    "vrect": (ends[0]["vrect"] + ends[1]["vrect"]) / 2,
                    "note": f"two presets agree within {gap * 1e3:.1f} mV after {ncyc} cycles"}
    return {"vout": None, "vrect": None,
            "note": f"presets still {gap * 1e3:.1f} mV apart after {ROUNDS[-1]} cycles"}


def main():
    work = os.environ["SIGNOFF_DIR"]
    runner = Runner(work)
    runner.compile()
    extra = [(("onset_tr", i), lambda i=i: runner.run(f"onset_tr_{i * 1e3:g}m", "onset_point", {"isrc": i}))
             for i in ONSET_FEEDS]
    rect, ref, ldo, lim, done = fit_all(runner, extra)
    onset_tr = {i: done[("onset_tr", i)] for i in ONSET_FEEDS}
    fits = (rect, ref, ldo, lim)

    # model: grid and onsets
    grid = [(p, label, rl) for p in POWERS for label, rl in LOADS]
    model = parallel([((p, label), lambda p=p, rl=rl, label=label:
                       runner.run(f"model_{p:+g}_{label}", "model_point", {"pav": p, "rl": rl}, model=True))
                      for p, label, rl in grid])
    onset_m = parallel([(i, lambda i=i: runner.run(f"onset_model_{i * 1e3:g}m", "onset_point",
                                                   {"isrc": i, "pav": -60}, model=True))
                        for i in ONSET_FEEDS])
    print("# model runs done", flush=True)

    # transistors: grid
    trans = parallel([((p, label), lambda p=p, rl=rl, label=label:
                       transistor_point(runner, p, label, rl, model[(p, label)], fits))
                      for p, label, rl in longest_first(grid, model, fits)])

    for p, label, rl in grid:
        m, t = model[(p, label)], trans[(p, label)]
        if t["vout"] is None:
            print(f"# {p:+g} dBm, {label}A: the transistor point failed ({t['note']})")
            continue
        print(f"# {p:+g} dBm, {label}A: VOUT model {m['vout']:.4f} V, transistors {t['vout']:.4f} V "
              f"({t['note']}), VRECT {m['vrect']:.3f} / {t['vrect']:.3f} V, "
              f"difference {abs(m['vout'] - t['vout']) * 1e3:.1f} mV")
    worst = fit.worst_difference([(model[k]["vout"], trans[k]["vout"]) for k in model])
    diffs = []
    for i in ONSET_FEEDS:
        tm, tt = onset_m[i]["turn_on_us"], onset_tr[i]["turn_on_us"]
        diffs.append(abs(tm - tt))
        print(f"# onset from {i * 1e3:g} mA: turn-on model {tm:.2f} us, transistors {tt:.2f} us, "
              f"RDY {onset_m[i]['rdy_us']:.2f} / {onset_tr[i]['rdy_us']:.2f} us")
    print(f"vout_err_mv = {worst:.3f}" if worst != float("inf") else "vout_err_mv = 1000")
    print(f"turn_on_diff_us = {max(diffs):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimError, FitError, KeyError, OSError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
