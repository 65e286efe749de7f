"""Model parameters from block benches."""
import math

import numpy as np

KNOTS_DBM = (-10.0, -6.0, -3.0, 0.0, 3.0, 6.0, 10.0)
RSOURCE = 50.0


class FitError(ValueError):
    """A bench's figures are missing, garbled or cannot be fitted."""


# ---- bench output ----------------------------------------------------------

def figures(text):
    """The "name = number" lines a bench printed, as a dict. A line with a
    name and an equals sign whose value is not a finite number fails."""
    out = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if line.endswith(" =") and line[:-2].strip().replace("_", "").isalnum():
            raise FitError(f"{line[:-2].strip()}: no value")
        if " = " not in line:
            continue
        name, _, value = line.partition(" = ")
        name = name.strip()
        if not name.replace("_", "").isalnum():
            continue
        try:
            number = float(value.split()[0])
        except (ValueError, IndexError):
            raise FitError(f"{name}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise FitError(f"{name}: {number!r} is not finite")
        out[name] = number
    return out


def series(figs, *names):
    """Rows name_0, name_1, ... of each name, as dicts, in order."""
    rows, k = [], 0
    while f"{names[0]}_{k}" in figs:
        try:
            rows.append({n: figs[f"{n}_{k}"] for n in names})
        except KeyError as exc:
            raise FitError(f"row {k}: {exc.args[0]} missing") from None
        k += 1
    if not rows:
        raise FitError(f"no rows of {names[0]}")
    return rows


def amplitude(pav_dbm):
    """Open-circuit peak voltage of a 50 Ohm source of that available power."""
    return math.sqrt(8.0 * RSOURCE * 1e-3 * 10.0 ** (pav_dbm / 10.0))


def _line(x, y):
    """Least-squares line y = a + b x; (a, b)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise FitError("a line needs two distinct points")
    b, a = np.polyfit(x, y, 1)
    return float(a), float(b)


# ---- rectifier -------------------------------------------------------------

def fit_rectifier(points):
    """Knots of the rectifier model from {pav_dbm: [(vrect, iout), ...]}:
    at each power a line iout = isc - g vrect. Every knot power must be
    there, and isc positive."""
    params = {}
    for k, p in enumerate(KNOTS_DBM, start=1):
        if p not in points:
            raise FitError(f"no rectifier points at {p:g} dBm")
        v, i = zip(*points[p])
        isc, slope = _line(v, i)
        if isc <= 0:
            raise FitError(f"{p:g} dBm: short-circuit current {isc!r} is not positive")
        params.update({f"p{k}": p, f"isc{k}": isc, f"g{k}": -slope})
    return params


def rectifier_current(params, pav_dbm, vrect):
    """The model's equation (model/rectifier.va), for presets."""
    knots = [params[f"p{k}"] for k in range(1, 8)]
    seg = 1
    while seg < 6 and pav_dbm > knots[seg]:
        seg += 1
    a, b = seg, seg + 1
    w = (pav_dbm - params[f"p{a}"]) / (params[f"p{b}"] - params[f"p{a}"])
    isc = math.exp(math.log(params[f"isc{a}"]) + w * (math.log(params[f"isc{b}"]) - math.log(params[f"isc{a}"])))
    g = params[f"g{a}"] + w * (params[f"g{b}"] - params[f"g{a}"])
    if pav_dbm < params["p1"]:
        g = params["g1"] * isc / params["isc1"]
    return isc - g * vrect


# ---- reference, LDO and supply currents ------------------------------------

def _at(rows, level, tol=0.02):
    near = [r for r in rows if abs(r["vrect"] - level) < tol]
    if not near:
        raise FitError(f"no level near {level} V")
    return near[0]


def fit_supply(runs):
    """Reference, LDO and supply-current parameters from the supply bench,
    {rl: rows}, each row with vrect, vout, vref, ibg, ildo, ilim, rdy."""
    if len(runs) < 2:
        raise FitError("the supply bench needs two loads or more")
    # only levels with RDY high: below them the reference has let go,
    # which the model's start level carries
    runs = {rl: [r for r in rows if r["rdy"] >= 0.5 * r["vrect"]] for rl, rows in runs.items()}
    light = runs[max(runs)]
    heavy = runs[min(runs)]
    ref, ldo, lim = {}, {}, {}

    # reference at 1.6 V, line over 1.45-1.75 V
    r16, r145, r175 = _at(light, 1.6), _at(light, 1.45), _at(light, 1.75)
    kline = (r175["vref"] - r145["vref"]) / (r175["vrect"] - r145["vrect"])
    vmid = r16["vref"] - kline * (r16["vrect"] - 1.6)
    if not 0.3 < vmid < 0.9:
        raise FitError(f"VREF {vmid!r} V at 1.6 V is not a started reference")
    ref.update(vmid=vmid, kline=kline)

    # headroom: the logistic's inverse is a line in VRECT
    xs, ys = [], []
    for r in light:
        linear = vmid + kline * (r["vrect"] - 1.6)
        d = 1.0 - r["vref"] / linear
        if 1e-3 < d < 0.9:
            xs.append(r["vrect"])
            ys.append(math.log(1.0 / (1.0 - d) - 1.0))
    if len(xs) >= 2:
        a, b = _line(xs, ys)
        if b >= 0:
            raise FitError("VREF does not fall as VRECT falls")
        ref.update(whead=-1.0 / b, vhead=a * (-1.0 / b))
    else:
        raise FitError("too few levels below the reference's headroom")

    # supply currents of the reference and the limiter, started
    started = [r for r in light if r["vrect"] >= 1.1]
    a, b = _line([r["vrect"] - 1.6 for r in started], [r["ibg"] for r in started])
    ref.update(iq0=a, giq=b)
    a, b = _line([r["vrect"] - 1.6 for r in started], [r["ilim"] for r in started])
    lim.update(iq0=a, giq=b)

    # LDO gain and line
    gain = r16["vout"] / r16["vref"]
    line_out = (r175["vout"] - r145["vout"]) / (r175["vrect"] - r145["vrect"])
    ldo.update(gain=gain, kline=line_out - gain * kline)

    # divider and bias: ildo less the load is VOUT/rdiv + iq0 + giq (VRECT - 1.6)
    # (over regulation and dropout alike: in dropout the error amplifier's
    # bias falls with VOUT, which the divider term carries)
    rows = [(rl, r) for rl, rs in runs.items() for r in rs if r["vrect"] >= 1.0]
    a_mat = np.array([[r["vout"], 1.0, r["vrect"] - 1.6] for _, r in rows])
    y = np.array([r["ildo"] - r["vout"] / rl for rl, r in rows])
    (g_div, iq0, giq), *_ = np.linalg.lstsq(a_mat, y, rcond=None)
    if g_div <= 0:
        raise FitError(f"divider conductance {g_div!r} is not positive")
    ldo.update(rdiv=1.0 / g_div, iq0=float(iq0), giq=float(giq))

    # loop: VOUT falls with load by (current step) / gloop
    h16 = _at(heavy, 1.6)
    i_light = r16["vout"] / max(runs) + r16["vout"] * g_div
    i_heavy = h16["vout"] / min(runs) + h16["vout"] * g_div
    drop = (r16["vout"] - gain * r16["vref"]) - (h16["vout"] - gain * h16["vref"])
    ldo["gloop"] = (i_heavy - i_light) / max(drop, 1e-5)

    # pass device in dropout
    ldo.update(fit_pass(runs, ldo, ref))
    return ref, ldo, lim


def fit_ref_code(figs, temp_c):
    """Bit steps and temperature terms of VREF from the ref_code bench:
    codes 16, 17, 18, 20, 24 and 0 at the corner's temperature, then code
    16 at -20, 27 and 85 C. VREF(T) = VREF(tc) (1 + tc1 dT + tc2 dT^2)."""
    codes = series(figs, "code", "vref_code", "rdy_code")
    temps = series(figs, "temp", "vref_temp", "rdy_temp")
    for r in codes + temps:
        if r.get("rdy_code", r.get("rdy_temp")) < 1.0 or not 0.3 < r.get("vref_code", r.get("vref_temp")) < 0.9:
            raise FitError(f"the reference did not start: {r}")
    by_code = {int(round(r["code"])): r["vref_code"] for r in codes}
    for c in (16, 17, 18, 20, 24, 0):
        if c not in by_code:
            raise FitError(f"no VREF at code {c}")
    mid = by_code[16]
    steps = {"s0": by_code[17] - mid, "s1": by_code[18] - mid, "s2": by_code[20] - mid,
             "s3": by_code[24] - mid, "s4": mid - by_code[0]}
    for name, value in steps.items():
        if value <= 0:
            raise FitError(f"bit step {name} = {value!r} V does not raise VREF")
    if len(temps) < 3:
        raise FitError(f"{len(temps)} temperatures; three are needed")
    t = np.array([r["temp"] for r in temps], float)
    v = np.array([r["vref_temp"] for r in temps], float)
    if np.ptp(t) == 0:
        raise FitError("the temperatures are all the same")
    a_mat = np.column_stack([np.ones_like(t), t - temp_c, (t - temp_c) ** 2])
    (v0, b1, b2), *_ = np.linalg.lstsq(a_mat, v, rcond=None)
    return dict(steps, tc1=float(b1 / v0), tc2=float(b2 / v0))


def _ekv(x):
    return np.log1p(np.exp(x / 2.0)) ** 2


def pass_current(vrect, vout, ispec, vtp, nslope, temp_c=27.0):
    """The model's pass device (model/ldo.va) with its gate at VSS."""
    ut = 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19
    vrect, vout = np.asarray(vrect, float), np.asarray(vout, float)
    vds = np.maximum(vrect - vout, 0.0)
    vov = vrect - vtp
    return ispec * (_ekv(vov / (nslope * ut)) - _ekv((vov - nslope * vds) / (nslope * ut)))


def fit_pass(runs, ldo, ref, temp_c=27.0):
    """Pass device parameters from the rows in dropout (VOUT 10 mV or more
    under its target): ln of the current, least squares over vtp and
    nslope, ispec in closed form."""
    pts = []
    for rl, rows in runs.items():
        for r in rows:
            target = ldo["gain"] * r["vref"] + ldo["kline"] * (r["vrect"] - 1.6)
            if r["vout"] < target - 0.01 and r["vrect"] - r["vout"] > 0.02:
                pts.append((r["vrect"], r["vout"], r["vout"] / rl + r["vout"] / ldo["rdiv"]))
    if len(pts) < 3:
        raise FitError(f"{len(pts)} rows in dropout; three or more are needed")
    vr, vo, cur = (np.array(c) for c in zip(*pts))
    best = None
    for nslope in np.arange(1.1, 2.01, 0.05):
        for vtp in np.arange(0.2, 1.2, 0.005):
            shape = pass_current(vr, vo, 1.0, vtp, nslope, temp_c)
            if np.any(shape <= 0):
                continue
            lni = np.mean(np.log(cur) - np.log(shape))
            err = np.sum((np.log(cur) - np.log(shape) - lni) ** 2)
            if best is None or err < best[0]:
                best = (err, float(np.exp(lni)), float(vtp), float(nslope))
    if best is None:
        raise FitError("no pass device fits the dropout rows")
    _, ispec, vtp, nslope = best
    return {"ispec": ispec, "vtp": vtp, "nslope": nslope, "glow": 0.0}


# ---- limiter ---------------------------------------------------------------

def supply_current(ref, ldo, lim, vrect, vout):
    """Current the model's blocks draw from VRECT, the load aside."""
    return (ref["iq0"] + ref["giq"] * (vrect - 1.6) + lim["iq0"] + lim["giq"] * (vrect - 1.6)
            + ldo["iq0"] + ldo["giq"] * (vrect - 1.6) + vout / ldo["rdiv"])


def fit_clamp(rows, feeds, rl, ref, ldo, lim):
    """Fine clamp from the clamp bench: VRECT = kclamp VREF + rfine Ishunt."""
    if len(rows) != len(feeds):
        raise FitError(f"{len(rows)} clamp levels for {len(feeds)} feeds")
    shunt, level = [], []
    for r, feed in zip(rows, feeds):
        if r["rdy"] < 0.5 * r["vrect"]:
            raise FitError(f"RDY low at the {feed * 1e3:g} mA clamp")
        i = feed - r["vout"] / rl - supply_current(ref, ldo, lim, r["vrect"], r["vout"])
        if i <= 0:
            raise FitError(f"no shunt current at the {feed * 1e3:g} mA clamp")
        shunt.append(i)
        level.append(r["vrect"] / r["vref"])
    a, b = _line(shunt, level)
    vref = float(np.mean([r["vref"] for r in rows]))
    if b <= 0:
        raise FitError("the clamp does not rise with its current")
    return {"kclamp": a, "rfine": b * vref}


# ---- start-up and coarse clamp --------------------------------------------

CROSS_LEVELS = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6)


