# -----------------------------------------------------------------------------
# mon_filter.py : monitor mux and averager figures and decks
# -----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy
from scipy import optimize

from glostrobe import measure, outputs, spice

PHASES = 8
SELECTED = 0
SOURCE_DELAY = 1e-9

# Ring-like differential pulses into the product's phase buffers: common mode, half swing and
# edge as shares of VDD and of the period, as the ring gives them at 800 MHz and tt
RING_COMMON = 0.625
RING_HALF_SWING = 0.125
RING_EDGE = 0.3

# Settling run: the filter starts empty and the phase is selected at SELECT_TIME. The SAR
# sequencer decides after 32 reference cycles.
SELECT_TIME = 5e-9
SELECT_EDGE = 100e-12
SETTLE_WINDOW = 32 * 20e-9
SETTLE_STOP = SELECT_TIME + 760e-9
FIT_FROM = 100e-9

# The settling run at 500 MHz and 50 % also gives that point's level and ripple from its tail.
# The duty runs at 800 MHz start from filter nodes precharged to VDD times the set duty.
SETTLE_MHZ = 500.0
DUTY_MHZ = 800.0
DUTY_STOP = 300e-9
DUTY_FIT_FROM = 60e-9
DUTIES = (45.0, 50.0, 55.0)
STEPS_PER_PERIOD = 40
LATE_CYCLES = 20

TAU_BOUNDS = (1e-9, 1e-6)


# -----------------------------------------------------------------------------
# Waveform figures
# -----------------------------------------------------------------------------
def cycle_means(time, value, period, start, stop):
    """(centres, means): the time-weighted mean of each whole period from `start` up to `stop`.

    ngspice writes its own time points, dense at edges, so a plain average of the samples is
    biased towards the levels at the edges; the integral is not.
    """
    time, value = measure._series(time, value)
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period {period} must be positive")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window [{start}, {stop}] is not inside the run [{time[0]}, {time[-1]}]")
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise ValueError(f"no whole period of {period} s in [{start}, {stop}]")
    integral = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(time) * (value[1:] + value[:-1]) / 2)])
    bounds = start + period * numpy.arange(count + 1)
    at = numpy.interp(bounds, time, integral)
    # the integral is exact at the sample points; between them its own trapezoid adds a half step
    at += _partial(time, value, bounds)
    return (bounds[:-1] + bounds[1:]) / 2, numpy.diff(at) / period


def _partial(time, value, instants):
    """Correction of a linearly interpolated integral to the trapezoid of a linear wave."""
    index = numpy.clip(numpy.searchsorted(time, instants, side="right") - 1, 0, time.size - 2)
    step = time[index + 1] - time[index]
    part = (instants - time[index]) / step
    slope = value[index + 1] - value[index]
    return -0.5 * slope * step * part * (1 - part)


def time_mean(time, value, start, stop):
    """Time-weighted mean of a wave over [start, stop]."""
    _, means = cycle_means(time, value, stop - start, start, stop)
    return float(means[0])


def exponential_fit(times, values, tau=None):
    """(final, amplitude, tau) of values = final + amplitude exp(-(t - t0)/tau), t0 the first time.

    With tau given only final and amplitude are fitted. Without it tau is searched between
    TAU_BOUNDS, and a tau at either bound fails, since it means no settling was seen.
    """
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 4:
        raise ValueError(f"at least 4 points of equal shape are needed: {times.shape} {values.shape}")
    if not (numpy.isfinite(times).all() and numpy.isfinite(values).all()):
        raise ValueError("fit points hold NaN or infinity")
    span = times - times[0]

    def solve(tau):
        basis = numpy.column_stack([numpy.ones_like(span), numpy.exp(-span / tau)])
        coefficients, _, _, _ = numpy.linalg.lstsq(basis, values, rcond=None)
        residual = values - basis @ coefficients
        return coefficients, float(residual @ residual)

    if tau is None:
        low, high = TAU_BOUNDS
        grid = numpy.geomspace(low, high, 61)
        costs = [solve(point)[1] for point in grid]
        best = int(numpy.argmin(costs))
        if best in (0, grid.size - 1):
            raise ValueError(f"no settling between {low:g} and {high:g} s: the best time constant is at a bound")
        found = optimize.minimize_scalar(lambda log_tau: solve(math.exp(log_tau))[1], method="bounded",
                                         bounds=(math.log(grid[best - 1]), math.log(grid[best + 1])))
        tau = math.exp(found.x)
    elif not (math.isfinite(tau) and tau > 0):
        raise ValueError(f"time constant {tau} must be positive")
    (final, amplitude), _ = solve(tau)
    return float(final), float(amplitude), float(tau)


