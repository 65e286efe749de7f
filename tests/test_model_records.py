"""Known answers for the model's records and trim yield (model/records.py, model/yield_.py)."""
import json
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from model import fit, records, yield_
from model.fit import FitError
from model.records import RecordError
from model.yield_ import YieldError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


# turn-on

def ramp(slope_v_per_us, stop_us=10, step_us=1.0):
    times = [k * step_us * 1e-6 for k in range(int(stop_us / step_us) + 1)]
    return times, [slope_v_per_us * t * 1e6 for t in times]


def test_turn_on_of_a_ramp():
    # 0.15 V/us, clipped at 1.20 V: the band's lower edge, 1.176 V, at 7.84 us
    times, vout = ramp(0.15)
    vout = [min(v, 1.2) for v in vout]
    first, settled = records.turn_on(times, vout)
    assert first == pytest.approx(7.84e-6, rel=1e-9)
    assert settled == pytest.approx(7.84e-6, rel=1e-9)
    # twice the slope, half the time
    times, vout = ramp(0.30)
    first, _ = records.turn_on(times, [min(v, 1.2) for v in vout])
    assert first == pytest.approx(3.92e-6, rel=1e-9)


def test_turn_on_from_above_and_a_dip():
    times = [k * 1e-6 for k in range(6)]
    # from above: 1.30 to 1.20 V, the upper edge 1.224 V at 0.76 us
    first, settled = records.turn_on(times, [1.30, 1.20, 1.20, 1.10, 1.20, 1.20])
    assert first == pytest.approx(0.76e-6, rel=1e-9)
    # the dip to 1.10 V leaves the band; back at 1.176 V, 3.76 us
    assert settled == pytest.approx(3.76e-6, rel=1e-9)


def test_turn_on_never_or_left():
    times = [k * 1e-6 for k in range(4)]
    assert records.turn_on(times, [0.0, 0.5, 1.0, 1.1]) == (None, None)
    first, settled = records.turn_on(times, [0.0, 1.2, 1.2, 1.0])
    assert first == pytest.approx(1e-6 * 1.176 / 1.2, rel=1e-9) and settled is None


def test_turn_on_band_edge_counts_as_in():
    times = [0.0, 1e-6]
    assert records.turn_on(times, [0.0, 1.176])[0] == pytest.approx(1e-6)


@pytest.mark.parametrize("times, vout", [
    ([0.0, 1e-6], [0.0]),
    ([1e-6, 0.0], [0.0, 1.2]),
    ([0.0, 1e-6], [0.0, float("nan")]),
    ([0.0], [1.2]),
    ([0.0, 1e-6], [0.0, "1.2"]),
])
def test_turn_on_garbled_fails(times, vout):
    with pytest.raises(RecordError):
        records.turn_on(times, vout)


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 0 0.1 0 1.5 0 0\n 1e-6 1.2 1e-6 1.8 1e-6 1.8\n")
    wave = records.read_wrdata(str(path), ("vout", "vrect", "rdy"))
    assert wave["time"] == [0.0, 1e-6]
    assert wave["vout"] == [0.1, 1.2] and wave["vrect"] == [1.5, 1.8] and wave["rdy"] == [0.0, 1.8]


@pytest.mark.parametrize("text", ["", " 0 0.1 0 1.5\n", " 0 0.1 0 1.5 0 x\n", " 0 nan 0 1.5 0 0\n"])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        records.read_wrdata(str(path), ("vout", "vrect", "rdy"))
    with pytest.raises(RecordError):
        records.read_wrdata(str(tmp_path / "missing.txt"), ("vout",))


# regulation edge

def test_regulation_edge_in_either_order():
    points = [(-10, 0.2), (-9, 1.0), (-8, 1.19), (-7, 1.20), (-6, 1.201)]
    assert records.regulation_edge(points) == -8
    assert records.regulation_edge(list(reversed(points))) == -8
    # a point out of the band above the edge moves it up
    points = [(-8, 1.19), (-7, 1.23), (-6, 1.20)]
    assert records.regulation_edge(points) == -6
    assert records.regulation_edge(list(reversed(points))) == -6
    assert records.regulation_edge([(-1, 1.20), (0, 1.10)]) is None


@pytest.mark.parametrize("points", [[], [(0, float("nan"))], [(0, 1.2), (0, 1.2)], [(0, None)]])
def test_regulation_edge_garbled_fails(points):
    with pytest.raises(RecordError):
        records.regulation_edge(points)


