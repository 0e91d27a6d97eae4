# -----------------------------------------------------------------------------
# fit.py : block benches at one corner and the model's fitted parameters
# -----------------------------------------------------------------------------
import math
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from glostrobe import measure, model, ring, spice

BENCHES = spice.ROOT / "benches"
DECKS = ("fit_pfd", "fit_cp", "fit_lpf", "fit_div", "v2i")
WORKERS = 3

# Tuning of the lock bands over the window, as shares of the supply. A cubic through these five
# points gives the same gain at the lock points within 0.2 % as one through nine.
SHARES = (0.30, 0.40, 0.50, 0.60, 0.70)
MIDDLE = 0.50
NEIGHBOURS = 1

# Divider edges are taken after the chain has settled into its cycle
DIVIDER_SETTLE = 15e-9
STAGE_SHARE = 0.8

# Filter admittance: the fit must reproduce every point within this share
FILTER_RESIDUAL = 0.02


# -----------------------------------------------------------------------------
# Fits from bench output
# -----------------------------------------------------------------------------
def filter_values(frequency, y_re, y_im):
    """(R, C1, C2) of the filter from its admittance at vctrl.

    Y = jw C2 + jw C1 / (1 + jw R C1) rearranges to
        Y = a (-jw Y) + b (jw) + c (-w^2),  a = R C1,  b = C1 + C2,  c = R C1 C2,
    which is linear in a, b and c; each point is weighted by 1 / |Y|.
    """
    frequency, y_re, y_im = (np.asarray(x, dtype=float) for x in (frequency, y_re, y_im))
    if frequency.ndim != 1 or frequency.size < 6 or not frequency.shape == y_re.shape == y_im.shape:
        raise ValueError("the filter's admittance needs matching 1-D arrays of at least 6 points")
    if not (np.isfinite(frequency).all() and np.isfinite(y_re).all() and np.isfinite(y_im).all()):
        raise ValueError("the filter's admittance holds NaN or infinity")
    omega = 2 * np.pi * frequency
    y = y_re + 1j * y_im
    if not (np.abs(y) > 0).all():
        raise ValueError("the filter's admittance is zero somewhere")
    weight = 1 / np.abs(y)
    columns = np.stack([-1j * omega * y, 1j * omega, -omega ** 2 + 0j], axis=1) * weight[:, None]
    target = y * weight
    system = np.concatenate([columns.real, columns.imag])
    scale = np.abs(system).max(axis=0)
    solution = np.linalg.lstsq(system / scale, np.concatenate([target.real, target.imag]), rcond=None)[0] / scale
    a, b, c = solution
    if not (a > 0 and b > 0 and c > 0):
        raise ValueError(f"the filter's admittance fits no R, C1, C2 (a {a:.3g}, b {b:.3g}, c {c:.3g})")
    c2 = c / a
    c1 = b - c2
    if not c1 > 0:
        raise ValueError(f"the filter fit gives C1 = {c1:.3g} F")
    r = a / c1
    fitted = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)
    worst = float(np.max(np.abs(fitted - y) / np.abs(y)))
    if worst > FILTER_RESIDUAL:
        raise ValueError(f"R, C1, C2 miss the filter's admittance by {100 * worst:.1f} %")
    return float(r), float(c1), float(c2)


