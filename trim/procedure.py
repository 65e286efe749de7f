"""Production trim procedure."""
import math

BITS = 5
MID = 16
CODES = range(2 ** BITS)
TOGGLED = [MID ^ (1 << i) for i in range(BITS)]    # 17, 18, 20, 24, 0


# production step
# Trimmed parts moved at most 1.2 % from here over supply and temperature
# (whole run: 0.90 % worst, plus half a step), so 0.5 % keeps 0.3 % of the
# 2 % row; it is above half a step, so a part within reach passes.
TOLERANCE_PCT = 0.5
STEP_V = 7.2e-3                # nominal step of bit 0
# The instrument repeats within 0.1 mV, and the bits add within a few tenths
# of a mV.
VERIFY_LIMIT_V = STEP_V / 4    # verify against prediction
REPEAT_LIMIT_V = 0.5e-3        # verify against an earlier reading
# A part the trim can reach reads 0.99-1.40 V at the codes read.
PLAUSIBLE_V = (0.90, 1.50)
STEP_FLOOR_V = 1e-3            # least step of a bit the pins reach


class TrimError(ValueError):
    """A reading is missing or not a number, or the instrument failed."""


def _number(v, what):
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise TrimError(f"{what} {v!r} is not a number")
    return float(v)


def _measured(measure, code):
    """One reading, a finite number; anything else is the instrument's failure."""
    try:
        v = measure(code)
    except TrimError:
        raise
    except Exception as exc:  # the instrument's failure is the procedure's failure
        raise TrimError(f"code {code}: measurement failed: {exc}") from exc
    return _number(v, f"code {code}: reading")


def _reading(measure, code):
    v = _measured(measure, code)
    if v <= 0:
        raise TrimError(f"code {code}: reading {v!r} V is not a started output")
    return v


# Volts are compared in whole nanovolts, so that a tie of the predicted
# distance stays a tie whatever the rounding of the sums.
def _nv(v):
    return round(v * 1e9)


def bit_steps(measure):
    """Measure VOUT at mid code and each bit's step. Returns (vmid, steps[0..4])."""
    vmid = _reading(measure, MID)
    readings = {c: _reading(measure, c) for c in TOGGLED}
    return vmid, [s / 1e9 for s in _steps_nv(vmid, readings)]


def _steps_nv(vmid, readings):
    steps = []
    for i, other in enumerate(TOGGLED):
        # step = VOUT(bit set) - VOUT(bit clear)
        d = _nv(readings[other]) - _nv(vmid)
        steps.append(d if other & (1 << i) else -d)
    return steps


def _predict_nv(vmid_nv, steps_nv, code):
    return vmid_nv + sum((((code >> i) & 1) - ((MID >> i) & 1)) * s for i, s in enumerate(steps_nv))


def predict(vmid, steps, code):
    return vmid + sum((((code >> i) & 1) - ((MID >> i) & 1)) * s for i, s in enumerate(steps))


def _pick_nv(vmid_nv, steps_nv, target_nv):
    return min(CODES, key=lambda c: (abs(_predict_nv(vmid_nv, steps_nv, c) - target_nv), c))


def pick_code(vmid, steps, target):
    """Code whose predicted VOUT is nearest the target (lower code on a tie)."""
    steps = list(steps)
    if len(steps) != BITS:
        raise TrimError(f"{len(steps)} steps given, {BITS} needed")
    vmid, target = _number(vmid, "VOUT at mid code"), _number(target, "target")
    steps = [_number(s, "step") for s in steps]
    return _pick_nv(_nv(vmid), [_nv(s) for s in steps], _nv(target))


def trim(measure, target=1.20):
    """Run the procedure with `measure(code) -> VOUT in volts`.

    Returns a dict: code, vmid, steps, predicted, verified (VOUT at the code,
    measured again), error_pct (verified against target).
    """
    vmid, steps = bit_steps(measure)
    code = pick_code(vmid, steps, target)
    verified = _reading(measure, code)
    return {"code": code, "vmid": vmid, "steps": steps,
            "predicted": predict(vmid, steps, code), "verified": verified,
            "error_pct": (verified - target) / target * 100.0}


