# -----------------------------------------------------------------------------
# ring.py : ring tuning runs, band figures and band pick
# -----------------------------------------------------------------------------
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from glostrobe import measure, spice

WINDOW = (0.30, 0.50, 0.70)
BANDS = range(16)
COVER_MHZ = (500.0, 800.0)
NODES = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")

# Run lengths and checks. The start of a run disturbs vtail, so a run is measured only after
# SETTLE_S, two bias-filter time constants at ss. Against runs of 200 steps a period that settle
# for 25 ns, these read within 0.2 % at every corner.
SETTLE_S = 8e-9
MIN_PERIODS = 3
STEPS_PER_PERIOD = 40
MIN_STEPS_PER_PERIOD = 32
MAX_PERIOD_SPREAD = 0.03
MIN_SWING_SHARE = 0.1
LENGTH_MARGIN = 1.1
RERUN_STRETCH = 2.5
# runs at once, fewer on a shared machine
WORKERS = int(os.environ.get("GLOSTROBE_WORKERS", "3"))

# Period bounds in s over every corner: band 0 at the window's top, band 15 at its bottom
PROBE_BOUNDS = {0: (0.5e-9, 1.25e-9), 15: (2.2e-9, 6.0e-9)}

# Period ratio of one band between the window's ends, for sizing runs only
END_RATIO = 1.32

# Kick that starts the stages 45 degrees apart: charge on each node pair and pulse width
KICK_CHARGE = 50e-15
KICK_WIDTH = 80e-12


# Hard start for the creep runs: a kick that drives every node pair past the supply at band 15,
# then two windows of whole periods whose frequencies are compared
CREEP_BANDS = (0, 15)
CREEP_EARLY = (30e-9, 60e-9)
CREEP_LATE = (270e-9, 300e-9)
CREEP_STEPS_PER_PERIOD = 120
GENTLE_WINDOW = (30e-9, 60e-9)
START_KICK_CHARGE = 0.8e-12
START_KICK_WIDTH = 0.4e-9

# Drift reruns: the band search's picks for the end targets, at the far end of the temperature
# range, against the window's edges less the count error of the 64-cycle refinement
TEMPERATURE_RANGE = (-40.0, 125.0)
DRIFT_TARGETS_MHZ = (500.0, 800.0)
COUNT_ERROR_PCT = 1.6


class ShortRun(ValueError):
    """The run ended before enough whole periods; `periods` holds how many it had."""

    def __init__(self, message, periods=None):
        super().__init__(message)
        self.periods = periods


class Stopped(spice.SimulationError):
    """A point gave no whole period even in its longer rerun: the ring does not oscillate there."""

    def __init__(self, band, vctrl, span_s):
        super().__init__(f"band {band} at {vctrl:.3f} V: no whole period in {1e9 * span_s:.3g} ns after {SETTLE_S:.3g} s")
        self.band, self.vctrl, self.span_s = band, vctrl, span_s

    def bound_mhz(self):
        """Upper bound of the frequency: with no whole period in the span, at most one rising edge fell in it."""
        return 2.0 / self.span_s / 1e6


class CoarseRun(ValueError):
    """The run took too few time steps a period; the second argument is the period."""


# -----------------------------------------------------------------------------
# Waveform figures
# -----------------------------------------------------------------------------
def _series(time, *values):
    time = numpy.asarray(time, dtype=float)
    values = [numpy.asarray(value, dtype=float) for value in values]
    if time.ndim != 1 or time.size < 2 or any(value.shape != time.shape for value in values):
        raise ValueError("time and values must be 1-D of one length, at least 2 points")
    if not all(numpy.isfinite(array).all() for array in (time, *values)):
        raise ValueError("waveform holds NaN or infinity")
    if not (numpy.diff(time) > 0).all():
        raise ValueError("time is not strictly increasing")
    return time, *values


