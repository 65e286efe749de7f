#!/usr/bin/env python3
"""Datasheet curves."""
import json
import math
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model.command_feed import sources_commit  # noqa: E402
from trim.spice import Session, SpiceError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CARRIER_HZ = 915e6
CLAMP_V = 1.85
RATING_V = 1.95
ONSET_SOURCES = (1e-3, 0.2e-3)
SOURCES = ("cells", "benches", "trim", "layout", "signoff", "doc/plots.py")

# Ends of a failed or fallen-back DC solution; gmin-stepping notes are not.
OP_FAILED = ("error", "aborted", "transient op", "no convergence", "singular", "too small")


# Measurements

def _check_series(x, y, name):
    if len(x) != len(y) or len(x) < 2:
        raise ValueError(f"{name}: {len(x)} and {len(y)} points")
    for v in list(x) + list(y):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"{name}: {v!r} is not a finite number")
    for a, b in zip(x, x[1:]):
        if not b > a:
            raise ValueError(f"{name}: abscissa not increasing at {a}, {b}")


def window_mean(t, y, t1, t2):
    """Time average of y over t1..t2, trapezoids on the simulator's steps."""
    _check_series(t, y, "window_mean")
    # the simulator's last step may fall short of the stop time by rounding
    slack = 1e-9 * (t[-1] - t[0])
    if not (t[0] - slack <= t1 < t2 <= t[-1] + slack):
        raise ValueError(f"window {t1}..{t2} outside {t[0]}..{t[-1]}")
    area = 0.0
    for (ta, ya), (tb, yb) in zip(zip(t, y), zip(t[1:], y[1:])):
        lo, hi = max(ta, t1), min(tb, t2)
        if hi <= lo:
            continue
        ylo = ya + (yb - ya) * (lo - ta) / (tb - ta)
        yhi = ya + (yb - ya) * (hi - ta) / (tb - ta)
        area += (ylo + yhi) / 2 * (hi - lo)
    return area / (t2 - t1)


def crossing(x, y, level):
    """First x where y reaches level, interpolated; None if it never does."""
    _check_series(x, y, "crossing")
    if y[0] == level:
        return x[0]
    for (xa, ya), (xb, yb) in zip(zip(x, y), zip(x[1:], y[1:])):
        if (ya - level) * (yb - level) <= 0:
            return xa + (xb - xa) * (level - ya) / (yb - ya)
    return None


def step_response(t, v, t_edge, t_end, band, before=10e-6, after=10e-6):
    """Response of v to a step starting at t_edge: the peak deviation from the
    level before the edge (signed, the largest magnitude), and the time from
    the edge until v stays within band of its final level (the mean of the
    last `after` before t_end)."""
    _check_series(t, v, "step_response")
    if not (t[0] <= t_edge - before and t_edge < t_end - after and t_end <= t[-1]):
        raise ValueError(f"step window {t_edge}..{t_end} outside {t[0]}..{t[-1]}")
    if not band > 0:
        raise ValueError(f"band {band}")
    start = window_mean(t, v, t_edge - before, t_edge)
    final = window_mean(t, v, t_end - after, t_end)
    inside = [(x, y) for x, y in zip(t, v) if t_edge <= x <= t_end]
    peak = max((y - start for _, y in inside), key=abs)
    settle = 0.0
    for (xa, ya), (xb, yb) in zip(inside, inside[1:]):
        if abs(yb - final) > band:
            settle = xb - t_edge
        elif abs(ya - final) > band:
            # interpolate the last entry into the band
            edge = final + math.copysign(band, ya - final)
            settle = xa - t_edge + (xb - xa) * (edge - ya) / (yb - ya)
    return peak, start, final, settle


def integrated_noise(f, density, f1, f2):
    """RMS noise from a density (V/sqrt(Hz)) over f1..f2, each interval taken
    as a power law between its points, as ngspice integrates."""
    _check_series(f, density, "integrated_noise")
    if any(d < 0 for d in density) or f[0] <= 0:
        raise ValueError("integrated_noise: negative density or frequency")
    if not (f[0] <= f1 < f2 <= f[-1]):
        raise ValueError(f"band {f1}..{f2} outside {f[0]}..{f[-1]}")
    total = 0.0
    for (fa, da), (fb, db) in zip(zip(f, density), zip(f[1:], density[1:])):
        lo, hi = max(fa, f1), min(fb, f2)
        if hi <= lo:
            continue
        sa, sb = da * da, db * db
        if sa == 0 or sb == 0:
            total += (sa + sb) / 2 * (hi - lo)
            continue
        slope = math.log(sb / sa) / math.log(fb / fa)
        s_lo = sa * (lo / fa) ** slope
        if abs(slope + 1) < 1e-9:
            total += s_lo * lo * math.log(hi / lo)
        else:
            total += s_lo * lo / (slope + 1) * ((hi / lo) ** (slope + 1) - 1)
    return math.sqrt(total)


