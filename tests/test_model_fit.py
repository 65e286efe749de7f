"""Known answers for the model's fitting (model/fit.py)."""
import math

import numpy as np
import pytest

from model import fit
from model.fit import FitError


# bench output

def test_figures_reads_lines_and_skips_comments():
    text = "# a comment\nvout = 1.2\nrdy_0 = 1.6e+00 V\nnoise line\n"
    assert fit.figures(text) == {"vout": 1.2, "rdy_0": 1.6}


@pytest.mark.parametrize("text", ["vout = abc\n", "vout = nan\n", "vout = \n", "vout = inf\n"])
def test_figures_garbled_fails(text):
    with pytest.raises(FitError):
        fit.figures(text)


def test_series_in_order_and_missing_fails():
    figs = {"a_0": 1.0, "b_0": 2.0, "a_1": 3.0, "b_1": 4.0}
    assert fit.series(figs, "a", "b") == [{"a": 1.0, "b": 2.0}, {"a": 3.0, "b": 4.0}]
    with pytest.raises(FitError):
        fit.series({"a_0": 1.0}, "a", "b")
    with pytest.raises(FitError):
        fit.series({}, "a")


def test_amplitude_of_0_dbm_into_50_ohm():
    # 1 mW available: V = sqrt(8 R P) = 0.632 V open-circuit peak
    assert fit.amplitude(0.0) == pytest.approx(0.63246, rel=1e-4)
    assert fit.amplitude(3.0) / fit.amplitude(0.0) == pytest.approx(10 ** 0.15, rel=1e-9)


# rectifier

def rect_points(isc=lambda p: 350e-6 * 10 ** (p / 10), g=lambda p: 30e-6 + p * 1e-6):
    return {p: [(v, isc(p) - g(p) * v) for v in (0.8, 1.4, 2.0)] for p in fit.KNOTS_DBM}


def test_rectifier_knots_recovered():
    params = fit.fit_rectifier(rect_points())
    assert params["isc4"] == pytest.approx(350e-6, rel=1e-9)
    assert params["g4"] == pytest.approx(30e-6, rel=1e-9)   # sign: current falls with VRECT
    assert params["isc5"] == pytest.approx(350e-6 * 10 ** 0.3, rel=1e-9)
    assert params["p1"] == -10.0 and params["p7"] == 10.0


def test_rectifier_interpolates_isc_in_log():
    params = fit.fit_rectifier(rect_points())
    # between -3 and 0 dBm, the middle is the geometric mean of the knots
    mid = fit.rectifier_current(params, -1.5, 0.0)
    assert mid == pytest.approx(math.sqrt(params["isc3"] * params["isc4"]), rel=1e-9)
    # at a knot, the line of that knot
    assert fit.rectifier_current(params, 0.0, 1.0) == pytest.approx(350e-6 - 30e-6, rel=1e-9)


def test_rectifier_missing_knot_or_negative_current_fails():
    points = rect_points()
    del points[3.0]
    with pytest.raises(FitError):
        fit.fit_rectifier(points)
    with pytest.raises(FitError):
        fit.fit_rectifier(rect_points(isc=lambda p: -1e-6))


# reference code and temperature

def ref_figs(mid=0.6, steps=(1.8e-3, 3.6e-3, 7.2e-3, 14.4e-3, 28.8e-3), tc1=50e-6, tc2=-2e-6, tc=27.0):
    s0, s1, s2, s3, s4 = steps
    codes = {16: mid, 17: mid + s0, 18: mid + s1, 20: mid + s2, 24: mid + s3, 0: mid - s4}
    figs = {}
    for k, (c, v) in enumerate(codes.items()):
        figs.update({f"code_{k}": c, f"vref_code_{k}": v, f"rdy_code_{k}": 1.6})
    for k, t in enumerate((-20.0, 27.0, 85.0)):
        dt = t - tc
        figs.update({f"temp_{k}": t, f"vref_temp_{k}": mid * (1 + tc1 * dt + tc2 * dt * dt),
                     f"rdy_temp_{k}": 1.6})
    return figs