def settled_edges(time, positive, negative, start=SETTLE_S):
    """Rising zero crossings of a differential pair after `start`."""
    time, positive, negative = _series(time, positive, negative)
    edges = measure.crossings(time, positive - negative, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < MIN_PERIODS + 1:
        periods = max(edges.size - 1, 0)
        raise ShortRun(f"{periods} whole periods after {start:.3g} s, {MIN_PERIODS} needed", periods)
    return edges


def frequency_mhz(time, positive, negative, start=SETTLE_S):
    """Mean frequency of a differential pair over its whole periods after `start`."""
    edges = settled_edges(time, positive, negative, start)
    periods = numpy.diff(edges)
    spread = (periods.max() - periods.min()) / periods.mean()
    if spread > MAX_PERIOD_SPREAD:
        raise ValueError(f"periods spread by {100 * spread:.1f} %, the ring has not settled")
    return float((edges.size - 1) / (edges[-1] - edges[0]) / 1e6)


def steps_per_period(time, first, last, periods):
    """Time points a period between two edges `periods` apart."""
    time = numpy.asarray(time, dtype=float)
    return float(numpy.count_nonzero((time >= first) & (time < last)) / periods)


def levels(time, value, start=0.0, stop=math.inf):
    """(common mode, peak-to-peak swing) of one output between `start` and `stop`."""
    time, value = _series(time, value)
    settled = value[(time >= start) & (time <= stop)]
    if settled.size < 2:
        raise ValueError(f"the waveform holds no span from {start:.3g} to {stop:.3g} s")
    return float((settled.max() + settled.min()) / 2), float(settled.max() - settled.min())


# -----------------------------------------------------------------------------
# Run lengths
# -----------------------------------------------------------------------------
def probe_bounds(band):
    """(fastest, slowest) period in s that a band can have at the end of the window it is probed at."""
    share = band / 15
    low, high = PROBE_BOUNDS[0], PROBE_BOUNDS[15]
    return tuple(a + share * (b - a) for a, b in zip(low, high))


def run_size(fastest, slowest):
    """(step, stop) in s for a point whose period lies between `fastest` and `slowest`."""
    if not 0 < fastest <= slowest:
        raise ValueError(f"period bounds {fastest} and {slowest} must be positive and in order")
    return fastest / STEPS_PER_PERIOD, SETTLE_S + (1 + MIN_PERIODS) * slowest * LENGTH_MARGIN


def estimate_period(fast, slow, band, share):
    """Period of a point from two measured ones, for sizing its run.

    `fast` is (band, period) of the lowest band at the window's top and `slow` that of the highest
    band at its bottom; `share` places the point in the window, 0 at the bottom and 1 at the top.
    The period is taken linear in band code and in vctrl, with END_RATIO between the window's ends
    unless both probes are of one band.
    """
    (low, fast_period), (high, slow_period) = fast, slow
    if not (0 < fast_period and 0 < slow_period and low <= band <= high and 0 <= share <= 1):
        raise ValueError(f"band {band} at {share} of the window lies outside the probes {fast} and {slow}")
    if high == low:
        top, bottom = fast_period, slow_period
    else:
        x = (band - low) / (high - low)
        top = (1 - x) * fast_period + x * slow_period / END_RATIO
        bottom = (1 - x) * fast_period * END_RATIO + x * slow_period
    return bottom + share * (top - bottom)


# -----------------------------------------------------------------------------
# Bench deck
# -----------------------------------------------------------------------------
def wave_name(band, index):
    return f"tune_b{band}_v{index}.txt"


def creep_wave_name(band):
    return f"creep_b{band}.txt"


# The gentle run that a creep run is compared with takes a tuning wave name no window uses.
GENTLE_INDEX = 9


def gentle_wave_name(band):
    return wave_name(band, GENTLE_INDEX)


def kick_sources(charge=KICK_CHARGE, width=KICK_WIDTH):
    """Current pulses into the node pairs in the running pattern, 45 degrees apart."""
    amplitude = charge / width
    lines = []
    for k in range(4):
        weight = round(math.cos(k * math.pi / 4), 6)
        if weight:
            lines.append(f"ikick{k}  n{k} p{k}  pulse(0 {amplitude * weight:.4g} 0 20p 20p {width - 20e-12:.3g} 1)")
    return "\n".join(lines)


def deck(points, vdd, buffers, temp=None, hard=False):
    """Bench deck: v2i, ring and phase buffers (or their estimated input load), one run per point.

    `points` is a list of (band, index, vctrl, step, stop). `temp` replaces the corner's
    temperature; `hard` starts the ring with the full-swing kick and names the waves for creep.
    """
    lines = []
    for band, index, vctrl, step, stop in points:
        wave = creep_wave_name(band) if hard else wave_name(band, index)
        lines += [f"alter vb{bit} dc={vdd * ((band >> bit) & 1):g}" for bit in range(4)]
        lines += [f"alter vcontrol dc={vctrl:.5f}",
                  f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                  f"wrdata {wave} v(p0) v(n0) i(vosc)",
                  "destroy all"]
    if temp is None:
        temperature = ""
    else:
        temperature = f"\n* drift rerun: the bench's own temperature, after the corner's header\n.temp {temp:g}\n"
    if hard:
        start = (f"* Hard start: {START_KICK_CHARGE * 1e12:g} pC into each node pair, as a power-up would swing them.\n"
                 + kick_sources(START_KICK_CHARGE, START_KICK_WIDTH))
    else:
        start = f"""* Start from the balanced operating point with a kick in the running pattern. Preset node
* voltages would leave the bottom plates of the open bank units off their level for microseconds.
* The step in the tail nodes' mean as the ring starts still disturbs vtail, which settles through
* the bias filter, so the first {SETTLE_S * 1e9:g} ns of every run are not measured.
{kick_sources()}"""

    if buffers:
        # The phase buffer drives a clock pin, a 10 kOhm monitor tap and a divider input or dummy;
        # one kit inverter stands for the gate loads to keep the sweep short.
        pairs = [(f"p{k}", f"n{k}") for k in range(4)] + [(f"n{k}", f"p{k}") for k in range(4)]
        load = "xbias  vbn vbuf 0  phase_bias\n" + "\n".join(f"xbuf{k}  {inp} {inn} ph{k} vbn vbuf 0  phase_buffer\n"
                         f"xclk{k}  ph{k} 0 0 vbuf vbuf clk{k}  sky130_fd_sc_hd__inv_1\n"
                         f"cw_ph{k} ph{k} 0 5f" for k, (inp, inn) in enumerate(pairs))
    else:
        load = "\n".join(f"cbuf_{node}  {node} 0  5f" for node in NODES)

    return f"""ring tuning over bands and control voltage
.include header.spice
{temperature}.include cells.spice
.include kit.spice

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
vosc      vdd_osc  0  {{vdd}}
vbench    vbuf     0  {{vdd}}
ibias     vdd_osc  ibias  20u
rshunt    ibias    0      1meg
vcontrol  vctrl    0  {{0.5 * vdd}}
* the runs start from the operating point, so no fast start
vfast     fast     0  0
vb0       b0       0  0
vb1       b1       0  0
vb2       b2       0  0
vb3       b3       0  0

* -----------------------------------------------------------------------------
* Oscillator and its loads
* -----------------------------------------------------------------------------
xv2i   vctrl vtail ibias fast vdd_osc 0  v2i
xring  vtail b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 vdd_osc 0  ring
cw_vtail  vtail  0  30f
{load}

{start}

.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(lines)}
.endc
.end
"""


# -----------------------------------------------------------------------------
# Tuning runs
# -----------------------------------------------------------------------------
def has_buffers(folder):
    return "phase_buffer" in spice.defined((Path(folder) / "cells.spice").read_text())


def tuning(folder, bands=BANDS, vctrls=None, details=None, temp=None, points=None, probes=None):
    """{(band, vctrl): f_mhz} from parallel runs in a prepared folder.

    vctrls default to the window at the folder's supply. The lowest band at the window's top and
    the highest at its bottom run first, long enough for any corner; every other point then runs
    for a few of its own periods, estimated from those two. When `details` is a dict it also gets
    {(band, vctrl): (common mode, swing, supply current)} of p0 and the oscillator supply. `temp`
    replaces the corner's temperature in every run. `points`, a set of (band, vctrl index), runs
    only those points of the grid, each sized exactly as in the whole grid's run. `probes`, a
    dict, keeps the probe periods of a call for a later call on the same folder and grid, which
    then sizes its points from them without running the probes again.
    """
    folder = Path(folder)
    for name in ("header.spice", "cells.spice", "kit.spice"):
        if not (folder / name).exists():
            raise spice.SimulationError(f"{folder} is not a prepared run folder: {name} is missing")
    bands = sorted(set(int(band) for band in bands))
    if not bands or bands[0] < 0 or bands[-1] > 15:
        raise ValueError(f"bands must be codes 0 to 15, not {bands}")
    vdd = supply(folder)
    if vctrls is None:
        vctrls = [round(share * vdd, 4) for share in WINDOW]
    vctrls = [float(vctrl) for vctrl in vctrls]
    if len(vctrls) < 2 or any(not math.isfinite(v) for v in vctrls) or sorted(set(vctrls)) != vctrls:
        raise ValueError(f"control voltages must be finite and strictly rising: {vctrls}")
    grid = {(band, index) for band in bands for index in range(len(vctrls))}
    points = grid if points is None else {(int(band), int(index)) for band, index in points}
    if not points or not points <= grid:
        raise ValueError(f"points {sorted(points - grid)} lie outside bands {bands} at {len(vctrls)} control voltages")

    # probes
    top, bottom = len(vctrls) - 1, 0
    fast, slow = (bands[0], top), (bands[-1], bottom)
    key = (str(folder.resolve()), fast, slow, tuple(vctrls), temp)
    if probes is not None and key in probes:
        periods = dict(probes[key])
    else:
        periods = _measure(folder, {point: run_size(*probe_bounds(point[0])) for point in (fast, slow)}, vctrls, vdd, temp)
        if probes is not None:
            probes[key] = dict(periods)

    # every other point sized from the probes
    rest = {}
    for band in bands:
        for index, vctrl in enumerate(vctrls):
            if (band, index) in points and (band, index) not in periods:
                share = (vctrl - vctrls[0]) / (vctrls[-1] - vctrls[0])
                period = estimate_period((fast[0], periods[fast]), (slow[0], periods[slow]), band, share)
                rest[(band, index)] = run_size(period, period)
    if rest:
        _measure(folder, rest, vctrls, vdd, temp)
    return read_table(folder, bands, vctrls, vdd, details, points)


def _measure(folder, sizes, vctrls, vdd, temp=None):
    """{(band, index): period in s} of the points sized in `sizes` ({(band, index): (step, stop)}).

    A point that comes out short or coarse is run once more, longer or finer.
    """
    periods = {}
    for attempt in range(2):
        _run(folder, sizes, vctrls, vdd, temp)
        again = {}
        for (band, index), (step, stop) in sizes.items():
            try:
                periods[(band, index)] = 1e-6 / read_point(folder, band, index, vctrls[index], vdd)[0]
            except (ShortRun, CoarseRun) as error:
                if attempt and isinstance(error, ShortRun) and error.periods == 0:
                    raise Stopped(band, vctrls[index], stop - SETTLE_S) from None
                if attempt:
                    raise spice.SimulationError(f"band {band} at {vctrls[index]:.3f} V: {error.args[0]}") from None
                if isinstance(error, ShortRun):
                    again[(band, index)] = (step, SETTLE_S + (stop - SETTLE_S) * RERUN_STRETCH)
                else:
                    period = error.args[1]
                    again[(band, index)] = (period / STEPS_PER_PERIOD, max(stop, run_size(period, period)[1]))
        if not again:
            break
        sizes = again
    return periods


def _run(folder, sizes, vctrls, vdd, temp=None):
    buffers = has_buffers(folder)
    for band, index in sizes:
        (folder / wave_name(band, index)).unlink(missing_ok=True)

    # points shared between the workers by step count
    groups = [[] for _ in range(WORKERS)]
    load = [0.0] * WORKERS
    for (band, index), (step, stop) in sorted(sizes.items(), key=lambda item: -item[1][1] / item[1][0]):
        worker = load.index(min(load))
        groups[worker].append((band, index, vctrls[index], step, stop))
        load[worker] += stop / step
    decks = [deck(sorted(group), vdd, buffers, temp) for group in groups if group]

    # A folder prepared without this deck lacks the kit inverter that loads each buffer.
    _prepare_kit(folder, decks[0])
    _run_decks(folder, decks, "tune")


def _prepare_kit(folder, text):
    """Add the kit cells a deck needs that the folder's cells lack."""
    known = "".join((folder / name).read_text() for name in ("cells.spice", "kit.spice"))
    if missing := spice.missing_kit_cells(known + text):
        with (folder / "kit.spice").open("a") as stream:
            stream.write(missing)


def _run_decks(folder, decks, stem):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(spice.run, text, folder, f"{stem}{k}") for k, text in enumerate(decks)]
        for job in jobs:
            job.result()