def settled_estimate(v1, v2, v3):
    """Final value of an exponential settling from three equally spaced
    readings (Aitken's extrapolation); past the last reading by three times
    its change where they do not settle geometrically, or settle so slowly
    (each change above 0.9 of the one before) that the estimate runs away."""
    for v in (v1, v2, v3):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"settled_estimate: {v!r} is not a finite number")
    d1, d2 = v2 - v1, v3 - v2
    q = d2 / d1 if d1 else 0.0
    if 0 < q < 0.9:
        return v3 + d2 * q / (1 - q)
    return v3 + 3 * (v3 - v1)


def arf_of_dbm(dbm):
    """Open-circuit differential peak of a 50 Ohm source with dbm available."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


# Simulation

def say(text):
    print(text, flush=True)


def code_typ():
    for line in open(os.path.join(ROOT, "benches", "trim_code.spice")):
        if line.startswith(".param code_typ="):
            return int(line.split("=")[1])
    raise SpiceError("no code_typ in benches/trim_code.spice")


def fuse_staircase(t_first, dwell):
    """Fuse bank lines whose code is 0 from zero, then k from t_first + (k - 1) dwell."""
    lines = [".model fusesw sw vt=0.5 vh=0.1 ron=10k roff=1e12"]
    for bit in range(5):
        points = ["0", "0"]
        for code in range(1, 32):
            t = t_first + (code - 1) * dwell
            points += [f"{t:.9g}", str(bit_of(code - 1, bit)), f"{t + 10e-9:.9g}", str(bit_of(code, bit))]
        level = " ".join(points)
        inverse = " ".join(p if i % 2 == 0 else str(1 - int(p)) for i, p in enumerate(points))
        lines += [f"VB{bit}H B{bit}H 0 PWL({level})",
                  f"VB{bit}L B{bit}L 0 PWL({inverse})",
                  f"SF{bit}H T{bit} VOUT B{bit}H 0 fusesw",
                  f"SF{bit}L T{bit} 0 B{bit}L 0 fusesw"]
    return "\n".join(lines) + "\n"


def bit_of(code, bit):
    return (code >> bit) & 1


class Bench:
    """One ngspice session, its decks written into the run folder."""

    def __init__(self, work):
        self.work = work
        self.spice = Session()
        self.header = open(os.environ["SIGNOFF_HEADER"]).read()
        self.netlist = open(os.environ["SIGNOFF_NETLIST"]).read()

    def load(self, name, includes, extra=""):
        path = os.path.join(self.work, f"{name}.cir")
        with open(path, "w") as f:
            f.write(f"* nanoharvest curve: {name}\n{self.header}{self.netlist}")
            for inc in includes:
                f.write(f".include {os.path.join(ROOT, inc)}\n")
            f.write(extra + ".end\n")
        self.spice.load(path)

    def lenient(self, command):
        """A DC solution or an analysis that starts from one: ngspice's notes on
        gmin stepping pass, a failure or a fallback raises."""
        first = len(self.spice.log)
        self.spice.lib.ngSpice_Command(command.encode())
        bad = [l for l in self.spice.log[first:] if any(w in l.lower() for w in OP_FAILED)]
        if bad or self.spice.exited:
            raise SpiceError(f"{command!r}: " + " | ".join(bad[:5]))

    def vec(self, name):
        return self.spice.vector(name)

    def mean(self, name, t1, t2):
        return window_mean(self.vec("time"), self.vec(name), t1, t2)


def started(vref, rdy, vrect, low=0.55, high=0.65):
    """The regulating state: VREF on its started branch, RDY high."""
    return low < vref < high and rdy > 0.9 * vrect


# PCE against available power

HELD_DBM = range(-10, 7)
LOADED_DBM = range(-10, 1, 2)
# Drift of the output power over the window, as a share of the available
# power: held, between the window's halves; loaded, between its first and
# last ten cycles
HELD_DRIFT = 0.001
LOADED_DRIFT = 0.005
# Runs of a point, cycles and the first cycle of the window; a loaded point
# refines its preset three times, then runs longer
HELD_RUNS = ((150, 100), (300, 200), (600, 400), (1200, 900))
LOADED_RUNS = ((300, 200), (300, 200), (300, 200), (600, 500), (1200, 1100))


def pce_point(b, dbm, hold):
    """PCE at one power: 10 kOhm load (300 cycles, mean of 201-300, preset
    refined until the output power moves less than 0.5 % of available over
    the window, then 600 and 1200 cycles with the last 100), or VRECT held
    at the clamp (150 cycles, mean of 101-150, run longer until the power's
    halves agree within 0.1 % of available). The inner stage nodes start
    from the previous point's ratios (b.ratios)."""
    period = 1 / CARRIER_HZ
    pav = 1e-3 * 10 ** (dbm / 10)
    b.spice.cmd(f"alterparam arf={arf_of_dbm(dbm):.6g}")
    b.spice.cmd(f"alterparam hold={1 if hold else 0}")
    vpre = CLAMP_V if hold else b.guess
    runs = HELD_RUNS if hold else LOADED_RUNS
    for attempt, (cycles, first) in enumerate(runs):
        b.spice.cmd(f"alterparam vpre={vpre:.6g}")
        b.spice.cmd(f"alterparam fs1={b.ratios[0]:.6g}")
        b.spice.cmd(f"alterparam fs2={b.ratios[1]:.6g}")
        b.spice.cmd("reset")
        b.spice.cmd(f"tran {period / 100:.9g} {cycles * period:.12g} 0 {period / 100:.9g}")
        t = b.vec("time")
        t1, t2 = first * period, cycles * period
        vr = b.vec("v(vrect)")
        vmean = window_mean(t, vr, t1, t2)
        v_a = window_mean(t, vr, t1, t1 + 10 * period)
        v_b = window_mean(t, vr, t2 - 10 * period, t2)
        pin = window_mean(t, [p * i + n * j for p, i, n, j in zip(
            b.vec("v(rfp)"), b.vec("vip#branch"), b.vec("v(rfn)"), b.vec("vin#branch"))], t1, t2)
        ratios = [window_mean(t, b.vec(n), t2 - 10 * period, t2) / v_b for n in ("v(xr.s1)", "v(xr.s2)")]
        if hold:
            ihold = b.vec("vhold#branch")
            pout = CLAMP_V * window_mean(t, ihold, t1, t2)
            half = (t1 + t2) / 2
            drift = CLAMP_V * (window_mean(t, ihold, half, t2) - window_mean(t, ihold, t1, half)) / pav
            b.ratios = ratios
            if abs(drift) < HELD_DRIFT:
                break
            continue
        pout = window_mean(t, [v * v / 10e3 for v in vr], t1, t2)
        drift = (v_b * v_b - v_a * v_a) / 10e3 / pav
        b.ratios = ratios
        say(f"  {dbm:+d} dBm into 10 kOhm from {vpre:.4f} V: VRECT {v_a:.4f} -> {v_b:.4f} V over the window")
        if abs(drift) < LOADED_DRIFT:
            break
        mid = window_mean(t, vr, (t1 + t2) / 2 - 5 * period, (t1 + t2) / 2 + 5 * period)
        vpre = settled_estimate(v_a, mid, v_b)
    else:
        raise SpiceError(f"PCE at {dbm} dBm{', VRECT held' if hold else ' into 10 kOhm'}: "
                         f"the output power drifts {100 * drift:.2f} % of available over the window")
    if not hold:
        b.guess = vmean
    return {"dbm": dbm, "pce_pct": 100 * pout / pav, "vrect_v": vmean, "pin_w": pin,
            "drift_pct": 100 * drift, "runs": attempt + 1, "cycles": cycles}