def two_pole_time(t1, t2, fraction=0.98):
    """Time for two cascaded first-order lags, t1 then t2, to reach a
    fraction of a step."""
    def reached(t):
        if abs(t1 - t2) < 1e-12:
            return 1.0 - (1.0 + t / t1) * math.exp(-t / t1)
        return 1.0 - (t1 * math.exp(-t / t1) - t2 * math.exp(-t / t2)) / (t1 - t2)
    lo, hi = 0.0, 50.0 * (t1 + t2)
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if reached(mid) < fraction else (lo, mid)
    return (lo + hi) / 2


def growth(a, ta, b, tb):
    """Seed and time constant of u = useed (exp(t / tg) - 1) through
    u = a at ta and u = b at tb (a < b, ta < tb)."""
    if not (0 < a < b and 0 < ta < tb):
        raise FitError(f"growth through {a!r} V at {ta!r} s and {b!r} V at {tb!r} s")
    ratio = ta / tb

    def r(seed):
        return math.log1p(a / seed) / math.log1p(b / seed)
    lo, hi = 1e-9, 1e3
    if not r(hi) < ratio < r(lo):
        raise FitError(f"no exponential growth passes through both points (time ratio {ratio:.3f})")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if r(mid) > ratio else (lo, mid)
    seed = math.sqrt(lo * hi)
    return seed, ta / math.log1p(a / seed)