def read_point(folder, band, index, vctrl, vdd):
    """(f_mhz, common mode, swing, supply current) of p0 and the oscillator supply from one run.

    A run with too few settled periods raises ShortRun, one with too few time steps a period
    CoarseRun.
    """
    try:
        waves = measure.read_wrdata(Path(folder) / wave_name(band, index))
        time, positive, negative = waves["time"], waves["v(p0)"], waves["v(n0)"]
        edges = settled_edges(time, positive, negative)
        f_mhz = frequency_mhz(time, positive, negative)
        first, last = edges[0], edges[-1]
        swing = levels(time, positive - negative, first, last)[1]
        common, single = levels(time, positive, first, last)
        span = (time >= first) & (time <= last)
        charge = numpy.trapezoid(waves["i(vosc)"][span], time[span])
    except ShortRun:
        raise
    except (ValueError, KeyError) as error:
        raise spice.SimulationError(f"band {band} at {vctrl:.3f} V: {error}") from None

    density = steps_per_period(time, first, last, edges.size - 1)
    if density < MIN_STEPS_PER_PERIOD:
        raise CoarseRun(f"{density:.0f} time steps a period, {MIN_STEPS_PER_PERIOD} needed", 1e-6 / f_mhz)
    if swing < MIN_SWING_SHARE * vdd:
        raise spice.SimulationError(f"band {band} at {vctrl:.3f} V: differential swing {swing:.3f} V")
    return f_mhz, common, single, -charge / (last - first)


