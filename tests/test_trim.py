"""Known answers for the production trim procedure (trim/procedure.py)."""
import json
import math
import os

import pytest

from trim.procedure import (MID, TOLERANCE_PCT, TrimError, bit_steps, box_tc_ppm_per_c, line_regulation_mv_per_v,
                            pick_code, predict, production_trim, trim, window_average, window_slope,
                            worst_error_pct, worst_signed)


def linear(vmid, steps, log=None):
    """A part whose VOUT is exactly linear in the bits."""
    def measure(code):
        if log is not None:
            log.append(code)
        return predict(vmid, steps, code)
    return measure


BINARY = [0.0066 * 2 ** i for i in range(5)]   # 0.55 % of 1.20 V a step


def test_known_answer_low_part():
    # 30 mV low; 30 / 6.6 = 4.55 steps up -> code 21 (predicted 1.203 V);
    # a step read twice too large would give 18, a swapped sign code 11.
    r = trim(linear(1.170, BINARY))
    assert r["code"] == 21
    assert r["verified"] == pytest.approx(1.2030, abs=1e-6)
    assert r["error_pct"] == pytest.approx(0.25, abs=1e-3)


def test_known_answer_high_part():
    # 50 mV high: 7.58 steps down -> code 8 (1.1972 V); code 9 would give 1.2038 V.
    assert trim(linear(1.250, BINARY))["code"] == 8


def test_steps_measured_with_their_sign():
    log = []
    vmid, steps = bit_steps(linear(1.19, BINARY, log))
    assert vmid == pytest.approx(1.19)
    assert steps == pytest.approx(BINARY)
    # mid code, then each bit toggled once: bits 0-3 set, bit 4 cleared
    assert log == [16, 17, 18, 20, 24, 0]


def test_unequal_steps_both_orders():
    # Bit 1 reads larger than twice bit 0; the nearer of codes 17 and 18 wins either way.
    vmid = 1.1900
    a = [0.0040, 0.0110, 0.0132, 0.0264, 0.0528]   # code 18 -> 1.2010, 17 -> 1.1940
    b = [0.0110, 0.0040, 0.0132, 0.0264, 0.0528]   # code 17 -> 1.2010, 18 -> 1.1940
    assert pick_code(vmid, a, 1.2) == 18
    assert pick_code(vmid, b, 1.2) == 17
    assert trim(linear(vmid, a))["code"] == 18
    assert trim(linear(vmid, b))["code"] == 17


def test_non_monotonic_bit():
    # Bit 2 steps VOUT down: code 20 is lower than 16, so to go up by 26 mV the
    # procedure must use bits 0, 1, 3 and leave bit 2 clear.
    steps = [0.0066, 0.0132, -0.0100, 0.0264, 0.0528]
    r = trim(linear(1.174, steps))
    assert r["code"] & 0b00100 == 0
    assert r["code"] == 24                       # 1.174 + 0.0264 = 1.2004
    assert r["predicted"] == pytest.approx(1.2004)


def test_tie_takes_lower_code():
    steps = [0.01, 0.02, 0.04, 0.08, 0.16]
    assert pick_code(1.195, steps, 1.2) == MID   # 1.195 and 1.205 are equally near


@pytest.mark.parametrize("bad", [None, "1.2", float("nan"), math.inf, True, -0.1, 0.0])
def test_garbled_reading_raises(bad):
    def measure(code):
        return bad if code == 18 else predict(1.19, BINARY, code)
    with pytest.raises(TrimError):
        trim(measure)


def test_failed_instrument_raises():
    def measure(code):
        raise RuntimeError("simulation failed")
    with pytest.raises(TrimError):
        trim(measure)


def test_wrong_step_count_raises():
    with pytest.raises(TrimError):
        pick_code(1.2, BINARY[:4], 1.2)


def test_worst_error_both_orders():
    # unequal errors of both signs, in both orders: the worst is the -1.5 % reading
    readings = [1.2120, 1.1820, 1.2000]
    assert worst_error_pct(readings) == pytest.approx(1.5)
    assert worst_error_pct(readings[::-1]) == pytest.approx(1.5)


@pytest.mark.parametrize("bad", [[], [1.2, None], [1.2, float("nan")], ["1.2"]])
def test_worst_error_garbled(bad):
    with pytest.raises(TrimError):
        worst_error_pct(bad)


