"""Known answers for the least feed of a reader command (model/command_feed.py)."""
import json

import pytest

from model import command_feed as cf
from model.command_feed import FeedError

T_FROM, T_TO = 1000e-6, 1155e-6
STEP = 0.1e-6


def wave(vout=None, vrect=None, rdy=None, start=T_FROM - 70e-6, stop=T_TO):
    """A waveform of the deck's span: VOUT 1.20 V, VRECT 1.80 V and RDY on
    VRECT unless a function of time is given."""
    n = int(round((stop - start) / STEP))
    times = [start + k * STEP for k in range(n + 1)]
    vr = [vrect(t) if vrect else 1.80 for t in times]
    return {"time": times,
            "vout": [vout(t) if vout else 1.20 for t in times],
            "vrect": vr,
            "rdy": [rdy(t, v) if rdy else v for t, v in zip(times, vr)]}


def dip(at, level, width=2e-6):
    return lambda t: level if at <= t <= at + width else 1.20


# reading

def test_steady_rail_carries():
    r = cf.read_command(wave(), T_FROM, T_TO)
    assert r["carries"] and r["err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert r["rdy_margin"] == pytest.approx(0.1 * 1.80, rel=1e-9)
    assert r["vrect_start"] == pytest.approx(1.80) and r["drift_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("level, err, carried", [
    (1.17, 2.5, False),     # 30 mV low
    (1.185, 1.25, True),    # 15 mV low: half of it
    (1.23, 2.5, False),     # 30 mV high, the other sign
    (1.215, 1.25, True),
    (1.176, 2.0, True),     # the band's edge is in it
])
def test_vout_error_and_verdict(level, err, carried):
    r = cf.read_command(wave(vout=dip(1050e-6, level)), T_FROM, T_TO)
    assert r["err_pct"] == pytest.approx(err, rel=1e-6)
    assert r["carries"] is carried
    assert r["vout_min"] == pytest.approx(min(level, 1.2)) and r["vout_max"] == pytest.approx(max(level, 1.2))


@pytest.mark.parametrize("first, second", [(1.17, 1.215), (1.215, 1.17), (1.23, 1.185), (1.185, 1.23)])
def test_worst_of_two_excursions_in_either_order(first, second):
    levels = {1050e-6: first, 1100e-6: second}

    def vout(t):
        for at, level in levels.items():
            if at <= t <= at + 2e-6:
                return level
        return 1.20
    r = cf.read_command(wave(vout=vout), T_FROM, T_TO)
    assert r["err_pct"] == pytest.approx(2.5, rel=1e-6)
    assert not r["carries"]


@pytest.mark.parametrize("at, counted", [
    (T_FROM - 20e-6, False),    # before the delimiter
    (T_FROM + 1e-6, True),      # just after its start
    (T_TO - 3e-6, True),        # just before the window's end
    (T_TO + 1e-6, False),       # after it
])
def test_window_edges(at, counted):
    # the waveform runs on 10 us past the window's end
    r = cf.read_command(wave(vout=dip(at, 1.10), stop=T_TO + 10e-6), T_FROM, T_TO)
    assert r["carries"] is not counted
    assert r["err_pct"] == pytest.approx(100 * 0.1 / 1.2 if counted else 0.0, abs=1e-9)