def read_table(folder, bands, vctrls, vdd, details=None, points=None):
    """The tuning table from the waveforms that a tuning run left in `folder`, of `points` alone
    when that set of (band, vctrl index) is given."""
    table = {}
    for band in bands:
        for index, vctrl in enumerate(vctrls):
            if points is not None and (band, index) not in points:
                continue
            try:
                f_mhz, common, single, current = read_point(folder, band, index, vctrl, vdd)
            except (ShortRun, CoarseRun) as error:
                raise spice.SimulationError(f"band {band} at {vctrl:.3f} V: {error.args[0]}") from None
            table[(band, vctrl)] = f_mhz
            if details is not None:
                details[(band, vctrl)] = (common, single, current)
    return table


def supply(folder):
    """The supply named by `.param vdd=` in a prepared folder's header."""
    text = (Path(folder) / "header.spice").read_text()
    for line in text.splitlines():
        words = line.lower().replace("=", " = ").split()
        if words[:1] == [".param"] and "vdd" in words:
            index = words.index("vdd")
            if words[index + 1:index + 2] == ["="]:
                return float(words[index + 2])
    raise spice.SimulationError(f"{folder}/header.spice sets no vdd")


# -----------------------------------------------------------------------------
# Band figures
# -----------------------------------------------------------------------------
def curves(table):
    """{band: (vctrls, frequencies)} with each curve checked to rise with vctrl."""
    if not table:
        raise ValueError("the tuning table is empty")
    grouped = {}
    for (band, vctrl), f_mhz in table.items():
        if not math.isfinite(f_mhz) or f_mhz <= 0:
            raise ValueError(f"band {band} at {vctrl} V has frequency {f_mhz}")
        grouped.setdefault(int(band), []).append((float(vctrl), float(f_mhz)))

    result = {}
    window = None
    for band, points in sorted(grouped.items()):
        points.sort()
        vctrls = numpy.array([v for v, _ in points])
        frequencies = numpy.array([f for _, f in points])
        if window is None:
            window = list(vctrls)
        elif list(vctrls) != window:
            raise ValueError(f"band {band} is sampled at {list(vctrls)}, other bands at {window}")
        if vctrls.size < 2 or not (numpy.diff(frequencies) > 0).all():
            raise ValueError(f"band {band} does not rise with vctrl: {list(frequencies)}")
        result[band] = (vctrls, frequencies)
    return result


