#!/usr/bin/env python3
"""Trim bench: the procedure on one mismatch sample."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from trim.procedure import (MID, TOGGLED, TOLERANCE_PCT, TrimError, box_tc_ppm_per_c,  # noqa: E402
                            line_regulation_mv_per_v, production_trim, window_average,
                            window_slope, worst_error_pct, worst_signed)
from trim.spice import Session, SpiceError  # noqa: E402

TARGET = 1.20
TRIM_TEMP, TRIM_VRECT = 27, 1.6
SWEEP_TEMPS = (-20, 27, 85)
SWEEP_VRECT = (1.45, 1.6, 1.75)
# measurement windows at the end of each level of the staircase (seconds).
# The first level lasts 220 us: RDY comes 10-25 us after power-up and the
# limiter's hand-over from its coarse clamp, which the 10 Ohm tester supply
# fights meanwhile, takes up to about 100 us more at ff; at ss_cold and
# code 0 the clamp held VRECT at 1.53 V until 150 us and VOUT settled by
# 200 us. A step of 0.15 V in 1 us lifts VOUT by about 0.1 V, and VOUT takes
# 20-40 us to come back within 0.1 mV (ss, 85 C), so the later levels last
# 50 us.
# The step measurement reads code 16 and each toggled bit in one power-up,
# a code a level: after the first level each lasts 50 us, as a supply level
# does (a code step moves VOUT by at most 0.18 V).
# The verify reading is the 1.6 V level of the 27 C sweep (50 us after the
# 1.45 V level), so that sweep needs no power-up of its own. On the 60
# samples of the whole run of commit 8c2d275 the two readings agreed to the
# sweep's printed 10 uV.
CODE_WINDOWS = ((216e-6, 220e-6), (266e-6, 270e-6), (316e-6, 320e-6),
                (366e-6, 370e-6), (416e-6, 420e-6), (466e-6, 470e-6))
WINDOWS = CODE_WINDOWS[:3]
STEP_CODES = [MID] + TOGGLED
# the clamp run, at the corner's temperature. First the rectifier's stand-in
# at +3 dBm with the tag's 6.8 nF on VRECT starts the macro from zero, as the
# rectifier does (switching from the tester to a feed at once lifts VRECT by
# 0.25 V in under 1 us, which can knock the reference out: RDY fell at
# ss_cold). The pulse waits for the limiter's hand-over (its node RG
# within 50 mV of VRECT): 300 us at 27 C and above; at -20 C RG climbs at
# about 7 mV/us and four of ten samples at ss_cold had it 0.12-0.38 V under
# VRECT at 300 us, so there 420 us. At TP the stand-in's current falls to
# zero in 1.5 us, stays off 13.1 us (a reader's longest low pulse) and
# returns in 1.5 us: the highest VRECT after its return. At TB the
# stand-in and the storage are switched out and 1 mA comes in; at TA it
# rises to 2 mA in 1.5 us, a reader's edge (the highest VRECT after it); at
# TF it falls back to 1 mA; at TL it steps to 2 mA in 100 ns (the highest
# VRECT after it is printed, with no row: no carrier rises so fast). The
# settled clamp at 1 mA is read before TL and at 2 mA before TF, each 40 us
# after its change.
CLAMP_FEEDS = (1e-3, 2e-3)


def clamp_times(temp):
    """The clamp run's event times TP, TB, TA, TF, TL and its end (seconds)."""
    tp = 300e-6 if temp >= 0 else 420e-6
    return tp, tp + 30e-6, tp + 70e-6, tp + 110e-6, tp + 150e-6, tp + 170e-6


# the state before the low pulse: the fine loop holds VRECT (tap within
# 10 mV of VREF), the hand-over is over (RG within 50 mV of VRECT), RDY
# high, and VRECT settled (within 10 uV/us)
PRESET_SLOPE = 10.0   # V/s, that is uV/us
# time steps at most: 200 ns for the readings (VOUT within 0.3 uV of 50 ns
# steps on three samples), 50 ns for the clamp run, whose step peak read
# 0.3-0.4 mV lower at 200 ns
MAX_STEP = "200n"
CLAMP_MAX_STEP = "50n"
# below this the reference has not started. A trim reading is handed to the
# procedure all the same: VOUT is then under 0.90 V, and the part refused.
VREF_STARTED = 0.45


