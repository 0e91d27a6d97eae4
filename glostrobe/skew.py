# -----------------------------------------------------------------------------
# skew.py : monitor decks and figures in skew mode
# -----------------------------------------------------------------------------
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from glostrobe import measure, spice

PHASES = 8
PHASE_MHZ = 800.0
PHASE_PERIOD = 1e-6 / PHASE_MHZ
REF_PERIOD = 20e-9
SETTLE_CYCLES = 20
WINDOW_EDGE = 20e-12

# Window 0 rises half an edge from the start and window 7 falls one period later, so the first
# period is whole; a period of all windows low before them drained the precharged filter B by 5 mV.
WINDOW_DELAY = WINDOW_EDGE / 2

# Comparator clock: high for half a reference cycle from each decision instant; cmp is read
# READ_AFTER later, while the clock is still high and the SR latch holds the decision.
CLOCK_EDGE = 50e-12
READ_AFTER = 0.45 * REF_PERIOD
CHOP_DELAY = 0.6 * REF_PERIOD

# The decision instants sit a quarter period after a window edge, away from its step on the taps.
DECISION_OFFSET = PHASE_PERIOD / 4

RELTOL = 1e-4

# Filter A and B nodes and the divided ones, which the precharge sets.
FILTER_A = ["xmon.mux_out", "xmon.filt"]
FILTER_B = ["xmon.mean", "xmon.filt_mean"]
DIVIDED = ["xmon.xchop.div", "xmon.div_mean", "xmon.xchop.side", "xmon.tap", "xmon.inp", "xmon.inn"]
# The window taps' far ends and the mean's resistor strings start at the operating point too: left
# to the start's windows at 0 V, they moved filter B 1.6 mV in its first 10 ns.
WINDOW_NODES = [f"xmon.wmon{k}" for k in range(PHASES)] + ["xmon.xwindow.sum"] + \
    [f"xmon.xwindow.m{k}_{unit}" for k in range(PHASES) for unit in range(1, PHASES)]
PRECHARGED = FILTER_A + FILTER_B + DIVIDED + WINDOW_NODES
CONTROLS = [f"msel{k}" for k in range(PHASES)] + [f"c{bit}" for bit in range(5)] + \
    ["mon_en", "cmp_clk", "skew_en", "chop"]


# -----------------------------------------------------------------------------
# Windows
# -----------------------------------------------------------------------------
def _supply(vdd):
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd} V must be positive")
    return float(vdd)


def _selected(selected):
    if not (isinstance(selected, (int, numpy.integer)) and 0 <= selected < PHASES):
        raise ValueError(f"window {selected!r} is not 0 to {PHASES - 1}")
    return int(selected)


def window_widths(offset, selected=0, period=PHASE_PERIOD):
    """The eight window widths in s: window `selected` T/8 + offset, the seven others T/8 - offset/7,
    so that they still sum to one period."""
    selected = _selected(selected)
    if not math.isfinite(offset) or abs(offset) >= period / 8:
        raise ValueError(f"a window offset of {offset} s leaves a window outside 0 to T/4")
    widths = numpy.full(PHASES, period / PHASES - offset / (PHASES - 1))
    widths[selected] = period / PHASES + offset
    return widths


def window_sources(vdd, widths, period=PHASE_PERIOD, edge=WINDOW_EDGE, delay=WINDOW_DELAY):
    """Ideal rail-to-rail pulses on w0..w7, each starting where the one before ends, every one's
    mean VDD times its width over the period (the width is counted at mid-swing)."""
    vdd = _supply(vdd)
    widths = numpy.asarray(widths, dtype=float)
    if widths.shape != (PHASES,) or not numpy.isfinite(widths).all():
        raise ValueError(f"eight finite window widths are needed, not {widths}")
    if (widths <= edge).any() or abs(widths.sum() - period) > 1e-15:
        raise ValueError(f"window widths {widths} must each pass the edge and sum to the period {period}")
    starts = delay + numpy.concatenate([[0.0], numpy.cumsum(widths)[:-1]])
    lines = []
    for k in range(PHASES):
        begin = starts[k] - edge / 2
        lines.append(f"vw{k}  w{k} 0 pulse(0 {vdd:g} {begin * 1e12:.4f}p {edge * 1e12:g}p {edge * 1e12:g}p "
                     f"{(widths[k] - edge) * 1e12:.4f}p {period * 1e12:.4f}p)")
    return "\n".join(lines)