def f_low_mhz(table):
    return float(min(f[0] for _, f in curves(table).values()))


def f_high_mhz(table):
    return float(max(f[-1] for _, f in curves(table).values()))


def overlaps_pct(table, cover=COVER_MHZ):
    """{k: overlap of bands k and k+1 in %} for the adjacent pairs whose junction lies in `cover`."""
    bands = curves(table)
    result = {}
    for band in sorted(bands):
        if band + 1 not in bands:
            continue
        f_min = bands[band][1][0]
        f_max_next = bands[band + 1][1][-1]
        if min(f_min, f_max_next) < cover[1] and max(f_min, f_max_next) > cover[0]:
            result[band] = 100 * (f_max_next - f_min) / f_min
    if not result:
        raise ValueError(f"no adjacent bands meet between {cover[0]:g} and {cover[1]:g} MHz")
    return result


def overlap_min_pct(table, cover=COVER_MHZ):
    return float(min(overlaps_pct(table, cover).values()))


def at_mid(table, band, vdd):
    """Frequency of one band at mid-rail, interpolated on its curve."""
    vctrls, frequencies = curves(table)[band]
    return float(numpy.interp(0.5 * vdd, vctrls, frequencies, left=math.nan, right=math.nan))


def tuning_pct(table, vdd):
    """{band: (below, above)}: % that the window's ends move each band from its mid-rail frequency."""
    result = {}
    for band, (vctrls, frequencies) in curves(table).items():
        mid = at_mid(table, band, vdd)
        result[band] = (100 * (1 - frequencies[0] / mid), 100 * (frequencies[-1] / mid - 1))
    return result


