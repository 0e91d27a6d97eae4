# -----------------------------------------------------------------------------
# phases.py : phase spacing at 800 MHz, lock point search
# -----------------------------------------------------------------------------
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy

from glostrobe import deskew, measure, mon_filter, monitor, outputs, ring, skew, spice

PHASES = 8
TARGET_MHZ = 800.0
MIN_CYCLES = 3

# Lock point search: two probe bands at mid-rail, the nearest band, then secant steps on vctrl
PROBE_BANDS = (1, 6)
MAX_BAND_STEPS = 16
KVCO_GUESS_MHZ_PER_V = 350.0
TOLERANCE = 0.0025
ACCEPT = 0.005
MAX_SECANT_STEPS = 6
WINDOW = (0.30, 0.70)

# Run lengths. The search runs settle and count periods as the ring bench does; the final run
# settles longer and takes a fine step, since its edges are interpolated to a small share of a
# picosecond.
SEARCH_SETTLE_S = 8e-9
SEARCH_PERIODS = 4
SEARCH_STEPS_PER_PERIOD = 40
FINAL_SETTLE_S = 12e-9
FINAL_STEP_S = 5e-12

# Monitor selection in the final run. ph0 is selected through the settling time, then each phase
# in turn; a window's spacings are judged after the ring has settled from the switch. A window
# of six periods holds at least six ph0 edges, so four whole cycles, an even count.
SELECT_EDGE_S = 100e-12
SWITCH_SETTLE_CYCLES = 2
WINDOW_CYCLES = 6
NOMINAL_PERIOD_S = 1e-6 / TARGET_MHZ

BUFFER_OUTPUTS = [f"v(pb{k})" for k in range(8)]

# -----------------------------------------------------------------------------
# Edges and spacing
# -----------------------------------------------------------------------------
def phase_edges(edges):
    """Eight arrays of rising-edge times, each finite and strictly increasing."""
    edges = list(edges)
    if len(edges) != PHASES:
        raise ValueError(f"{len(edges)} phases given, {PHASES} needed")
    checked = []
    for k, times in enumerate(edges):
        times = numpy.asarray(times, dtype=float)
        if times.ndim != 1 or times.size < 2:
            raise ValueError(f"ph{k} has {times.size} edges, at least 2 needed")
        if not numpy.isfinite(times).all():
            raise ValueError(f"ph{k} edges hold NaN or infinity")
        if not (numpy.diff(times) > 0).all():
            raise ValueError(f"ph{k} edges are not strictly increasing")
        checked.append(times)
    return checked


def cycle_table(edges, start, stop=math.inf):
    """(cycles + 1, 8) edge times: each ph0 edge in [start, stop] and the edge of every phase
    nearest its ideal place, k/8 of a period later.

    Each phase must have a distinct edge within a quarter period of its ideal place, so a missing
    edge or a phase out of order fails rather than being matched to its neighbour's cycle.
    """
    edges = phase_edges(edges)
    first = edges[0][(edges[0] >= start) & (edges[0] <= stop)]
    if first.size < MIN_CYCLES + 2:
        raise ValueError(f"{max(first.size - 1, 0)} ph0 periods in [{start:.4g}, {stop:.4g}] s, {MIN_CYCLES + 1} needed")
    period = (first[-1] - first[0]) / (first.size - 1)
    if not period > 0:
        raise ValueError("ph0 period is not positive")

    # the last ph0 edge only closes the cycle before it
    rows = first[:-1]
    table = numpy.empty((rows.size, PHASES))
    for k, times in enumerate(edges):
        ideal = rows + k * period / PHASES
        index = numpy.clip(numpy.searchsorted(times, ideal), 1, times.size - 1)
        below, above = times[index - 1], times[index]
        nearest = numpy.where(numpy.abs(below - ideal) <= numpy.abs(above - ideal), below, above)
        off = numpy.abs(nearest - ideal)
        if (off > period / 4).any():
            cycle = int(numpy.argmax(off > period / 4))
            raise ValueError(f"ph{k} has no rising edge within a quarter period of {ideal[cycle]:.6g} s")
        if numpy.unique(nearest).size != nearest.size:
            raise ValueError(f"ph{k} edges are matched to more than one cycle")
        table[:, k] = nearest
    return table


def spacings(edges, start, stop=math.inf, pairs=False):
    """(period in s, eight mean spacings in s): ph(k+1) - ph(k) over the whole cycles whose ph0
    edges lie in [start, stop], with ph0 of the next cycle less ph7 as the eighth.

    With `pairs` an odd last cycle is dropped. The divider on ph0 loads it differently on
    alternate cycles, which moves spacings 0 and 7 by about 1.2 ps from one cycle to the next,
    so a mean over an odd count would keep part of that swing.
    """
    table = cycle_table(edges, start, stop)
    closing = table[1:, 0] - table[:-1, 7]
    steps = numpy.column_stack([numpy.diff(table[:-1], axis=1), closing])
    if pairs:
        steps = steps[:steps.shape[0] - steps.shape[0] % 2]
    if steps.shape[0] < MIN_CYCLES:
        raise ValueError(f"{steps.shape[0]} whole cycles after {start:.4g} s, {MIN_CYCLES} needed")
    period = float((table[-1, 0] - table[0, 0]) / (table.shape[0] - 1))
    return period, steps.mean(axis=0)


def spacing_errors_ps(period, steps):
    """Signed error of each spacing from an eighth of the period, in ps."""
    steps = numpy.asarray(steps, dtype=float)
    if steps.shape != (PHASES,) or not numpy.isfinite(steps).all():
        raise ValueError(f"spacings must be {PHASES} finite values: {steps}")
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period {period} must be positive")
    return 1e12 * (steps - period / PHASES)


def worst_spacing(errors_ps):
    """(largest |error| in ps, index k of the spacing ph(k+1) - ph(k))."""
    errors_ps = numpy.asarray(errors_ps, dtype=float)
    if errors_ps.shape != (PHASES,) or not numpy.isfinite(errors_ps).all():
        raise ValueError(f"spacing errors must be {PHASES} finite values: {errors_ps}")
    index = int(numpy.argmax(numpy.abs(errors_ps)))
    return float(abs(errors_ps[index])), index


def waveform_edges(waves, level, names=None):
    """Rising crossings at `level` of each phase output in a wrdata table."""
    names = names or [f"v(ph{k})" for k in range(PHASES)]
    missing = [name for name in names if name not in waves]
    if missing:
        raise ValueError(f"waveforms lack {missing}")
    return [measure.crossings(waves["time"], waves[name], level, "rise") for name in names]


# The ring's differential pair behind each phase buffer, as the loop wires them
RING_PAIRS = [("p0", "n0"), ("p1", "n1"), ("p2", "n2"), ("p3", "n3"),
              ("n0", "p0"), ("n1", "p1"), ("n2", "p2"), ("n3", "p3")]


def ring_edges(waves):
    """Rising zero crossings of the differential pair at each buffer's input."""
    missing = sorted({f"v({node})" for pair in RING_PAIRS for node in pair} - set(waves))
    if missing:
        raise ValueError(f"waveforms lack {missing}")
    return [measure.crossings(waves["time"], waves[f"v({inp})"] - waves[f"v({inn})"], 0.0, "rise")
            for inp, inn in RING_PAIRS]