def production_trim(measure, target=1.20, tolerance_pct=TOLERANCE_PCT):
    """The production step with its verdict, `measure(code) -> VOUT in volts`.

    Returns a dict: code, vmid, steps, predicted, verified, error_pct (as
    trim gives them, None where not reached), verdict ("pass", "fail" or
    "refused") and reason. Refused: a reading outside PLAUSIBLE_V, a bit
    that does not move VOUT, or no code predicted within the tolerance.
    Failed: the verify reading outside the tolerance, off its prediction,
    or off its earlier reading. A reading that is not a number, or a
    failed measurement, raises TrimError.
    """
    target = _number(target, "target")
    tolerance_pct = _number(tolerance_pct, "tolerance")
    if target <= 0 or tolerance_pct <= 0:
        raise TrimError(f"target {target!r} V and tolerance {tolerance_pct!r} % must be positive")
    r = {"code": None, "vmid": None, "steps": None, "predicted": None, "verified": None,
         "error_pct": None, "verdict": "refused", "reason": None}
    lo, hi = PLAUSIBLE_V
    t_nv = _nv(target)
    tol_nv = _nv(target * tolerance_pct / 100.0)

    def implausible(code, v):
        if v < lo:
            return f"code {code} reads {v:.6g} V, below {lo} V: the part has not started"
        if v > hi:
            return f"code {code} reads {v:.6g} V, above {hi} V: not a reading in volts of a regulated output"
        return None

    # mid code and each bit toggled
    earlier = {}
    for code in [MID] + TOGGLED:
        v = _measured(measure, code)
        r["reason"] = implausible(code, v)
        if r["reason"]:
            return r
        earlier[code] = v
        if code == MID:
            r["vmid"] = v
    vmid_nv = _nv(r["vmid"])
    steps_nv = _steps_nv(r["vmid"], earlier)
    r["steps"] = [s / 1e9 for s in steps_nv]
    dead = [i for i, s in enumerate(steps_nv) if abs(s) < _nv(STEP_FLOOR_V)]
    if dead:
        floor = f"{STEP_FLOOR_V * 1e3:g} mV"
        which = (f"no bit moves VOUT by {floor} or more" if len(dead) == BITS else
                 f"bit {dead[0]} moves VOUT by less than {floor}" if len(dead) == 1 else
                 "bits " + ", ".join(map(str, dead)) + f" move VOUT by less than {floor}")
        r["reason"] = (f"{which} "
                       f"(steps {', '.join(f'{s * 1e3:+.3f}' for s in r['steps'])} mV): "
                       "the trim pins do not reach the part")
        return r

    # the chosen code, read again
    code = _pick_nv(vmid_nv, steps_nv, t_nv)
    p_nv = _predict_nv(vmid_nv, steps_nv, code)
    r["code"], r["predicted"] = code, p_nv / 1e9
    v = _measured(measure, code)
    r["reason"] = implausible(code, v)
    if r["reason"]:
        return r
    v_nv = _nv(v)
    r["verified"], r["error_pct"] = v, (v - target) / target * 100.0
    if abs(p_nv - t_nv) > tol_nv:
        r["reason"] = (f"out of the trim's reach: the nearest code, {code}, predicts {p_nv / 1e9:.5f} V, "
                       f"{(p_nv - t_nv) / t_nv * 100:+.3f} % from {target:g} V, beyond {tolerance_pct:g} %")
        return r
    misses = []
    if abs(v_nv - t_nv) > tol_nv:
        misses.append(f"code {code} reads {v:.5f} V, {r['error_pct']:+.3f} % from {target:g} V, "
                      f"beyond {tolerance_pct:g} %")
    if abs(v_nv - p_nv) > _nv(VERIFY_LIMIT_V):
        misses.append(f"code {code} reads {abs(v_nv - p_nv) / 1e6:.3f} mV {'above' if v_nv > p_nv else 'below'} "
                      f"its prediction {p_nv / 1e9:.5f} V, more than {VERIFY_LIMIT_V * 1e3:g} mV")
    if code in earlier and abs(v_nv - _nv(earlier[code])) > _nv(REPEAT_LIMIT_V):
        misses.append(f"code {code} reads {v:.5f} V, and {earlier[code]:.5f} V in the step measurement, "
                      f"more than {REPEAT_LIMIT_V * 1e3:g} mV apart")
    if misses:
        r["verdict"], r["reason"] = "fail", ", and ".join(misses)
        return r
    r["verdict"] = "pass"
    r["reason"] = (f"code {code} reads {v:.5f} V, {r['error_pct']:+.3f} % from {target:g} V, within "
                   f"{tolerance_pct:g} %, {(v_nv - p_nv) / 1e6:+.3f} mV from its prediction")
    return r