def pce_curves(b):
    b.load("pce", ["benches/lmatch.spice", "benches/curve_pce.spice"])
    held, into10k = [], []

    # Presets: VRECT rises about as the square root of the power into a resistor
    b.guess = 0.7
    b.ratios = (1 / 3, 2 / 3)
    for dbm in LOADED_DBM:
        p = pce_point(b, dbm, False)
        into10k.append(p)
        say(f"PCE into 10 kOhm, {dbm:+d} dBm: {p['pce_pct']:.2f} %, VRECT {p['vrect_v']:.3f} V "
            f"({p['runs']} runs, power drift {p['drift_pct']:+.3f} % of available)")
        b.guess = p["vrect_v"] * 10 ** (LOADED_DBM.step / 20)

    b.ratios = (1 / 3, 2 / 3)
    for dbm in HELD_DBM:
        p = pce_point(b, dbm, True)
        held.append(p)
        say(f"PCE, VRECT held at 1.85 V, {dbm:+d} dBm: {p['pce_pct']:.2f} %, "
            f"power drift over the window {p['drift_pct']:+.3f} % of available, {p['cycles']} cycles")

    cut = crossing([p["dbm"] for p in into10k], [p["vrect_v"] for p in into10k], RATING_V)
    zero = next(p for p in into10k if p["dbm"] == 0)
    held0 = next(p for p in held if p["dbm"] == 0)
    print(f"pce_held_0dbm_pct = {held0['pce_pct']:.4g}")
    print(f"pce_10k_0dbm_pct = {zero['pce_pct']:.4g}")
    print(f"vrect_10k_0dbm_v = {zero['vrect_v']:.4g}")
    if cut is not None:
        print(f"pce_10k_cut_dbm = {cut:.4g}")
    return {"held": held, "into10k": into10k, "cut_dbm": cut}