@pytest.mark.parametrize("tc", [27.0, -20.0, 85.0])
def test_reference_steps_and_temperature_recovered(tc):
    params = fit.fit_ref_code(ref_figs(tc=tc), tc)
    assert params["s0"] == pytest.approx(1.8e-3, rel=1e-6)
    assert params["s4"] == pytest.approx(28.8e-3, rel=1e-6)
    assert params["tc1"] == pytest.approx(50e-6, rel=1e-6)
    assert params["tc2"] == pytest.approx(-2e-6, rel=1e-6)


def test_reference_unstarted_or_missing_code_fails():
    figs = ref_figs()
    figs["vref_code_2"] = 0.01
    with pytest.raises(FitError):
        fit.fit_ref_code(figs, 27.0)
    figs = ref_figs()
    figs["code_3"] = 21          # code 20 never read
    with pytest.raises(FitError):
        fit.fit_ref_code(figs, 27.0)
    with pytest.raises(FitError):
        fit.fit_ref_code(ref_figs(steps=(-1.8e-3, 3.6e-3, 7.2e-3, 14.4e-3, 28.8e-3)), 27.0)


# supply bench: reference, LDO, pass device

TRUE = dict(vmid=0.6, kline=3e-3, vhead=0.85, whead=0.05, gain=2.0, ldo_kline=1e-3, rdiv=186e3,
            ldo_iq0=10e-6, ldo_giq=2e-6, ispec=2e-6, vtp=0.8, nslope=1.3)
LEVELS = (1.6, 1.75, 1.45, 1.3, 1.2, 1.1, 1.05, 1.0)


def synthetic_supply(rl, t=TRUE):
    rows = []
    for v in LEVELS:
        vref = (t["vmid"] + t["kline"] * (v - 1.6)) / (1 + math.exp(-(v - t["vhead"]) / t["whead"]))
        target = t["gain"] * vref + t["ldo_kline"] * (v - 1.6)
        def need(vo):
            return vo / rl + vo / t["rdiv"]
        cap = fit.pass_current(v, target, t["ispec"], t["vtp"], t["nslope"])
        if cap >= need(target):
            vout = target
        else:
            lo, hi = 0.0, target
            for _ in range(200):
                mid = (lo + hi) / 2
                ok = fit.pass_current(v, mid, t["ispec"], t["vtp"], t["nslope"]) >= need(mid)
                lo, hi = (mid, hi) if ok else (lo, mid)
            vout = lo
        rows.append(dict(vrect=v, vout=vout, vref=vref, rdy=v,
                         ibg=6e-6 + 1e-6 * (v - 1.6), ilim=2.4e-6 + 0.5e-6 * (v - 1.6),
                         ildo=need(vout) + t["ldo_iq0"] + t["ldo_giq"] * (v - 1.6)))
    return rows


@pytest.mark.parametrize("order", [(120e3, 12e3, 4e3), (4e3, 120e3, 12e3)])
def test_supply_fit_recovers_reference_and_ldo(order):
    runs = {rl: synthetic_supply(rl) for rl in order}
    ref, ldo, lim = fit.fit_supply(runs)
    assert ref["vmid"] == pytest.approx(0.6 / (1 + math.exp(-(1.6 - 0.85) / 0.05)), rel=1e-4)
    assert ldo["gain"] == pytest.approx(2.0, rel=1e-4)
    assert ldo["rdiv"] == pytest.approx(186e3, rel=0.02)
    assert ldo["iq0"] == pytest.approx(10e-6, rel=0.02)
    assert ref["iq0"] == pytest.approx(6e-6, rel=1e-6)
    assert ref["giq"] == pytest.approx(1e-6, rel=1e-6)
    assert lim["iq0"] == pytest.approx(2.4e-6, rel=1e-6)
    assert ldo["vtp"] == pytest.approx(0.8, abs=0.03)
    # the fitted pass device carries the rows' current in dropout within 10 %
    for r in runs[4e3]:
        if r["vout"] < 1.1:
            cur = fit.pass_current(r["vrect"], r["vout"], ldo["ispec"], ldo["vtp"], ldo["nslope"])
            assert cur == pytest.approx(r["vout"] / 4e3 + r["vout"] / 186e3, rel=0.1)