def dc_windows(vdd, widths, period=PHASE_PERIOD):
    """Each window as a DC source at its mean, for the operating point that gives the precharge."""
    vdd = _supply(vdd)
    widths = numpy.asarray(widths, dtype=float)
    if widths.shape != (PHASES,) or not numpy.isfinite(widths).all():
        raise ValueError(f"eight finite window widths are needed, not {widths}")
    return "\n".join(f"vw{k}  w{k} 0 {vdd * widths[k] / period:.6f}" for k in range(PHASES))


def phase_taps(vdd):
    """The phase taps' far ends at the phases' mean: in skew mode their mux is off."""
    vdd = _supply(vdd)
    return "\n".join(f"vmon{k}  mon{k} 0 {vdd / 2:g}" for k in range(PHASES))


# -----------------------------------------------------------------------------
# Controls
# -----------------------------------------------------------------------------
def decision_times(settle=SETTLE_CYCLES, chop_settle=None):
    """(first, second) decision instants: `settle` reference cycles after the start, then
    `chop_settle` cycles (by default `settle`) after the first."""
    for name, count in (("settle", settle), ("chop_settle", settle if chop_settle is None else chop_settle)):
        if not (isinstance(count, (int, numpy.integer)) and count >= 1):
            raise ValueError(f"{name} must be a whole number of cycles from 1, not {count!r}")
    second = settle if chop_settle is None else chop_settle
    first = settle * REF_PERIOD + DECISION_OFFSET
    return first, first + second * REF_PERIOD


def skew_controls(vdd, selected, times):
    """Skew mode from the start: window `selected`, comparator on, chop high after the first
    decision, and cmp_clk high for half a cycle from each decision instant."""
    vdd = _supply(vdd)
    selected = _selected(selected)
    first, second = times
    levels = {f"msel{selected}": vdd, "mon_en": vdd, "skew_en": vdd}
    corners = ["0 0"]
    for instant in (first, second):
        corners += [f"{(instant - CLOCK_EDGE / 2) * 1e9:.4f}n 0", f"{(instant + CLOCK_EDGE / 2) * 1e9:.4f}n {vdd:g}",
                    f"{(instant + REF_PERIOD / 2 - CLOCK_EDGE / 2) * 1e9:.4f}n {vdd:g}",
                    f"{(instant + REF_PERIOD / 2 + CLOCK_EDGE / 2) * 1e9:.4f}n 0"]
    chop = first + CHOP_DELAY
    waves = {"cmp_clk": f"pwl({' '.join(corners)})",
             "chop": f"pwl(0 0 {(chop - CLOCK_EDGE / 2) * 1e9:.4f}n 0 {(chop + CLOCK_EDGE / 2) * 1e9:.4f}n {vdd:g})"}
    return "\n".join(f"v{name}  {name} 0 {waves.get(name, f'{levels.get(name, 0):g}')}" for name in CONTROLS)


def op_controls(vdd, selected, chop=0):
    """Skew mode held still, for the operating point."""
    vdd = _supply(vdd)
    selected = _selected(selected)
    levels = {f"msel{selected}": vdd, "mon_en": vdd, "skew_en": vdd, "chop": vdd * chop}
    return "\n".join(f"v{name}  {name} 0 {levels.get(name, 0):g}" for name in CONTROLS)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
CIRCUIT = """\
.include header.spice
.include cells.spice
.include kit.spice
.include spice/glostrobe.sp

* -----------------------------------------------------------------------------
* Supply
* -----------------------------------------------------------------------------
vip  vdd_ip  0  {vdd:g}

* -----------------------------------------------------------------------------
* Windows and phase taps
* -----------------------------------------------------------------------------
{windows}
{phases}

* -----------------------------------------------------------------------------
* Monitor in skew mode
* -----------------------------------------------------------------------------
xmon  mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 msel0 msel1 msel2 msel3 msel4 msel5 msel6 msel7
+     c0 c1 c2 c3 c4 mon_en cmp_clk cmp w0 w1 w2 w3 w4 w5 w6 w7 skew_en chop vdd_ip 0  monitor
* wire to the logic's input
cw_cmp  cmp  0  5f

* -----------------------------------------------------------------------------
* Controls
* -----------------------------------------------------------------------------
{controls}
"""