def pump_values(vctrl, currents, at):
    """({setting: up current}, {setting: (I_dn - I_up) / I_up}) at the mean of the vctrls `at`.

    `currents` maps (setting, "up" or "dn") to currents in A over `vctrl`.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    if vctrl.ndim != 1 or vctrl.size < 2 or not (np.diff(vctrl) > 0).all():
        raise ValueError("pump currents need a rising vctrl sweep")
    point = float(np.mean(at))
    if not vctrl[0] <= point <= vctrl[-1]:
        raise ValueError(f"lock vctrl {point:.3f} V lies outside the pump sweep")
    icp, mismatch = {}, {}
    for setting in model.SETTINGS:
        try:
            up = float(np.interp(point, vctrl, currents[(setting, "up")]))
            down = float(np.interp(point, vctrl, currents[(setting, "dn")]))
        except KeyError as missing:
            raise ValueError(f"pump current {missing} was not measured") from None
        if not (up > 0 and down > 0):
            raise ValueError(f"pump setting {setting}: up {up:.3g} A, down {down:.3g} A at {point:.3f} V")
        icp[setting] = up
        mismatch[setting] = (down - up) / up
    return icp, mismatch


def divider_delay(time, ph0, half, fb, vdd, start=DIVIDER_SETTLE):
    """Mean delay in s from a ph0 rising edge to the fb rising edge that it causes.

    Each stage's delay is taken from its own input edge, the last rising edge before its output
    edge, and must stay under STAGE_SHARE of that input's period, so no edge is counted twice.
    """
    level = vdd / 2
    clock = measure.crossings(time, ph0, level, "rise")
    middle = measure.crossings(time, half, level, "rise")
    out = measure.crossings(time, fb, level, "rise")
    out = out[out >= start]
    if out.size == 0 or clock.size < 3 or middle.size < 3:
        raise ValueError("the divider run holds too few edges")
    delays = []
    for edge in out:
        stage2 = _stage(middle, edge, "div58")
        stage1 = _stage(clock, edge - stage2, "div2")
        delays.append(stage1 + stage2)
    return float(np.mean(delays))


def _stage(inputs, output, name):
    before = inputs[inputs < output]
    if before.size < 2:
        raise ValueError(f"{name} has no input edge before its output edge at {output:.4g} s")
    delay = output - before[-1]
    period = before[-1] - before[-2]
    if not 0 < delay < STAGE_SHARE * period:
        raise ValueError(f"{name} delay {delay:.3g} s is not under {STAGE_SHARE} of its input period {period:.3g} s")
    return delay


def read_columns(path):
    """Columns of a wrdata file by name, whatever its scale."""
    path = Path(path)
    try:
        names = path.read_text().split("\n", 1)[0].split()
        with warnings.catch_warnings():
            # An empty body only warns here; the shape check below fails it.
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if len(names) < 2 or table.shape[1] != len(names) or table.shape[0] < 2:
        raise ValueError(f"{path}: {table.shape} under header {names}")
    if not np.isfinite(table).all():
        raise ValueError(f"{path} holds NaN or infinity")
    return {name: table[:, k] for k, name in enumerate(names)}


def figure(values, name, deck):
    if name not in values or not math.isfinite(values[name]):
        raise spice.SimulationError(f"{deck} printed no {name}")
    return values[name]


# -----------------------------------------------------------------------------
# Bench runs
# -----------------------------------------------------------------------------
def _deck(name):
    return (BENCHES / f"{name}.sp").read_text()


def lock_bands(mid_rail, ndivs, fref_mhz=model.Params.fref / 1e6, neighbours=NEIGHBOURS):
    """Codes to tune over the window: for each N the band whose mid-rail frequency is nearest the
    target, as band search ends there, and its neighbours."""
    if not mid_rail or not ndivs:
        raise ValueError("lock bands need mid-rail frequencies and at least one N")
    picked = set()
    for ndiv in ndivs:
        nearest = min(mid_rail, key=lambda band: abs(mid_rail[band] - ndiv * fref_mhz))
        picked.update(band for band in range(nearest - neighbours, nearest + neighbours + 1) if band in mid_rail)
    return sorted(picked)


def scaled_bands(mid_rail, tuned, middle):
    """{band: (vctrls, Hz)} of every band: the tuned bands as measured, each other band its
    mid-rail frequency times the shape of the nearest tuned band's curve."""
    if not tuned:
        raise ValueError("no band was tuned over the window")
    bands = {}
    for band, f_mhz in sorted(mid_rail.items()):
        if band in tuned:
            bands[band] = tuned[band]
            continue
        nearest = min(tuned, key=lambda code: (abs(code - band), code))
        vctrls, frequencies = tuned[nearest]
        scale = 1e6 * f_mhz / float(np.interp(middle, vctrls, frequencies))
        bands[band] = (vctrls, frequencies * scale)
    return bands