# Start-up, onset, trim, load step, temperature

def macro_waveform(b, mode, t_stop, vsup=1.6, isrc=1e-3, rload="12k", ton=1, istep=0, temp=None):
    b.spice.cmd(f"alterparam mode={mode}")
    b.spice.cmd(f"alterparam vsup={vsup}")
    b.spice.cmd(f"alterparam isrc={isrc}")
    b.spice.cmd(f"alterparam rload={rload}")
    b.spice.cmd(f"alterparam ton={ton}")
    b.spice.cmd(f"alterparam istep={istep}")
    b.spice.cmd("reset")
    if temp is not None:
        b.spice.cmd(f"option temp={temp}")
    b.spice.cmd(f"tran 20n {t_stop} 0 20n uic" if mode else f"tran 10n {t_stop} 0 20n")
    return {n: b.vec(v) for n, v in (("t", "time"), ("vrect", "v(vrect)"), ("vout", "v(vout)"),
                                     ("rdy", "v(xdut.rdy)"), ("vref", "v(xdut.vref)"))}


def end_state(w, t1, t2):
    return {k: window_mean(w["t"], w[k], t1, t2) for k in ("vrect", "vout", "rdy", "vref")}


def thin(w, keys=("t", "vrect", "vout", "rdy")):
    """Every point of a waveform at most 0.1 us apart, for the drawing."""
    out = {k: [] for k in keys}
    last = -1.0
    for i, t in enumerate(w["t"]):
        if t - last >= 0.1e-6 or i == len(w["t"]) - 1:
            for k in keys:
                out[k].append(w[k][i])
            last = t
    return out


def macro_curves(b, corner, code):
    data = {}
    vdd = float(os.environ["SIGNOFF_VDD"])
    b.load("macro", ["cells/nanoharvest.spice", "benches/fixture.spice",
                     "benches/curve_macro.spice"],
           f"XF VOUT T4 T3 T2 T1 T0 0 fuses code={code}\n")

    say("start-up: 1 us ramp of VRECT to 1.6 V through 10 Ohm, 150 us")
    w = macro_waveform(b, 0, 150e-6)
    end = end_state(w, 145e-6, 150e-6)
    if not started(end["vref"], end["rdy"], end["vrect"]):
        raise SpiceError(f"start-up: not started at 150 us: {end}")
    data["startup"] = thin(w)
    data["startup_vout"] = end["vout"]

    # Sources as in the onset_dc bench: more than the rectifier gives, and a weak carrier
    data["onset"] = {}
    for isrc in ONSET_SOURCES:
        say(f"onset: {1e3 * isrc:g} mA into VRECT from zero, 200 us")
        w = macro_waveform(b, 1, 200e-6, isrc=isrc)
        end = end_state(w, 195e-6, 200e-6)
        if not started(end["vref"], end["rdy"], end["vrect"]):
            raise SpiceError(f"onset from {1e3 * isrc:g} mA: not started at 200 us: {end}")
        say(f"onset from {1e3 * isrc:g} mA: VRECT peak {max(w['vrect']):.4f} V, "
            f"VOUT at 195-200 us {end['vout']:.4f} V")
        data["onset"][f"{isrc:g}"] = thin(w)

    say(f"load step: 10 -> 300 uA at 200 us, back at 300 us, VRECT {vdd} V from 10 Ohm")
    w = macro_waveform(b, 0, 400e-6, vsup=vdd, rload="120k", ton=200e-6, istep=290e-6)
    pre = end_state(w, 190e-6, 200e-6)
    if not started(pre["vref"], pre["rdy"], pre["vrect"]) or abs(pre["vrect"] - vdd) > 0.005:
        raise SpiceError(f"load step: not settled before the step: {pre}")
    up = step_response(w["t"], w["vout"], 200e-6, 300e-6, 1e-3)
    down = step_response(w["t"], w["vout"], 300e-6, 400e-6, 1e-3)
    data["step"] = {k: [x for x, t in zip(w[k], w["t"]) if t >= 190e-6] for k in ("t", "vout")}
    data["step"]["up"], data["step"]["down"], data["step"]["vrect"] = up, down, vdd
    for name, r in (("up", up), ("down", down)):
        say(f"load step {name}: peak {1e3 * r[0]:+.2f} mV from {r[1]:.4f} V, final {r[2]:.4f} V, "
            f"within 1 mV after {1e6 * r[3]:.2f} us")
    print(f"step_up_peak_mv = {1e3 * up[0]:.4g}")
    print(f"step_up_settle_us = {1e6 * up[3]:.4g}")
    print(f"step_down_peak_mv = {1e3 * down[0]:.4g}")
    print(f"step_down_settle_us = {1e6 * down[3]:.4g}")

    data["trim"] = trim_curve(b, vdd)
    return data