def test_supply_fit_drops_low_rdy_levels_and_refuses_one_load():
    runs = {rl: synthetic_supply(rl) for rl in (120e3, 12e3, 4e3)}
    # RDY low at the lowest level: that level is left out, the fit stands
    for rows in runs.values():
        rows[-1]["rdy"] = 0.0
    ref, ldo, lim = fit.fit_supply(runs)
    assert ldo["gain"] == pytest.approx(2.0, rel=1e-4)
    # RDY low at 1.6 V: no started level to fit VREF at
    runs[120e3][0]["rdy"] = 0.0
    with pytest.raises(FitError):
        fit.fit_supply(runs)
    with pytest.raises(FitError):
        fit.fit_supply({4e3: synthetic_supply(4e3)})


# clamp

def clamp_rows(feeds, rl=12e3, kclamp=3.08, rfine=6.0, vref=0.6):
    ref = dict(iq0=6e-6, giq=0.0)
    ldo = dict(iq0=10e-6, giq=0.0, rdiv=186e3)
    lim = dict(iq0=2.4e-6, giq=0.0)
    rows = []
    for feed in feeds:
        shunt = feed - 1.2 / rl - (6e-6 + 10e-6 + 2.4e-6 + 1.2 / 186e3)
        rows.append(dict(vrect=kclamp * vref + rfine * shunt, vout=1.2, vref=vref, rdy=1.8))
    return rows, ref, ldo, lim


@pytest.mark.parametrize("feeds", [(5e-4, 1e-3, 2e-3), (2e-3, 5e-4, 1e-3)])
def test_clamp_fit_recovers_level_and_resistance(feeds):
    rows, ref, ldo, lim = clamp_rows(feeds)
    out = fit.fit_clamp(rows, feeds, 12e3, ref, ldo, lim)
    assert out["kclamp"] == pytest.approx(3.08, rel=1e-6)
    assert out["rfine"] == pytest.approx(6.0, rel=1e-6)


def test_clamp_fit_refuses_low_rdy_and_count():
    feeds = (5e-4, 1e-3, 2e-3)
    rows, ref, ldo, lim = clamp_rows(feeds)
    with pytest.raises(FitError):
        fit.fit_clamp(rows[:2], feeds, 12e3, ref, ldo, lim)
    rows[1]["rdy"] = 0.1
    with pytest.raises(FitError):
        fit.fit_clamp(rows, feeds, 12e3, ref, ldo, lim)


# start-up

def test_two_pole_time_known_answers():
    # equal lags: 1 - (1 + x) exp(-x) = 0.98 at x = 5.834
    assert fit.two_pole_time(1e-6, 1e-6) == pytest.approx(5.834e-6, rel=1e-3)
    # one lag alone: tau ln 50
    assert fit.two_pole_time(1e-6, 1e-12) == pytest.approx(1e-6 * math.log(50), rel=1e-3)
    # symmetric in its lags
    assert fit.two_pole_time(1e-6, 3e-6) == pytest.approx(fit.two_pole_time(3e-6, 1e-6), rel=1e-9)