# ---- figures of the sweep (tests/cases/sweep_line.json) -------------------

CASE = json.load(open(os.path.join(os.path.dirname(__file__), "cases", "sweep_line.json")))


def test_line_regulation_known_answer():
    # 12.0 mV/V: a factor of 2 (6 or 24) or a swapped sign (-12) fails
    assert line_regulation_mv_per_v(CASE["vrect"], CASE["vout"]) == pytest.approx(CASE["line_mv_per_v"], abs=0.01)


def test_line_regulation_worst_both_orders():
    rows = CASE["vout"]
    assert line_regulation_mv_per_v(CASE["vrect"], rows[::-1]) == pytest.approx(12.0, abs=0.01)
    # levels given high to low: the same slope
    assert line_regulation_mv_per_v(CASE["vrect"][::-1], [r[::-1] for r in rows]) == pytest.approx(12.0, abs=0.01)
    # a falling row of larger magnitude is the worst, with its sign
    falling = [[1.2030, 1.2000, 1.1985]] + rows       # -15 mV/V
    assert line_regulation_mv_per_v(CASE["vrect"], falling) == pytest.approx(-15.0, abs=0.01)
    assert line_regulation_mv_per_v(CASE["vrect"], falling[::-1]) == pytest.approx(-15.0, abs=0.01)


def test_box_tc_known_answer():
    # 71.61 ppm/C from the 1.45 V column; twice or half of it fails
    assert box_tc_ppm_per_c(CASE["temps"], CASE["vout"]) == pytest.approx(CASE["tc_ppm_per_c"], abs=0.05)
    # the order of the temperatures does not matter
    assert box_tc_ppm_per_c(CASE["temps"][::-1], CASE["vout"][::-1]) == pytest.approx(71.608, abs=0.05)


def test_box_tc_flat_part():
    assert box_tc_ppm_per_c([-20, 85], [[1.2, 1.2], [1.2, 1.2]]) == 0.0


@pytest.mark.parametrize("vrect, rows", [
    ([1.45, 1.6, 1.75], []),                                   # no readings
    ([1.45, 1.6, 1.75], [[1.2, 1.2]]),                          # a reading missing
    ([1.45, 1.6, 1.75], [[1.2, float("nan"), 1.2]]),            # not a number
    ([1.45, 1.6, 1.75], [[1.2, None, 1.2]]),
    ([1.45, 1.6, 1.75], [["1.2", 1.2, 1.2]]),
    ([1.6, 1.6, 1.6], [[1.2, 1.2, 1.2]]),                       # no span
    ([1.6], [[1.2]]),
])
def test_line_regulation_garbled(vrect, rows):
    with pytest.raises(TrimError):
        line_regulation_mv_per_v(vrect, rows)


@pytest.mark.parametrize("temps, rows", [
    ([-20, 27, 85], CASE["vout"][:2]),                          # a temperature's row missing
    ([-20, 27, 85], [[1.2, 1.2, 1.2], [1.2, 1.2], [1.2, 1.2, 1.2]]),   # a reading missing
    ([-20, 27, 85], [[1.2, 1.2, 1.2], [1.2, math.inf, 1.2], [1.2, 1.2, 1.2]]),
    ([27, 27, 27], CASE["vout"]),                               # no span
    ([-20, 27, 85], [[0.0, 0.0, 0.0]] * 3),                     # not a started output
])
def test_box_tc_garbled(temps, rows):
    with pytest.raises(TrimError):
        box_tc_ppm_per_c(temps, rows)


def test_window_average_and_slope_known_answer():
    # a ramp of 2 V/s from 1.2 V sampled unevenly: mean over [1, 3] s is
    # 1.2 + 2 * 2 = 5.2 V, over [1, 2] 4.2 V, over [2, 3] 6.2 V, slope 2 V/s
    times = [0.0, 0.5, 1.7, 2.2, 3.5, 4.0]
    values = [1.2 + 2 * t for t in times]
    assert window_average(times, values, 1.0, 3.0) == pytest.approx(5.2)
    first, second = window_average(times, values, 1.0, 2.0), window_average(times, values, 2.0, 3.0)
    assert (first, second) == pytest.approx((4.2, 6.2))
    assert window_slope(first, second, 2.0) == pytest.approx(2.0)
    # a falling window gives a negative slope
    assert window_slope(second, first, 2.0) == pytest.approx(-2.0)