def build_deck(root, out, temp):
    parts = [open(os.environ["SIGNOFF_HEADER"]).read(), open(os.environ["SIGNOFF_NETLIST"]).read(),
             f".include {root}/cells/nanoharvest.spice\n", f".include {root}/benches/fixture.spice\n",
             open(f"{root}/trim/instrument.sp").read(),
             # the staircase's level ends are the measurement windows' ends
             ".param " + " ".join(f"t{k + 1}={b}" for k, (_, b) in enumerate(WINDOWS)) + "\n",
             # the code's level ends
             ".param " + " ".join(f"s{k + 1}={b}" for k, (_, b) in enumerate(CODE_WINDOWS[:-1])) + "\n",
             ".param " + " ".join(f"{n}={t}" for n, t in zip(("tp", "tb", "ta", "tf", "tl"),
                                                          clamp_times(temp))) + "\n"]
    with open(out, "w") as f:
        f.write("* nanoharvest trim instrument\n" + "\n".join(parts) + "\n.end\n")


class Instrument:
    def __init__(self, session):
        self.s = session
        self.slopes = []     # (label, V/s) of every window read
        self.stepped = None  # {code: VOUT} of the step measurement, each handed out once
        self.swept = {}      # {code: (row, least VREF)} of a verify run at 27 C, for the sweep

    def _set(self, **params):
        for name, value in params.items():
            self.s.cmd(f"alterparam {name}={value}")
        self.s.cmd("reset")

    def _window(self, name, a, b, label, node="vout", started=True):
        """Mean of a node over the window, its slope kept; VREF must be started
        where `started` says so; the mean VREF stays in the measure {name}r."""
        s, mid = self.s, (a + b) / 2
        s.cmd(f"meas tran {name}r avg v(xdut.vref) from={a} to={b}")
        if started and s.value(f"{name}r") < VREF_STARTED:
            raise SpiceError(f"{label}: reference not started (VREF {s.value(f'{name}r'):.3f} V)")
        # from the waveform itself: meas keeps only six digits (10 uV)
        times, values = s.vector("time"), s.vector(f"v({node})")
        first, second = window_average(times, values, a, mid), window_average(times, values, mid, b)
        self.slopes.append((f"{label}, {node.upper()}", window_slope(first, second, b - a)))
        return (first + second) / 2

    def _codes(self, codes):
        """The code of each level, or one code for all of them."""
        if isinstance(codes, int):
            codes = [codes] * len(CODE_WINDOWS)
        return {f"c{k + 1}": c for k, c in enumerate(codes)}

    def run(self, code, temp, levels, t_stop, started=True):
        """VOUT at each level read, and the least of their mean VREFs."""
        v1, v2, v3 = levels
        self._set(**self._codes(code), v1=v1, v2=v2, v3=v3, tester=1, i1=0, i2=0, stand=0)
        self.s.cmd(f"option temp={temp}")
        self.s.cmd(f"tran 20n {t_stop} 0 {MAX_STEP}")
        out, vrefs = [], []
        for k, ((a, b), level) in enumerate(zip(WINDOWS, levels)):
            if b > t_stop * 1.0001:
                break
            out.append(self._window(f"vo{k}", a, b, f"code {code}, {temp} C, VRECT {level} V",
                                    started=started))
            vrefs.append(self.s.value(f"vo{k}r"))
        return out, min(vrefs)

    def sweep(self, code, temp):
        """VOUT at each level of SWEEP_VRECT, one power-up: at 27 C the
        verify run's, if it read this code."""
        if temp == TRIM_TEMP and code in self.swept:
            row, least = self.swept.pop(code)
            if least < VREF_STARTED:
                raise SpiceError(f"code {code}, {temp} C: reference not started (VREF {least:.3f} V)")
            return row
        return self.run(code, temp, SWEEP_VRECT, WINDOWS[-1][1])[0]

    def steps(self, codes):
        """VOUT at each code in turn, one power-up, at 27 C and 1.6 V."""
        self._set(**self._codes(codes), v1=TRIM_VRECT, v2=TRIM_VRECT, v3=TRIM_VRECT, tester=1, i1=0, i2=0,
                  stand=0)
        self.s.cmd(f"option temp={TRIM_TEMP}")
        self.s.cmd(f"tran 20n {CODE_WINDOWS[-1][1]} 0 {MAX_STEP}")
        return [self._window(f"vc{k}", a, b, f"code {c}, {TRIM_TEMP} C, VRECT {TRIM_VRECT} V", started=False)
                for k, ((a, b), c) in enumerate(zip(CODE_WINDOWS, codes))]

    def vout(self, code):
        """A reading of VOUT at a code: the step measurement's codes from
        their one power-up, each once; any other reading (the verify
        reading) from the 27 C sweep's power-up, at its 1.6 V level, the
        row kept for the sweep."""
        if self.stepped is None:
            self.stepped = dict(zip(STEP_CODES, self.steps(STEP_CODES))) if code == STEP_CODES[0] else {}
        if code in self.stepped:
            return self.stepped.pop(code)
        row, least = self.run(code, TRIM_TEMP, SWEEP_VRECT, WINDOWS[-1][1], started=False)
        self.swept[code] = (row, least)
        return row[SWEEP_VRECT.index(TRIM_VRECT)]

    def _mean(self, node, a, b):
        times, values = self.s.vector("time"), self.s.vector(f"v({node})")
        return window_average(times, values, a, b)

    def _extreme(self, node, a, b, pick):
        """The highest (pick=max) or lowest VRECT-like value over [a, b]."""
        times, values = self.s.vector("time"), self.s.vector(f"v({node})")
        inside = [v for t, v in zip(times, values) if a <= t <= b]
        if not inside:
            raise SpiceError(f"no samples of {node} in {a:g}-{b:g} s")
        return pick(inside)

    def clamp(self, code, temp):
        """The clamp run: VRECT's peak on the carrier's return with the tag's
        storage, the settled clamp at each feed (RDY high, VREF started), the
        peaks after the 1.5 us rise and the 100 ns step, and the clamp's
        parts at 1 mA."""
        s = self.s
        i1, i2 = CLAMP_FEEDS
        tp, tb, ta, tf, tl, end = clamp_times(temp)
        self._set(**self._codes(code), tester=0, i1=i1, i2=i2, stand=1)
        s.cmd(f"option temp={temp}")
        s.cmd(f"tran 20n {end} 0 {CLAMP_MAX_STEP}")
        label = f"code {code}, {temp} C, clamp run"
        # the preset: the started state, settled, before the low pulse
        a, b = tp - 4e-6, tp
        base = self._window("cp", a, b, f"{label}, before the low pulse", node="vrect")
        slope = self.slopes[-1][1]
        ref, tap = self._mean("xdut.vref", a, b), self._mean("xdut.xlim.fb", a, b)
        rg = self._mean("xdut.xlim.x1.rg", a, b)
        rdy = self._extreme("xdut.rdy", a, b, min)
        state = {"RDY high": rdy > 0.9 * base, "hand-over over": rg > base - 0.05,
                 # the OTA's offset (4 mV sigma at the tap) and the fine
                 # loop's finite gain (up to 13 mV at the tap from 10 uA to
                 # 2 mA) set tap - VREF; 30 mV is over five sigma of both,
                 # and RG and RDY tell the coarse clamp's state apart
                 "fine loop holds VRECT": abs(tap - ref) < 0.03,
                 "VRECT settled": abs(slope) < PRESET_SLOPE}
        missing = [what for what, ok in state.items() if not ok]
        if missing:
            raise SpiceError(f"{label}: not in the clamp's settled state before the low pulse ("
                             + ", ".join(missing) + f"; VRECT {base:.4f} V, RG {rg:.4f} V, "
                             f"tap - VREF {(tap - ref) * 1e3:.2f} mV, RDY {rdy:.3f} V)")
        # RDY stays high through the pulse and the return
        times, vr, rd = s.vector("time"), s.vector("v(vrect)"), s.vector("v(xdut.rdy)")
        low = [r - 0.9 * v for t, v, r in zip(times, vr, rd) if tp <= t <= tb]
        if not low or min(low) < 0:
            raise SpiceError(f"{label}: RDY fell in the low pulse")
        result = {"return_base": base,
                  "pulse_min": self._extreme("vrect", tp, tb, min),
                  "return_peak": self._extreme("vrect", tp + 14.6e-6, tb, max),
                  "rise_peak": self._extreme("vrect", ta, tf, max),
                  "step_peak": self._extreme("vrect", tl, end, max)}
        windows = ((tl - 4e-6, tl), (tf - 4e-6, tf))
        out = []
        for k, ((a, b), feed) in enumerate(zip(windows, CLAMP_FEEDS)):
            flabel = f"code {code}, {temp} C, clamp at {feed * 1e3:g} mA"
            vrect = self._window(f"cl{k}", a, b, flabel, node="vrect")
            if self._extreme("xdut.rdy", a, b, min) < 0.9 * vrect:
                raise SpiceError(f"{flabel}: RDY low")
            out.append(vrect)
        result["clamps"] = out
        # the clamp's parts at 1 mA: VRECT = ratio (VREF + the OTA's offset),
        # and the LDO's offset, which moves the trimmed VREF
        a, b = windows[0]
        ref, tap = self._mean("xdut.vref", a, b), self._mean("xdut.xlim.fb", a, b)
        ldo = self._mean("xdut.xldo.fb", a, b)
        result["parts"] = {"vref_v": ref, "ratio": out[0] / tap, "ota_offset_mv": (tap - ref) * 1e3,
                           "ldo_offset_mv": (ldo - ref) * 1e3, "vout_v": self._mean("vout", a, b)}
        return result


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    work = os.environ["SIGNOFF_DIR"]
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    deck = os.path.join(work, "trim.cir")
    build_deck(root, deck, corner_temp)
    session = Session()
    session.load(deck)
    inst = Instrument(session)
    result = production_trim(inst.vout, TARGET, TOLERANCE_PCT)
    code = result["code"]
    print(f"# verdict {result['verdict']}: {result['reason']}")
    print(f"verdict_pass = {int(result['verdict'] == 'pass')}")
    if result["steps"] is not None:
        print(f"# code 16 VOUT {result['vmid']:.6f} V, steps "
              + ", ".join(f"{s * 1e3:+.4f}" for s in result["steps"]) + " mV")
    if result["verified"] is not None:
        print(f"# code {code} predicted {result['predicted']:.6f} V, read {result['verified']:.6f} V")
    if result["vmid"] is not None:
        print(f"vout_pretrim_pct = {(result['vmid'] - TARGET) / TARGET * 100:.4f}")
    if result["steps"] is not None:
        print(f"step_min_mv = {min(result['steps']) * 1e3:.4f}")
    if code is None:
        # no code chosen: nothing to sweep or clamp
        for label, slope in inst.slopes:
            print(f"# {label} slope {slope:+.3f} uV/us")
        return
    rows = []
    for temp in SWEEP_TEMPS:
        row = inst.sweep(code, temp)
        for vr, vo in zip(SWEEP_VRECT, row):
            print(f"# {temp} C, VRECT {vr} V: VOUT {vo:.5f} V ({(vo - TARGET) / TARGET * 100:+.2f} %)")
        rows.append(row)
    clamp = inst.clamp(code, corner_temp)
    for feed, v in zip(CLAMP_FEEDS, clamp["clamps"]):
        print(f"# {corner_temp:g} C, {feed * 1e3:g} mA into VRECT: VRECT {v:.4f} V")
    for label, slope in inst.slopes:
        print(f"# {label} slope {slope:+.3f} uV/us")
    print(f"code = {code}")
    if result["error_pct"] is not None:
        print(f"vout_trimmed_pct = {result['error_pct']:.4f}")
    print(f"vout_err_pct = {worst_error_pct([v for row in rows for v in row], TARGET):.4f}")
    print(f"line_mv_per_v = {line_regulation_mv_per_v(SWEEP_VRECT, rows):.4f}")
    print(f"tc_ppm_per_c = {box_tc_ppm_per_c(SWEEP_TEMPS, rows):.4f}")
    # V/s is uV/us
    print(f"slope_worst_uv_per_us = {worst_signed([v for _, v in inst.slopes]):.4f}")
    for feed, v in zip(CLAMP_FEEDS, clamp["clamps"]):
        print(f"vrect_clamp_{feed * 1e3:g}ma_v = {v:.5f}")
    print(f"vrect_clamp_v = {max(clamp['clamps']):.5f}")
    print(f"vrect_clamp_step_peak_v = {clamp['step_peak']:.5f}")
    print(f"vrect_clamp_rise_peak_v = {clamp['rise_peak']:.5f}")
    print(f"vrect_return_settled_v = {clamp['return_base']:.5f}")
    print(f"vrect_return_low_v = {clamp['pulse_min']:.5f}")
    print(f"vrect_return_peak_v = {clamp['return_peak']:.5f}")
    for name, value in clamp["parts"].items():
        print(f"clamp_{name} = {value:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, TrimError, KeyError, OSError, ValueError) as exc:
        print(f"trim failed: {exc}", file=sys.stderr)
        sys.exit(1)