def onset_figs(feed, cstore=40e-12, delay_us=2.0 + 3.0 * math.log(2), turn_on_us=12.0):
    """An onset whose stall is 0.8 V + 0.1 V ln(I / 1 mA) and whose coarse
    level grows as 0.05 V (exp(t / tg) - 1), tg = 2 us (1 mA / I)^0.4."""
    t04 = cstore * 0.4 / feed * 1e6
    stall = 0.8 + 0.1 * math.log(feed / 1e-3)
    tg = 2.0 * (1e-3 / feed) ** 0.4

    def at(level):
        if level <= stall:                       # the first rise, a ramp
            return t04 * level / 0.4
        return tg * math.log1p((level - stall) / 0.05)
    before = 1.6 + 100 * feed
    figs = {"t04_us": t04, "vrect_stall": stall, "vrect_before_rdy": before,
            "reach_us": at(before - 0.01), "hand_half_us": 30.0,
            "vrect_after_rdy": before - 0.06, "vrect_end": 1.85}
    figs.update({f"cross_{k}": at(level) for k, level in enumerate(fit.CROSS_LEVELS)})
    figs["tref_us"] = at(1.1) + delay_us             # armed at 1.1 V
    figs["tref98_us"] = figs["tref_us"] + 3.0 * math.log(25.0)   # the core's lag 3 us
    figs["rdy_us"] = figs["tref_us"] + 11.8
    figs["turn_on_us"] = figs["tref_us"] + turn_on_us
    return figs


def test_growth_known_answer():
    seed, tg = 0.05, 2e-6
    def t(u):
        return tg * math.log1p(u / seed)
    assert fit.growth(0.2, t(0.2), 0.8, t(0.8)) == pytest.approx((seed, tg), rel=1e-6)
    with pytest.raises(FitError):
        fit.growth(0.8, t(0.8), 0.2, t(0.2))      # swapped
    with pytest.raises(FitError):
        fit.growth(0.2, 1e-6, 0.8, 1.001e-6)      # faster than any exponential


@pytest.mark.parametrize("feeds", [(5e-4, 2e-3), (2e-3, 5e-4)])
def test_onset_fit_known_answers(feeds):
    ref = dict(iq0=6e-6, giq=0.0, vmid=0.6)
    ldo = dict(iq0=10e-6, giq=0.0, rdiv=186e3, gain=2.0)
    lim = dict(iq0=2.4e-6, giq=0.0)
    runs = {f: onset_figs(f) for f in feeds}
    store, start, settle, coarse = fit.fit_onset(runs, 12e3, ref, ldo, lim, 1.1)
    assert store["cstore"] == pytest.approx(40e-12, rel=1e-6)
    assert start["vstart"] == 1.1
    assert start["tstart"] == pytest.approx(3e-6, rel=1e-6)
    assert start["tarm"] * math.log(2) == pytest.approx(2e-6, rel=1e-6)
    assert start["trdy"] * math.log(2) == pytest.approx(11.8e-6, rel=1e-6)
    assert coarse["nbase"] == pytest.approx(0.1, rel=1e-6)
    assert coarse["vbase"] == pytest.approx(0.8, rel=1e-6)
    assert coarse["useed"] == pytest.approx(0.05, rel=1e-4)
    assert coarse["agrow"] == pytest.approx(0.4, rel=1e-4)
    assert coarse["tgrow"] == pytest.approx(2e-6, rel=1e-4)
    assert coarse["rcoarse"] == pytest.approx(100.0, rel=1e-6)
    assert coarse["vcut"] == pytest.approx(0.06, rel=1e-6)
    half = [((1.6 + 100 * f + 1.85) / 2 - (1.6 + 100 * f - 0.06)) / 30e-6 for f in feeds]
    assert coarse["khand"] == pytest.approx(sum(half) / 2, rel=1e-6)
    # the LDO's lag puts the turn-on where the runs put it
    t = fit.two_pole_time(start["tstart"], settle["tsettle"])
    assert t == pytest.approx(12e-6 + 3e-6 * math.log(2), rel=1e-3)
    # a turn-on sooner than the core's own lag allows leaves the LDO no lag
    runs = {f: onset_figs(f, turn_on_us=4.0) for f in feeds}
    assert fit.fit_onset(runs, 12e3, ref, ldo, lim, 1.1)[2]["tsettle"] == pytest.approx(1e-9)
    # a start level above every crossing read fails
    with pytest.raises(FitError):
        fit.fit_onset(runs, 12e3, ref, ldo, lim, 1.7)