def test_window_average_step():
    # 1 V until 1 s, 3 V after (a 1 ns edge): the mean over [0, 4] is 2.5 V
    times, values = [0.0, 1.0, 1.0 + 1e-9, 4.0], [1.0, 1.0, 3.0, 3.0]
    assert window_average(times, values, 0.0, 4.0) == pytest.approx(2.5, abs=1e-6)


@pytest.mark.parametrize("times, values, start, stop", [
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.5, 2.5),              # window past the run
    ([0.0, 1.0, 2.0], [1.0, 1.0], 0.5, 1.5),                    # a value missing
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.5, 1.5),               # times out of order
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 1.0], 0.5, 1.5),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.5, 0.5),               # empty window
    ([], [], 0.0, 1.0),
])
def test_window_average_garbled(times, values, start, stop):
    with pytest.raises(TrimError):
        window_average(times, values, start, stop)


@pytest.mark.parametrize("args", [(1.0, 1.1, 0.0), (1.0, 1.1, -1.0), (1.0, None, 1.0), (float("nan"), 1.0, 1.0)])
def test_window_slope_garbled(args):
    with pytest.raises(TrimError):
        window_slope(*args)


def test_worst_signed_both_orders():
    # unequal magnitudes of both signs: -3 is the worst either way
    assert worst_signed([2.0, -3.0, 1.0]) == -3.0
    assert worst_signed([1.0, -3.0, 2.0][::-1]) == -3.0
    assert worst_signed([-2.0, 3.0]) == 3.0
    assert worst_signed([3.0, -2.0]) == 3.0


@pytest.mark.parametrize("bad", [[], [1.0, None], [float("inf")], ["1"]])
def test_worst_signed_garbled(bad):
    with pytest.raises(TrimError):
        worst_signed(bad)


# ---- the production step and its verdict ------------------------------------

def part(vmid, steps, change=None, second=None, log=None):
    """A made-up part, linear in the bits; `change` adds volts at some codes,
    `second` to a code's second reading only."""
    count = {}

    def measure(code):
        count[code] = count.get(code, 0) + 1
        if log is not None:
            log.append(code)
        v = predict(vmid, steps, code) + (change or {}).get(code, 0.0)
        if count[code] > 1:
            v += (second or {}).get(code, 0.0)
        return v
    return measure


def curved(vmid, lsb, k):
    """A part with VOUT = vmid + lsb n + k n^2, n = code - 16."""
    return lambda code: vmid + lsb * (code - 16) + k * (code - 16) ** 2


def test_tolerance_value():
    # the value the README and the trim_verdict row give
    assert TOLERANCE_PCT == 0.5
    assert production_trim(part(1.170, BINARY))["verdict"] == "pass"


def test_verdict_pass_known_answer():
    # 30 mV low: code 21, 1.2030 V, +0.25 %, as trim() gives it
    log = []
    r = production_trim(part(1.170, BINARY, log=log))
    assert (r["verdict"], r["code"]) == ("pass", 21)
    assert r["vmid"] == pytest.approx(1.170)
    assert r["steps"] == pytest.approx(BINARY)
    assert r["predicted"] == pytest.approx(1.2030, abs=1e-9)
    assert r["verified"] == pytest.approx(1.2030, abs=1e-9)
    assert r["error_pct"] == pytest.approx(0.25, abs=1e-6)
    assert "code 21" in r["reason"]
    # seven readings: mid, the five toggled codes, the verify
    assert log == [16, 17, 18, 20, 24, 0, 21]
    for key in ("code", "vmid", "steps", "predicted", "verified", "error_pct"):
        assert r[key] == pytest.approx(trim(part(1.170, BINARY))[key])


def test_verdict_high_part():
    # 50 mV high: code 8, 1.1972 V, -0.233 %
    r = production_trim(part(1.250, BINARY))
    assert (r["verdict"], r["code"]) == ("pass", 8)
    assert r["error_pct"] == pytest.approx(-0.2333, abs=1e-3)