def test_rdy_margin_and_fall():
    # RDY at 0.95 VRECT: 0.05 x 1.6 V above 0.9 VRECT
    r = cf.read_command(wave(vrect=lambda t: 1.6, rdy=lambda t, v: 0.95 * v), T_FROM, T_TO)
    assert r["rdy_margin"] == pytest.approx(0.08, rel=1e-9) and r["carries"]
    # RDY falls to 0.8 VRECT for 2 us in the window, VOUT untouched
    fell = cf.read_command(wave(rdy=lambda t, v: 0.8 * v if 1080e-6 <= t <= 1082e-6 else v), T_FROM, T_TO)
    assert fell["rdy_margin"] == pytest.approx(-0.1 * 1.80, rel=1e-9) and not fell["carries"]
    assert fell["err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_vrect_extremes_and_drift():
    # VRECT climbs 1 mV/us until the command, then falls to 1.5 V in it
    def vrect(t):
        if t < T_FROM:
            return 1.80 - (T_FROM - t) * 1e3
        return 1.5 if 1050e-6 <= t <= 1060e-6 else 1.80
    r = cf.read_command(wave(vrect=vrect), T_FROM, T_TO)
    # the means of 10 us windows 50 us apart
    assert r["drift_mv"] == pytest.approx(50.0, rel=1e-6)
    assert r["vrect_start"] == pytest.approx(1.795, rel=1e-6)
    assert r["vrect_min"] == pytest.approx(1.5) and r["vrect_max"] == pytest.approx(1.80)


@pytest.mark.parametrize("mangle", [
    lambda w: w.pop("rdy"),
    lambda w: w["vout"].__setitem__(5, float("nan")),
    lambda w: w["vrect"].__setitem__(5, "1.8"),
    lambda w: w["vout"].pop(),
    lambda w: w["time"].reverse(),
])
def test_garbled_waveform_fails(mangle):
    w = wave()
    mangle(w)
    with pytest.raises(FeedError):
        cf.read_command(w, T_FROM, T_TO)


@pytest.mark.parametrize("start, stop, t_from, t_to", [
    (T_FROM - 70e-6, T_TO, T_TO, T_FROM),             # window swapped
    (T_FROM - 30e-6, T_TO, T_FROM, T_TO),             # too little before the command
    (T_FROM - 70e-6, T_TO - 10e-6, T_FROM, T_TO),     # ends before the window
])
def test_window_outside_the_waveform_fails(start, stop, t_from, t_to):
    with pytest.raises(FeedError):
        cf.read_command(wave(start=start, stop=stop), t_from, t_to)


# search

def threshold(level, asked):
    def carries(feed):
        asked.append(feed)
        return feed >= level
    return carries


@pytest.mark.parametrize("level, least", [(1.3, 1.40625), (-3.7, -3.59375), (9.9, 10.0), (-9.95, -9.84375)])
def test_least_feed_on_the_grid(level, least):
    # 20 dB in 2^7 steps of 0.15625 dB: the first grid point at or above the level
    asked = []
    got, below = cf.least_feed(threshold(level, asked))
    assert got == pytest.approx(least, abs=1e-12)
    assert below == pytest.approx(least - 0.15625, abs=1e-12)
    assert asked[:2] == [10.0, -10.0] and len(asked) == 2 + cf.HALVINGS


def test_least_feed_resolution_follows_the_count():
    got, below = cf.least_feed(threshold(0.3, []), -8.0, 8.0, 4)
    assert (got, below) == (1.0, 0.0)


def test_no_feed_carries_fails():
    asked = []
    with pytest.raises(FeedError, match="no feed"):
        cf.least_feed(threshold(10.5, asked))
    assert asked == [10.0]


def test_every_feed_carries_fails():
    with pytest.raises(FeedError, match="every feed"):
        cf.least_feed(threshold(-12.0, []))


def test_a_falling_verdict_cannot_be_searched():
    # carried at low feeds only (a swapped sign): the high end fails first
    with pytest.raises(FeedError, match="no feed"):
        cf.least_feed(lambda feed: feed <= 1.3)


@pytest.mark.parametrize("answer", [1, None, "yes", 0.0])
def test_a_verdict_that_is_not_true_or_false_fails(answer):
    with pytest.raises(FeedError):
        cf.least_feed(lambda feed: answer)


@pytest.mark.parametrize("low, high, halvings", [(5.0, -5.0, 7), (0.0, 0.0, 7), (-10.0, 10.0, 0),
                                                 (-10.0, 10.0, 2.5), (float("nan"), 10.0, 7)])
def test_bad_range_or_count_fails(low, high, halvings):
    with pytest.raises(FeedError):
        cf.least_feed(threshold(0.0, []), low, high, halvings)


# rectifier's line

RECT = {"p1": -10.0, "p2": -6.0, "p3": -3.0, "p4": 0.0, "p5": 3.0, "p6": 6.0, "p7": 10.0,
        "isc1": 15e-6, "isc2": 90e-6, "isc3": 195e-6, "isc4": 350e-6, "isc5": 585e-6, "isc6": 930e-6,
        "isc7": 1.6e-3, "g1": 10e-6, "g2": 23e-6, "g3": 27e-6, "g4": 30e-6, "g5": 34e-6, "g6": 38e-6,
        "g7": 45e-6}


def test_norton_at_a_knot_and_between():
    assert cf.norton(RECT, 3.0) == pytest.approx((585e-6, 34e-6), rel=1e-9)
    # halfway in dBm: the geometric mean of the currents, the mean of the slopes
    isc, g = cf.norton(RECT, 1.5)
    assert isc == pytest.approx((350e-6 * 585e-6) ** 0.5, rel=1e-9)
    assert g == pytest.approx(32e-6, rel=1e-9)


# settling

def test_regulating_before_the_command():
    # VOUT 30 mV low 20 us before the command: settled, but not regulating
    r = cf.read_command(wave(vout=dip(T_FROM - 20e-6, 1.17)), T_FROM, T_TO)
    assert r["carries"] and not r["regulating"]
    assert cf.read_command(wave(), T_FROM, T_TO)["regulating"]


@pytest.mark.parametrize("drift, regulating, carries, verdict", [
    (0.0, True, True, True),
    (0.4, True, False, False),      # settled within 0.5 mV
    (-0.4, False, True, True),
    (3.0, False, True, False),      # moving, but VOUT out of its band before the command
    (-3.0, False, False, False),
])
def test_decide(drift, regulating, carries, verdict):
    assert cf.decide({"drift_mv": drift, "regulating": regulating, "carries": carries}) is verdict


@pytest.mark.parametrize("drift", [0.6, -0.6, 3.0])
def test_a_moving_rail_in_its_band_cannot_be_decided(drift):
    with pytest.raises(FeedError, match="undecided"):
        cf.decide({"drift_mv": drift, "regulating": True, "carries": False})


@pytest.mark.parametrize("reading", [
    {"regulating": True, "carries": True},
    {"drift_mv": float("nan"), "regulating": True, "carries": True},
    {"drift_mv": 0.0, "regulating": 1, "carries": True},
    {"drift_mv": 0.0, "regulating": True, "carries": "yes"},
])
def test_decide_garbled_fails(reading):
    with pytest.raises(FeedError):
        cf.decide(reading)


# records

def reading(pav, level):
    ok = pav >= level
    return {"pav": pav, "carries": ok, "regulating": True, "err_pct": 0.5 if ok else 3.1, "vrect_min": 1.5,
            "vrect_start": 1.85, "drift_mv": 0.0, "rdy_margin": 0.1, "clamp_ua": 300.0}


def record(corner="tt", commit="abc1234"):
    trail = [reading(p, 1.3) for p in (10.0, -10.0, 0.0, 5.0, 2.5, 1.25, 1.875, 1.5625, 1.40625)]
    loads = {label: {"least": 1.40625, "below": 1.25, "trail": trail} for label, _ in cf.LOADS}
    loads["300u"] = {"least": None, "below": None, "trail": [reading(10.0, 11.0)],
                     "failed": "undecided: no feed up to +10 carries the command"}
    check = None
    if corner == "tt":
        # the transistors carry from 2.0 dBm, the model from 1.3
        own = [reading(p, 2.0) for p in (1.40625, 3.90625, 2.65625, 2.03125, 1.71875, 1.875)]
        check = {"load": "100u", "least": own[0], "below": reading(1.25, 2.0),
                 "search": {"least": 2.03125, "below": 1.875, "trail": own}}
    return {"corner": corner, "commit": commit, "date": "2026-12-25", "loads": loads, "check": check}


def test_table_and_failures():
    rec = record()
    cf.check_record(rec)
    text = cf.table({"tt": rec})
    assert "| tt | 100uA | +1.41 | 300 | 0.50 |" in text
    assert "| tt | 300uA | none | | | | | | undecided: no feed up to +10 carries the command; at +10.00 dBm does not carry, VOUT 3.10 %" in text
    assert "| tt, 100uA | +1.41 | carries, VOUT 0.50 %" in text
    assert "| tt, 100uA | +1.25 | does not carry, VOUT 3.10 %" in text
    assert "Transistors' least feed at tt, 100uA: +2.03 dBm" in text
    assert cf.failures(rec) == ["tt 300uA: undecided: no feed up to +10 carries the command"]


def test_a_failed_transistor_search_is_a_failure():
    rec = record()
    rec["check"]["search"] = {"least": None, "below": None, "trail": [], "failed": "undecided: no feed up to +3.9"}
    cf.check_record(rec)
    assert cf.failures(rec)[-1] == "transistors' own search: undecided: no feed up to +3.9"


@pytest.mark.parametrize("mangle", [
    lambda r: r["loads"]["10u"].__setitem__("below", 1.0),          # not a step below
    lambda r: r["loads"]["10u"].__setitem__("least", 1.5625),       # not carried in its trail
    lambda r: r["check"]["search"].__setitem__("below", 1.71875),   # the transistors' search
    lambda r: r["check"]["search"]["trail"].pop(),
    lambda r: r["loads"]["10u"].pop("trail"),
    lambda r: r["loads"]["300u"].pop("failed"),                     # no figure and no reason
    lambda r: r.__setitem__("corner", "typical"),
    lambda r: r["loads"].pop("100u"),
])
def test_garbled_record_fails(mangle):
    rec = record()
    mangle(rec)
    with pytest.raises(FeedError):
        cf.check_record(rec)


def test_load_folders(tmp_path):
    for corner in ("tt", "ss_cold"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / cf.RESULT).write_text(json.dumps(record(corner)))
    (tmp_path / "ff_hot").mkdir()
    got, missing = cf.load([str(tmp_path / c) for c in ("tt", "ss_cold", "ff_hot")])
    assert sorted(got) == ["ss_cold", "tt"] and list(missing) == [str(tmp_path / "ff_hot")]
    # a corner on other sources
    (tmp_path / "ff_hot" / cf.RESULT).write_text(json.dumps(record("ff_hot", commit="def5678")))
    with pytest.raises(FeedError, match="different sources"):
        cf.load([str(tmp_path / c) for c in ("tt", "ss_cold", "ff_hot")])
    (tmp_path / "ff_hot" / cf.RESULT).write_text("{not json")
    with pytest.raises(FeedError):
        cf.load([str(tmp_path / "ff_hot")])
