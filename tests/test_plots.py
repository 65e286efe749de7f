"""Datasheet curve measurements (doc/plots.py): known answers and bad input."""
import json
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import plots  # noqa: E402


def grid(t0, t1, step):
    n = round((t1 - t0) / step)
    return [t0 + i * step for i in range(n + 1)]


# window_mean

def test_window_mean_of_a_ramp_between_samples():
    # y = 10 t on samples 0, 1, 2; the window 0.5-1.5 averages to 10
    assert plots.window_mean([0, 1, 2], [0, 10, 20], 0.5, 1.5) == pytest.approx(10)


def test_window_mean_weights_by_time_not_by_sample():
    # dense samples at 1 V over 0-1, one sample pair at 3 V over 1-3: mean 7/3, not about 1
    t = grid(0, 1, 0.01) + [3.0]
    y = [1.0] * len(grid(0, 1, 0.01)) + [3.0]
    y[-2] = 1.0
    # the last interval ramps 1 -> 3 over 1-3: area 1 + 4 = 5 over 3
    assert plots.window_mean(t, y, 0, 3) == pytest.approx(5 / 3)


def test_window_mean_of_a_sine_over_whole_cycles():
    t = grid(0, 3e-6, 1e-9)
    y = [0.5 + math.sin(2 * math.pi * 1e6 * x) for x in t]
    assert plots.window_mean(t, y, 1e-6, 3e-6) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("t, y, t1, t2", [
    ([0, 1, 2], [0, 1, 2], -1, 1),             # window before the data
    ([0, 1, 2], [0, 1, 2], 1, 3),              # window after the data
    ([0, 1, 2], [0, 1, 2], 1.5, 0.5),          # reversed window
    ([0, 1, 2], [0, 1], 0, 1),                 # lengths differ
    ([0, 1, 1], [0, 1, 2], 0, 1),              # time not increasing
    ([0, 1, 2], [0, float("nan"), 2], 0, 1),   # not a number
    ([0, 1, 2], [0, "1.0", 2], 0, 1),          # a string
    ([0, 1, 2], [0, None, 2], 0, 1),           # missing
    ([0], [1], 0, 0),                          # one point
])
def test_window_mean_bad_input_raises(t, y, t1, t2):
    with pytest.raises(ValueError):
        plots.window_mean(t, y, t1, t2)


# crossing

def test_crossing_rising_and_falling():
    assert plots.crossing([0, 1, 2], [0, 1, 2], 1.5) == pytest.approx(1.5)
    assert plots.crossing([0, 1, 2], [2, 1, 0], 0.5) == pytest.approx(1.5)


def test_crossing_is_the_first_edge():
    # up through 1 at 0.5, down through 1 at 1.5
    assert plots.crossing([0, 1, 2], [0, 2, 0], 1) == pytest.approx(0.5)
    assert plots.crossing([0, 1, 2], [2, 0, 2], 1) == pytest.approx(0.5)


def test_crossing_never_reached_is_none():
    assert plots.crossing([0, 1, 2], [0, 1, 2], 2.5) is None


def test_crossing_bad_input_raises():
    with pytest.raises(ValueError):
        plots.crossing([0, 1, 2], [0, float("inf"), 2], 1)
    with pytest.raises(ValueError):
        plots.crossing([], [], 1)


# step_response

def recovering_step(t, edge, start, dip, final, tau):
    """start until edge, then a jump of dip, recovering to final with tau."""
    return [start if x < edge else final + (start + dip - final) * math.exp(-(x - edge) / tau)
            for x in t]


def test_step_response_known_answer():
    # 1.200 V, a 50 mV dip at 10 us, back to 1.198 V with tau 1 us: within
    # 1 mV of final when 48 mV e^(-t/tau) = 1 mV, at tau ln 48 = 3.871 us
    t = grid(0, 40e-6, 10e-9)
    v = recovering_step(t, 10e-6, 1.200, -0.050, 1.198, 1e-6)
    peak, start, final, settle = plots.step_response(t, v, 10e-6, 40e-6, 1e-3)
    assert peak == pytest.approx(-0.050, abs=1e-4)
    # the jump falls inside the last 10 ns sample of the 10 us before the edge
    assert start == pytest.approx(1.200, abs=5e-5)
    assert final == pytest.approx(1.198, abs=1e-6)
    assert settle == pytest.approx(1e-6 * math.log(48), rel=0.01)