def kvco_mid(table, band, vdd):
    """Gain in MHz/V at mid-rail: slope of the parabola through the three nearest points."""
    vctrls, frequencies = curves(table)[band]
    if vctrls.size == 2:
        return float((frequencies[1] - frequencies[0]) / (vctrls[1] - vctrls[0]))
    first = int(numpy.clip(numpy.searchsorted(vctrls, 0.5 * vdd) - 1, 0, vctrls.size - 3))
    a, b, _ = numpy.polyfit(vctrls[first:first + 3], frequencies[first:first + 3], 2)
    return float(2 * a * 0.5 * vdd + b)


def nearest_band(table, f_target_mhz, vdd):
    """The band whose mid-rail frequency is nearest the target."""
    bands = curves(table)
    return min(bands, key=lambda band: abs(at_mid(table, band, vdd) - f_target_mhz))


def pick(table, f_target_mhz, vdd):
    """(band, vctrl preset): the band holding the target nearest mid-window, vctrl on its curve."""
    if not (math.isfinite(f_target_mhz) and f_target_mhz > 0 and vdd > 0):
        raise ValueError(f"target {f_target_mhz} MHz and supply {vdd} V must be positive")
    choices = []
    for band, (vctrls, frequencies) in curves(table).items():
        if frequencies[0] <= f_target_mhz <= frequencies[-1]:
            vctrl = float(numpy.interp(f_target_mhz, frequencies, vctrls))
            choices.append((abs(vctrl - 0.5 * vdd), band, vctrl))
    if not choices:
        raise ValueError(f"no band reaches {f_target_mhz:g} MHz inside the window")
    _, band, vctrl = min(choices)
    return band, vctrl


# -----------------------------------------------------------------------------
# Creep after a hard start
# -----------------------------------------------------------------------------
def window_frequency_mhz(edges, start, stop):
    """Mean frequency over the whole periods between rising edges inside [start, stop]."""
    edges = numpy.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < MIN_PERIODS + 1:
        raise ShortRun(f"{max(inside.size - 1, 0)} whole periods from {start:.3g} to {stop:.3g} s, {MIN_PERIODS} needed")
    return float((inside.size - 1) / (inside[-1] - inside[0]) / 1e6)


def creep_pct(time, positive, negative, early=CREEP_EARLY, late=CREEP_LATE):
    """Signed change in % of the frequency from the early window to the late one."""
    time, positive, negative = _series(time, positive, negative)
    if time[-1] < late[1]:
        raise ShortRun(f"the run ends at {time[-1]:.3g} s, before the late window ends at {late[1]:.3g} s")
    edges = measure.crossings(time, positive - negative, 0.0, "rise")
    first = window_frequency_mhz(edges, *early)
    last = window_frequency_mhz(edges, *late)
    return 100 * (last - first) / first


def kick_offset_pct(hard, gentle, late=CREEP_LATE, window=GENTLE_WINDOW):
    """Signed % by which a hard-started run's late window sits off a gently started run.

    `hard` and `gentle` are (time, positive, negative) of runs at one time step. A plate left off
    its level by the kick shows here, however slowly it returns.
    """
    edges = []
    for (time, positive, negative), stop in ((hard, late[1]), (gentle, window[1])):
        time, positive, negative = _series(time, positive, negative)
        if time[-1] < stop:
            raise ShortRun(f"the run ends at {time[-1]:.3g} s, before its window ends at {stop:.3g} s")
        edges.append(measure.crossings(time, positive - negative, 0.0, "rise"))
    kicked = window_frequency_mhz(edges[0], *late)
    calm = window_frequency_mhz(edges[1], *window)
    return 100 * (kicked - calm) / calm