def buffer_delays_ps(ring_table, phase_table, period):
    """Mean delay of each buffer from its input pair's crossing to its output's, in ps.

    Rows of the two tables may start a whole cycle apart, which the modulo removes; a delay must
    therefore lie within one period.
    """
    rows = min(ring_table.shape[0], phase_table.shape[0])
    if rows < 1 or ring_table.shape[1] != PHASES or phase_table.shape[1] != PHASES:
        raise ValueError(f"edge tables of shapes {ring_table.shape} and {phase_table.shape} do not pair")
    lags = numpy.mod(phase_table[:rows] - ring_table[:rows], period)
    return 1e12 * lags.mean(axis=0)


def frequency_mhz(time, wave, level, start):
    """Mean frequency of one CMOS output over its whole periods after `start`."""
    edges = measure.crossings(time, wave, level, "rise")
    edges = edges[edges >= start]
    if edges.size < MIN_CYCLES + 1:
        raise ring.ShortRun(f"{max(edges.size - 1, 0)} periods after {start:.4g} s, {MIN_CYCLES} needed")
    return float((edges.size - 1) / (edges[-1] - edges[0]) / 1e6)


# -----------------------------------------------------------------------------
# Trims and windows
# -----------------------------------------------------------------------------
def trim_delays_ps(waves, vdd, start, stop=math.inf):
    """Each trim's mean delay from its buffer's output pb<k> to its phase ph<k>, in ps."""
    level = 0.5 * vdd
    before = cycle_table(waveform_edges(waves, level, BUFFER_OUTPUTS), start, stop)
    after = cycle_table(waveform_edges(waves, level), start, stop)
    period = (before[-1, 0] - before[0, 0]) / (before.shape[0] - 1)
    return buffer_delays_ps(before, after, period)