# gathering

def record(corner, vout=1.2, first=10.0, transistors=()):
    return {"corner": corner,
            "vout": {label: [{"pav": p, "vout": vout, "vrect": 1.8, "rdy": 1.8} for p in records.POWERS]
                     for label, _ in records.LOADS},
            "turn_on": [{"pav": p, "first_us": first, "settled_us": first, "rdy_us": 5.0} for p in records.POWERS],
            "transistors": list(transistors)}


def write(tmp_path, rec, name=None):
    folder = tmp_path / (name or rec["corner"]) / "spec" / "model_records" / rec["corner"]
    folder.mkdir(parents=True)
    (folder / records.RESULT).write_text(json.dumps(rec))
    return str(tmp_path / (name or rec["corner"]))


def test_gather_table(tmp_path):
    trans = [{"pav": 0.0, "vout": 1.195, "vrect": 1.8, "note": "two presets agree"}]
    folders = [write(tmp_path, record("tt", transistors=trans)), write(tmp_path, record("ss_cold", first=20.0)),
               write(tmp_path, record("ff_hot", vout=1.0, first=None))]
    recs, missing = records.load(folders)
    assert missing == {} and records.problems(recs, missing) == []
    text = records.table(recs)
    assert "| +0 | 1.2000 / 1.2000 / 1.2000 | 1.2000 / 1.2000 / 1.2000 | 1.0000 / 1.0000 / 1.0000 |" in text
    assert "| +0 | 10.00, 10.00 | 20.00, 20.00 | not within 2 % |" in text
    # model 1.2000 V against transistors 1.1950 V
    assert "| tt | +0 | 1.2000 | 1.1950 | +5.0 |" in text
    assert "| ff_hot | none | none | none |" in text


def test_gather_failed_transistor_point_is_listed(tmp_path):
    trans = [{"pav": 3.0, "vout": None, "vrect": None, "note": "failed: ngspice failed"},
             {"pav": 0.0, "vout": 1.19, "vrect": 1.8, "note": "at the clamp"}]
    folders = [write(tmp_path, record("tt", transistors=trans)), write(tmp_path, record("ss_cold")),
               write(tmp_path, record("ff_hot"))]
    recs, missing = records.load(folders)
    assert records.problems(recs, missing) == ["transistor point tt +3 dBm: failed: ngspice failed"]
    assert "| tt | +3 | 1.2000 | none | none | failed: ngspice failed |" in records.table(recs)
    trans[0]["note"] = ""
    with pytest.raises(RecordError):
        records.load([write(tmp_path, record("tt", transistors=trans), name="quiet")])


def test_gather_missing_corner_is_listed_with_its_reason(tmp_path):
    tt, ff = write(tmp_path, record("tt")), write(tmp_path, record("ff_hot"))
    failed = tmp_path / "ss" / "spec" / "model_records" / "ss_cold"
    failed.mkdir(parents=True)
    (failed / "command.log").write_text("# compiled\nmodel records failed: RDY low\n")
    recs, missing = records.load([tt, str(tmp_path / "ss"), str(tmp_path / "none")])
    assert sorted(recs) == ["tt"]
    assert missing == {str(tmp_path / "ss"): "model records failed: RDY low", str(tmp_path / "none"): "not run"}
    trouble = records.problems(recs, missing)
    assert "no record at ss_cold" in trouble and "no record at ff_hot" in trouble and len(trouble) == 4
    # the table holds the corners that have a record
    assert "| Power (dBm) | tt VOUT (V) 10 / 100 / 300 uA |" in records.table(recs)
    with pytest.raises(RecordError):
        records.table({})
    recs, _ = records.load([tt, ff])
    assert records.problems(recs, {}) == ["no record at ss_cold"]


def test_gather_garbled_fails(tmp_path):
    bad = record("ff_hot")
    del bad["vout"]["100u"][3]
    with pytest.raises(RecordError):
        records.load([write(tmp_path, bad)])
    tt = write(tmp_path, record("tt"))
    with pytest.raises(RecordError):
        records.load([tt, write(tmp_path, record("tt"), name="again")])
    (tmp_path / "junk" / "x").mkdir(parents=True)
    (tmp_path / "junk" / "x" / records.RESULT).write_text("{not json")
    with pytest.raises(RecordError):
        records.load([str(tmp_path / "junk")])


# one mismatch sample

