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
        if not line or line.startswith("#") or " = " not in line:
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
    for rl, rows in runs.items():
        for r in rows:
            if r["rdy"] < 0.5 * r["vrect"]:
                raise FitError(f"RL {rl:g}: RDY low at VRECT {r['vrect']:.3f} V")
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

CROSS_LEVELS = (1.2, 1.3, 1.4, 1.5, 1.6)
USEED = 10e-3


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


def fit_onset(runs, rl, ref, ldo, lim):
    """Storage, start-up, RDY, the coarse clamp and its growth at power-up,
    and the LDO's settling, from onset runs from zero, {feed: figures};
    two feeds."""
    if len(runs) != 2:
        raise FitError(f"the onset fit needs two feeds, {len(runs)} given")
    need = ("t04_us", "tref_us", "rdy_us", "turn_on_us", "vrect_stall", "reach_us",
            "vrect_before_rdy", "hand_half_us") + tuple(f"cross_{k}" for k in range(len(CROSS_LEVELS)))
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

    # growth from the stall to the coarse level: u = useed (exp(t / tg) - 1)
    vbase = f1["vrect_stall"]
    if not 0.2 < vbase < vcoarse - 0.05:
        raise FitError(f"stall level {vbase!r} V is not below the coarse clamp")
    span = math.log(1.0 + (vcoarse - vbase) / USEED)
    tg1, tg2 = (f["reach_us"] * 1e-6 / span for f in (f1, f2))
    if tg1 <= 0 or tg2 <= 0:
        raise FitError("the coarse level is reached before power-up")
    agrow = math.log(tg1 / tg2) / math.log(i2 / i1)
    tgrow = tg1 * (i1 / 1e-3) ** agrow

    # core start: the level whose crossing leads VREF by the same delay at both feeds
    best = None
    for k, level in enumerate(CROSS_LEVELS):
        d1, d2 = f1["tref_us"] - f1[f"cross_{k}"], f2["tref_us"] - f2[f"cross_{k}"]
        if d1 > 0 and d2 > 0 and (best is None or abs(d1 - d2) < best[0]):
            best = (abs(d1 - d2), level, (d1 + d2) / 2)
    if best is None:
        raise FitError("VREF starts before VRECT crosses any level")
    _, vstart, delay = best
    tstart = delay * 1e-6 / math.log(2)

    # RDY after the core is half started
    trdy = ((f1["rdy_us"] - f1["tref_us"]) + (f2["rdy_us"] - f2["tref_us"])) / 2 * 1e-6 / math.log(2)
    if trdy <= 0:
        raise FitError("RDY rises before VREF")

    # LDO settling: turn-on less VREF's half-start, two lags
    lag = ((f1["turn_on_us"] - f1["tref_us"]) + (f2["turn_on_us"] - f2["tref_us"])) / 2 * 1e-6 + tstart * math.log(2)
    lo, hi = 1e-9, 50e-6
    if two_pole_time(tstart, lo) > lag:
        tsettle = lo
    else:
        for _ in range(100):
            mid = math.sqrt(lo * hi)
            lo, hi = (mid, hi) if two_pole_time(tstart, mid) < lag else (lo, mid)
        tsettle = math.sqrt(lo * hi)

    thand = max(1e-6, f1["hand_half_us"] * 1e-6 / math.log(2))
    return ({"cstore": cstore},
            {"vstart": vstart, "tstart": tstart, "trdy": trdy},
            {"tsettle": tsettle},
            {"vcoarse": vcoarse, "rcoarse": rcoarse, "vbase": vbase, "tgrow": tgrow, "agrow": agrow,
             "useed": USEED, "thand": thand})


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