def ripple_pp(time, value, start, stop, trend=None):
    """Peak-to-peak of a wave over [start, stop], less a slow trend (a function of time) if given."""
    time, value = measure._series(time, value)
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise ValueError(f"fewer than 3 points in [{start}, {stop}]")
    part = value[window]
    if trend is not None:
        part = part - trend(time[window])
    return float(numpy.ptp(part))


def duty_errors(filt_v, phase_mean_v, duty_pct, vdd):
    """(error, shift) in % of VDD: the filter's level against the phase's duty at mid-rail
    crossings, and against the phase's own time-averaged level."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd} must be positive")
    for name, number in (("filter level", filt_v), ("phase mean", phase_mean_v), ("duty", duty_pct)):
        if not math.isfinite(number):
            raise ValueError(f"{name} {number} is not finite")
    return 100 * filt_v / vdd - duty_pct, 100 * (filt_v - phase_mean_v) / vdd


def worst(values):
    """(name, value) of the largest magnitude in a dict of figures."""
    if not values:
        raise ValueError("no figures to choose from")
    for name, number in values.items():
        if not math.isfinite(number):
            raise ValueError(f"{name} = {number} is not finite")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


# -----------------------------------------------------------------------------
# Bench decks
# -----------------------------------------------------------------------------
# The top's phase loads and the monitor, shared with the monitor bench's decks
PHASE_LOADS = outputs.instance() + "\n* trims at their reset code\n" + outputs.code_sources([outputs.TRIM_RESET] * PHASES) + """
xmon  mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 msel0 msel1 msel2 msel3 msel4 msel5 msel6 msel7
+     c0 c1 c2 c3 c4 mon_en cmp_clk cmp w0 w1 w2 w3 w4 w5 w6 w7 skew_en chop vdd_ip 0  monitor
* wire to the logic's input
cw_cmp  cmp  0  5f
"""

CIRCUIT = """\
.include header.spice
.include cells.spice
.include kit.spice
.include spice/glostrobe.sp

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vip  vdd_ip  0  {vdd}
vtb  vdd_tb  0  {vdd}
vdq  dq      0  0

* -----------------------------------------------------------------------------
* Phases: the product's buffers and divider loads, from ring-like pulses
* -----------------------------------------------------------------------------
{sources}
{inverters}

* -----------------------------------------------------------------------------
* Phase loads of the top and the monitor
* -----------------------------------------------------------------------------
""" + PHASE_LOADS + """
* -----------------------------------------------------------------------------
* Controls: duty mode, ladder on at mid code, comparator reset, select through a kit buffer
* -----------------------------------------------------------------------------
vmon_en  mon_en   0  {vdd}
vcmpclk  cmp_clk  0  0
vc0  c0  0  0
vc1  c1  0  0
vc2  c2  0  0
vc3  c3  0  0
vc4  c4  0  {vdd}
vskew_en  skew_en  0  0
vchop     chop     0  0
{selects}
"""


def _vdd(vdd):
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd} must be positive")
    return float(vdd)


def phase_sources(vdd, f_mhz, duty_pct):
    """Differential pulses into the eight phase buffers; ph<k> is high while inp<k> is above inn<k>."""
    vdd = _vdd(vdd)
    if not (f_mhz > 0 and 1 < duty_pct < 99):
        raise ValueError(f"frequency {f_mhz} MHz or duty {duty_pct} % is out of range")
    period = 1e-6 / f_mhz
    edge = RING_EDGE * period
    width = duty_pct / 100 * period - edge
    if width <= 0:
        raise ValueError(f"a duty of {duty_pct} % is shorter than the source's edge")
    low, high = (RING_COMMON - RING_HALF_SWING) * vdd, (RING_COMMON + RING_HALF_SWING) * vdd
    lines = []
    for k in range(PHASES):
        delay = SOURCE_DELAY + k * period / PHASES - edge / 2
        timing = f"{delay * 1e12:.3f}p {edge * 1e12:.3f}p {edge * 1e12:.3f}p {width * 1e12:.4f}p {period * 1e12:.4f}p"
        lines.append(f"vinp{k}  inp{k} 0 pulse({low:.4f} {high:.4f} {timing})")
        lines.append(f"vinn{k}  inn{k} 0 pulse({high:.4f} {low:.4f} {timing})")
    buffers = ["xbias  vbn vdd_ip 0  phase_bias"]
    buffers += [f"xbuf{k}  inp{k} inn{k} pb{k} vbn vdd_ip 0  phase_buffer" for k in range(PHASES)]
    loads = ["xdiv2  pb0 half vdd_ip 0  div2", "cw_half  half  0  5f"]
    loads += [f"xdum{k}  pb{k} vdd_ip 0  div2_dummy" for k in range(1, PHASES)]
    return "\n".join(lines), "\n".join(buffers + loads)


def select_lines(vdd, selected, at=None):
    """msel<k> through kit buffers: the selected one high from `at` (from the start if None)."""
    lines = []
    for k in range(PHASES):
        if k != selected:
            level = "0"
        elif at is None:
            level = f"{vdd:g}"
        else:
            level = f"pwl(0 0 {at * 1e9:.3f}n 0 {(at + SELECT_EDGE) * 1e9:.3f}n {vdd:g})"
        lines.append(f"vss{k}  ssrc{k} 0 {level}")
        lines.append(f"xsb{k}  ssrc{k} 0 0 vdd_tb vdd_tb msel{k} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def kit_cells_named():
    """A deck's text for spice.prepare to find the kit cells that the decks here use."""
    return transient_deck(1.8, DUTY_MHZ, DUTIES[1], DUTY_STOP, None, SELECT_TIME, "kit cells")