def creep(folder, table, vdd, bands=CREEP_BANDS):
    """{band: (creep, kick offset) in %} of hard-started runs at mid-rail and gently started runs
    at the same time step, sized from the tuning table."""
    folder = Path(folder)
    mid = round(0.5 * vdd, 4)
    decks = []
    for band in bands:
        if (band, mid) not in table:
            raise ValueError(f"the tuning table has no point for band {band} at {mid} V")
        step = 1e-6 / table[(band, mid)] / CREEP_STEPS_PER_PERIOD
        for name in (creep_wave_name(band), gentle_wave_name(band)):
            (folder / name).unlink(missing_ok=True)
        hard = deck([(band, 0, mid, step, CREEP_LATE[1] + 2e-9)], vdd, has_buffers(folder), hard=True)
        gentle = deck([(band, GENTLE_INDEX, mid, step, GENTLE_WINDOW[1] + 2e-9)], vdd, has_buffers(folder))
        decks += [hard, gentle]
    _prepare_kit(folder, decks[0])
    _run_decks(folder, decks, "creep")

    result = {}
    for band in bands:
        try:
            hard = measure.read_wrdata(folder / creep_wave_name(band))
            gentle = measure.read_wrdata(folder / gentle_wave_name(band))
            hard = (hard["time"], hard["v(p0)"], hard["v(n0)"])
            gentle = (gentle["time"], gentle["v(p0)"], gentle["v(n0)"])
            result[band] = (creep_pct(*hard), kick_offset_pct(hard, gentle))
        except (ValueError, KeyError) as error:
            raise spice.SimulationError(f"creep run of band {band}: {error}") from None
    return result


# -----------------------------------------------------------------------------
# Drift at the far temperature
# -----------------------------------------------------------------------------
def far_temperature(temp, span=TEMPERATURE_RANGE):
    """The end of the temperature range farther from `temp`."""
    low, high = span
    if not (math.isfinite(temp) and low <= temp <= high):
        raise ValueError(f"temperature {temp} lies outside {low:g} to {high:g} C")
    return high if temp - low < high - temp else low


def search_band(table, f_target_mhz, vdd):
    """The code the band search keeps: of the two codes whose mid-rail frequencies bracket the
    target, the nearer; the end code when the target lies beyond every band."""
    if not (math.isfinite(f_target_mhz) and f_target_mhz > 0):
        raise ValueError(f"target {f_target_mhz} MHz must be positive")
    mids = {band: at_mid(table, band, vdd) for band in curves(table)}
    order = sorted(mids)
    if any(mids[a] <= mids[b] for a, b in zip(order, order[1:])):
        raise ValueError(f"mid-rail frequencies do not fall with the code: {mids}")
    if f_target_mhz >= mids[order[0]]:
        return order[0]
    if f_target_mhz <= mids[order[-1]]:
        return order[-1]
    for fast, slow in zip(order, order[1:]):
        if mids[fast] >= f_target_mhz >= mids[slow]:
            return fast if mids[fast] - f_target_mhz <= f_target_mhz - mids[slow] else slow
    raise ValueError(f"no pair of codes brackets {f_target_mhz} MHz")


def drift_margin_pct(f_low_mhz, f_high_mhz, f_target_mhz, count_error_pct=COUNT_ERROR_PCT):
    """Distance in % of the target to the nearer window edge, less the search's count error.

    Negative when the target lies outside the window's reach or within the count error of an edge.
    """
    values = (f_low_mhz, f_high_mhz, f_target_mhz)
    if not all(math.isfinite(v) and v > 0 for v in values) or f_low_mhz >= f_high_mhz:
        raise ValueError(f"edges {f_low_mhz} and {f_high_mhz} MHz and target {f_target_mhz} MHz are not usable")
    nearer = min(f_high_mhz - f_target_mhz, f_target_mhz - f_low_mhz)
    return 100 * nearer / f_target_mhz - count_error_pct