def deck(title, vdd, windows, controls, analysis, phases=None, extra=""):
    """A skew-mode deck around the monitor: `windows` defines w0..w7, `controls` the monitor's
    control inputs, `phases` mon0..mon7 (by default at mid-rail), `extra` any more lines (a
    precharge, a co-simulated sequencer)."""
    vdd = _supply(vdd)
    text = CIRCUIT.format(vdd=vdd, windows=windows, phases=phase_taps(vdd) if phases is None else phases,
                          controls=controls)
    return f"""{title}
{text}{extra}
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
rusage all
.endc
.end
"""


def op_deck(vdd, widths, selected, chop=0):
    """The operating point with each window at its mean: the settled levels of every filter and
    divided node, printed as pre0 .. preN in PRECHARGED order, and the supply power."""
    lines = ["op"]
    lines += [f"let pre{index} = v({node})" for index, node in enumerate(PRECHARGED)]
    lines += [f"print pre{index}" for index in range(len(PRECHARGED))]
    lines += [f"let skew_uw = -{vdd:g} * i(vip) * 1e6", "print skew_uw"]
    return deck(f"monitor skew mode operating point, window {selected}", vdd, dc_windows(vdd, widths),
                op_controls(vdd, selected, chop), "\n".join(lines)).replace(".options klu\n", "")


def idle_deck(vdd, held=0):
    """The monitor idle, mon_en and skew_en low with the windows gated low, its output latch
    holding `held`, and its supply power."""
    if held not in (0, 1):
        raise ValueError(f"the output latch holds 0 or 1, not {held!r}")
    windows = "\n".join(f"vw{k}  w{k} 0 0" for k in range(PHASES))
    controls = "\n".join(f"v{name}  {name} 0 0" for name in CONTROLS)
    # Without a nodeset the operating point sat the SR latch at its balanced point, 0.79 V on
    # both outputs, and read 21.2 uW of crowbar current at tt.
    latch = f"* output latch state\n.nodeset v(cmp)={held * vdd:g} v(xmon.xcomparator.qb)={(1 - held) * vdd:g}"
    analysis = f"op\nlet idle_nw = -{vdd:g} * i(vip) * 1e9\nprint idle_nw"
    return deck(f"monitor idle, latch at {held}", vdd, windows, controls, analysis, extra=latch).replace(".options klu\n", "")


LADDER = """\
.include header.spice
.include cells.spice
.include kit.spice

* -----------------------------------------------------------------------------
* Ladder alone in skew mode, on its own supply
* -----------------------------------------------------------------------------
vladder  vdd_ladder  0  {vdd:g}
vmean    mean_in     0  {mean:.6f}
xladder  c0 c1 c2 c3 c4 en skew_en mean_in tap vdd_ladder 0  ladder
{controls}
"""


def ladder_deck(vdd, mean, code):
    """The ladder in skew mode at code `code`, its mean input held at the divided mean `mean`:
    its supply current and the current it puts onto the divided mean, both in nA."""
    vdd = _supply(vdd)
    if not (math.isfinite(mean) and 0 < mean < vdd):
        raise ValueError(f"a divided mean of {mean} V lies outside the supply")
    if not (isinstance(code, (int, numpy.integer)) and 0 <= code < 32):
        raise ValueError(f"ladder code {code!r} is not 0 to 31")
    levels = {f"c{bit}": vdd * ((code >> bit) & 1) for bit in range(5)} | {"en": vdd, "skew_en": vdd}
    controls = "\n".join(f"v{name}  {name} 0 {level:g}" for name, level in levels.items())
    analysis = (f"op\nlet ladder_na = -i(vladder) * 1e9\nlet onto_mean_na = -i(vmean) * 1e9\n"
                f"print ladder_na\nprint onto_mean_na")
    return f"""ladder in skew mode at code {code}
{LADDER.format(vdd=vdd, mean=mean, controls=controls)}
.control
set num_threads=1
{analysis}
.endc
.end
"""


PRE_LINE = re.compile(r"(?im)^\s*pre(\d+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$")
POWER_LINE = re.compile(r"(?im)^\s*skew_uw\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$")
IDLE_LINE = re.compile(r"(?im)^\s*idle_nw\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$")


