"""Known answers for the production trim procedure (trim/procedure.py)."""
import math

import pytest

from trim.procedure import MID, TrimError, bit_steps, pick_code, predict, trim, worst_error_pct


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