def sample_figs():
    with open(os.path.join(CASES, "ref_sample.log")) as f:
        return fit.figures(f.read())


def test_sample_params_from_a_recorded_run():
    p = yield_.sample_params(sample_figs())
    # worked from the readings: VREF line (0.594004 - 0.592927) / 0.3 V,
    # code 16 at 1.59972 V moved to 1.6 V, the steps as differences
    assert p["kline"] == pytest.approx(0.00359, rel=1e-6)
    assert p["vmid"] == pytest.approx(0.593586 + 0.00359 * 0.00028, rel=1e-9)
    assert p["s0"] == pytest.approx(0.597166 - 0.593586, rel=1e-9)
    assert p["s4"] == pytest.approx(0.593586 - 0.536099, rel=1e-9)   # sign: code 0 is lower
    assert p["gain"] == pytest.approx(1.18552 / 0.593586, rel=1e-9)
    assert p["ldo_kline"] == pytest.approx((1.18624 - 1.18434) / 0.3 - p["gain"] * 0.00359, rel=1e-6)
    # the quadratic through VREF at -20, 27 and 85 C, about 27 C
    assert p["tc1"] == pytest.approx(-4.787e-5, rel=1e-3)
    assert p["tc2"] == pytest.approx(-3.901e-7, rel=1e-3)


def test_sample_params_missing_or_not_started_fails():
    figs = sample_figs()
    less = {k: v for k, v in figs.items() if k != "vout_line_2"}
    with pytest.raises((YieldError, FitError)):
        yield_.sample_params(less)
    dead = dict(figs, rdy_line_0=0.0)
    with pytest.raises(YieldError):
        yield_.sample_params(dead)
    with pytest.raises((YieldError, FitError)):
        yield_.sample_params(dict(figs, vref_code_1=0.5))     # bit 0 lowers VREF


# spread and draws

def parts_of(rows):
    return [dict(zip(yield_.PARAMS, row)) for row in rows]


def test_spread_known_mean_and_covariance():
    base = np.arange(1, len(yield_.PARAMS) + 1, dtype=float)
    rows = [base + d for d in (-1.0, 0.0, 1.0)]
    mean, cov = yield_.spread(parts_of(rows))
    assert mean == pytest.approx(base)
    # every parameter moves together by -1, 0, +1: variance 1, covariance 1
    assert cov == pytest.approx(np.ones((len(base), len(base))))


def test_spread_too_few_or_garbled_fails():
    rows = [np.ones(len(yield_.PARAMS))] * 3
    with pytest.raises(YieldError):
        yield_.spread(parts_of(rows[:2]))
    bad = parts_of(rows)
    del bad[1]["tc1"]
    with pytest.raises(YieldError):
        yield_.spread(bad)
    bad = parts_of(rows)
    bad[0]["gain"] = float("nan")
    with pytest.raises(YieldError):
        yield_.spread(bad)


def test_draws_follow_the_spread_and_repeat():
    n = len(yield_.PARAMS)
    mean = np.linspace(1.0, 2.0, n)
    cov = np.diag(np.full(n, 0.01))
    cov[0, 1] = cov[1, 0] = -0.008       # anticorrelated pair
    first = yield_.draw(mean, cov, 4000, 7)
    assert first == yield_.draw(mean, cov, 4000, 7)
    assert first != yield_.draw(mean, cov, 4000, 8)
    data = np.array([[p[name] for name in yield_.PARAMS] for p in first])
    assert data.mean(axis=0) == pytest.approx(mean, abs=0.01)
    assert data.std(axis=0) == pytest.approx(np.full(n, 0.1), rel=0.05)
    assert np.corrcoef(data[:, 0], data[:, 1])[0, 1] == pytest.approx(-0.8, abs=0.03)


def test_draws_garbled_fails():
    n = len(yield_.PARAMS)
    with pytest.raises(YieldError):
        yield_.draw(np.zeros(n - 1), np.eye(n), 10, 1)
    with pytest.raises(YieldError):
        yield_.draw(np.zeros(n), np.eye(n), 0, 1)