def op_levels(log, vdd):
    """{node: level in V} of the operating point's log, one for each PRECHARGED node; a missing,
    repeated or out-of-supply level fails."""
    vdd = _supply(vdd)
    found = {}
    for index, value in PRE_LINE.findall(log):
        if int(index) in found:
            raise ValueError(f"level pre{index} is printed twice")
        found[int(index)] = float(value)
    if sorted(found) != list(range(len(PRECHARGED))):
        raise ValueError(f"the operating point printed levels {sorted(found)}, not 0 to {len(PRECHARGED) - 1}")
    levels = {node: found[index] for index, node in enumerate(PRECHARGED)}
    if bad := {node: level for node, level in levels.items() if not (-0.05 * vdd < level < 1.05 * vdd)}:
        raise ValueError(f"levels outside the supply: {bad}")
    return levels


def op_power_uw(log):
    """The monitor's supply power in skew mode from the operating point's log."""
    found = POWER_LINE.findall(log)
    if len(found) != 1:
        raise ValueError(f"the operating point printed {len(found)} supply powers, one expected")
    value = float(found[0])
    if not (math.isfinite(value) and value >= 0):
        raise ValueError(f"the monitor draws {value} uW in skew mode")
    return value


def idle_power_nw(log):
    """The idle monitor's supply power from its operating point's log."""
    found = IDLE_LINE.findall(log)
    if len(found) != 1:
        raise ValueError(f"the idle operating point printed {len(found)} supply powers, one expected")
    value = float(found[0])
    if not (math.isfinite(value) and value >= 0):
        raise ValueError(f"the idle monitor draws {value} nW")
    return value


LADDER_LINE = re.compile(r"(?im)^\s*(ladder_na|onto_mean_na)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$")


def ladder_currents(log):
    """(supply current, current onto the divided mean) in nA from the ladder deck's log."""
    found = {}
    for name, value in LADDER_LINE.findall(log):
        if name.lower() in found:
            raise ValueError(f"{name} is printed twice")
        found[name.lower()] = float(value)
    if sorted(found) != ["ladder_na", "onto_mean_na"]:
        raise ValueError(f"the ladder deck printed {sorted(found)}, not ladder_na and onto_mean_na")
    if not all(math.isfinite(value) for value in found.values()):
        raise ValueError(f"ladder currents {found} are not finite")
    return found["ladder_na"], found["onto_mean_na"]


def precharge(levels):
    """.ic lines that start the filter and divided nodes at the levels given ({node: V})."""
    if not levels:
        raise ValueError("no precharge levels given")
    if missing := [node for node in PRECHARGED if node not in levels]:
        raise ValueError(f"precharge levels miss {missing}")
    for node, level in levels.items():
        if not math.isfinite(level):
            raise ValueError(f"precharge level {level} of {node} is not finite")
    return "* filters and divided nodes precharged\n.ic " + " ".join(f"v({node})={levels[node]:.6f}" for node in PRECHARGED)


WAVES = ["v(cmp_clk)", "v(cmp)", "v(chop)", "v(xmon.inp)", "v(xmon.inn)", "v(xmon.xchop.div)", "v(xmon.div_mean)",
         "v(xmon.filt)", "v(xmon.filt_mean)", "i(vip)"]


def pair_deck(vdd, widths, selected, levels, settle=SETTLE_CYCLES, chop_settle=None, windows=None, name="pair"):
    """One chopped pair of decisions on window `selected` from filters precharged to `levels`;
    `windows` replaces the ideal window sources (text defining w0..w7)."""
    times = decision_times(settle, chop_settle)
    stop = times[1] + REF_PERIOD / 2
    sources = window_sources(vdd, widths) if windows is None else windows
    analysis = (f"option reltol={RELTOL:g}\ntran 5p {stop * 1e9:.4f}n 0 20p\n"
                f"wrdata {name}.txt {' '.join(WAVES)}")
    return deck(f"monitor skew pair on window {selected}, {settle} settling cycles", vdd, sources,
                skew_controls(vdd, selected, times), analysis, extra=precharge(levels))