@pytest.mark.parametrize("vmid, code, predicted, change, verdict", [
    # 12 mV steps: the nearest code 4.6 mV inside the 6 mV tolerance
    (1.1594, 19, 1.1954, -0.0015, "fail"),     # reads -0.508 %
    (1.1594, 19, 1.1954, -0.0013, "pass"),     # -0.492 %
    (1.2406, 13, 1.2046, +0.0015, "fail"),     # +0.508 %
    (1.2406, 13, 1.2046, +0.0013, "pass"),     # +0.492 %
])
def test_verify_beyond_tolerance(vmid, code, predicted, change, verdict):
    steps = [0.012 * 2 ** i for i in range(5)]
    r = production_trim(part(vmid, steps, change={code: change}))
    assert r["code"] == code
    assert r["predicted"] == pytest.approx(predicted, abs=1e-9)
    assert r["verdict"] == verdict
    if verdict == "fail":
        # beyond the tolerance alone: 1.5 mV is within the prediction's 1.8 mV
        assert "beyond 0.5 %" in r["reason"] and "prediction" not in r["reason"]


def test_tolerance_edge_exact():
    # code 19 predicts and reads 1.194 V, exactly 0.5 % low: within, though
    # |1.194 - 1.2| in floating point is 0.006000000000000005
    steps = [0.012 * 2 ** i for i in range(5)]
    assert abs(1.194 - 1.2) > 0.006
    r = production_trim(part(1.158, steps))
    assert (r["code"], r["verdict"]) == (19, "pass")
    # 1 uV further out: outside, in both directions
    assert production_trim(part(1.158, steps, change={19: -1e-6}))["verdict"] == "fail"
    r = production_trim(part(1.158, steps), tolerance_pct=0.4)
    assert r["verdict"] == "refused"


def test_tolerance_argument():
    # the same part passes at 0.5 % and is refused at 0.2 %: its best code
    # predicts +0.25 %
    assert production_trim(part(1.170, BINARY), tolerance_pct=0.5)["verdict"] == "pass"
    r = production_trim(part(1.170, BINARY), tolerance_pct=0.2)
    assert r["verdict"] == "refused" and "reach" in r["reason"]


@pytest.mark.parametrize("vmid, code, predicted", [
    (1.050, 31, 1.1490),    # 150 mV low, 99 mV of reach up: -4.25 %
    (1.330, 0, 1.2244),     # 130 mV high, 105.6 mV of reach down: +2.03 %
])
def test_out_of_reach_refused(vmid, code, predicted):
    r = production_trim(part(vmid, BINARY))
    assert r["verdict"] == "refused"
    assert (r["code"], r["predicted"]) == (code, pytest.approx(predicted, abs=1e-9))
    assert "reach" in r["reason"]


@pytest.mark.parametrize("vmid, code, predicted, verdict", [
    (1.0951, 31, 1.1941, "pass"),       # 99 mV of reach up: -0.492 %
    (1.0939, 31, 1.1929, "refused"),    # -0.592 %
    (1.3115, 0, 1.2059, "pass"),        # 105.6 mV of reach down: +0.492 %
    (1.3127, 0, 1.2071, "refused"),     # +0.592 %
])
def test_reach_edges_both_sides(vmid, code, predicted, verdict):
    r = production_trim(part(vmid, BINARY))
    assert (r["code"], r["verdict"]) == (code, verdict)
    assert r["predicted"] == pytest.approx(predicted, abs=1e-9)


# verify against the prediction (1.8 mV) and an earlier reading (0.5 mV)

@pytest.mark.parametrize("change, verdict", [
    (+0.0017, "pass"), (-0.0017, "pass"),
    (+0.0018, "pass"), (-0.0018, "pass"),     # the limit itself is within
    (+0.0019, "fail"), (-0.0019, "fail"),
])
def test_verify_against_prediction(change, verdict):
    # code 21 predicts 1.2030 V; its reading moved by `change`, still within 0.5 %
    r = production_trim(part(1.170, BINARY, change={21: change}))
    assert (r["code"], r["verdict"]) == (21, verdict)
    if verdict == "fail":
        assert "prediction" in r["reason"] and "beyond 0.5 %" not in r["reason"]