def window_means(waves, vdd, start, stop, clock="v(ph0)"):
    """(period in s, eight means of the detector's outputs w<k> as shares of VDD) over the whole
    cycles of the clock's rising edges in [start, stop]."""
    names = [f"v(w{k})" for k in range(PHASES)]
    missing = [name for name in names if name not in waves]
    if missing:
        raise ValueError(f"waveforms lack {missing}")
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"VDD {vdd} must be positive")
    if clock not in waves:
        raise ValueError(f"waveforms lack the clock {clock}")
    edges = measure.crossings(waves["time"], waves[clock], 0.5 * vdd, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < MIN_CYCLES + 1:
        raise ValueError(f"{max(edges.size - 1, 0)} {clock} periods in [{start:.4g}, {stop:.4g}] s, {MIN_CYCLES} needed")
    first, last = float(edges[0]), float(edges[-1])
    time = numpy.asarray(waves["time"], dtype=float)
    inside = (time > first) & (time < last)
    grid = numpy.concatenate([[first], time[inside], [last]])
    means = [float(numpy.trapezoid(numpy.interp(grid, time, waves[name]), grid)) / (last - first) / vdd
             for name in names]
    return (last - first) / (edges.size - 1), means


def window_errors_ps(period, means):
    """Each window's spacing error against the mean of all eight, in ps, as the filters compare
    them: the detector's fixed extra width is the same in all eight and drops out."""
    means = numpy.asarray(means, dtype=float)
    if means.shape != (PHASES,) or not numpy.isfinite(means).all():
        raise ValueError(f"window means must be {PHASES} finite values: {means}")
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period {period} must be positive")
    return 1e12 * period * (means - means.mean())


def trim_curve_ps(delays_ps, codes):
    """{code: mean delay in ps} of the trims at each code of a calibration run."""
    if len(delays_ps) != PHASES:
        raise ValueError(f"{len(delays_ps)} trim delays given, {PHASES} needed")
    codes = outputs.checked_codes(codes)
    curve = {}
    for code in sorted(set(codes)):
        curve[code] = float(numpy.mean([delay for delay, held in zip(delays_ps, codes) if held == code]))
    return curve


# -----------------------------------------------------------------------------
# Bench deck
# -----------------------------------------------------------------------------
def band_levels(band):
    if not (isinstance(band, int) and 0 <= band <= 15):
        raise ValueError(f"band {band!r} is not a code 0 to 15")
    return [(band >> bit) & 1 for bit in range(4)]


CIRCUIT = """\
.include header.spice
.include cells.spice
.include kit.spice
.include spice/glostrobe.sp

* -----------------------------------------------------------------------------
* Supply, bias and stimulus
* -----------------------------------------------------------------------------
vip       vdd_ip  0      {vdd}
vtb       vdd_tb  0      {vdd}
ibias     vdd_ip  ibias  20u
rshunt    ibias   0      1meg
vcontrol  vctrl   0      {0.5 * vdd}
* the run starts from the operating point, so no fast start
vfast     fast    0      0
vb0       b0      0      0
vb1       b1      0      0
vb2       b2      0      0
vb3       b3      0      0
vm0       m0      0      {vdd}
vm1       m1      0      {vdd}
vrst      rst_n   0      pwl(0 0 20p 0 40p {vdd})
vdq       dq      0      0

* -----------------------------------------------------------------------------
* Oscillator, phase buffers and divider, wired as in the loop
* -----------------------------------------------------------------------------
xv2i   vctrl vtail ibias fast vdd_ip 0                     v2i
xring  vtail b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 vdd_ip 0  ring
xbias  vbn vdd_ip 0  phase_bias
xbuf0  p0 n0 pb0 vbn vdd_ip 0  phase_buffer
xbuf1  p1 n1 pb1 vbn vdd_ip 0  phase_buffer
xbuf2  p2 n2 pb2 vbn vdd_ip 0  phase_buffer
xbuf3  p3 n3 pb3 vbn vdd_ip 0  phase_buffer
xbuf4  n0 p0 pb4 vbn vdd_ip 0  phase_buffer
xbuf5  n1 p1 pb5 vbn vdd_ip 0  phase_buffer
xbuf6  n2 p2 pb6 vbn vdd_ip 0  phase_buffer
xbuf7  n3 p3 pb7 vbn vdd_ip 0  phase_buffer
xdiv2   pb0 half vdd_ip 0                                  div2
xdiv58  half m0 m1 rst_n fb vdd_ip 0                       div58
xdum1  pb1 vdd_ip 0  div2_dummy
xdum2  pb2 vdd_ip 0  div2_dummy
xdum3  pb3 vdd_ip 0  div2_dummy
xdum4  pb4 vdd_ip 0  div2_dummy
xdum5  pb5 vdd_ip 0  div2_dummy
xdum6  pb6 vdd_ip 0  div2_dummy
xdum7  pb7 vdd_ip 0  div2_dummy
cw_vtail  vtail  0  30f
cw_half   half   0  5f
cw_fb     fb     0  10f

* -----------------------------------------------------------------------------
* Trims and phase loads of the top, and the monitor's mux and filter
* -----------------------------------------------------------------------------
{outputs}
{codes}
{skew}
* the windows' two taps and wire, estimated
{window_loads}
xmux     mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 msel0 msel1 msel2 msel3 msel4 msel5 msel6 msel7
+        mux_out vdd_ip 0  mon_mux
xfilter  mux_out filt 0  mon_filter
* the comparator's input and its wire, estimated
cw_filt  filt  0  50f

* The filter starts at its settled level for a duty near 50 %, as after a reading's settling.
.ic v(mux_out)={0.5 * vdd} v(filt)={0.5 * vdd}

* selects from kit buffers
{selects}

* -----------------------------------------------------------------------------
* Start
* -----------------------------------------------------------------------------
{kick}
"""


@dataclass(frozen=True)
class Window:
    """One phase selected from `switch`; its spacings are judged over [start, stop]."""
    phase: int
    switch: float
    start: float
    stop: float


def select_windows(period=NOMINAL_PERIOD_S):
    """ph0 selected from the start and judged at the end of the settling time, then ph1 to ph7
    in turn, each judged after SWITCH_SETTLE_CYCLES."""
    windows = [Window(0, 0.0, FINAL_SETTLE_S, FINAL_SETTLE_S + WINDOW_CYCLES * period)]
    for phase in range(1, PHASES):
        switch = windows[-1].stop
        start = switch + SWITCH_SETTLE_CYCLES * period
        windows.append(Window(phase, switch, start, start + WINDOW_CYCLES * period))
    return windows


def sample_windows():
    """ph0's one window in a mismatch sample, six periods long at the slowest frequency that
    check_sample_frequency accepts, so a slow sample still holds four whole cycles."""
    return select_windows(NOMINAL_PERIOD_S * (1 + SAMPLE_TOLERANCE))[:1]


def select_sources(stepping):
    """Sources into the select buffers: ph0 held selected, or each phase in turn as the windows say."""
    lines = []
    windows = select_windows()
    for phase in range(PHASES):
        if not stepping:
            level = "{vdd}" if phase == 0 else "0"
        else:
            window = windows[phase]
            points = [(0.0, 0.0)] if phase else [(0.0, 1.0)]
            if phase:
                points += [(window.switch, 0.0), (window.switch + SELECT_EDGE_S, 1.0)]
            if phase < PHASES - 1:
                points += [(window.stop, 1.0), (window.stop + SELECT_EDGE_S, 0.0)]
            level = "pwl(" + " ".join(f"{when * 1e9:.4f}n {'{vdd}' if share else 0}" for when, share in points) + ")"
        lines.append(f"vsel{phase}  selsrc{phase}  0  {level}")
        lines.append(f"xselb{phase} selsrc{phase} 0 0 vdd_tb vdd_tb msel{phase} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def skew_source(skew):
    """skew_en high throughout in skew mode, else low."""
    return f"vskew_en  skew_en  0  {'{vdd}' if skew else 0}"


def window_loads():
    """Each window's tap to filter A's mux and its resistor to filter B, both far ends near an
    eighth of VDD, and its wire."""
    lines = ["vwfar  wfar  0  {0.125 * vdd}"]
    for k in range(PHASES):
        lines += [f"rwa{k}  w{k}  wfar  40k", f"rwb{k}  w{k}  wfar  40k", f"cw_w{k}  w{k}  0  10f"]
    return "\n".join(lines)


def circuit(stepping=False, codes=None, skew=False):
    """The bench circuit. Its devices are equal in every run of a sample, so that each run draws
    the same mismatch; only the sources differ: selects, trim codes and skew_en."""
    codes = [outputs.TRIM_RESET] * PHASES if codes is None else codes
    return (CIRCUIT.replace("{selects}", select_sources(stepping)).replace("{kick}", ring.kick_sources())
            .replace("{outputs}", outputs.instance()).replace("{codes}", outputs.code_sources(codes))
            .replace("{skew}", skew_source(skew)).replace("{window_loads}", window_loads()))


def save_line(vectors):
    """Keep only the written vectors. By default ngspice keeps every node of the deck at every
    step, which cost about 15 % of a final run's CPU time and changes no value."""
    return "save " + " ".join(dict.fromkeys(vectors))


def deck(points, vdd, title, stepping=False, codes=None, skew=False):
    """A deck that runs each point (band, vctrl, step, stop, wave file, vectors) in turn."""
    lines = [save_line(vector for *_, vectors in points for vector in vectors)]
    for band, vctrl, step, stop, wave, vectors in points:
        lines += [f"alter vb{bit} dc={vdd * level:g}" for bit, level in enumerate(band_levels(band))]
        lines += [f"alter vcontrol dc={vctrl:.5f}",
                  f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                  f"wrdata {wave} {' '.join(vectors)}",
                  "destroy all"]
    return f"""{title}
{circuit(stepping, codes, skew)}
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
# Search runs
# -----------------------------------------------------------------------------
class Search:
    """Frequencies of ph0 at (band, vctrl) points from short runs in one prepared folder."""

    def __init__(self, folder, vdd):
        self.folder = Path(folder)
        self.vdd = vdd
        self.known = {}
        self.runs = 0

    def frequency(self, band, vctrl, period=None):
        """ph0 frequency in MHz at one point; `period` sizes the run, else the band's bounds over
        every corner do."""
        key = (band, round(vctrl, 5))
        if key in self.known:
            return self.known[key]
        if period is None:
            fastest, slowest = ring.probe_bounds(band)
        else:
            fastest, slowest = period, 1.3 * period
        step = fastest / SEARCH_STEPS_PER_PERIOD
        stop = SEARCH_SETTLE_S + (SEARCH_PERIODS + 1) * slowest
        wave = f"search{self.runs}.txt"
        (self.folder / wave).unlink(missing_ok=True)
        text = deck([(band, vctrl, step, stop, wave, ["v(ph0)"])], self.vdd,
                    f"phases search: band {band} at {vctrl:.4f} V")
        spice.run(text, self.folder, f"search{self.runs}")
        self.runs += 1
        try:
            waves = measure.read_wrdata(self.folder / wave)
            found = frequency_mhz(waves["time"], waves["v(ph0)"], 0.5 * self.vdd, SEARCH_SETTLE_S)
        except (ValueError, KeyError) as error:
            raise spice.SimulationError(f"search run at band {band}, {vctrl:.4f} V: {error}") from None
        self.known[key] = found
        return found


def nearest_band(search, target=TARGET_MHZ):
    """The band whose mid-rail frequency is nearest the target, from two probes and a bracket.

    Period is taken linear in code to guess the bracket; measured codes then step until two
    adjacent ones bracket the target, and the nearer is kept.
    """
    mid = round(0.5 * search.vdd, 5)
    low, high = PROBE_BANDS
    f_low, f_high = search.frequency(low, mid), search.frequency(high, mid)
    slope = (1 / f_high - 1 / f_low) / (high - low)
    if not slope > 0:
        raise spice.SimulationError(f"band {high} at {f_high:.1f} MHz is not slower than band {low} at {f_low:.1f} MHz")
    guess = low + (1 / target - 1 / f_low) / slope
    fast = int(min(max(math.floor(guess), 0), 14))

    for _ in range(MAX_BAND_STEPS):
        f_fast = search.frequency(fast, mid, 1e-6 / target)
        f_slow = search.frequency(fast + 1, mid, 1e-6 / target)
        if f_fast < target and fast > 0:
            fast -= 1
        elif f_slow > target and fast < 14:
            fast += 1
        else:
            break
    else:
        raise spice.SimulationError(f"no two adjacent bands bracket {target:g} MHz in {MAX_BAND_STEPS} steps")
    band = fast if abs(f_fast - target) <= abs(f_slow - target) else fast + 1
    return band, search.frequency(band, mid)


def lock_point(search, target=TARGET_MHZ):
    """(band, vctrl, f_mhz): the nearest band at mid-rail, then secant steps on vctrl to the target."""
    band, f_mid = nearest_band(search, target)
    low, high = (share * search.vdd for share in WINDOW)
    points = [(0.5 * search.vdd, f_mid)]
    vctrl = 0.5 * search.vdd + (target - f_mid) / KVCO_GUESS_MHZ_PER_V
    for _ in range(MAX_SECANT_STEPS):
        vctrl = min(max(vctrl, low), high)
        if any(abs(vctrl - tried) < 1e-6 for tried, _ in points):
            break
        found = search.frequency(band, vctrl, 1e-6 / target)
        points.append((vctrl, found))
        if abs(found / target - 1) <= TOLERANCE:
            break
        (v1, f1), (v2, f2) = points[-2:]
        if f2 == f1:
            raise spice.SimulationError(f"band {band}: equal frequencies at {v1:.4f} and {v2:.4f} V")
        vctrl = v2 + (target - f2) * (v2 - v1) / (f2 - f1)
    vctrl, found = min(points, key=lambda point: abs(point[1] - target))
    if abs(found / target - 1) > ACCEPT:
        raise spice.SimulationError(f"band {band} reaches {found:.1f} MHz at best, at {vctrl:.4f} V")
    return band, vctrl, found


# -----------------------------------------------------------------------------
# Nominal lock table
# -----------------------------------------------------------------------------
LOCK_TABLE = Path(__file__).resolve().parent.parent / "benches" / "phases_lock.txt"
LOCK_GENERATOR = "make phases_lock (benches/phases_lock.py)"
TRIM_CODES = deskew.TABLE_CODES
LOCK_COLUMNS = ("corner", "band", "vctrl_v", "f_mhz", "search_runs") + tuple(f"trim{code}_ps" for code in TRIM_CODES)

# A sample runs at the nominal lock point, so mismatch moves its frequency off 800 MHz: seeds 1
# to 12 at tt spread by a sigma of about 2.2 %, largest +5.5 %. SAMPLE_TOLERANCE is about four
# sigma and below the step of about 13 % between adjacent bands near 800 MHz at tt, so that a
# table a band stale fails.
SAMPLE_TOLERANCE = 0.09

# The nominal run at a corner measures the trims' curve again and fails when it is further than
# this from the table's, which the samples take without a calibration run of their own.
CURVE_TOLERANCE_PS = 0.1


def lock_table_text(points):
    """The table for {corner: (band, vctrl, f_mhz, search_runs, {code: trim delay ps})}, in the order given."""
    lines = ["# " + "-" * 77,
             "# phases_lock.txt : nominal lock points and trim delays at 800 MHz",
             "# " + "-" * 77,
             f"# Generated by {LOCK_GENERATOR}; do not edit by hand.",
             f"# {LOCK_COLUMNS[0]:<14}{LOCK_COLUMNS[1]:>6}{LOCK_COLUMNS[2]:>10}{LOCK_COLUMNS[3]:>9}{LOCK_COLUMNS[4]:>13}"
             + "".join(f"{name:>11}" for name in LOCK_COLUMNS[5:])]
    for corner, (band, vctrl, found, runs, curve) in points.items():
        band_levels(band)
        lines.append(f"  {corner:<14}{band:>6d}{vctrl:>10.5f}{found:>9.2f}{runs:>13d}"
                     + "".join(f"{curve[code]:>11.3f}" for code in TRIM_CODES))
    return "\n".join(lines) + "\n"


def _lock_rows(path):
    """{corner: (band, vctrl, {code: trim delay ps})} from a generated table; a missing, hand-made
    or garbled one fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise spice.SimulationError(f"lock table {path}: {error.strerror}; run {LOCK_GENERATOR}") from None
    if f"# Generated by {LOCK_GENERATOR}" not in text:
        raise spice.SimulationError(f"lock table {path} does not say it is generated by {LOCK_GENERATOR}")

    # A table of another trim width has as many fields a row, so its column names are checked.
    names = [line.lstrip("#").split() for line in text.splitlines()
             if line.lstrip().startswith("#") and line.lstrip("#").split()[:1] == [LOCK_COLUMNS[0]]]
    if len(names) != 1 or tuple(names[0]) != LOCK_COLUMNS:
        found = " ".join(names[0]) if len(names) == 1 else f"{len(names)} column lines"
        raise spice.SimulationError(f"lock table {path} gives {found}, where the trim of codes "
                                    f"{', '.join(map(str, TRIM_CODES))} needs {' '.join(LOCK_COLUMNS)}; "
                                    f"run {LOCK_GENERATOR}")

    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != len(LOCK_COLUMNS):
                raise ValueError(f"{len(fields)} fields, {len(LOCK_COLUMNS)} needed")
            corner, band, vctrl, found = fields[0], int(fields[1]), float(fields[2]), float(fields[3])
            int(fields[4])
            band_levels(band)
            if not (math.isfinite(vctrl) and 0 < vctrl < 2.0):
                raise ValueError(f"vctrl {vctrl} V is not a control voltage")
            if not abs(found / TARGET_MHZ - 1) <= ACCEPT:
                raise ValueError(f"{found} MHz is not a lock point for {TARGET_MHZ:g} MHz")
            curve = {code: float(field) for code, field in zip(TRIM_CODES, fields[5:])}
            delays = [curve[code] for code in TRIM_CODES]
            if not (all(math.isfinite(delay) and delay > 0 for delay in delays) and delays == sorted(set(delays))):
                raise ValueError(f"trim delays {delays} ps do not rise with the code")
            if corner in rows:
                raise ValueError(f"corner {corner} given twice")
        except ValueError as error:
            raise spice.SimulationError(f"lock table {path}, line {number}: {error}") from None
        rows[corner] = (band, vctrl, curve)
    if not rows:
        raise spice.SimulationError(f"lock table {path} holds no lock point")
    return rows


def read_lock_table(path=LOCK_TABLE):
    """{corner: (band, vctrl)} from a generated table."""
    return {corner: (band, vctrl) for corner, (band, vctrl, _) in _lock_rows(path).items()}


def _row(corner, path):
    rows = _lock_rows(path)
    if corner not in rows:
        raise spice.SimulationError(f"lock table {path} has no lock point for {corner}; run {LOCK_GENERATOR}")
    return rows[corner]


def nominal_lock_point(corner, path=LOCK_TABLE):
    """(band, vctrl) of the nominal run at a corner, from the generated table."""
    band, vctrl, _ = _row(corner, path)
    return band, vctrl


def nominal_trim_curve(corner, path=LOCK_TABLE):
    """{code: delay ps} of the trims without mismatch at a corner, from the generated table."""
    return _row(corner, path)[2]


def check_trim_curve(curve, corner, path=LOCK_TABLE, tolerance=CURVE_TOLERANCE_PS):
    """A nominal run's own trim curve must match the table's, where the table holds its corner."""
    rows = _lock_rows(path)
    if corner not in rows:
        return
    held = rows[corner][2]
    if any(not abs(curve[code] - held[code]) <= tolerance for code in TRIM_CODES):
        raise spice.SimulationError(f"the trims measure {', '.join(f'{curve[code]:.3f}' for code in TRIM_CODES)} ps "
                                    f"at codes {', '.join(map(str, TRIM_CODES))}, the lock table "
                                    f"{', '.join(f'{held[code]:.3f}' for code in TRIM_CODES)}: the table may be "
                                    f"stale; run {LOCK_GENERATOR}")


def lock_accepted(f_mhz, target=TARGET_MHZ, accept=ACCEPT):
    """Whether a nominal run at the table's lock point is as near the target as a search accepts."""
    return bool(math.isfinite(f_mhz) and abs(f_mhz / target - 1) <= accept)


def check_sample_frequency(f_mhz, target=TARGET_MHZ, tolerance=SAMPLE_TOLERANCE):
    """A sample's own frequency at the nominal lock point must lie within the tolerance."""
    if not (math.isfinite(f_mhz) and abs(f_mhz / target - 1) <= tolerance):
        raise spice.SimulationError(f"the sample runs at {f_mhz:.2f} MHz at the nominal lock point, beyond "
                                    f"{100 * tolerance:g} % of {target:g} MHz: the lock table may be stale; "
                                    f"run {LOCK_GENERATOR}")


# -----------------------------------------------------------------------------
# Final run
# -----------------------------------------------------------------------------
def final_run(folder, vdd, band, vctrl, stepping=True, codes=None, skew=False, name="phases", stop=None):
    """Waveforms of the eight phases at the lock point, each phase selected in turn, or ph0 held
    selected over the first window only; the buffers' outputs pb<k> with them. With `skew` the
    detector runs from the start and its outputs are kept too."""
    folder = Path(folder)
    windows = select_windows() if stepping else sample_windows()
    stop = windows[-1].stop + NOMINAL_PERIOD_S / 2 if stop is None else stop
    vectors = [f"v(ph{k})" for k in range(PHASES)] + [f"v(pb{k})" for k in range(PHASES)]
    vectors += [f"v({node})" for node, _ in RING_PAIRS]
    if skew:
        vectors += [f"v(w{k})" for k in range(PHASES)]
    codes = [outputs.TRIM_RESET] * PHASES if codes is None else codes
    wave = f"{name}.txt"
    (folder / wave).unlink(missing_ok=True)
    text = deck([(band, vctrl, FINAL_STEP_S, stop, wave, vectors)], vdd,
                f"phases at the lock point: band {band} at {vctrl:.4f} V, codes {' '.join(map(str, codes))}, "
                + ("each phase selected in turn" if stepping else "ph0 selected") + (", skew mode" if skew else ""),
                stepping=stepping, codes=codes, skew=skew)
    spice.run(text, folder, name)
    try:
        return measure.read_wrdata(folder / wave)
    except ValueError as error:
        raise spice.SimulationError(str(error)) from None


# -----------------------------------------------------------------------------
# Sample runs
# -----------------------------------------------------------------------------
# A sample's run ends EARLY_CYCLES periods sooner than the full one, and its window moves as many
# of the run's own periods earlier, so that it holds the same edges of the steady state. The
# divider repeats the spacings every second cycle, so the shift is even. A run in which a
# crossing lies within EDGE_GUARD_S of a moved bound could gain or lose an edge, so it is run
# again at full length.
EARLY_CYCLES = 4
EDGE_GUARD_S = 0.2e-12


def full_stop():
    """End of a sample's full-length run."""
    return sample_windows()[-1].stop + NOMINAL_PERIOD_S / 2


def early_stop():
    """End of a sample's short run, long enough at the fastest frequency that
    check_sample_frequency accepts."""
    return full_stop() - EARLY_CYCLES * NOMINAL_PERIOD_S / (1 + SAMPLE_TOLERANCE)


def shifted(windows, shift):
    return [Window(window.phase, window.switch, window.start - shift, window.stop - shift) for window in windows]


def early_shift(waves, vdd):
    """EARLY_CYCLES periods of ph0 in s, from its edges over an even count of cycles after the
    earliest moved window start, or None when the moved bounds do not hold the same edges."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"VDD {vdd} must be positive")
    time = numpy.asarray(waves["time"], dtype=float)
    earliest = FINAL_SETTLE_S - EARLY_CYCLES * NOMINAL_PERIOD_S * (1 + SAMPLE_TOLERANCE)
    edges = waveform_edges(waves, 0.5 * vdd)[0]
    edges = edges[edges >= earliest]
    cycles = (edges.size - 1) // 2 * 2
    if cycles < 2:
        raise ValueError(f"{max(edges.size - 1, 0)} ph0 periods after {earliest:.4g} s, 2 needed")
    shift = EARLY_CYCLES * (edges[cycles] - edges[0]) / cycles
    bounds = [FINAL_SETTLE_S - shift, full_stop() - shift]
    bounds += [bound - shift for window in sample_windows() for bound in (window.start, window.stop)]
    if max(bounds) > time[-1]:
        return None

    # edges whose count between the bounds sets a figure: each phase's rises, pb0's and the ring's
    crossings = [measure.crossings(time, waves[name], 0.5 * vdd, "rise")
                 for name in [f"v(ph{k})" for k in range(PHASES)] + ["v(pb0)"] if name in waves]
    inp, inn = RING_PAIRS[0]
    if f"v({inp})" in waves and f"v({inn})" in waves:
        crossings.append(measure.crossings(time, waves[f"v({inp})"] - waves[f"v({inn})"], 0.0, "rise"))
    crossings = numpy.concatenate(crossings)
    if any(numpy.any(numpy.abs(crossings - bound) < EDGE_GUARD_S) for bound in bounds):
        return None
    return float(shift)


def sample_run(folder, vdd, band, vctrl, codes=None, skew=False, name="phases"):
    """(waves, windows, shift) of a mismatch sample: the short run and its window moved earlier
    by `shift`, or the full-length run and its own window with a shift of 0."""
    waves = final_run(folder, vdd, band, vctrl, False, codes, skew, name, stop=early_stop())
    try:
        shift = early_shift(waves, vdd)
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from None
    if shift is None:
        waves, shift = final_run(folder, vdd, band, vctrl, False, codes, skew, name), 0.0
    return waves, shifted(sample_windows(), shift), shift


# -----------------------------------------------------------------------------
# Deskew
# -----------------------------------------------------------------------------
# Codes of the calibration run: each trim code that the deskew's model needs, on several phases
CALIBRATION_CODES = (0, 32, 63, 0, 32, 63, 0, 32)


def nominal_folder(folder):
    """A sub-folder of a run folder with the same cells and the mismatch switched off."""
    folder = Path(folder)
    nominal = folder / "nominal"
    nominal.mkdir(exist_ok=True)
    header = (folder / "header.spice").read_text()
    if ".param MC_MM_SWITCH=" not in header:
        raise spice.SimulationError(f"{folder}/header.spice sets no mismatch switch")
    header = header.replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0")
    (nominal / "header.spice").write_text("".join(line + "\n" for line in header.splitlines()
                                                  if not line.lower().startswith(".option seed")))
    for name in ("cells.spice", "kit.spice", ".spiceinit"):
        if (folder / name).exists():
            (nominal / name).write_text((folder / name).read_text())
    link = nominal / "spice"
    if not link.exists():
        link.symlink_to(spice.SPICE)
    return nominal


CALIBRATION_DECK = """trims at codes {codes} from ring-like pulses, no mismatch
.include header.spice
.include cells.spice
.include kit.spice
.include spice/glostrobe.sp
vip  vdd_ip  0  {vdd}
vdq  dq      0  0
{sources}
{buffers}
{outputs}
{code_sources}
vskew_en  skew_en  0  0
{taps}
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
tran {step} {stop} 0 {step}
wrdata trims.txt {vectors}
.endc
.end
"""
CALIBRATION_SETTLE_S = 2e-9


def calibration_deck(vdd):
    """The eight phase buffers and the top's phase outputs at the calibration codes, driven by
    the duty bench's ring-like pulses at 800 MHz in place of the ring."""
    sources, buffers = mon_filter.phase_sources(vdd, TARGET_MHZ, 50.0)
    vectors = [f"v(pb{k})" for k in range(PHASES)] + [f"v(ph{k})" for k in range(PHASES)]
    return CALIBRATION_DECK.format(
        codes=" ".join(map(str, CALIBRATION_CODES)), vdd=vdd, sources=sources, buffers=buffers,
        outputs=outputs.instance(), code_sources=outputs.code_sources(list(CALIBRATION_CODES)),
        taps="\n".join(f"vmon{k}  mon{k}  0  {0.5 * vdd:g}" for k in range(PHASES)),
        step=f"{FINAL_STEP_S:.4g}", stop=f"{CALIBRATION_SETTLE_S + (WINDOW_CYCLES + 0.5) * NOMINAL_PERIOD_S:.4g}",
        vectors=" ".join(vectors))


def trim_calibration(folder, vdd):
    """{code: delay in ps} of the trims without mismatch at codes 0, 32 and 63, in one run."""
    nominal = nominal_folder(folder)
    (nominal / "trims.txt").unlink(missing_ok=True)
    spice.run(calibration_deck(vdd), nominal, "trims")
    try:
        waves = measure.read_wrdata(nominal / "trims.txt")
    except ValueError as error:
        raise spice.SimulationError(str(error)) from None
    return trim_curve_ps(trim_delays_ps(waves, vdd, CALIBRATION_SETTLE_S), CALIBRATION_CODES)


# The comparator's offset sigma in skew mode, through the dividers and chopper: 0.620 mV over
# 30 samples at tt (benches/comparator.py --samples 30, design notes 7.11).
OFFSET_SIGMA_MV = 0.620


def drawn_offset_mv(folder, sigma_mv=None):
    """The comparator offset of this part: none at nominal, else drawn at the comparator's sigma
    with the sample's own seed, so that every run of a sample draws the same one."""
    sigma_mv = OFFSET_SIGMA_MV if sigma_mv is None else sigma_mv
    header = (Path(folder) / "header.spice").read_text()
    if not spice.mismatch_on(folder):
        return 0.0
    seeds = monitor.SEED_LINE.findall(header)
    if len(seeds) != 1:
        raise spice.SimulationError(f"{folder}/header.spice holds {len(seeds)} seed lines, one expected")
    try:
        seed = int(seeds[0])
    except ValueError:
        raise spice.SimulationError(f"the header's seed {seeds[0]} is not a whole number") from None
    return float(numpy.random.default_rng(seed).normal(0.0, sigma_mv))


def compose_deskew(folder, window_errors, period, vdd, curve, offset_mv):
    """The codes that the RTL's deskew reaches against this part's figures, run in Icarus."""
    spacings = [1e12 * period / PHASES + error for error in window_errors]
    gain = 1e3 * vdd / (1e12 * period) / 2
    return deskew.compose(spacings, 1e12 * period, curve, gain, offset_mv, Path(folder) / "deskew")


# -----------------------------------------------------------------------------
# Transistor check of one decision pair
# -----------------------------------------------------------------------------
# Sample 1 takes window 0's first decision pair on transistors with the deskew RTL co-simulated,
# from filters precharged to the windows' means and CHECK_SETTLE_CYCLES of settling. ph1's code
# is first moved so that window 0 reads at least CHECK_SIGNAL_PS off T/8: the composed pair
# then cannot hang on the comparator's offset, which the composition draws and the transistors
# hold as their own.
CHECK_SETTLE_CYCLES = 5
CHECK_CELLS = ("mon_mux", "mon_filter", "comparator", "ladder", "mon_select", "mon_window", "mon_chop")
CHECK_CHOP_SETTLE_CYCLES = 16
CHECK_SIGNAL_PS = 6.0
CHECK_PHASE = 1
CHECK_STEP_S = 50e-12
CHECK_OUTPUTS = (["skew_en_logic", "chop", "mon_en_logic"] + [f"msel{k}_logic" for k in reversed(range(PHASES))]
                 + ["cmp_clk", "done", "fail"])
# The monitor's controls are held in skew mode with window 0 selected from time 0, as the
# precharge assumes; the logic's own, which rise with its start, must agree at both decisions.
CHECK_HELD = {"skew_en": 1, "mon_en": 1, **{f"msel{k}": int(k == 0) for k in range(PHASES)}}


def check_codes(window_errors, curve):
    """Codes for the check: every trim at 32 but ph1's, moved away from T/8 until window 0
    reads at least CHECK_SIGNAL_PS off it by the trims' nominal curve. The start's centring may
    then shift every code by one, which moves no spacing."""
    error = float(window_errors[0])
    sign = 1 if error >= 0 else -1
    for moved in range(outputs.TRIM_RESET):
        code = outputs.TRIM_RESET + sign * moved
        if abs(error + deskew.delay_at(deskew.trim_table(curve), CHECK_PHASE, code)
               - curve[outputs.TRIM_RESET]) >= CHECK_SIGNAL_PS:
            codes = [outputs.TRIM_RESET] * PHASES
            codes[CHECK_PHASE] = code
            return codes
    raise spice.SimulationError(f"no code of ph{CHECK_PHASE} puts window 0 {CHECK_SIGNAL_PS:g} ps off T/8")


def check_stop():
    """The end of the check: the write and start cycles, the settling, the pair and a quarter cycle."""
    cycles = 1.5 + CHECK_SETTLE_CYCLES + 1 + CHECK_CHOP_SETTLE_CYCLES + 1.25
    return monitor.START[0] + cycles * monitor.REF_PERIOD


def compile_check(folder, code):
    """The deskew RTL in its d_cosim wrapper, built by Icarus in the run folder."""
    sources = [spice.ROOT / "benches/cosim/deskew_cosim.sv", spice.ROOT / "rtl/deskew.sv"]
    if missing := [str(path) for path in sources if not path.is_file()]:
        raise spice.SimulationError(f"missing logic sources {missing}")
    command = ["iverilog", "-g2012", "-s", "deskew_cosim", "-o", "deskew",
               "-P", f"deskew_cosim.SETTLE={CHECK_SETTLE_CYCLES}",
               "-P", f"deskew_cosim.CHOP_SETTLE={CHECK_CHOP_SETTLE_CYCLES}",
               "-P", f"deskew_cosim.WRITE_PHASE={CHECK_PHASE}", "-P", f"deskew_cosim.WRITE_CODE={code}",
               *(str(path) for path in sources)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode or not (Path(folder) / "deskew").exists():
        raise spice.SimulationError(f"iverilog exit {done.returncode}: {(done.stdout + done.stderr).strip()[:400]}")


@dataclass(frozen=True)
class EdgeTiming:
    """One pulse train's edges in a period from the deck's time 0: its VDD/2 rise and fall, its
    20-80 % rise and fall times, its low level, and the high level of a trapezoid with these
    edges and the train's own mean."""
    rise: float
    fall: float
    rise_time: float
    fall_time: float
    low: float
    high: float


def _fit_edges(times, name):
    """Intercept and period of a line through edges counted 0, 1, 2..."""
    if times.size < MIN_CYCLES:
        raise ValueError(f"{name} has {times.size} edges in the span, {MIN_CYCLES} needed")
    slope, intercept = numpy.polyfit(numpy.arange(times.size), times, 1)
    return float(intercept), float(slope)


def _transition(time, wave, low, high, mids, edge, name):
    """Mean time from the low level to the high one (rise) or back (fall) about each mid crossing."""
    starts = measure.crossings(time, wave, low if edge == "rise" else high, edge)
    ends = measure.crossings(time, wave, high if edge == "rise" else low, edge)
    spans = []
    for mid in mids:
        before, after = starts[starts < mid], ends[ends > mid]
        if before.size and after.size:
            spans.append(after[0] - before[-1])
    if not spans:
        raise ValueError(f"{name} has no whole {edge} edge in the span")
    return float(numpy.mean(spans))


LEVEL_GRID_S = 0.5e-12


def _levels(time, wave, rises, period, rise, fall, vdd):
    """Low level (the median over time below VDD/2) and the high level that gives a trapezoid
    with the edges' mid-level width the wave's mean over its whole cycles."""
    grid = numpy.arange(rises[0], rises[-1], LEVEL_GRID_S)
    values = numpy.interp(grid, time, wave)
    low = float(numpy.median(values[values < vdd / 2]))
    mean = float(numpy.trapezoid(values, grid) / (grid[-1] - grid[0]))
    width = (fall - rise) % period
    return low, low + (mean - low) * period / width


def edge_timing(waves, vdd, start, stop, node="ph"):
    """Period and {k: EdgeTiming} of the pulse trains <node><k> over [start, stop], each edge
    reduced into the period that begins half a spacing after <node>0's rise."""
    time = waves["time"]
    fits = {}
    for k in range(PHASES):
        name = f"v({node}{k})"
        if name not in waves:
            raise ValueError(f"the run holds no {name}")
        wave = waves[name]
        if not numpy.all(numpy.isfinite(wave)):
            raise ValueError(f"{name} is not finite")
        span = (time >= start) & (time <= stop)
        if not span.any():
            raise ValueError(f"no samples of {name} between {start:g} and {stop:g} s")
        rises = measure.crossings(time[span], wave[span], vdd / 2, "rise")
        falls = measure.crossings(time[span], wave[span], vdd / 2, "fall")
        rise, rise_period = _fit_edges(rises, name)
        fall, fall_period = _fit_edges(falls, name)
        low, high = _levels(time, wave, rises, 0.5 * (rise_period + fall_period), rise, fall, vdd)
        fits[k] = (rise, fall, rise_period, fall_period,
                   _transition(time[span], wave[span], 0.2 * vdd, 0.8 * vdd, rises, "rise", name),
                   _transition(time[span], wave[span], 0.2 * vdd, 0.8 * vdd, falls, "fall", name),
                   low, high)
    periods = [fit[2] for fit in fits.values()] + [fit[3] for fit in fits.values()]
    period = float(numpy.mean(periods))
    if max(periods) - min(periods) > 1e-3 * period:
        raise ValueError(f"the {node} clocks' periods spread from {min(periods):g} to {max(periods):g} s")
    origin = fits[0][0] + period / (2 * PHASES)
    edges = {k: EdgeTiming((rise - origin) % period, (fall - origin) % period, rise_time, fall_time, low, high)
             for k, (rise, fall, _, _, rise_time, fall_time, low, high) in fits.items()}
    return period, edges


def pulse_sources(period, edges, node="ph", rise_shifts=None, fall_shifts=None):
    """Pulse sources on <node><k> that repeat the edges in steady state from time 0, each rise
    moved later by rise_shifts[k] and each fall by fall_shifts[k] in s, as linear ramps with the
    measured 20-80 % times between the measured levels. Each delay lies within the period before
    time 0, where ngspice continues the periodic wave, so that no source holds its low level over
    a first partial period."""
    rise_shifts = [0.0] * PHASES if rise_shifts is None else rise_shifts
    fall_shifts = [0.0] * PHASES if fall_shifts is None else fall_shifts
    lines = []
    for k in range(PHASES):
        edge = edges[k]
        rise_ramp, fall_ramp = edge.rise_time / 0.6, edge.fall_time / 0.6
        rise = (edge.rise + rise_shifts[k]) % period
        fall = (edge.fall + fall_shifts[k]) % period
        width = (fall - rise) % period - (rise_ramp + fall_ramp) / 2
        if width <= 0 or width + rise_ramp + fall_ramp >= period or not edge.high > edge.low:
            raise ValueError(f"{node}{k}'s edges at {rise:g} and {fall:g} s with ramps of {rise_ramp:g} "
                             f"and {fall_ramp:g} s do not fit one period")
        delay = (rise - rise_ramp / 2) % period - period
        lines.append(f"v{node}{k}  {node}{k}  0  pulse({edge.low:.5f} {edge.high:.5f} {delay * 1e12:.3f}p "
                     f"{rise_ramp * 1e12:.3f}p {fall_ramp * 1e12:.3f}p {width * 1e12:.3f}p {period * 1e12:.4f}p)")
    return "\n".join(lines)


def check_deck(vdd, period, windows, codes, curve, levels):
    """The whole monitor in skew mode under the co-simulated deskew, fed from sources that repeat
    the sample's windows at code 32, with the window edges that the check's codes move shifted by
    the trims' nominal curve. The monitor's controls are held in skew mode from time 0, so that
    the precharged filters are fed from the first cycle; the logic drives the comparator's clock
    and the chopper."""
    stop = check_stop()
    table = deskew.trim_table(curve)
    shifts = [1e-12 * (deskew.delay_at(table, phase, code) - table[outputs.TRIM_RESET][phase])
              for phase, code in enumerate(codes)]
    code_nodes = [node for phase in reversed(range(PHASES)) for node in reversed(outputs.code_nodes(phase))]
    held = "\n".join(f"v{name:<8} {name:<8} 0  {vdd * level:g}" for name, level in CHECK_HELD.items())
    controls = held + "\n" + "\n".join(f"vc{bit}  c{bit}  0  0" for bit in range(5))
    extra = skew.precharge(levels) + "\n" + monitor.cosim_lines(vdd, CHECK_OUTPUTS + code_nodes, stop, "deskew") + "\n"
    waves = ["v(cmp_clk)", "v(cmp)", "v(chop)", "v(done)", "v(fail)", "v(xmon.inp)", "v(xmon.inn)"] + \
            [f"v({name}_logic)" for name in CHECK_HELD] + [f"v({node})" for node in outputs.code_nodes(CHECK_PHASE)] + \
            [f"v(w{k})" for k in range(PHASES)]
    analysis = (f"option reltol={monitor.RELTOL:g}\n{save_line(waves)}\n"
                f"tran 5p {stop * 1e9:.3f}n 0 {CHECK_STEP_S * 1e12:g}p\nwrdata check.txt {' '.join(waves)}")
    return skew.deck(f"deskew check: one decision pair on window 0 with the deskew RTL co-simulated, ph{CHECK_PHASE} "
                     f"at code {codes[CHECK_PHASE]}", vdd, pulse_sources(period, windows, "w", shifts, shifts[1:] + shifts[:1]),
                     controls, analysis, extra=extra)


def check_figures(waves, vdd):
    """What each of the pair's decisions says of window 0 (cmp XOR chop at its clock, 1 for
    longer than T/8), and ph1's code from the logic at the first decision and at the end of the
    run. The logic's monitor controls must match the held ones at both decisions."""
    time = waves["time"]
    clocks = measure.crossings(time, waves["v(cmp_clk)"], vdd / 2, "rise")
    if clocks.size != 2:
        raise ValueError(f"the comparator was clocked {clocks.size} times in the check, twice expected")
    reads = clocks + skew.READ_AFTER
    if reads[-1] > time[-1]:
        raise ValueError("the check stops before its second decision is read")
    decided = [skew._level(float(numpy.interp(instant, time, waves["v(cmp)"])), vdd) for instant in reads]
    chops = [skew._level(float(numpy.interp(instant, time, waves["v(chop)"])), vdd) for instant in clocks]
    if chops != [0, 1]:
        raise ValueError(f"chop was {chops} at the check's two decisions, not low then high")
    for name, level in CHECK_HELD.items():
        wave = waves.get(f"v({name}_logic)")
        if wave is None:
            raise ValueError(f"the check holds no wave of the logic's {name}")
        if [skew._level(float(numpy.interp(instant, time, wave)), vdd) for instant in clocks] != [level, level]:
            raise ValueError(f"the logic's {name} is not {level} at both decisions, as the held one is")
    codes = []
    for instant in (clocks[0], time[-1]):
        bits = [skew._level(float(numpy.interp(instant, time, waves[f"v({node})"])), vdd)
                for node in outputs.code_nodes(CHECK_PHASE)]
        codes.append(sum(bit << index for index, bit in enumerate(bits)))
    return [decision ^ chop for decision, chop in zip(decided, chops)], codes[0], codes[1]


def moved_code(code, first, second):
    """ph_(k+1)'s code after a pair: one earlier when both say longer, later when both say shorter."""
    if first and second:
        return code - 1
    if not first and not second:
        return code + 1
    return code


def copied_folder(folder, name):
    """A sub-folder with the run folder's header, cells and kit, for a run of its own."""
    folder = Path(folder)
    sub = folder / name
    sub.mkdir(exist_ok=True)
    for item in ("header.spice", "cells.spice", "kit.spice", ".spiceinit"):
        if (folder / item).exists():
            (sub / item).write_text((folder / item).read_text())
    if not (sub / "spice").exists():
        (sub / "spice").symlink_to(spice.SPICE)
    return sub


def transistor_check(folder, vdd, waves, window, window_errors, means, period, curve, offset_mv):
    """{figure: value} of window 0's first decision pair at the check's codes, composed and on
    transistors: what each decision says and ph1's code after the pair."""
    folder = copied_folder(folder, "check")
    codes = check_codes(window_errors, curve)

    # composed: the same RTL against the part's figures from the check's codes
    spacings = [1e12 * period / PHASES + error for error in window_errors]
    gain = 1e3 * vdd / (1e12 * period) / 2
    composed = deskew.compose(spacings, 1e12 * period, curve, gain, offset_mv, folder / "compose", start_codes=codes,
                              settle=CHECK_SETTLE_CYCLES, entry_settle=CHECK_SETTLE_CYCLES,
                              chop_settle=CHECK_CHOP_SETTLE_CYCLES)
    if not composed.pairs or (composed.pairs[0].sweep, composed.pairs[0].window) != (0, 0):
        raise spice.SimulationError("the composed check does not begin with window 0 of the first sweep")
    pair = composed.pairs[0]

    # precharge: the monitor's operating point with each window at its mean at the check's codes
    moved = deskew.spacings_at(spacings, curve, codes)
    widths = [period * mean + 1e-12 * (after - before) for mean, after, before in zip(means, moved, spacings)]
    levels = skew.op_levels(spice.run(skew.op_deck(vdd, widths, 0), copied_folder(folder, "op"), "op"), vdd)

    compile_check(folder, codes[CHECK_PHASE])
    (folder / monitor.STIMULUS).write_text(monitor.stimulus(check_stop()))
    (folder / "check.txt").unlink(missing_ok=True)
    window_period, edges = edge_timing(waves, vdd, window.start, window.stop, "w")
    spice.run(check_deck(vdd, window_period, edges, codes, curve, levels), folder, "check")
    try:
        check_waves = measure.read_wrdata(folder / "check.txt")
        said, before, code = check_figures(check_waves, vdd)
        seen = window_errors_ps(*window_means(check_waves, vdd, 0.0, monitor.START[0], "v(w0)"))
    except ValueError as error:
        raise spice.SimulationError(f"deskew check: {error}") from None
    return {"check_code_written": codes[CHECK_PHASE], "check_code_before": before, "check_error_ps": pair.error_ps,
            "check_window0_err_ps": seen[0],
            "check_composed_first": pair.first, "check_composed_second": pair.second,
            "check_composed_code": moved_code(before, pair.first, pair.second),
            "check_first": said[0], "check_second": said[1], "check_code": code}


def figures(waves, vdd, windows=None):
    """Spacing errors in each window, the worst over all, and each phase's duty over the windows.

    spacing<k>_err_ps is the signed error of spacing k in the window where its magnitude is
    largest, and window<j>_err_ps the worst error while ph<j> is selected.
    """
    windows = select_windows() if windows is None else windows
    if not windows:
        raise ValueError("no window to judge")
    level = 0.5 * vdd
    edges = waveform_edges(waves, level)
    table = []
    periods = []
    for window in windows:
        period, steps = spacings(edges, window.start, window.stop, pairs=True)
        table.append(spacing_errors_ps(period, steps))
        periods.append(period)
    table = numpy.array(table)
    row, index = numpy.unravel_index(int(numpy.argmax(numpy.abs(table))), table.shape)
    period = float(numpy.mean(periods))
    values = {"spacing_err_ps": float(abs(table[row, index])), "worst_spacing": int(index),
              "worst_selected": windows[row].phase, "period_ps": 1e12 * period, "f_mhz": 1e-6 / period}
    for k in range(PHASES):
        column = table[:, k]
        values[f"spacing{k}_err_ps"] = float(column[int(numpy.argmax(numpy.abs(column)))])
    for window, errors in zip(windows, table):
        values[f"window{window.phase}_err_ps"] = float(errors[int(numpy.argmax(numpy.abs(errors)))])
    start, stop = windows[0].start, windows[-1].stop
    for k in range(PHASES):
        values[f"duty{k}_pct"] = measure.duty_pct(waves["time"], waves[f"v(ph{k})"], level, start, stop)
    return values


def split(waves, vdd, start=FINAL_SETTLE_S, stop=math.inf):
    """The ring's own worst spacing error at the buffer inputs, and the spread of buffer delays."""
    ring_period, ring_steps = spacings(ring_edges(waves), start, stop)
    ring_worst, _ = worst_spacing(spacing_errors_ps(ring_period, ring_steps))
    delays = buffer_delays_ps(cycle_table(ring_edges(waves), start, stop),
                              cycle_table(waveform_edges(waves, 0.5 * vdd, BUFFER_OUTPUTS), start, stop), ring_period)
    values = {"ring_spacing_err_ps": ring_worst, "buffer_delay_spread_ps": float(delays.max() - delays.min())}
    for k, delay in enumerate(delays):
        values[f"buffer{k}_delay_ps"] = float(delay)
    return values