def select_controls(vdd, first, second, switch_at):
    """Skew mode with window `first` selected until `switch_at` and `second` from then on, the
    comparator held in reset (no decision disturbs the settling)."""
    vdd = _supply(vdd)
    first, second = _selected(first), _selected(second)
    if first == second:
        raise ValueError(f"a selection change needs two windows, not {first} twice")
    if not (math.isfinite(switch_at) and switch_at > CLOCK_EDGE):
        raise ValueError(f"the selection changes at {switch_at} s, after the start")
    down = f"pwl(0 {vdd:g} {(switch_at - CLOCK_EDGE / 2) * 1e9:.4f}n {vdd:g} {(switch_at + CLOCK_EDGE / 2) * 1e9:.4f}n 0)"
    up = f"pwl(0 0 {(switch_at - CLOCK_EDGE / 2) * 1e9:.4f}n 0 {(switch_at + CLOCK_EDGE / 2) * 1e9:.4f}n {vdd:g})"
    waves = {f"msel{first}": down, f"msel{second}": up}
    levels = {"mon_en": vdd, "skew_en": vdd}
    return "\n".join(f"v{name}  {name} 0 {waves.get(name, f'{levels.get(name, 0):g}')}" for name in CONTROLS)


SELECT_WAVES = ["v(xmon.filt)", "v(xmon.filt_mean)", "v(xmon.xchop.div)", "v(xmon.div_mean)", "v(xmon.inp)",
                "v(xmon.inn)", "i(vip)"]


def select_deck(vdd, widths, first, second, levels, switch_at, stop, windows=None, name="select"):
    """A selection change from window `first` to `second` at `switch_at`, from filters precharged
    to `levels`; with first None, window `second` is selected throughout (the reference run)."""
    if not (math.isfinite(stop) and stop > switch_at):
        raise ValueError(f"the run must stop after the selection change, not at {stop}")
    sources = window_sources(vdd, widths) if windows is None else windows
    controls = op_controls(vdd, second) if first is None else select_controls(vdd, first, second, switch_at)
    analysis = (f"option reltol={RELTOL:g}\ntran 5p {stop * 1e9:.4f}n 0 20p\n"
                f"wrdata {name}.txt {' '.join(SELECT_WAVES)}")
    title = (f"monitor skew mode, window {second} throughout" if first is None else
             f"monitor skew mode, window {first} to {second} at {switch_at * 1e9:g} ns")
    return deck(title, vdd, sources, controls, analysis, extra=precharge(levels))


def settle_residue_pct(step_waves, reference_waves, vdd, instant):
    """{node: |step run - reference run| at `instant` in % of VDD} for filter A's output and the
    two divided nodes; runs that do not reach the instant fail."""
    vdd = _supply(vdd)
    residue = {}
    for node in ("v(xmon.filt)", "v(xmon.xchop.div)", "v(xmon.div_mean)"):
        values = []
        for waves in (step_waves, reference_waves):
            if node not in waves:
                raise ValueError(f"a selection run wrote no {node}")
            time = waves["time"]
            if not (time[0] <= instant <= time[-1]):
                raise ValueError(f"the instant {instant} s lies outside a selection run")
            values.append(float(numpy.interp(instant, time, waves[node])))
        residue[node] = 100 * abs(values[0] - values[1]) / vdd
    return residue


# Uneven windows about the selected one, which stays at T/8, so both filters should read the same.
MEAN_SPREAD = (20e-12, -20e-12, 10e-12, -10e-12, 5e-12, -5e-12, 0.0)


def uneven_widths(selected=0, spread=MEAN_SPREAD, period=PHASE_PERIOD):
    """Window `selected` at T/8 and the seven others T/8 plus `spread`, which must sum to zero."""
    selected = _selected(selected)
    spread = numpy.asarray(spread, dtype=float)
    if spread.shape != (PHASES - 1,) or not numpy.isfinite(spread).all() or abs(spread.sum()) > 1e-15:
        raise ValueError(f"seven finite offsets summing to zero are needed, not {spread}")
    widths = numpy.full(PHASES, period / PHASES)
    widths[[k for k in range(PHASES) if k != selected]] += spread
    return widths


def mean_error_mv(waves, instant, span=PHASE_PERIOD):
    """Divided filter A less divided filter B in mV, averaged over the `span` before `instant`."""
    for node in ("v(xmon.xchop.div)", "v(xmon.div_mean)"):
        if node not in waves:
            raise ValueError(f"the mean run wrote no {node}")
    time = waves["time"]
    if not (math.isfinite(instant) and time[0] <= instant - span and instant <= time[-1]):
        raise ValueError(f"the span before {instant} s lies outside the mean run")
    grid = numpy.linspace(instant - span, instant, 251)
    difference = numpy.interp(grid, time, waves["v(xmon.xchop.div)"] - waves["v(xmon.div_mean)"])
    return 1e3 * float(numpy.trapezoid(difference, grid) / span)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
