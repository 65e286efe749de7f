"""Known answers for the production trim procedure (trim/procedure.py)."""
import json
import math
import os

import pytest

from trim.procedure import (MID, TrimError, bit_steps, box_tc_ppm_per_c, line_regulation_mv_per_v, pick_code,
                            predict, trim, window_average, window_slope, worst_error_pct, worst_signed)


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
