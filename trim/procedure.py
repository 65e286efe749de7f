"""Production trim procedure."""
import math

BITS = 5
MID = 16
CODES = range(2 ** BITS)


class TrimError(ValueError):
    """A reading is missing or not a number, or the instrument failed."""


def _reading(measure, code):
    try:
        v = measure(code)
    except TrimError:
        raise
    except Exception as exc:  # the instrument's failure is the procedure's failure
        raise TrimError(f"code {code}: measurement failed: {exc}") from exc
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise TrimError(f"code {code}: reading {v!r} is not a number")
    if v <= 0:
        raise TrimError(f"code {code}: reading {v!r} V is not a started output")
    return float(v)


def bit_steps(measure):
    """Measure VOUT at mid code and each bit's step. Returns (vmid, steps[0..4])."""
    vmid = _reading(measure, MID)
    steps = []
    for i in range(BITS):
        other = MID ^ (1 << i)
        v = _reading(measure, other)
        # step = VOUT(bit set) - VOUT(bit clear)
        steps.append(v - vmid if other & (1 << i) else vmid - v)
    return vmid, steps


def predict(vmid, steps, code):
    return vmid + sum((((code >> i) & 1) - ((MID >> i) & 1)) * s for i, s in enumerate(steps))


def pick_code(vmid, steps, target):
    """Code whose predicted VOUT is nearest the target (lower code on a tie)."""
    if len(steps) != BITS:
        raise TrimError(f"{len(steps)} steps given, {BITS} needed")
    return min(CODES, key=lambda c: (abs(predict(vmid, steps, c) - target), c))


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