def _crossing_time(figs, level):
    """First time VRECT reaches level, interpolated between the onset
    bench's crossing levels."""
    times = [figs[f"cross_{k}"] for k in range(len(CROSS_LEVELS))]
    if not CROSS_LEVELS[0] <= level <= CROSS_LEVELS[-1]:
        raise FitError(f"start level {level!r} V outside the crossings read")
    for (la, ta), (lb, tb) in zip(zip(CROSS_LEVELS, times), zip(CROSS_LEVELS[1:], times[1:])):
        if la <= level <= lb:
            return ta + (tb - ta) * (level - la) / (lb - la)
    raise FitError(f"no crossing at {level!r} V")


def fit_onset(runs, rl, ref, ldo, lim, vstart):
    """Storage, start-up, RDY, the coarse clamp and its growth at power-up,
    the hand-over and the LDO's settling, from onset runs from zero,
    {feed: figures}, two feeds; vstart is the level that arms the
    reference's start-up (from the slow ramp)."""
    if len(runs) != 2:
        raise FitError(f"the onset fit needs two feeds, {len(runs)} given")
    need = ("t04_us", "tref_us", "tref98_us", "rdy_us", "turn_on_us", "vrect_stall", "reach_us",
            "vrect_before_rdy", "vrect_after_rdy", "vrect_end", "hand_half_us") + tuple(f"cross_{k}" for k in range(len(CROSS_LEVELS)))
    for feed, figs in runs.items():
        for name in need:
            if name not in figs:
                raise FitError(f"{feed * 1e3:g} mA onset: {name} missing")
    (i1, f1), (i2, f2) = sorted(runs.items())
    if i1 == i2:
        raise FitError("the onset fit needs two distinct feeds")

    # storage from the first rise at the lower feed
    cstore = i1 * f1["t04_us"] * 1e-6 / 0.4

    # coarse clamp, settled before RDY
    shunt = [i - 1.2 / rl - supply_current(ref, ldo, lim, f["vrect_before_rdy"], 1.2) for i, f in ((i1, f1), (i2, f2))]
    vcoarse, rcoarse = _line(shunt, [f1["vrect_before_rdy"], f2["vrect_before_rdy"]])
    if rcoarse <= 0:
        raise FitError("the coarse clamp does not rise with its current")

    # stall: a log law in the shunt current; growth from the stall,
    # u = useed (exp(t / tg) - 1), through the start level and to the
    # coarse level at each feed
    stall = [f["vrect_stall"] for f in (f1, f2)]
    if not all(0.2 < v < vcoarse - 0.05 for v in stall):
        raise FitError(f"stall levels {stall!r} V are not below the coarse clamp")
    nbase = max((stall[1] - stall[0]) / math.log(i2 / i1), 0.0)
    vbase = stall[0] - nbase * math.log(i1 / 1e-3)
    seeds, tgs = [], []
    for f, v0 in zip((f1, f2), stall):
        low = max(vstart, v0 + 0.05)
        useed, tg = growth(low - v0, _crossing_time(f, low) * 1e-6,
                           f["vrect_before_rdy"] - 0.01 - v0, f["reach_us"] * 1e-6)
        seeds.append(useed)
        tgs.append(tg)
    # one seed for both; each feed's time constant through its start level
    useed = math.sqrt(seeds[0] * seeds[1])
    for k, (f, v0) in enumerate(zip((f1, f2), stall)):
        low = max(vstart, v0 + 0.05)
        tgs[k] = _crossing_time(f, low) * 1e-6 / math.log1p((low - v0) / useed)
    agrow = math.log(tgs[0] / tgs[1]) / math.log(i2 / i1)
    tgrow = tgs[0] * (i1 / 1e-3) ** agrow

    # core start: armed above vstart (the slow ramp's half-start level);
    # the core's lag from VREF's half to 98 %, the arming lag the rest of
    # the delay from VRECT's crossing of vstart to VREF's half
    delays = []
    for f in (f1, f2):
        t_cross = _crossing_time(f, vstart)
        delays.append(f["tref_us"] - t_cross)
    delay = sum(delays) / 2
    if delay <= 0:
        raise FitError(f"VREF starts before VRECT reaches {vstart:.3f} V")
    rise = ((f1["tref98_us"] - f1["tref_us"]) + (f2["tref98_us"] - f2["tref_us"])) / 2 * 1e-6
    if rise <= 0:
        raise FitError("VREF is within 2 % of its end before it is half started")
    tstart = rise / math.log(25.0)
    tarm = max(delay * 1e-6 / math.log(2) - tstart, 1e-9)

    # RDY after the core is half started
    trdy = ((f1["rdy_us"] - f1["tref_us"]) + (f2["rdy_us"] - f2["tref_us"])) / 2 * 1e-6 / math.log(2)
    if trdy <= 0:
        raise FitError("RDY rises before VREF")

    # LDO settling: from the core's start to the turn-on, two lags; the
    # turn-on is VOUT's entry into 1.176 V, a fraction of its end
    lag = ((f1["turn_on_us"] - f1["tref_us"]) + (f2["turn_on_us"] - f2["tref_us"])) / 2 * 1e-6 + tstart * math.log(2)
    fraction = min(0.98 * 1.2 / (ldo["gain"] * ref["vmid"]), 0.999)
    lo, hi = 1e-9, 50e-6
    if two_pole_time(tstart, lo, fraction) > lag:
        tsettle = lo
    else:
        for _ in range(100):
            mid = math.sqrt(lo * hi)
            lo, hi = (mid, hi) if two_pole_time(tstart, mid, fraction) < lag else (lo, mid)
        tsettle = math.sqrt(lo * hi)

    # hand-over: the coarse level falls at RDY, then climbs to the fine
    # loop's level, halfway hand_half_us after RDY
    cuts, rates = [], []
    for f in (f1, f2):
        cut = max(f["vrect_before_rdy"] - f["vrect_after_rdy"], 0.0)
        half = (f["vrect_before_rdy"] + f["vrect_end"]) / 2
        if f["hand_half_us"] <= 0 or half <= f["vrect_after_rdy"]:
            raise FitError("VRECT does not climb to the fine loop's level after RDY")
        cuts.append(cut)
        rates.append((half - f["vrect_after_rdy"]) / (f["hand_half_us"] * 1e-6))
    vcut, khand = sum(cuts) / 2, sum(rates) / 2
    return ({"cstore": cstore},
            {"vstart": vstart, "tarm": tarm, "tstart": tstart, "trdy": trdy},
            {"tsettle": tsettle},
            {"vcoarse": vcoarse, "rcoarse": rcoarse, "vbase": vbase, "tgrow": tgrow, "agrow": agrow,
             "nbase": nbase, "useed": useed, "vcut": vcut, "khand": khand})