def transient_deck(vdd, f_mhz, duty_pct, stop, precharge, select_at, title, selected=SELECTED):
    """A run of the monitor's front end on one selected phase; precharge None starts it empty."""
    vdd = _vdd(vdd)
    sources, inverters = phase_sources(vdd, f_mhz, duty_pct)
    circuit = CIRCUIT.format(vdd=f"{vdd:g}", sources=sources, inverters=inverters,
                             selects=select_lines(vdd, selected, select_at))
    level = 0.0 if precharge is None else precharge
    step = 1e-6 / f_mhz / STEPS_PER_PERIOD
    vectors = [f"v(ph{selected})", "v(xmon.mux_out)", "v(xmon.filt)", f"v(mon{selected})", f"v(msel{selected})"]
    return f"""{title}
{circuit}
* filter nodes start at {level:.4f} V
.ic v(xmon.mux_out)={level:.5f} v(xmon.filt)={level:.5f}
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step * 1e12:.3f}p {stop * 1e9:.3f}n 0 {step * 1e12:.3f}p
wrdata waves.txt {' '.join(vectors)}
.endc
.end
"""


def leakage_deck(vdd, selected=SELECTED):
    """DC shift of the filter from the seven off gates: the selected phase held at mid-rail and
    the other seven at VDD, then at 0."""
    vdd = _vdd(vdd)
    sources = "\n".join(f"vph{k}  ph{k} 0 {vdd / 2 if k == selected else vdd:g}" for k in range(PHASES))
    circuit = CIRCUIT.format(vdd=f"{vdd:g}", sources=sources, inverters="* phases held by sources",
                             selects=select_lines(vdd, selected))
    others = [k for k in range(PHASES) if k != selected]
    low = "\n".join(f"alter vph{k} dc=0" for k in others)
    return f"""monitor mux leakage by .op
{circuit}
.control
set num_threads=1
op
let leak_high_shift = v(xmon.filt) - {vdd / 2:.6g}
let leak_high_na = 1e9 * i(vph{selected})
print leak_high_shift leak_high_na
{low}
op
let leak_low_shift = v(xmon.filt) - {vdd / 2:.6g}
let leak_low_na = 1e9 * i(vph{selected})
print leak_low_shift leak_low_na
.endc
.end
"""


def resistance_deck(vdd, points=37):
    """On-resistance of one selected gate of the mux alone, over 0 to VDD, from a 1 mV drop."""
    vdd = _vdd(vdd)
    selects = "\n".join(f"vsel{k}  sel{k} 0 {vdd if k == SELECTED else 0:g}" for k in range(PHASES))
    inputs = "\n".join(f"vin{k}  mon{k} 0 {vdd / 2:g}" for k in range(PHASES) if k != SELECTED)
    step = (vdd - 2e-3) / (points - 1)
    return f"""monitor mux on-resistance
.include header.spice
.include cells.spice
.include kit.spice
vdd   vdd  0  {vdd:g}
vout  out  0  0
vdrop mon{SELECTED} out 1m
{inputs}
{selects}
xmux  mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 out vdd 0  mon_mux
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vout 0 {vdd - 2e-3:.5f} {step:.6f}
let ron = 1m / abs(i(vdrop))
wrdata ron.txt ron
.endc
.end
"""


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def level_figures(waves, vdd, f_mhz, stop, fit_from, tau=None):
    """Slow mode (when tau is None), level, errors and ripple of the filter from one run.

    The filter's level is the final value of an exponential fitted to its cycle means from
    `fit_from`; the phase's crossing duty and time-averaged level come from its last cycles.
    """
    time = waves["time"]
    period = 1e-6 / f_mhz
    centres, means = cycle_means(time, waves["v(xmon.filt)"], period, fit_from, stop)
    final, amplitude, tau = exponential_fit(centres, means, tau)
    late = stop - LATE_CYCLES * period
    duty = measure.duty_pct(time, waves[f"v(ph{SELECTED})"], vdd / 2, late, stop)
    phase_mean = time_mean(time, waves[f"v(ph{SELECTED})"], late, stop)
    error, shift = duty_errors(final, phase_mean, duty, vdd)
    start = centres[0]
    ripple = ripple_pp(time, waves["v(xmon.filt)"], late, stop,
                       lambda instants: final + amplitude * numpy.exp(-(instants - start) / tau))
    return tau, {"duty_pct": duty, "phase_mean_pct": 100 * phase_mean / vdd, "filt_pct": 100 * final / vdd,
                 "error_pct": error, "shift_pct": shift, "edge_pct": error - shift, "ripple_pct": 100 * ripple / vdd,
                 "residue_pct": 100 * abs(amplitude) * math.exp(-(stop - start) / tau) / vdd}