TEMPERATURES = (-20, -10, 0, 10, 27, 40, 55, 70, 85)
SUPPLIES = (1.45, 1.6, 1.75)


def temperature_curves(b, reference):
    """VOUT against temperature at the typical code from operating points,
    each checked for the started state; the one at 27 C and 1.6 V must agree
    with the start-up transient's settled VOUT (reference) within 1 mV."""
    out = {"temp": list(TEMPERATURES)}
    for vsup in SUPPLIES:
        vouts = []
        for temp in TEMPERATURES:
            b.spice.cmd(f"alterparam vdd={vsup}")
            b.spice.cmd("reset")
            b.spice.cmd(f"option temp={temp}")
            check_started(b)
            vouts.append(b.spice.value("v(vout)"))
            say(f"VOUT at {temp} C, VRECT {vsup} V: {vouts[-1]:.5f} V")
        out[f"{vsup}"] = vouts
        print(f"vout_temp_span_{round(vsup * 100)}_mv = {1e3 * (max(vouts) - min(vouts)):.4g}")
    b.spice.cmd(f"option temp={os.environ['SIGNOFF_TEMP']}")
    b.spice.cmd(f"alterparam vdd={os.environ['SIGNOFF_VDD']}")
    b.spice.cmd("reset")
    typical = out["1.6"][TEMPERATURES.index(27)]
    say(f"VOUT at 27 C, 1.6 V: operating point {typical:.5f} V, start-up transient {reference:.5f} V")
    if abs(typical - reference) > 1e-3:
        raise SpiceError(f"operating point {typical:.5f} V against the transient's {reference:.5f} V")
    return out


def trim_curve(b, vdd):
    """VOUT at each code from one run: code 0 from power-up for 200 us, then
    one code every 20 us, each read over the last 2 us of its step."""
    first, dwell = 200e-6, 20e-6
    b.load("trim", ["cells/nanoharvest.spice", "benches/fixture.spice",
                    "benches/curve_macro.spice"], fuse_staircase(first, dwell))
    say(f"trim: codes 0-31 in one run, VRECT {vdd} V from 10 Ohm")
    w = macro_waveform(b, 0, first + 31 * dwell, vsup=vdd)
    vouts, worst = [], 0.0
    for code in range(32):
        t_end = first + code * dwell
        end = end_state(w, t_end - 2e-6, t_end)
        slope = (end["vout"] - window_mean(w["t"], w["vout"], t_end - 4e-6, t_end - 2e-6)) / 2e-6
        # VREF spans about -10 to +9 % of its mid-code level over the codes
        if not started(end["vref"], end["rdy"], end["vrect"], 0.5, 0.7) or abs(slope) > 20:
            raise SpiceError(f"trim code {code}: not settled: {end}, VOUT slope {slope:.3g} V/s")
        worst = max(worst, abs(slope))
        vouts.append(end["vout"])
    say("trim: " + " ".join(f"{c}:{v:.4f}" for c, v in enumerate(vouts))
        + f" (steepest VOUT in a reading {worst:.3f} mV/ms)")
    print(f"trim_vout_code0_v = {vouts[0]:.5g}")
    print(f"trim_vout_code31_v = {vouts[31]:.5g}")
    return {"code": list(range(32)), "vout": vouts, "vrect": vdd}


# Supply rejection and noise

def ac_curves(b, corner, reference):
    data = {}
    b.load("ac", ["cells/nanoharvest.spice", "benches/fixture.spice", "benches/curve_ac.spice"],
           f"XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ()}\n")
    check_started(b)

    # Take the rejection as VRECT over VOUT, as the psrr bench does
    b.lenient("ac dec 20 100 10meg")
    f = [x.real for x in complex_vector(b, "frequency")]
    vout = complex_vector(b, "v(vout)")
    vrect = complex_vector(b, "v(vrect)")
    rej = [20 * math.log10(abs(r) / abs(o)) for r, o in zip(vrect, vout)]
    data["psrr"] = {"f": f, "rej_db": rej}
    at10k = rej[min(range(len(f)), key=lambda i: abs(f[i] - 1e4))]
    say(f"supply rejection at 10 kHz: {at10k:.2f} dB")
    print(f"psrr_10k_db = {at10k:.4g}")

    if corner == "tt":
        data["temperature"] = temperature_curves(b, reference)
        data["noise"] = noise_curve(b)
    return data