def test_slightly_curved_part_passes():
    # VOUT = 1.165 + 6.6 mV n + 0.05 mV n^2: steps 6.65, 13.4, 27.2, 56.0 and
    # 92.8 mV; code 21 predicts 1.19885 V and reads 1.19925 V (0.4 mV above,
    # the cross term 2 k (1 x 4))
    r = production_trim(curved(1.165, 0.0066, 0.05e-3))
    assert r["steps"] == pytest.approx([0.00665, 0.0134, 0.0272, 0.0560, 0.0928], abs=1e-9)
    assert (r["code"], r["verdict"]) == (21, "pass")
    assert r["predicted"] == pytest.approx(1.19885, abs=1e-9)
    assert r["verified"] == pytest.approx(1.19925, abs=1e-9)


def test_strongly_curved_part_fails():
    # k = 0.25 mV: bit 4 reads 41.6 mV instead of 105.6, so code 9 is chosen,
    # predicted 1.19905 V, and reads 1.13105 V
    r = production_trim(curved(1.165, 0.0066, 0.25e-3))
    assert (r["code"], r["verdict"]) == (9, "fail")
    assert r["predicted"] == pytest.approx(1.19905, abs=1e-9)
    assert r["verified"] == pytest.approx(1.13105, abs=1e-9)
    assert "68.000 mV below its prediction" in r["reason"]


@pytest.mark.parametrize("vmid, code", [
    (1.2000, 16),       # mid code
    (1.1934, 17),       # bit 0
    (1.3056, 0),        # bit 4 cleared
])
@pytest.mark.parametrize("second, verdict", [
    (+0.0004, "pass"), (-0.0004, "pass"),
    (+0.0005, "pass"), (-0.0005, "pass"),
    (+0.0006, "fail"), (-0.0006, "fail"),
])
def test_verify_against_earlier_reading(vmid, code, second, verdict):
    # the chosen code was read in the step measurement; its second reading differs
    r = production_trim(part(vmid, BINARY, second={code: second}))
    assert (r["code"], r["verdict"]) == (code, verdict)
    if verdict == "fail":
        assert "step measurement" in r["reason"] and "prediction" not in r["reason"]


# readings outside a plausible range

@pytest.mark.parametrize("reading, words", [
    (0.0, "not started"), (0.003, "not started"), (-0.1, "not started"),
    (0.60, "not started"),        # far below 1.20 V
    (0.899, "not started"),
    (1200.0, "not a reading in volts"), (1170.0, "not a reading in volts"),
    (1.55, "not a reading in volts"),
])
@pytest.mark.parametrize("where", [16, 0, 21])
def test_implausible_reading_refused(reading, words, where):
    # one reading (mid code, a toggled code or the verify) out of range
    def measure(code):
        return reading if code == where else predict(1.170, BINARY, code)
    r = production_trim(measure)
    assert r["verdict"] == "refused"
    assert words in r["reason"] and f"code {where}" in r["reason"]


def test_readings_in_millivolts_refused():
    r = production_trim(lambda code: 1000 * predict(1.170, BINARY, code))
    assert r["verdict"] == "refused" and r["code"] is None and r["vmid"] is None


@pytest.mark.parametrize("vmid, words", [
    (1.0056, "reach"),          # code 0 reads 0.9000 V: a reading, the part out of reach
    (1.0055, "not started"),    # 0.8999 V
    (1.4472, "reach"),          # code 24 reads 1.5000 V
    (1.4473, "not a reading in volts"),
])
def test_plausible_range_edges(vmid, words):
    r = production_trim(part(vmid, BINARY))
    assert r["verdict"] == "refused" and words in r["reason"]


def test_unfused_part_refused():
    # trim pins not reaching: every code reads the same (code 0's) value
    r = production_trim(lambda code: 1.0840)
    assert r["verdict"] == "refused"
    assert r["steps"] == [0.0] * 5 and r["code"] is None
    assert "trim pins do not reach" in r["reason"] and "no bit" in r["reason"]


@pytest.mark.parametrize("dead", [0, 2, 4])
def test_one_dead_bit_refused(dead):
    steps = list(BINARY)
    steps[dead] = 0.0004
    r = production_trim(part(1.170, steps))
    assert r["verdict"] == "refused"
    assert f"bit {dead} moves VOUT by less than 1 mV" in r["reason"]


def test_small_negative_step_refused_large_one_kept():
    # a bit stepping down by 10 mV is used with its sign (as trim does); one
    # stepping down by 0.5 mV does not reach
    steps = [0.0066, 0.0132, -0.0100, 0.0264, 0.0528]
    assert production_trim(part(1.174, steps))["code"] == 24
    steps[2] = -0.0005
    assert production_trim(part(1.174, steps))["verdict"] == "refused"


