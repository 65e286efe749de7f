"""Production trim procedure of Nanoharvest (27 C, VRECT 1.6 V).

VOUT(code) is modelled as linear in the five bits:

    VOUT(c) = VOUT(16) + sum_i (b_i(c) - b_i(16)) * s_i

where s_i is the measured step of bit i. Bits 0-3 are measured by setting
them on top of mid code (s_i = VOUT(16 | 2^i) - VOUT(16)); bit 4 by clearing
it (s_4 = VOUT(16) - VOUT(0)). The code whose predicted VOUT is nearest the
target is chosen and measured again (verify). Steps are used with the sign
they were measured with, so a non-monotonic bit is still predicted right.
"""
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