def test_step_response_rising_edge_keeps_its_sign():
    t = grid(0, 40e-6, 10e-9)
    v = recovering_step(t, 10e-6, 1.198, +0.030, 1.200, 2e-6)
    peak, _, _, settle = plots.step_response(t, v, 10e-6, 40e-6, 1e-3)
    assert peak == pytest.approx(+0.030, abs=1e-4)
    # 28 mV e^(-t/tau) = 1 mV at 2 us ln 28 = 6.664 us
    assert settle == pytest.approx(2e-6 * math.log(28), rel=0.01)


@pytest.mark.parametrize("first, second, worst", [(-0.030, +0.020, -0.030), (+0.030, -0.020, +0.030)])
def test_step_response_peak_is_the_larger_either_way(first, second, worst):
    # two excursions after the edge, at 12 and 20 us, each 1 us wide
    t = grid(0, 40e-6, 10e-9)
    v = [1.2 + (first if 12e-6 <= x < 13e-6 else second if 20e-6 <= x < 21e-6 else 0) for x in t]
    peak, _, _, settle = plots.step_response(t, v, 10e-6, 40e-6, 1e-3)
    assert peak == pytest.approx(worst)
    # back within the band when the second excursion ends
    assert settle == pytest.approx(11e-6, abs=20e-9)


def test_step_response_already_settled_is_zero():
    t = grid(0, 40e-6, 10e-9)
    peak, _, _, settle = plots.step_response(t, [1.2] * len(t), 10e-6, 40e-6, 1e-3)
    assert peak == pytest.approx(0, abs=1e-12) and settle == 0


def test_step_response_bad_input_raises():
    t = grid(0, 40e-6, 10e-9)
    v = [1.2] * len(t)
    with pytest.raises(ValueError):
        plots.step_response(t, v, 5e-6, 40e-6, 1e-3)     # no 10 us before the edge
    with pytest.raises(ValueError):
        plots.step_response(t, v, 10e-6, 50e-6, 1e-3)    # end after the data
    with pytest.raises(ValueError):
        plots.step_response(t, v, 10e-6, 40e-6, 0)       # no band
    with pytest.raises(ValueError):
        plots.step_response(t, v[:-1], 10e-6, 40e-6, 1e-3)


# integrated_noise

def decades(f1, f2, per_decade):
    n = round(per_decade * math.log10(f2 / f1))
    return [f1 * 10 ** (i / per_decade) for i in range(n + 1)]


def test_integrated_white_noise():
    f = decades(1, 1e6, 5)
    rms = plots.integrated_noise(f, [10e-9] * len(f), 10, 1e5)
    assert rms == pytest.approx(10e-9 * math.sqrt(1e5 - 10), rel=1e-9)


def test_integrated_flicker_noise_between_grid_points():
    # density^2 = K / f integrates to K ln(f2 / f1), on a coarse grid too
    f = decades(1, 1e6, 2)
    k = 1e-12
    rms = plots.integrated_noise(f, [math.sqrt(k / x) for x in f], 20, 3e4)
    assert rms == pytest.approx(math.sqrt(k * math.log(3e4 / 20)), rel=1e-9)


def test_integrated_noise_of_a_rising_density():
    # density^2 = K f (slope +1): K (f2^2 - f1^2) / 2
    f = decades(1, 1e6, 3)
    k = 1e-20
    rms = plots.integrated_noise(f, [math.sqrt(k * x) for x in f], 10, 1e5)
    assert rms == pytest.approx(math.sqrt(k * (1e10 - 100) / 2), rel=1e-9)