# ---- comparison ------------------------------------------------------------

def balance(v1, i1, v2, i2):
    """The level where a current that is i1 at v1 and i2 at v2 crosses
    zero, on the line through the two."""
    for x in (v1, i1, v2, i2):
        if not isinstance(x, (int, float)) or not math.isfinite(x):
            raise FitError(f"a balance needs finite levels and currents, not {(v1, i1, v2, i2)!r}")
    if i1 == i2 or v1 == v2:
        raise FitError(f"currents {i1!r} and {i2!r} at {v1!r} and {v2!r} V give no crossing")
    return v1 + (v2 - v1) * i1 / (i1 - i2)


def worst_difference(pairs):
    """Worst |model - transistors| in mV over (model, transistors) pairs of
    VOUT; a transistor point that failed (None) makes it infinite."""
    if not pairs:
        raise FitError("no grid points to compare")
    worst = 0.0
    for model, trans in pairs:
        if model is None or not math.isfinite(model):
            raise FitError(f"model VOUT {model!r}")
        if trans is None:
            return math.inf
        worst = max(worst, abs(model - trans) * 1e3)
    return worst


# ---- model cards -----------------------------------------------------------

def cards(rect, ref, ldo, lim, temp_c):
    """The .model lines of the four blocks; the rectifier's power is the
    deck's parameter pav."""
    def line(name, kind, params, extra=""):
        body = " ".join(f"{k}={v:.9g}" for k, v in sorted(params.items()))
        return f".model {name} {kind} {extra}{body}\n"
    return (line("nh_rect", "nh_rectifier", rect, "pav_dbm={pav} ")
            + line("nh_ref", "nh_reference", dict(ref, tfit=temp_c))
            + line("nh_ldo", "nh_ldo", ldo)
            + line("nh_lim", "nh_limiter", lim))