LEVEL = 0.1


def _level(value, vdd):
    if value > (1 - LEVEL) * vdd:
        return 1
    if value < LEVEL * vdd:
        return 0
    raise ValueError(f"a logic level of {value:.3f} V is neither 0 nor 1")


@dataclass
class Pair:
    decisions: list
    says_longer: list
    agree: bool
    difference_mv: list
    divided_mv: float
    power_uw: float


def pair_figures(waves, vdd, times):
    """The two decisions, what each says of the window (1 when longer than T/8, cmp XOR chop),
    whether they agree, the comparator's input difference at each instant in mV, divided A less
    divided B at the first instant in mV, and the supply power over the run in uW."""
    vdd = _supply(vdd)
    time = waves["time"]
    for name in ("v(cmp_clk)", "v(cmp)", "v(chop)", "v(xmon.inp)", "v(xmon.inn)", "v(xmon.xchop.div)",
                 "v(xmon.div_mean)", "i(vip)"):
        if name not in waves:
            raise ValueError(f"the pair run wrote no {name}")
    clocks = measure.crossings(time, waves["v(cmp_clk)"], vdd / 2, "rise")
    if clocks.size != 2:
        raise ValueError(f"the comparator was clocked {clocks.size} times, twice expected")
    if numpy.abs(clocks - numpy.asarray(times)).max() > REF_PERIOD / 4:
        raise ValueError(f"the clock rose at {clocks} s, not at the decision instants {times}")
    reads = clocks + READ_AFTER
    if reads[-1] > time[-1]:
        raise ValueError("the pair run stops before its second decision is read")
    decided = [_level(float(numpy.interp(instant, time, waves["v(cmp)"])), vdd) for instant in reads]
    chops = [_level(float(numpy.interp(instant, time, waves["v(chop)"])), vdd) for instant in clocks]
    if chops != [0, 1]:
        raise ValueError(f"chop was {chops} at the two decisions, not low then high")
    says = [decision ^ chop for decision, chop in zip(decided, chops)]
    difference = [1e3 * float(numpy.interp(instant, time, waves["v(xmon.inp)"] - waves["v(xmon.inn)"]))
                  for instant in clocks]
    divided = 1e3 * float(numpy.interp(clocks[0], time, waves["v(xmon.xchop.div)"] - waves["v(xmon.div_mean)"]))
    current = measure.power_mw(time, waves["i(vip)"], vdd, float(time[0]), float(time[-1]))
    return Pair(decided, says, says[0] == says[1], difference, divided, 1e3 * abs(current))


def dead_zone(offsets, agreements):
    """The smallest offset at which the pair agrees, from runs over offsets, when every larger one
    agrees too; an empty or unagreeing set fails."""
    offsets = numpy.asarray(offsets, dtype=float)
    agreements = numpy.asarray(agreements)
    if offsets.ndim != 1 or offsets.size == 0 or offsets.shape != agreements.shape:
        raise ValueError("one agreement for each offset is needed")
    if not numpy.isfinite(offsets).all() or (offsets <= 0).any():
        raise ValueError(f"offsets {offsets} must be positive")
    if not numpy.isin(agreements, (0, 1, True, False)).all():
        raise ValueError("agreements must be true or false")
    order = numpy.argsort(offsets)
    offsets, agreements = offsets[order], agreements[order].astype(bool)
    if not agreements[-1]:
        raise ValueError(f"the pair disagrees at the largest offset, {offsets[-1]:g}")
    disagreeing = numpy.flatnonzero(~agreements)
    first = 0 if disagreeing.size == 0 else disagreeing[-1] + 1
    return float(offsets[first])