def test_crossing_time_interpolates():
    figs = {f"cross_{k}": float(k) for k in range(len(fit.CROSS_LEVELS))}
    k = fit.CROSS_LEVELS.index(1.0)
    assert fit._crossing_time(figs, 1.05) == pytest.approx(k + 0.5)
    with pytest.raises(FitError):
        fit._crossing_time(figs, 0.4)


def test_onset_fit_refuses_one_feed_or_missing_figure():
    ref = dict(iq0=6e-6, giq=0.0)
    ldo = dict(iq0=10e-6, giq=0.0, rdiv=186e3)
    lim = dict(iq0=2.4e-6, giq=0.0)
    with pytest.raises(FitError):
        fit.fit_onset({1e-3: onset_figs(1e-3)}, 12e3, ref, ldo, lim, 1.1)
    figs = onset_figs(5e-4)
    del figs["tref_us"]
    with pytest.raises(FitError):
        fit.fit_onset({5e-4: figs, 2e-3: onset_figs(2e-3)}, 12e3, ref, ldo, lim, 1.1)


# comparison

def test_worst_difference_in_both_orders():
    a = [(1.200, 1.195), (1.100, 1.120)]
    assert fit.worst_difference(a) == pytest.approx(20.0)
    assert fit.worst_difference(a[::-1]) == pytest.approx(20.0)
    # the sign of the difference does not matter
    assert fit.worst_difference([(1.120, 1.100)]) == pytest.approx(20.0)


def test_worst_difference_failed_point_or_nothing():
    assert fit.worst_difference([(1.2, 1.2), (1.2, None)]) == math.inf
    with pytest.raises(FitError):
        fit.worst_difference([])
    with pytest.raises(FitError):
        fit.worst_difference([(float("nan"), 1.2)])


def test_cards_carry_every_parameter():
    text = fit.cards({"cstore": 4e-11}, {"vmid": 0.6}, {"gain": 2.0}, {"kclamp": 3.08}, 27.0)
    assert "pav_dbm={pav}" in text and "tfit=27" in text and "kclamp=3.08" in text
    assert len(text.splitlines()) == 4


# the model bench's transistor points (a stand-in for ngspice)