# the tie rule, exactly

def test_tie_that_floating_point_breaks():
    # 1.1965 V with 7 mV steps: codes 16 and 17 predict 1.1965 and 1.2035 V,
    # 3.5 mV either side; in floating point code 17 comes out nearer
    steps = [0.007 * 2 ** i for i in range(5)]
    assert abs(predict(1.1965, steps, 17) - 1.2) < abs(predict(1.1965, steps, 16) - 1.2)
    assert pick_code(1.1965, steps, 1.2) == 16
    assert trim(part(1.1965, steps))["code"] == 16
    assert production_trim(part(1.1965, steps))["code"] == 16


def test_tie_high_part():
    # 1.2035 V: codes 15 and 16 tie at 3.5 mV; the lower, 15
    steps = [0.007 * 2 ** i for i in range(5)]
    assert pick_code(1.2035, steps, 1.2) == 15
    assert production_trim(part(1.2035, steps))["code"] == 15


@pytest.mark.parametrize("shift, code", [(+2e-9, 16), (-2e-9, 17)])
def test_near_tie_both_orders(shift, code):
    # 2 nV off the tie: the nearer code, whichever it is
    steps = [0.007 * 2 ** i for i in range(5)]
    assert pick_code(1.1965 + shift, steps, 1.2) == code


def test_unequal_steps_both_orders_verdict():
    vmid = 1.1900
    a = [0.0040, 0.0110, 0.0132, 0.0264, 0.0528]   # code 18 -> 1.2010, 17 -> 1.1940
    b = [0.0110, 0.0040, 0.0132, 0.0264, 0.0528]   # code 17 -> 1.2010, 18 -> 1.1940
    assert production_trim(part(vmid, a))["code"] == 18
    assert production_trim(part(vmid, b))["code"] == 17


# garbled readings and arguments

@pytest.mark.parametrize("bad", [None, "1.2", "", float("nan"), math.inf, -math.inf, True, [1.2], b"1.2"])
@pytest.mark.parametrize("where", [16, 24, 21])
def test_garbled_reading_production(bad, where):
    def measure(code):
        return bad if code == where else predict(1.170, BINARY, code)
    with pytest.raises(TrimError):
        production_trim(measure)


@pytest.mark.parametrize("failure", [KeyError(18), RuntimeError("simulation failed"), TrimError("no value")])
def test_missing_reading_production(failure):
    def measure(code):
        if code == 18:
            raise failure
        return predict(1.170, BINARY, code)
    with pytest.raises(TrimError):
        production_trim(measure)


@pytest.mark.parametrize("kwargs", [{"target": None}, {"target": "1.2"}, {"target": 0.0},
                                    {"tolerance_pct": float("nan")}, {"tolerance_pct": 0.0},
                                    {"tolerance_pct": -0.5}])
def test_garbled_arguments(kwargs):
    with pytest.raises(TrimError):
        production_trim(part(1.170, BINARY), **kwargs)


@pytest.mark.parametrize("bad", [[0.0066, None, 0.0264, 0.0528, 0.1056], ["0.0066"] * 5])
def test_pick_code_garbled_steps(bad):
    with pytest.raises(TrimError):
        pick_code(1.17, bad, 1.2)


def test_silent_and_seven_readings(capsys):
    # a yield run calls it many times: nothing printed, seven readings a part
    # whatever its verdict
    for vmid in (1.170, 1.250, 1.050):
        log = []
        production_trim(part(vmid, BINARY, log=log))
        assert len(log) == 7
    assert capsys.readouterr() == ("", "")


# ---- the trim bench's printout (trim/run_trim.py), with a made-up instrument

class FakeInstrument:
    def __init__(self, measure):
        self.vout, self.slopes = measure, [("window", 1e-8)]

    def sweep(self, code, temp):
        return [predict(1.170, BINARY, code) + 0.001 * (temp - 27) / 58] * 3

    def clamp(self, code, temp):
        return {"clamps": [1.845, 1.850], "step_peak": 1.91, "rise_peak": 1.86, "return_base": 1.848,
                "pulse_min": 1.62, "return_peak": 1.87,
                "parts": {"vref_v": 0.6, "ratio": 3.0833, "ota_offset_mv": 0.1, "ldo_offset_mv": -0.2,
                          "vout_v": 1.2}}