def worst_error_pct(readings, target=1.20):
    """Largest |VOUT - target| over a sweep, in % of the target."""
    if not readings:
        raise TrimError("no readings in the sweep")
    for v in readings:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise TrimError(f"sweep reading {v!r} is not a number")
    return max(abs(v - target) for v in readings) / target * 100.0


# ---- figures of the sweep -------------------------------------------------

def _numbers(values, what):
    values = list(values)
    if not values:
        raise TrimError(f"no {what}")
    for v in values:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise TrimError(f"{what}: {v!r} is not a number")
    return [float(v) for v in values]


def window_average(times, values, start, stop):
    """Time average of a sampled waveform over [start, stop]: trapezoids
    between samples, values at the window's ends interpolated linearly.
    The samples must be in time order and cover the window."""
    times = _numbers(times, "times")
    values = _numbers(values, "values")
    start, stop = _numbers((start, stop), "window")
    if len(times) != len(values) or len(times) < 2:
        raise TrimError(f"{len(times)} times for {len(values)} values")
    if any(t1 < t0 for t0, t1 in zip(times, times[1:])):
        raise TrimError("times are not in order")
    # a run's last time point may fall short of its stop time by rounding
    slack = 1e-9 * (times[-1] - times[0])
    if not (times[0] - slack <= start < stop <= times[-1] + slack):
        raise TrimError(f"window {start!r}-{stop!r} not inside the run {times[0]!r}-{times[-1]!r}")
    start, stop = max(start, times[0]), min(stop, times[-1])

    def at(t):
        for k in range(1, len(times)):
            if times[k] >= t:
                t0, t1 = times[k - 1], times[k]
                return values[k] if t1 == t0 else values[k - 1] + (values[k] - values[k - 1]) * (t - t0) / (t1 - t0)
        return values[-1]

    points = [(start, at(start))] + [(t, v) for t, v in zip(times, values) if start < t < stop] + [(stop, at(stop))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def window_slope(first_mean, second_mean, width):
    """Slope over a measurement window, from the means of its two halves,
    whose centres lie width/2 apart. Units: those of the means per those of
    the width."""
    first_mean, second_mean, width = _numbers((first_mean, second_mean, width), "window")
    if width <= 0:
        raise TrimError(f"window width {width!r} is not positive")
    return (second_mean - first_mean) / (width / 2)


def worst_signed(values):
    """The value of largest magnitude, with its sign (the first on a tie)."""
    values = _numbers(values, "values")
    return max(values, key=abs)


def _grid(levels, rows, what):
    levels = _numbers(levels, what)
    if len(levels) < 2 or len(set(levels)) != len(levels):
        raise TrimError(f"{what}: {levels!r} needs two or more distinct levels")
    rows = [_numbers(row, "sweep readings") for row in rows]
    if not rows or any(len(row) != len(levels) for row in rows):
        raise TrimError(f"sweep readings do not match the {len(levels)} {what}")
    return levels, rows


def line_regulation_mv_per_v(vrect, vout_by_temp):
    """Line regulation in mV/V: at each temperature, VOUT at the highest
    VRECT less VOUT at the lowest, over the VRECT span; the worst (largest
    magnitude, signed) over the temperatures. vout_by_temp holds one row a
    temperature, its readings in the order of vrect."""
    vrect, rows = _grid(vrect, vout_by_temp, "VRECT levels")
    hi, lo = vrect.index(max(vrect)), vrect.index(min(vrect))
    return worst_signed([(row[hi] - row[lo]) / (vrect[hi] - vrect[lo]) * 1e3 for row in rows])


def box_tc_ppm_per_c(temps, vout_by_temp):
    """Box temperature coefficient in ppm/C: at each VRECT level, the spread
    of VOUT over the temperatures, (max - min) / (mean x (Tmax - Tmin));
    the worst over the levels. vout_by_temp holds one row a temperature."""
    temps = _numbers(temps, "temperatures")
    if len(temps) != len(vout_by_temp):
        raise TrimError(f"{len(vout_by_temp)} rows of readings for {len(temps)} temperatures")
    rows = [_numbers(row, "sweep readings") for row in vout_by_temp]
    if len({len(row) for row in rows}) != 1:
        raise TrimError("rows of readings of unequal length")
    columns = list(zip(*rows))
    _grid(temps, columns, "temperatures")
    span = max(temps) - min(temps)
    tcs = []
    for col in columns:
        mean = sum(col) / len(col)
        if mean <= 0:
            raise TrimError(f"readings {col!r} are not a started output")
        tcs.append((max(col) - min(col)) / (mean * span) * 1e6)
    return max(tcs)
