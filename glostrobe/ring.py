# -----------------------------------------------------------------------------
# ring.py : ring tuning runs, band figures and band pick
# -----------------------------------------------------------------------------
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from glostrobe import measure, spice

WINDOW = (0.30, 0.50, 0.70)
BANDS = range(16)
COVER_MHZ = (500.0, 800.0)
NODES = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")

SETTLE_PERIODS = 1.2
MIN_PERIODS = 3
MAX_PERIOD_SPREAD = 0.03
MIN_SWING_SHARE = 0.1
RERUN_STRETCH = 2.5


class ShortRun(ValueError):
    """The run ended before enough whole periods."""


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


def frequency_mhz(time, positive, negative, start=0.0):
    """Mean frequency of a differential pair after `start`, from rising zero crossings."""
    time, positive, negative = _series(time, positive, negative)
    edges = measure.crossings(time, positive - negative, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < MIN_PERIODS + 1:
        raise ShortRun(f"{max(edges.size - 1, 0)} whole periods after {start:.3g} s, {MIN_PERIODS} needed")

    periods = numpy.diff(edges)
    spread = (periods.max() - periods.min()) / periods.mean()
    if spread > MAX_PERIOD_SPREAD:
        raise ValueError(f"periods spread by {100 * spread:.1f} %, the ring has not settled")
    return float((edges.size - 1) / (edges[-1] - edges[0]) / 1e6)


def levels(time, value, start=0.0):
    """(common mode, peak-to-peak swing) of one output after `start`."""
    time, value = _series(time, value)
    settled = value[time >= start]
    if settled.size < 2:
        raise ValueError(f"the waveform ends before {start:.3g} s")
    return float((settled.max() + settled.min()) / 2), float(settled.max() - settled.min())


# -----------------------------------------------------------------------------
# Bench deck
# -----------------------------------------------------------------------------
def run_times(band, stretch=1.0):
    """(settle, stop, step) in seconds for one band.

    Settling and then four periods at the slowest signoff corner (ss, 0.3 VDD) times `stretch`,
    50 steps a period at the fastest (ff, 0.7 VDD).
    """
    slowest = 1.3e-9 * stretch * (1 + 0.2 * band)
    fastest = 0.58e-9 * (1 + 0.14 * band)
    settle = SETTLE_PERIODS * slowest
    return settle, settle + (MIN_PERIODS + 1) * slowest, fastest / 50


def wave_name(band, index):
    return f"tune_b{band}_v{index}.txt"


def deck(bands, vctrls, vdd, buffers, stretch=1.0):
    """Bench deck: v2i, ring and phase buffers (or their estimated input load), one run per point."""
    points = []
    for band in bands:
        _, stop, step = run_times(band, stretch)
        points += [f"alter vb{bit} dc={vdd * ((band >> bit) & 1):g}" for bit in range(4)]
        for index, vctrl in enumerate(vctrls):
            points += [f"alter vcontrol dc={vctrl:.5f}",
                       f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                       f"wrdata {wave_name(band, index)} v(p0) v(n0) i(vosc)",
                       "destroy all"]

    if buffers:
        # The phase buffer drives a clock pin, a 10 kOhm monitor tap and a divider input or dummy;
        # one kit inverter stands for the gate loads to keep the sweep short.
        pairs = [(f"p{k}", f"n{k}") for k in range(4)] + [(f"n{k}", f"p{k}") for k in range(4)]
        load = "\n".join(f"xbuf{k}  {inp} {inn} ph{k} vbuf 0  phase_buffer\n"
                         f"xclk{k}  ph{k} 0 0 vbuf vbuf clk{k}  sky130_fd_sc_hd__inv_1\n"
                         f"cw_ph{k} ph{k} 0 5f" for k, (inp, inn) in enumerate(pairs))
    else:
        load = "\n".join(f"cbuf_{node}  {node} 0  5f" for node in NODES)

    return f"""ring tuning over bands and control voltage
.include header.spice
.include cells.spice
.include kit.spice

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
vosc      vdd_osc  0  {{vdd}}
vbench    vbuf     0  {{vdd}}
ibias     vdd_osc  ibias  20u
rshunt    ibias    0      1meg
vcontrol  vctrl    0  {{0.5 * vdd}}
vb0       b0       0  0
vb1       b1       0  0
vb2       b2       0  0
vb3       b3       0  0

* -----------------------------------------------------------------------------
* Oscillator and its loads
* -----------------------------------------------------------------------------
xv2i   vctrl vtail ibias vdd_osc 0  v2i
xring  vtail b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 vdd_osc 0  ring
cw_vtail  vtail  0  30f
{load}

* differential kick to start the ring
.ic v(p0)={{vdd}} v(n0)={{0.6 * vdd}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(points)}
.endc
.end
"""


# -----------------------------------------------------------------------------
# Tuning runs
# -----------------------------------------------------------------------------
def has_buffers(folder):
    return "phase_buffer" in spice.defined((Path(folder) / "cells.spice").read_text())


def tuning(folder, bands=BANDS, vctrls=None, details=None):
    """{(band, vctrl): f_mhz} from two parallel runs in a prepared folder.

    vctrls default to the window at the folder's supply. When `details` is a dict it also gets
    {(band, vctrl): (common mode, swing, supply current)} of p0 and the oscillator supply.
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

    stretch = dict.fromkeys(bands, 1.0)
    _run(folder, bands, vctrls, vdd, 1.0)
    short = []
    read_table(folder, bands, vctrls, vdd, stretch=stretch, short=short)

    # Corners slower than the signoff ones (ss and cold) need longer runs.
    if short:
        stretch.update(dict.fromkeys(short, RERUN_STRETCH))
        _run(folder, short, vctrls, vdd, RERUN_STRETCH)
    return read_table(folder, bands, vctrls, vdd, details, stretch)


def _run(folder, bands, vctrls, vdd, stretch):
    buffers = has_buffers(folder)
    for band in bands:
        for index in range(len(vctrls)):
            (folder / wave_name(band, index)).unlink(missing_ok=True)
    groups = [group for group in (bands[0::2], bands[1::2]) if group]
    decks = [deck(group, vctrls, vdd, buffers, stretch) for group in groups]

    # A folder prepared without this deck lacks the kit inverter that loads each buffer.
    known = "".join((folder / name).read_text() for name in ("cells.spice", "kit.spice"))
    if missing := spice.missing_kit_cells(known + decks[0]):
        with (folder / "kit.spice").open("a") as stream:
            stream.write(missing)

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(spice.run, text, folder, f"tune{k}") for k, text in enumerate(decks)]
        for job in jobs:
            job.result()


def read_table(folder, bands, vctrls, vdd, details=None, stretch=None, short=None):
    """The tuning table from the waveforms that a tuning run left in `folder`.

    `stretch` gives each band's run length factor. When `short` is a list, bands whose runs
    ended too early are added to it instead of failing.
    """
    table = {}
    for band in bands:
        start = run_times(band, (stretch or {}).get(band, 1.0))[0]
        for index, vctrl in enumerate(vctrls):
            try:
                waves = measure.read_wrdata(Path(folder) / wave_name(band, index))
                time = waves["time"]
                table[(band, vctrl)] = frequency_mhz(time, waves["v(p0)"], waves["v(n0)"], start)
                swing = levels(time, waves["v(p0)"] - waves["v(n0)"], start)[1]
            except ShortRun as error:
                if short is None:
                    raise spice.SimulationError(f"band {band} at {vctrl:.3f} V: {error}") from None
                short.append(band)
                break
            except (ValueError, KeyError) as error:
                raise spice.SimulationError(f"band {band} at {vctrl:.3f} V: {error}") from None
            if swing < MIN_SWING_SHARE * vdd:
                raise spice.SimulationError(f"band {band} at {vctrl:.3f} V: differential swing {swing:.3f} V")
            if details is not None:
                common, single = levels(time, waves["v(p0)"], start)
                settled = time >= start
                charge = numpy.trapezoid(waves["i(vosc)"][settled], time[settled])
                details[(band, vctrl)] = (common, single, -charge / (time[-1] - time[settled][0]))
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