def slope_mv_per_ps(offsets_ps, differences_mv):
    """Divided A less divided B against the window's offset, in mV a ps, by a straight-line fit."""
    offsets_ps = numpy.asarray(offsets_ps, dtype=float)
    differences_mv = numpy.asarray(differences_mv, dtype=float)
    if offsets_ps.ndim != 1 or offsets_ps.size < 2 or offsets_ps.shape != differences_mv.shape:
        raise ValueError("at least two offsets with one difference each are needed")
    if not (numpy.isfinite(offsets_ps).all() and numpy.isfinite(differences_mv).all()):
        raise ValueError("offsets and differences must be finite")
    if numpy.ptp(offsets_ps) == 0:
        raise ValueError("the offsets are all equal")
    return float(numpy.polyfit(offsets_ps, differences_mv, 1)[0])


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
class Bench:
    """Skew-mode runs in one prepared folder."""

    def __init__(self, folder, vdd):
        self.folder = Path(folder)
        self.vdd = _supply(vdd)

    def levels(self, widths, selected, name="op"):
        """(levels, power in uW): the settled filter and divided levels by the operating point."""
        log = spice.run(op_deck(self.vdd, widths, selected), self.folder, name)
        return op_levels(log, self.vdd), op_power_uw(log)

    def idle(self):
        """The idle monitor's supply power in nW, the larger of its two latch states."""
        return max(idle_power_nw(spice.run(idle_deck(self.vdd, held), self.folder, f"idle_{held}")) for held in (0, 1))

    def ladder(self, mean, codes=(0, 16, 31)):
        """{code: (supply nA, onto the divided mean nA)} of the ladder alone in skew mode."""
        return {code: ladder_currents(spice.run(ladder_deck(self.vdd, mean, code), self.folder, f"ladder_{code}"))
                for code in codes}

    def mean(self, selected=0, cycles=SETTLE_CYCLES, spread=MEAN_SPREAD):
        """Divided A less divided B in mV over the last phase period after `cycles` reference
        cycles, window `selected` at T/8 and the others uneven, from the operating point."""
        widths = uneven_widths(selected, spread)
        levels, _ = self.levels(widths, selected, "mean_op")
        instant = cycles * REF_PERIOD
        (self.folder / "mean.txt").unlink(missing_ok=True)
        spice.run(select_deck(self.vdd, widths, None, selected, levels, REF_PERIOD, instant, name="mean"),
                  self.folder, "mean")
        try:
            waves = measure.read_wrdata(self.folder / "mean.txt")
        except ValueError as error:
            raise spice.SimulationError(str(error)) from None
        return mean_error_mv(waves, instant)

    def pair(self, offset, selected=0, settle=SETTLE_CYCLES, chop_settle=None, levels=None, name="pair"):
        """A chopped pair on window `selected` at a width offset in s, from filters precharged to
        `levels`, by default the operating point's."""
        widths = window_widths(offset, selected)
        if levels is None:
            levels, _ = self.levels(widths, selected, f"{name}_op")
        (self.folder / f"{name}.txt").unlink(missing_ok=True)
        spice.run(pair_deck(self.vdd, widths, selected, levels, settle, chop_settle, name=name), self.folder, name)
        try:
            waves = measure.read_wrdata(self.folder / f"{name}.txt")
        except ValueError as error:
            raise spice.SimulationError(str(error)) from None
        return pair_figures(waves, self.vdd, decision_times(settle, chop_settle))

    def selection(self, offset, first=0, second=1, cycles=SETTLE_CYCLES, lead=2 * REF_PERIOD, jobs=2):
        """Residue in % of VDD `cycles` reference cycles after a change from window `first` to
        `second`, against a run with `second` selected throughout; both runs start from their
        own windows' operating points."""
        widths = window_widths(offset, first)
        start, _ = self.levels(widths, first, "select_first_op")
        final, _ = self.levels(widths, second, "select_second_op")
        instant = lead + cycles * REF_PERIOD
        stop = instant + PHASE_PERIOD

        def run(name, before, levels):
            (self.folder / f"{name}.txt").unlink(missing_ok=True)
            spice.run(select_deck(self.vdd, widths, before, second, levels, lead, stop, name=name), self.folder, name)
            try:
                return name, measure.read_wrdata(self.folder / f"{name}.txt")
            except ValueError as error:
                raise spice.SimulationError(str(error)) from None

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            waves = dict(pool.map(lambda job: run(*job), (("select_step", first, start), ("select_reference", None, final))))
        step = 100 * abs(final["xmon.xchop.div"] - start["xmon.xchop.div"]) / self.vdd
        return step, settle_residue_pct(waves["select_step"], waves["select_reference"], self.vdd, instant)