def test_draw_cards_name_each_part():
    part = dict(zip(yield_.PARAMS, (0.61, 1e-3, 2e-3, 4e-3, 8e-3, 16e-3, 1e-5, -1e-7, 2e-3, 1.99, -1e-3)))
    text = yield_.draw_cards({"vstart": 1.2, "tfit": -20.0}, {"gloop": 5.0}, part, 7)
    ref, ldo = text.splitlines()
    assert ref.startswith(".model nh_ref_7 nh_reference ") and ldo.startswith(".model nh_ldo_7 nh_ldo ")
    assert {"vmid=0.61", "tfit=27", "vstart=1.2", "kline=0.002"} <= set(ref.split())
    assert {"gain=1.99", "kline=-0.001", "gloop=5"} <= set(ldo.split())


# verdicts

def test_judge_worst_with_sign_in_either_order():
    readings = [1.20, 1.212, 1.185]    # +1.0 % and -1.25 %
    assert yield_.judge(readings) == pytest.approx((1.25, -1.25))
    assert yield_.judge(list(reversed(readings))) == pytest.approx((1.25, -1.25))
    assert yield_.judge([1.185, 1.218]) == pytest.approx((1.5, 1.5))


def test_judge_garbled_fails():
    from trim.procedure import TrimError
    with pytest.raises(TrimError):
        yield_.judge([])
    with pytest.raises(TrimError):
        yield_.judge([1.2, float("nan")])


def part(verdict="pass", worst=0.5, code=16, vout16=1.2):
    return {"vout16": vout16, "verdict": verdict, "code": code, "worst_pct": worst,
            "worst_signed_pct": None if worst is None else -worst}


def test_summarize_counts_and_worst_in_either_order():
    parts = [part(worst=0.5, vout16=1.188), part(worst=2.5, vout16=1.212), part("fail", worst=1.0),
             part("refused", worst=None, code=None, vout16=0.6)]
    for order in (parts, list(reversed(parts))):
        s = yield_.summarize(order)
        assert (s["pass"], s["fail"], s["refused"], s["good"]) == (2, 1, 1, 1)
        assert s["yield_pct"] == pytest.approx(25.0)
        assert s["worst_pct"] == pytest.approx(2.5) and s["worst_signed_pct"] == pytest.approx(-2.5)
        assert s["pretrim_min_pct"] == pytest.approx(-50.0) and s["pretrim_max_pct"] == pytest.approx(1.0)
        assert s["worst_pass_signed_pct"] == pytest.approx(-2.5)
    # the row's edge: exactly 2 % is within
    assert yield_.summarize([part(worst=2.0)])["good"] == 1


def test_summarize_garbled_fails():
    with pytest.raises(YieldError):
        yield_.summarize([])
    with pytest.raises(YieldError):
        yield_.summarize([part(verdict="maybe")])
    with pytest.raises(YieldError):
        yield_.summarize([part(worst=None)])          # trimmed, never judged
    with pytest.raises(YieldError):
        yield_.summarize([part(vout16=float("nan"))])


def stored(corner):
    # four parts: VOUT before trim -1, +1, -2 and -9 % (mean -2.75 %); two pass,
    # one within 2 %; one fails; one is refused with a code, 2.2 % off
    parts = [part(worst=0.5, vout16=1.188), part(worst=2.1, vout16=1.212), part("fail", worst=1.0, vout16=1.176),
             part("refused", worst=2.2, code=31, vout16=1.092)]
    return {"summary": {"corner": corner, "samples": 20, "sample_pretrim_mean_pct": -0.5,
                        "sample_pretrim_sigma_pct": 0.8}, "parts": parts}


def test_yield_table_and_missing_corner(tmp_path):
    for corner in ("tt", "ff_hot"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "yield.json").write_text(json.dumps(stored(corner)))
    (tmp_path / "ss").mkdir()
    (tmp_path / "ss" / "command.log").write_text("yield failed: RDY low\n")
    found, missing = yield_.load([str(tmp_path / "tt"), str(tmp_path / "ss"), str(tmp_path / "ff_hot")])
    assert sorted(found) == ["ff_hot", "tt"] and missing == {str(tmp_path / "ss"): "yield failed: RDY low"}
    text = yield_.table(found)
    sigma = float(np.std([-1.0, 1.0, -2.0, -9.0], ddof=1))
    assert (f"| tt | 20 | 4 | -0.500 %, 0.800 % | -2.750 %, {sigma:.3f} %, -9.00 to +1.00 % | 2 | 1 | 1 | 1 | 25.00 % "
            "| -2.100 % | -2.200 % (part 3) |") in text
    assert "ss_cold" not in text
    with pytest.raises(YieldError):
        yield_.gather([str(tmp_path / "tt"), str(tmp_path / "ss"), str(tmp_path / "ff_hot")])