def bench(monkeypatch, capsys, tmp_path, measure):
    from trim import run_trim
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(run_trim, "build_deck", lambda root, out, temp: None)
    monkeypatch.setattr(run_trim, "Session", lambda: type("S", (), {"load": lambda self, deck: None})())
    monkeypatch.setattr(run_trim, "Instrument", lambda session: FakeInstrument(measure))
    run_trim.main()
    out = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in out if " = " in line and not line.startswith("#"))
    comments = [line for line in out if line.startswith("# verdict")]
    return figures, comments


def test_bench_prints_pass(monkeypatch, capsys, tmp_path):
    figures, comments = bench(monkeypatch, capsys, tmp_path, part(1.170, BINARY))
    assert figures["verdict_pass"] == "1" and figures["code"] == "21"
    assert comments[0].startswith("# verdict pass: code 21")
    assert figures["vout_trimmed_pct"] == "0.2500"


def test_bench_prints_failed_part(monkeypatch, capsys, tmp_path):
    # the verify reading 1.9 mV off its prediction: failed, every figure printed
    figures, comments = bench(monkeypatch, capsys, tmp_path, part(1.170, BINARY, change={21: 0.0019}))
    assert figures["verdict_pass"] == "0"
    assert comments[0].startswith("# verdict fail: ")
    for name in ("code", "vout_pretrim_pct", "vout_trimmed_pct", "vout_err_pct", "line_mv_per_v",
                 "tc_ppm_per_c", "vrect_clamp_v", "step_min_mv", "vrect_clamp_rise_peak_v",
                 "vrect_return_peak_v", "vrect_clamp_step_peak_v"):
        assert name in figures


def test_bench_prints_refused_part(monkeypatch, capsys, tmp_path):
    # out of reach: refused, the sweep at the nearest code still printed
    figures, comments = bench(monkeypatch, capsys, tmp_path, part(1.050, BINARY))
    assert figures["verdict_pass"] == "0" and figures["code"] == "31"
    assert comments[0].startswith("# verdict refused: out of the trim's reach")
    assert "vout_err_pct" in figures
    # not started: no code, no sweep; the verdict alone
    figures, comments = bench(monkeypatch, capsys, tmp_path, lambda code: 0.02)
    assert figures == {"verdict_pass": "0"}
    assert "has not started" in comments[0]


def test_bench_garbled_reading_raises(monkeypatch, capsys, tmp_path):
    # a reading that is not a number is a failed run (exit 1), not a verdict
    with pytest.raises(TrimError):
        bench(monkeypatch, capsys, tmp_path, lambda code: float("nan"))


# ---- the instrument's sweep (trim/run_trim.py), on a made-up session

class FakeSession:
    """VOUT = 1.19 V + 10 mV per volt of VRECT above 1.6 V + 1 mV per 10 C
    above 27 C at every window; VREF as given."""
    def __init__(self, vref=0.6):
        self.params, self.temp, self.trans, self.vref = {}, 27.0, [], vref

    def cmd(self, command):
        words = command.split()
        if words[0] == "alterparam":
            name, value = words[1].split("=")
            self.params[name] = float(value)
        elif words[0] == "option":
            self.temp = float(words[1].split("=")[1])
        elif words[0] == "tran":
            self.trans.append(self.temp)

    def value(self, name):
        return self.vref

    def vector(self, name):
        from trim import run_trim
        times, values = [], []
        for k, (a, b) in enumerate(run_trim.WINDOWS):
            level = self.params[f"v{k + 1}"]
            v = 1.19 + 0.010 * (level - 1.6) + 0.0001 * (self.temp - 27)
            for t in (a, (a + b) / 2, b):
                times.append(t)
                values.append(v)
        return times if name == "time" else values


def test_verify_reading_serves_the_27c_sweep():
    from trim import run_trim
    s = FakeSession()
    inst = run_trim.Instrument(s)
    inst.stepped = {}
    # the verify reading: the 1.6 V level of one power-up at 27 C
    assert inst.vout(13) == pytest.approx(1.19, abs=1e-9)
    assert s.trans == [27.0]
    # the 27 C sweep of that code runs nothing more, the others each once
    rows = {t: inst.sweep(13, t) for t in run_trim.SWEEP_TEMPS}
    assert s.trans == [27.0, -20.0, 85.0]
    assert rows[27] == pytest.approx([1.1885, 1.19, 1.1915], abs=1e-9)
    assert rows[85] == pytest.approx([1.1943, 1.1958, 1.1973], abs=1e-9)
    # read once: a second sweep at 27 C powers up again, as does another code
    inst.sweep(13, 27)
    inst.sweep(14, 27)
    assert s.trans == [27.0, -20.0, 85.0, 27.0, 27.0]