class FakeChain:
    """A chain that settles from its preset VOUT toward `true` with a time
    constant of `tau` cycles; the preset VOUT is the feed's."""
    def __init__(self, true, tau, found=1):
        self.true, self.tau, self.found, self.calls = true, tau, found, []

    def run(self, name, bench, params, model=False, lines=()):
        rl, ipre, ncyc = float(params["rl"]), float(params["ipre"]), int(params["ncyc"])
        preset = (ipre - 20e-6) * rl
        self.calls.append((name, ncyc, preset))
        self.held = getattr(self, "held", []) + [(float(params["pvr"]), tuple(lines))]
        figs = {"preset_found": self.found, "preset_vout": preset, "preset_vrect": 1.1,
                "ihold": 2e-4 * (getattr(self, "vbal", 1.1) - float(params["pvr"]))}
        for k in range(ncyc // 100):
            v = self.true + (preset - self.true) * math.exp(-(k + 1) * 100 / self.tau)
            figs.update({f"vout_{k}": v, f"vrect_{k}": 1.1, f"rdy_{k}": 1.1})
        return figs


def grid_fits():
    rect = fit.fit_rectifier(rect_points())
    ref = dict(vmid=0.6, iq0=6e-6, giq=0.0)
    ldo = dict(iq0=11.6e-6, giq=0.0, rdiv=1e12, gain=2.0)
    lim = dict(kclamp=3.08, iq0=2.4e-6, giq=0.0)
    return rect, ref, ldo, lim


def test_point_below_regulation_brackets_and_agrees():
    from model import run_model
    chain = FakeChain(true=0.612, tau=300)
    out = run_model.transistor_point(chain, -3.0, "300u", 4e3, {"vout": 0.606, "vrect": 1.08}, grid_fits())
    presets = sorted(p for _, _, p in chain.calls)
    assert presets[0] < 0.606 < presets[1]             # one below, one above
    assert out["vout"] == pytest.approx(0.612, abs=2e-3)
    assert [n for _, n, _ in chain.calls] == [900, 900]


def test_point_that_never_agrees_fails():
    from model import run_model
    chain = FakeChain(true=0.612, tau=1e6)
    out = run_model.transistor_point(chain, -3.0, "300u", 4e3, {"vout": 0.606, "vrect": 1.08}, grid_fits())
    assert out["vout"] is None
    assert [n for _, n, _ in chain.calls] == [900, 900, 3000, 3000]


def test_point_from_an_unstarted_preset_fails():
    from model import run_model
    chain = FakeChain(true=0.612, tau=300, found=0)
    with pytest.raises(run_model.SimError):
        run_model.transistor_point(chain, -3.0, "300u", 4e3, {"vout": 0.606, "vrect": 1.08}, grid_fits())


def test_point_in_regulation_is_read_at_the_transistors_balance():
    from model import run_model
    chain = FakeChain(true=1.2, tau=300)
    chain.vbal = 1.737
    out = run_model.transistor_point(chain, -3.0, "100u", 12e3, {"vout": 1.2, "vrect": 1.700}, grid_fits())
    # VRECT held at the model's level and 50 mV above, then at the balance
    # of their currents, where the hold's current is zero
    assert [n for _, n, _ in chain.calls] == [run_model.BALANCE_CYCLES] * 3
    assert sorted(p for p, _ in chain.held[:2]) == [pytest.approx(1.700), pytest.approx(1.750)]
    assert chain.held[2][0] == pytest.approx(1.737, abs=1e-4)
    assert "1.7370" in out["note"] and out["vout"] == pytest.approx(1.2, abs=2e-3)


@pytest.mark.parametrize("bend, settles", [(5e-4, True), (5e-3, False)])
def test_point_in_regulation_refines_a_curved_balance(bend, settles):
    from model import run_model

    class Curved(FakeChain):
        def run(self, name, bench, params, model=False, lines=()):
            figs = super().run(name, bench, params, model, lines)
            d = 1.74 - float(params["pvr"])
            figs["ihold"] = 1e-4 * d + bend * d * abs(d)
            return figs
    chain = Curved(true=1.2, tau=300)
    out = run_model.transistor_point(chain, -3.0, "100u", 12e3, {"vout": 1.2, "vrect": 1.60}, grid_fits())
    assert len(chain.calls) <= 2 + run_model.BALANCE_ROUNDS
    if settles:
        assert chain.held[-1][0] == pytest.approx(1.74, abs=5e-3) and "still above" not in out["note"]
    else:
        # not within the hold's tolerance after the rounds: said so
        assert "still above" in out["note"]


def test_point_in_regulation_that_balances_above_the_clamp_runs_there():
    from model import run_model
    fits = grid_fits()
    chain = FakeChain(true=1.2, tau=30)
    chain.vbal = 1.95
    out = run_model.transistor_point(chain, -3.0, "100u", 12e3, {"vout": 1.2, "vrect": 1.700}, fits)
    assert chain.held[2][0] == pytest.approx(fits[3]["kclamp"] * fits[1]["vmid"], abs=1e-3)
    assert chain.calls[2][1] == 300 and "clamp" in out["note"]


def test_point_whose_feed_preset_falls_is_held_in_vrect():
    from model import run_model

    class Falls(FakeChain):
        def run(self, name, bench, params, model=False, lines=()):
            figs = super().run(name, bench, params, model, lines)
            if not name.endswith("_held"):
                figs["preset_found"] = 0
            return figs
    chain = Falls(true=0.612, tau=300)
    out = run_model.transistor_point(chain, -3.0, "300u", 4e3, {"vout": 0.606, "vrect": 1.08}, grid_fits())
    held = sorted(p for p, lines in chain.held if lines == (".ic v(vrect)={pvr}",))
    assert held == [pytest.approx(1.07), pytest.approx(1.09)]
    assert out["vout"] == pytest.approx(0.612, abs=2e-3)


def test_balance_known_answer_in_either_order():
    # +3 uA at 1.70 V, -2 uA at 1.75 V: zero at 1.73 V
    assert fit.balance(1.70, 3e-6, 1.75, -2e-6) == pytest.approx(1.73)
    assert fit.balance(1.75, -2e-6, 1.70, 3e-6) == pytest.approx(1.73)
    # both of one sign: on the line beyond them
    assert fit.balance(1.70, 4e-6, 1.75, 2e-6) == pytest.approx(1.80)


@pytest.mark.parametrize("args", [(1.7, 1e-6, 1.75, 1e-6), (1.7, 1e-6, 1.7, -1e-6), (1.7, float("nan"), 1.75, 0.0),
                                  (1.7, "1e-6", 1.75, 0.0)])
def test_balance_without_a_crossing_or_garbled_fails(args):
    with pytest.raises(fit.FitError):
        fit.balance(*args)


def test_clamp_point_asks_for_a_preset_at_its_level():
    from model import run_model
    fits = grid_fits()
    clamp = fits[3]["kclamp"] * fits[1]["vmid"]

    class Tolerances(FakeChain):
        def run(self, name, bench, params, model=False, lines=()):
            self.vtol = getattr(self, "vtol", []) + [params["vtol"]]
            return super().run(name, bench, params, model, lines)
    chain = Tolerances(true=1.2, tau=30)
    run_model.transistor_point(chain, 3.0, "100u", 12e3, {"vout": 1.2, "vrect": clamp}, fits)
    assert chain.vtol == [run_model.CLAMP_TOL] and run_model.CLAMP_TOL <= 0.03
    # below regulation the preset's VRECT is free
    chain = Tolerances(true=0.612, tau=300)
    run_model.transistor_point(chain, -3.0, "300u", 4e3, {"vout": 0.606, "vrect": 1.08}, fits)
    assert chain.vtol == [1, 1]


def test_clamp_point_whose_preset_falls_is_read_with_vrect_held_at_the_level():
    from model import run_model
    fits = grid_fits()
    clamp = fits[3]["kclamp"] * fits[1]["vmid"]

    class Falls(FakeChain):
        def run(self, name, bench, params, model=False, lines=()):
            self.holds = getattr(self, "holds", []) + [params["hold"]]
            figs = super().run(name, bench, params, model, lines)
            if not name.endswith("_held"):
                figs["preset_found"] = 0
            return figs
    chain = Falls(true=1.2, tau=30)
    out = run_model.transistor_point(chain, 3.0, "100u", 12e3, {"vout": 1.2, "vrect": clamp}, fits)
    assert chain.holds == [0, 1]
    assert chain.held[1][0] == pytest.approx(clamp, abs=1e-3)
    assert out["note"] == "VRECT held at the clamp's level, 300 cycles"


def test_regime_of_a_point():
    from model import run_model
    fits = grid_fits()
    # clamp at 3.08 * 0.6 = 1.848 V, regulation from 0.99 * 1.2 = 1.188 V
    assert run_model.regime({"vrect": 1.83, "vout": 1.2}, fits) == "clamp"
    assert run_model.regime({"vrect": 1.80, "vout": 1.2}, fits) == "regulation"
    assert run_model.regime({"vrect": 1.80, "vout": 1.18}, fits) == "below"


def test_longest_points_first_in_both_orders():
    from model import run_model
    fits = grid_fits()
    model = {(3.0, "10u"): {"vrect": 1.85, "vout": 1.2}, (0.0, "100u"): {"vrect": 1.7, "vout": 1.2},
             (-3.0, "300u"): {"vrect": 1.1, "vout": 0.6}}
    grid = [(3.0, "10u", 120e3), (0.0, "100u", 12e3), (-3.0, "300u", 4e3)]
    for g in (grid, grid[::-1]):
        assert [p for p, _, _ in run_model.longest_first(g, model, fits)] == [-3.0, 0.0, 3.0]