@pytest.mark.parametrize("f, d, f1, f2", [
    ([10, 100, 1000], [1e-9, -1e-9, 1e-9], 10, 1000),   # negative density
    ([0, 100, 1000], [1e-9, 1e-9, 1e-9], 10, 1000),     # zero frequency
    ([10, 100, 1000], [1e-9, 1e-9, 1e-9], 1, 1000),     # band below the data
    ([10, 100, 1000], [1e-9, 1e-9, 1e-9], 10, 1e4),     # band above the data
    ([10, 100, 1000], [1e-9, "x", 1e-9], 10, 1000),     # garbled
])
def test_integrated_noise_bad_input_raises(f, d, f1, f2):
    with pytest.raises(ValueError):
        plots.integrated_noise(f, d, f1, f2)


# available power and state

def test_source_amplitude_of_available_power():
    # 0 dBm: 0.632 V peak open circuit across 50 Ohm (the pce bench's 2 x 0.316 V);
    # +3 and +6 dBm as in the rectifier_stress row
    assert plots.arf_of_dbm(0) == pytest.approx(0.6325, abs=1e-4)
    assert plots.arf_of_dbm(3) == pytest.approx(0.894, abs=1e-3)
    assert plots.arf_of_dbm(6) == pytest.approx(1.262, abs=1e-3)
    assert plots.arf_of_dbm(-10) == pytest.approx(0.2, abs=1e-4)


def test_started_state():
    assert plots.started(0.60, 1.60, 1.60)
    assert not plots.started(0.30, 1.60, 1.60)    # reference on its zero-current branch
    assert not plots.started(0.60, 0.20, 1.60)    # RDY low
    assert not plots.started(0.70, 1.60, 1.60)    # VREF too high


def test_fuse_staircase_levels():
    # bit 2's high switch: code 3 (0) from 10 us, code 4 (1) from 11 us
    text = plots.fuse_staircase(10e-6, 1e-6)
    line = next(l for l in text.splitlines() if l.startswith("VB2H "))
    points = line[line.index("PWL(") + 4:-1].split()
    levels = dict(zip(points[0::2], points[1::2]))
    assert levels["1.3e-05"] == "0" and levels["1.301e-05"] == "1"
    assert [plots.bit_of(21, b) for b in range(5)] == [1, 0, 1, 0, 1]


# the run's records

def write_runs(folder, commits):
    for corner, commit in zip(plots.CORNERS, commits):
        os.makedirs(folder / corner, exist_ok=True)
        (folder / corner / "curves.json").write_text(json.dumps({"commit": commit, "seconds": 60}))


def test_runs_on_one_commit(tmp_path):
    write_runs(tmp_path, ["abc1234"] * 3)
    runs, commit = plots.load_runs(str(tmp_path))
    assert commit == "abc1234" and list(runs) == list(plots.CORNERS)


def test_runs_on_different_commits_or_missing_raise(tmp_path):
    write_runs(tmp_path, ["abc1234", "abc1234", "def5678"])
    with pytest.raises(ValueError):
        plots.load_runs(str(tmp_path))
    os.remove(tmp_path / "ss_cold" / "curves.json")
    with pytest.raises(OSError):
        plots.load_runs(str(tmp_path))


def test_garbled_run_record_raises(tmp_path):
    write_runs(tmp_path, ["abc1234"] * 3)
    (tmp_path / "tt" / "curves.json").write_text("{\"commit\": ")
    with pytest.raises(ValueError):
        plots.load_runs(str(tmp_path))


# settled_estimate

@pytest.mark.parametrize("final, start, tau", [(2.6, 2.2, 0.7), (0.8, 1.4, 0.3)])
def test_settled_estimate_of_an_exponential(final, start, tau):
    # readings at 0, 1 and 2 of an exponential from either side reach its final value
    v = [final + (start - final) * math.exp(-k / tau) for k in range(3)]
    assert plots.settled_estimate(*v) == pytest.approx(final, rel=1e-9)


def test_settled_estimate_without_geometric_settling():
    # a straight line goes on: three times the change past the last reading
    assert plots.settled_estimate(1.0, 1.1, 1.2) == pytest.approx(1.8)
    assert plots.settled_estimate(1.2, 1.1, 1.0) == pytest.approx(0.4)


def test_settled_estimate_bad_input_raises():
    with pytest.raises(ValueError):
        plots.settled_estimate(1.0, float("nan"), 1.2)
    with pytest.raises(ValueError):
        plots.settled_estimate(1.0, None, 1.2)