def test_yield_table_garbled_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "yield.json").write_text("[]")
    with pytest.raises(YieldError):
        yield_.load([str(tmp_path / "tt")])
    with pytest.raises(YieldError):
        yield_.table({})


# one batch through ngspice and the model

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if not shutil.which("openvaf"):
        pytest.fail("openvaf is not installed")
    out = tmp_path_factory.mktemp("osdi")
    paths = []
    for name in ("reference", "ldo"):
        target = out / f"{name}.osdi"
        subprocess.run(["openvaf", os.path.join(ROOT, "model", f"{name}.va"), "-o", str(target)],
                       check=True, capture_output=True)
        paths.append(str(target))
    return paths


def test_batch_trims_and_judges_known_parts(osdi, tmp_path):
    steps = (3.6e-3, 7.2e-3, 14.4e-3, 28.8e-3, 57.6e-3)
    ref = {"vstart": 1.0, "vhead": 0.9, "whead": 0.03}
    ldo = {"gloop": 1.0}

    def p(vmid, tc1=0.0):
        return dict(zip(yield_.PARAMS, (vmid, *steps, tc1, 0.0, 0.0, 2.0, 0.0)))

    # 1.20 V at code 16; 1.18 V, three steps of 7.2 mV up to code 19; 0.60 V,
    # refused; 1.20 V with VREF 1 % up at 85 C
    parts = [p(0.6), p(0.59), p(0.3), p(0.6, tc1=1e-2 / 58)]
    job = {"folder": str(tmp_path), "osdi": osdi, "count": len(parts),
           "cards": "".join(yield_.draw_cards(ref, ldo, x, k) for k, x in enumerate(parts))}
    (tmp_path / "job.json").write_text(json.dumps(job))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "model", "yield_.py"), "batch",
                        str(tmp_path / "job.json"), str(tmp_path / "out.json")], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    got = json.loads((tmp_path / "out.json").read_text())
    assert [g["verdict"] for g in got] == ["pass", "pass", "refused", "pass"]
    assert [g["code"] for g in got] == [16, 19, None, 16]
    assert got[0]["vout16"] == pytest.approx(1.2, abs=1e-3)
    assert got[1]["verified"] == pytest.approx(1.18 + 3 * 7.2e-3, abs=1e-3)
    assert got[2]["worst_pct"] is None
    assert got[3]["worst_signed_pct"] == pytest.approx(1.0, abs=0.05)
    assert abs(got[0]["worst_pct"]) < 0.1


def test_batch_with_a_bad_card_fails(osdi, tmp_path):
    job = {"folder": str(tmp_path), "osdi": osdi, "count": 1, "cards": ".model nh_ref_0 nh_reference vmid=0.6\n"}
    (tmp_path / "job.json").write_text(json.dumps(job))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "model", "yield_.py"), "batch",
                        str(tmp_path / "job.json"), str(tmp_path / "out.json")], capture_output=True, text=True)
    assert r.returncode != 0
    assert not (tmp_path / "out.json").exists()


def test_gather_failed_model_points_are_listed_and_shown():
    rec = record("tt")
    low = rec["vout"]["100u"]
    for r in low:
        r["vout"] = 1.2 if r["pav"] >= -4 else 0.3
    low[4] = {"pav": -6.0, "vout": None, "vrect": None, "rdy": None, "failed": "timestep too small"}
    rec["turn_on"][4] = {"pav": -6.0, "first_us": None, "settled_us": None, "rdy_us": None, "failed": "timestep"}
    records.check(rec)
    recs = {"tt": rec}
    assert records.problems(recs, {}) == ["no record at ss_cold", "no record at ff_hot",
                                          "model point tt -6 dBm 100uA: timestep too small",
                                          "model onset tt -6 dBm: timestep"]
    text = records.table(recs)
    assert "| -6 | 1.2000 / failed / 1.2000 |" in text and "| -6 | model failed |" in text
    # a failed point below the edge leaves it; one at or above it makes it unknown
    assert "| tt | -10 | -4 | -10 |" in text
    low[8] = {"pav": -2.0, "vout": None, "vrect": None, "rdy": None, "failed": "x"}
    assert records.edge_of(low).startswith("unknown")
    # a failed point without its reason is garbled
    low[8]["failed"] = ""
    with pytest.raises(RecordError):
        records.check(rec)