def settling(folder, vdd, duty_pct=50.0):
    """Slow mode and settling error 32 reference cycles after the select edge, from an empty
    filter, and the level figures of the run's settled tail."""
    folder = Path(folder)
    (folder / "waves.txt").unlink(missing_ok=True)
    text = transient_deck(vdd, SETTLE_MHZ, duty_pct, SETTLE_STOP, None, SELECT_TIME,
                          f"monitor filter settling from empty, {SETTLE_MHZ:g} MHz, {duty_pct:g} %")
    spice.run(text, folder, "settle")
    waves = measure.read_wrdata(folder / "waves.txt")
    (folder / "waves.txt").rename(folder / "settle.txt")
    period = 1e-6 / SETTLE_MHZ
    edge = measure.crossings(waves["time"], waves[f"v(msel{SELECTED})"], vdd / 2, "rise")
    if edge.size != 1:
        raise spice.SimulationError(f"the select rose {edge.size} times, once expected")
    tau, levels = level_figures(waves, vdd, SETTLE_MHZ, SETTLE_STOP, float(edge[0]) + FIT_FROM)
    centres, means = cycle_means(waves["time"], waves["v(xmon.filt)"], period, float(edge[0]), SETTLE_STOP)
    final = levels["filt_pct"] * vdd / 100
    decided = int(numpy.argmin(numpy.abs(centres - (edge[0] + SETTLE_WINDOW))))
    return {"slow_mode_ns": 1e9 * tau,
            "settle_err_pct": 100 * abs(means[decided] - final) / vdd,
            "start_step_pct": 100 * abs(means[0] - final) / vdd}, levels


def duty_run(folder, vdd, duty_pct, tau):
    """Level figures of the filter at DUTY_MHZ and one duty, from a precharged start."""
    folder = Path(folder)
    (folder / "waves.txt").unlink(missing_ok=True)
    name = f"duty_{DUTY_MHZ:g}_{duty_pct:g}"
    text = transient_deck(vdd, DUTY_MHZ, duty_pct, DUTY_STOP, vdd * duty_pct / 100, None,
                          f"monitor filter at {DUTY_MHZ:g} MHz, {duty_pct:g} %")
    spice.run(text, folder, name)
    waves = measure.read_wrdata(folder / "waves.txt")
    (folder / "waves.txt").rename(folder / f"{name}.txt")
    return level_figures(waves, vdd, DUTY_MHZ, DUTY_STOP, DUTY_FIT_FROM, tau)[1]


def leakage(folder, vdd):
    """DC shift of the filter level and current of the seven off gates, high and low."""
    log = spice.run(leakage_deck(vdd), folder, "leakage")
    values = spice.measures(log)
    try:
        return {"leak_high_na": values["leak_high_na"], "leak_low_na": values["leak_low_na"],
                "leak_high_shift_pct": 100 * values["leak_high_shift"] / vdd,
                "leak_low_shift_pct": 100 * values["leak_low_shift"] / vdd}
    except KeyError as missing:
        raise spice.SimulationError(f"the leakage run printed no {missing}") from None


def resistance(folder, vdd):
    """Largest, mid-rail and 0.4 to 0.6 VDD spread of the selected gate's on-resistance."""
    folder = Path(folder)
    (folder / "ron.txt").unlink(missing_ok=True)
    spice.run(resistance_deck(vdd), folder, "ron")
    try:
        table = numpy.loadtxt(folder / "ron.txt", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"the on-resistance sweep wrote no table: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 3 or not numpy.isfinite(table).all():
        raise spice.SimulationError(f"the on-resistance table has shape {table.shape} or holds NaN")
    level, ron = table[:, 0], table[:, 1]
    middle = (level >= 0.4 * vdd) & (level <= 0.6 * vdd)
    if middle.sum() < 3:
        raise spice.SimulationError("the on-resistance sweep has too few points between 0.4 and 0.6 VDD")
    return {"ron_max_ohm": float(ron.max()), "ron_mid_ohm": float(numpy.interp(vdd / 2, level, ron)),
            "ron_window_spread_ohm": float(numpy.ptp(ron[middle]))}