def tune(folder, vdd, ndivs):
    """({band: (vctrls, Hz)} of all 16 bands, codes tuned over the window).

    Every band runs at mid-rail, which is all that band search reads; the lock bands of the N in
    `ndivs` and their neighbours also run over the window. Each point is sized as in a run of the
    whole grid, so it reads exactly as it would there.
    """
    vctrls = [round(share * vdd, 4) for share in SHARES]
    middle = SHARES.index(MIDDLE)
    probes = {}
    table = ring.tuning(folder, ring.BANDS, vctrls, points={(band, middle) for band in ring.BANDS}, probes=probes)
    mid_rail = {band: table[(band, vctrls[middle])] for band in ring.BANDS}
    picked = lock_bands(mid_rail, ndivs)
    window = {(band, index) for band in picked for index in range(len(vctrls)) if index != middle}
    table.update(ring.tuning(folder, ring.BANDS, vctrls, points=window, probes=probes))
    table = {(band, vctrl): f_mhz for (band, vctrl), f_mhz in table.items() if band in picked}
    tuned = {band: (v, f * 1e6) for band, (v, f) in ring.curves(table).items()}
    return scaled_bands(mid_rail, tuned, vctrls[middle]), picked


def fit(folder, corner=None, static_offset=0.0, ndivs=model.NDIVS, at=None):
    """Params of one corner from its block benches, run in `folder`, for the N in `ndivs`.

    The folder is prepared here for `corner` (short or full name), or from signoff's header and
    netlist when $SIGNOFF_NETLIST is set. A crossing given as `at` (a Corner) replaces the corner's
    header, as in spice.prepare(). static_offset in s is the feedback edge offset of zero
    net pump charge, which the detector and pump bench measures. Also returns a dict of the
    bench figures behind the fit.
    """
    folder = Path(folder)
    decks = "".join(_deck(name) for name in DECKS)
    entry = spice.prepare(folder, corner, decks, at=at)
    spice.prepare(folder / "ring", corner, decks, at=at)
    vdd = entry.vdd

    # block decks, then the tuning
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(spice.run, _deck(name), folder, name) for name in DECKS}
        logs = {name: job.result() for name, job in jobs.items()}
    tuned, picked = tune(folder / "ring", vdd, ndivs)

    # bias pole, overlap, filter and divider
    v2i = spice.measures(logs["v2i"])
    bias_pole = figure(v2i, "corner_mhz", "v2i") * 1e6
    pfd = spice.measures(logs["fit_pfd"])
    overlaps = [figure(pfd, name, "fit_pfd") for name in ("overlap_a_ps", "overlap_b_ps")]
    if abs(overlaps[0] - overlaps[1]) > 5:
        raise spice.SimulationError(f"fit_pfd: overlaps {overlaps} ps differ from edge to edge")
    reset_delay = float(np.mean(overlaps)) * 1e-12
    admittance = read_columns(folder / "lpf_admittance.txt")
    r, c1, c2 = filter_values(admittance["frequency"], admittance["y_re"], admittance["y_im"])
    edges = measure.read_wrdata(folder / "div_edges.txt")
    delay = divider_delay(edges["time"], edges["v(ph0)"], edges["v(half)"], edges["v(fb)"], vdd)

    # pump at the lock points
    draft = model.Params(vdd=vdd, bands=tuned, icp={0: 1.0, 1: 1.0, 2: 1.0}, mismatch={0: 0.0, 1: 0.0, 2: 0.0},
                         r=r, c1=c1, c2=c2, bias_pole_hz=bias_pole, reset_delay=reset_delay, divider_delay=delay)
    locks = [model.lock_point(draft, ndiv)[1] for ndiv in ndivs]
    sweep = read_columns(folder / "cp_currents.txt")
    currents = {(setting, side): sweep[f"{side}{code}"] for setting, code in ((0, "00"), (1, "01"), (2, "10"))
                for side in ("up", "dn")}
    icp, mismatch = pump_values(sweep["v-sweep"], currents, locks)

    params = model.Params(vdd=vdd, bands=tuned, icp=icp, mismatch=mismatch, r=r, c1=c1, c2=c2,
                          bias_pole_hz=bias_pole, reset_delay=reset_delay, divider_delay=delay,
                          static_offset=static_offset, corner=entry.name)
    details = {"v2i_gain_ua_per_v": figure(v2i, "gain_ua_per_v", "v2i"), "lock_vctrl_mean": float(np.mean(locks)),
               "tuned_bands": picked}
    return params, details