def check_started(b):
    """Solve the operating point and require the started state."""
    # Fall back on a 400 us power-up, as the psrr bench does
    b.lenient("optran 1 1 1 50n 400u 0")
    b.lenient("op")
    vref, rdy, vrect = (b.spice.value(n) for n in ("v(xdut.vref)", "v(xdut.rdy)", "v(vrect)"))
    vr1 = b.spice.value("v(xdut.xbg.vb)") - b.spice.value("v(xdut.xbg.x1.vc)")
    rg = b.spice.value("v(xdut.xlim.x1.rg)")
    say(f"operating point: VREF {vref:.4f} V, RDY {rdy:.3f} V, VRECT {vrect:.3f} V, V(R1) {vr1:.4f} V, RG {rg:.3f} V")
    if not (started(vref, rdy, vrect) and vr1 > 0.02 and rg > vrect - 0.05):
        raise SpiceError("the operating point is not the started state")


def complex_vector(b, name):
    b.spice.cmd(f"let curve_re = real({name})")
    b.spice.cmd(f"let curve_im = imag({name})")
    return [complex(r, i) for r, i in zip(b.vec("curve_re"), b.vec("curve_im"))]


NOISE_BAND = (10, 1e5)


def spectrum_plot(b):
    """The spectrum's plot of the last .noise: the one before its totals,
    which ngspice leaves current."""
    first = len(b.spice.log)
    b.spice.cmd("echo curve_plot $curplot")
    names = [l.split()[2] for l in b.spice.log[first:] if l.startswith("stdout curve_plot ")]
    if len(names) != 1 or not names[0].startswith("noise") or not names[0][5:].isdigit():
        raise SpiceError(f"the current plot after .noise is {names}")
    return f"noise{int(names[0][5:]) - 1}"


def noise_curve(b):
    """Output noise density from .noise, the poly resistors' share, and the
    noise integrated over 10 Hz-100 kHz, checked against ngspice's own total."""
    # Use the direct solver: KLU breaks .noise; the operating point is checked again under it
    b.spice.cmd("option sparse")
    check_started(b)
    b.lenient(f"noise v(vout) vsup dec 20 {NOISE_BAND[0]:g} 10meg 1")
    b.spice.cmd(f"setplot {spectrum_plot(b)}")
    f, density = b.vec("frequency"), b.vec("onoise_spectrum")
    first = len(b.spice.log)
    b.spice.cmd("display")
    names = [l.split()[1].rstrip(":") for l in b.spice.log[first:] if l.startswith("stdout onoise_r.")]
    poly = [n for n in names if n.endswith(".rbody") or n.endswith(".rhead")]
    if not poly:
        raise SpiceError(".noise lists no poly resistor")
    at = min(range(len(f)), key=lambda i: abs(f[i] - 1e4))
    poly_sq = sum(b.vec(n)[at] ** 2 for n in poly)
    share = 100 * poly_sq / density[at] ** 2
    say(f"noise: {len(poly)} poly resistor sections, {share:.1f} % of the noise power at 10 kHz")
    if not share > 0:
        raise SpiceError("the poly resistors make no noise")
    rms = integrated_noise(f, density, *NOISE_BAND)

    # Compare with ngspice's own integral over the same band
    b.lenient(f"noise v(vout) vsup dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}")
    total = b.spice.value("onoise_total")
    say(f"noise 10 Hz-100 kHz: {1e6 * rms:.2f} uV rms (ngspice's own total {1e6 * total:.2f} uV rms)")
    if abs(rms - total) > 0.03 * total:
        raise SpiceError(f"integrated noise {rms:.4g} V against ngspice's {total:.4g} V")
    print(f"noise_10_100k_uv = {1e6 * rms:.4g}")
    print(f"noise_poly_share_10k_pct = {share:.4g}")
    return {"f": f, "density": density, "rms_10_100k": rms, "poly_share_10k_pct": share}


def simulate():
    corner = os.environ["SIGNOFF_CORNER"]
    work = os.environ["SIGNOFF_DIR"]
    started_at = time.time()
    b = Bench(work)
    data = {"corner": corner, "commit": sources_commit(SOURCES), "code": code_typ()}
    say(f"plots {corner}: sources of commit {data['commit']}")
    data["pce"] = pce_curves(b)
    data.update(macro_curves(b, corner, data["code"]))
    data.update(ac_curves(b, corner, data["startup_vout"]))
    data["seconds"] = round(time.time() - started_at)
    with open(os.path.join(work, "curves.json"), "w") as f:
        json.dump(data, f)
    say(f"plots {corner}: {data['seconds']} s")
    print("plots = 1")