def test_verify_run_not_started_fails_the_sweep():
    from trim import run_trim
    from trim.spice import SpiceError
    inst = run_trim.Instrument(FakeSession(vref=0.1))
    inst.stepped = {}
    # the verify reading is handed to the procedure (which refuses it), but
    # its row is no sweep
    assert inst.vout(13) == pytest.approx(1.19, abs=1e-9)
    with pytest.raises(SpiceError, match="not started"):
        inst.sweep(13, 27)


# ---- the instrument's clamp run (trim/run_trim.py), on a made-up session

class FakeClampSession:
    """The clamp run's waveforms: VRECT settled at 1.850 V before the low
    pulse, at 1.855 V at 1 mA and 1.860 V at 2 mA, with a peak after the
    return, the 1.5 us rise and the 100 ns step; RG as given before the
    pulse; VREF and the tap at 0.6 V, VOUT at 1.2 V."""
    def __init__(self, rg=1.85):
        self.rg, self.temp, self.ends = rg, 27.0, []

    def cmd(self, command):
        words = command.split()
        if words[0] == "option":
            self.temp = float(words[1].split("=")[1])
        elif words[0] == "tran":
            self.ends.append(float(words[2]))

    def value(self, name):
        return 0.6

    def _vrect(self, t):
        from trim import run_trim
        tp, tb, ta, tf, tl, end = run_trim.clamp_times(self.temp)
        if t < tb:
            if tp + 14.6e-6 < t < tp + 20e-6:
                return 1.870
            return 1.850 if t <= tp + 1e-6 else 1.70
        if ta < t < ta + 5e-6:
            return 1.890
        if tl < t < tl + 2e-6:
            return 1.920
        return 1.860 if ta <= t <= tf else 1.855

    def vector(self, name):
        from trim import run_trim
        end = run_trim.clamp_times(self.temp)[-1]
        times = [k * 0.5e-6 for k in range(int(round(end / 0.5e-6)) + 1)]
        if name == "time":
            return times
        tp = run_trim.clamp_times(self.temp)[0]
        node = name[2:-1]
        if node == "vrect" or node == "xdut.rdy":
            return [self._vrect(t) for t in times]
        if node == "xdut.xlim.x1.rg":
            return [self.rg if t <= tp else 1.85 for t in times]
        if node == "vout":
            return [1.2] * len(times)
        return [0.6] * len(times)


def test_clamp_run_reads_its_peaks():
    from trim import run_trim
    s = FakeClampSession()
    r = run_trim.Instrument(s).clamp(13, 27.0)
    assert r["return_base"] == pytest.approx(1.850) and r["return_peak"] == pytest.approx(1.870)
    assert r["pulse_min"] == pytest.approx(1.70)
    assert r["rise_peak"] == pytest.approx(1.890) and r["step_peak"] == pytest.approx(1.920)
    assert r["clamps"] == pytest.approx([1.855, 1.860])
    assert r["parts"]["ratio"] == pytest.approx(1.855 / 0.6)
    assert s.ends == [pytest.approx(run_trim.clamp_times(27.0)[-1])]


def test_clamp_run_waits_longer_in_the_cold():
    from trim import run_trim
    assert run_trim.clamp_times(-20.0)[0] > run_trim.clamp_times(27.0)[0] == run_trim.clamp_times(85.0)[0]
    s = FakeClampSession()
    run_trim.Instrument(s).clamp(13, -20.0)
    assert s.ends == [pytest.approx(run_trim.clamp_times(-20.0)[-1])]


def test_clamp_run_refuses_an_unfinished_hand_over():
    # RG 0.3 V under VRECT before the low pulse: no figure, a failed run
    from trim import run_trim
    from trim.spice import SpiceError
    with pytest.raises(SpiceError, match="hand-over over"):
        run_trim.Instrument(FakeClampSession(rg=1.55)).clamp(13, 27.0)