# Drawing

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
NETLISTS = {
    "pce": "extracted rectifier (C only), the bench's L-match and 50 Ohm source",
    "macro": "schematic blocks with wire loads, extracted rectifier (RF port idle)",
}


def figure(plt, title, note, commit, rows=1, columns=1, size=(7.5, 4.5)):
    fig, axes = plt.subplots(rows, columns, figsize=size, dpi=80, squeeze=False)
    fig.suptitle(title, fontsize=10)
    fig.text(0.01, 0.01, f"make plots, sources of commit {commit}; {note}", fontsize=7, color="grey")
    return fig, axes


def save(plt, fig, path):
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)
    say(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def wave_panel(ax, w, title):
    us = [t * 1e6 for t in w["t"]]
    ax.plot(us, w["vrect"], label="VRECT")
    ax.plot(us, w["vout"], label="VOUT")
    ax.plot(us, w["rdy"], ":", label="RDY")
    ax.axhline(RATING_V, color="grey", lw=0.6, ls="--")
    ax.set_title(title, fontsize=9)
    ax.set_xlabel("time (us)")
    ax.set_ylim(0, 2.1)
    ax.grid(alpha=0.3)


def load_runs(src):
    runs = {}
    for corner in CORNERS:
        with open(os.path.join(src, corner, "curves.json")) as f:
            runs[corner] = json.load(f)
    commits = {r["commit"] for r in runs.values()}
    if len(commits) != 1:
        raise ValueError(f"the corners ran on different sources: {commits}")
    return runs, commits.pop()


def draw(src, dst):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs, commit = load_runs(src)
    say(f"drawing the run on commit {commit}: " + ", ".join(
        f"{c} {r['seconds'] / 60:.1f} min" for c, r in runs.items()))
    os.makedirs(dst, exist_ok=True)

    # PCE against available power
    fig, axes = figure(plt, "Rectifier PCE against available power, 915 MHz", NETLISTS["pce"], commit)
    ax = axes[0][0]
    for corner, r in runs.items():
        held, loaded = r["pce"]["held"], r["pce"]["into10k"]
        ax.plot([p["dbm"] for p in held], [p["pce_pct"] for p in held], "-o", ms=3,
                color=COLOURS[corner], label=f"{corner}, VRECT held at 1.85 V")
        ax.plot([p["dbm"] for p in loaded], [p["pce_pct"] for p in loaded], "--s", ms=3,
                color=COLOURS[corner], label=f"{corner}, 10 kOhm")
        cut = r["pce"]["cut_dbm"]
        if cut is not None:
            below = [p for p in loaded if p["dbm"] <= cut][-1]
            above = next(p for p in loaded if p["dbm"] > cut)
            at_cut = below["pce_pct"] + (above["pce_pct"] - below["pce_pct"]) * (
                cut - below["dbm"]) / (above["dbm"] - below["dbm"])
            ax.plot([cut], [at_cut], "kx", ms=7)
    tt0 = next(p for p in runs["tt"]["pce"]["into10k"] if p["dbm"] == 0)
    ax.annotate(f"PCE row's point: 0 dBm into 10 kOhm,\nVRECT {tt0['vrect_v']:.2f} V (tt), outside "
                "the macro's\noperation and the 1.95 V rating",
                xy=(0, tt0["pce_pct"]), xytext=(1.0, 68), fontsize=7,
                arrowprops={"arrowstyle": "->", "lw": 0.6})
    ax.text(-9.5, 78, "x: VRECT reaches 1.95 V into 10 kOhm", fontsize=7)
    ax.set_xlabel("available power (dBm)")
    ax.set_ylabel("PCE (%)")
    lowest = min(p["pce_pct"] for r in runs.values() for p in r["pce"]["held"] + r["pce"]["into10k"])
    ax.set_xlim(-10.5, 6.5)
    ax.set_ylim(min(-5, lowest - 3), 82)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2, loc="lower right")
    save(plt, fig, os.path.join(dst, "pce.png"))

    # Start-up
    fig, axes = figure(plt, f"Start-up: VRECT ramped to 1.6 V in 1 us through 10 Ohm, "
                       f"100 uA, 100 pF, code {runs['tt']['code']}", NETLISTS["macro"], commit,
                       columns=3, size=(9, 3.4))
    for ax, (corner, r) in zip(axes[0], runs.items()):
        wave_panel(ax, r["startup"], corner)
        ax.set_xlim(0, 50)
    axes[0][0].set_ylabel("V")
    axes[0][0].legend(fontsize=7, loc="lower right")
    save(plt, fig, os.path.join(dst, "startup.png"))

    # Carrier onset
    fig, axes = figure(plt, f"Carrier onset: rectifier output as a current source into VRECT "
                       f"from zero, 100 uA, 100 pF, code {runs['tt']['code']}", NETLISTS["macro"],
                       commit, rows=len(ONSET_SOURCES), columns=3, size=(9, 5.6))
    for row, isrc in zip(axes, ONSET_SOURCES):
        for ax, (corner, r) in zip(row, runs.items()):
            wave_panel(ax, r["onset"][f"{isrc:g}"], f"{corner}, {1e3 * isrc:g} mA")
        row[0].set_ylabel("V")
    axes[0][0].legend(fontsize=7, loc="lower right")
    save(plt, fig, os.path.join(dst, "onset.png"))

    # VOUT against trim code
    fig, axes = figure(plt, "VOUT against trim code, corner's VRECT from 10 Ohm, 100 uA, "
                       "no mismatch", NETLISTS["macro"], commit)
    ax = axes[0][0]
    for corner, r in runs.items():
        ax.plot(r["trim"]["code"], r["trim"]["vout"], "o-", ms=3, color=COLOURS[corner],
                label=f"{corner}, VRECT {r['trim']['vrect']} V")
    ax.axhline(1.2, color="grey", lw=0.6, ls="--")
    ax.set_xlabel("trim code")
    ax.set_ylabel("VOUT (V)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    save(plt, fig, os.path.join(dst, "trim.png"))

    # Supply rejection
    fig, axes = figure(plt, "Supply rejection, VRECT to VOUT, whole macro, 100 uA, 100 pF, "
                       f"code {runs['tt']['code']}", NETLISTS["macro"], commit)
    ax = axes[0][0]
    for corner, r in runs.items():
        ax.semilogx(r["psrr"]["f"], r["psrr"]["rej_db"], color=COLOURS[corner],
                    label=f"{corner}, VRECT {r['trim']['vrect']} V")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("rejection (dB)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    save(plt, fig, os.path.join(dst, "psrr.png"))

    # Load step
    fig, axes = figure(plt, "Load step 10 to 300 uA in 1 us and back, corner's VRECT from 10 Ohm, "
                       "100 pF", NETLISTS["macro"], commit, columns=2)
    for corner, r in runs.items():
        st = r["step"]
        for ax, edge, key in ((axes[0][0], 200e-6, "up"), (axes[0][1], 300e-6, "down")):
            pts = [(t, v) for t, v in zip(st["t"], st["vout"]) if edge - 5e-6 <= t <= edge + 30e-6]
            peak, _, _, settle = st[key]
            ax.plot([(t - edge) * 1e6 for t, _ in pts], [v for _, v in pts], color=COLOURS[corner],
                    label=f"{corner}: {1e3 * peak:+.1f} mV, {1e6 * settle:.1f} us")
    for ax, name in zip(axes[0], ("10 -> 300 uA", "300 -> 10 uA")):
        ax.set_title(name, fontsize=9)
        ax.set_xlabel("time from the edge's start (us)")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7, title="peak, to within 1 mV of final", title_fontsize=7)
    axes[0][0].set_ylabel("VOUT (V)")
    save(plt, fig, os.path.join(dst, "load_step.png"))

    # VOUT against temperature
    tt = runs["tt"]
    fig, axes = figure(plt, f"VOUT against temperature, tt, code {tt['code']}, 100 uA, "
                       "operating points", NETLISTS["macro"], commit)
    ax = axes[0][0]
    for vsup in (f"{v}" for v in SUPPLIES):
        ax.plot(tt["temperature"]["temp"], tt["temperature"][vsup], "o-", ms=3, label=f"VRECT {vsup} V")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VOUT (V)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    save(plt, fig, os.path.join(dst, "vout_temperature.png"))

    # Output noise
    n = tt["noise"]
    fig, axes = figure(plt, "Output noise density at VOUT from .noise, tt, 100 uA, 100 pF: "
                       f"{1e6 * n['rms_10_100k']:.0f} uV rms over 10 Hz-100 kHz", NETLISTS["macro"], commit)
    ax = axes[0][0]
    ax.loglog(n["f"], [d * 1e9 for d in n["density"]])
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("noise (nV/sqrt(Hz))")
    ax.grid(alpha=0.3, which="both")
    save(plt, fig, os.path.join(dst, "noise.png"))


if __name__ == "__main__":
    try:
        if len(sys.argv) == 4 and sys.argv[1] == "--draw":
            draw(sys.argv[2], sys.argv[3])
        elif len(sys.argv) == 1:
            simulate()
        else:
            sys.exit("usage: plots.py (as signoff's plots bench) | plots.py --draw RUN_DIR OUT_DIR")
    except (SpiceError, KeyError, OSError, ValueError, subprocess.CalledProcessError) as exc:
        print(f"plots failed: {exc}", file=sys.stderr)
        sys.exit(1)
