# -----------------------------------------------------------------------------
# monitor.py : duty-monitor figures, composition and bench runs
# -----------------------------------------------------------------------------
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy

from glostrobe import measure, mon_filter, outputs, spice

CODES = 32
TAP_LOW = 0.40
TAP_SPAN = 0.20
CODE_PCT = 100 * TAP_SPAN / (CODES - 1)

# The ladder's string: 155 equal units, tap 0 after 62 of them, so every tap is the reading's.
STRING_UNITS = 155
UNITS_BELOW = 62
WINDOW_PCT = (45.0, 55.0)
NEAR_PCT = (45.0, 50.0, 55.0)
COMMON_MODES = (0.45, 0.50, 0.55)

PHASES = 8
SELECTED = 0
PHASE_MHZ = 800.0
PHASE_PERIOD = 1e-6 / PHASE_MHZ
REF_PERIOD = 20e-9
SETTLE_CYCLES = 32
DECISIONS = 5
BIT_CYCLES = 2

# Edge sources. Phase k's buffer input crosses at PHASE_DELAY + k/8 of a period, and ph0's
# rising edges repeat every sixteenth of a reference period, so every comparator decision
# samples the filter at the same point of the ripple.
PHASE_DELAY = mon_filter.SOURCE_DELAY
SOURCE_EDGE = 40e-12
REF_EDGE = 100e-12
REF_DELAY = PHASE_DELAY + 8 * PHASE_PERIOD
RESET_RELEASE = 5e-9
START = (REF_DELAY + 0.5 * REF_PERIOD, REF_DELAY + 1.5 * REF_PERIOD)

# Logic timing: outputs 10 ps after a clock edge through bridges of 50 ps edges, and cmp
# captured this long before each rising reference edge
LOGIC_DELAY = 10e-12
BRIDGE_EDGE = 50e-12
SAMPLE_LAG = LOGIC_DELAY + BRIDGE_EDGE / 2
CAPTURE_LEAD = 1e-9
CAPTURE_DELAY = 10e-12

# The co-simulator cannot step back, so the analog step that carries each change of its inputs
# starts this close before the change: a step so short is not rejected, where a 12 ps step
# across a phase edge was, after the sequencer had already moved on (design notes, 5.14).
GUARD = 1e-12

# Offset bisection: one clocked decision a run, both ends of the range and then halving steps
OFFSET_RANGE = 24e-3
OFFSET_STEPS = 8
OFFSET_CLOCK = 2e-9
OFFSET_READ = OFFSET_CLOCK + 0.45 * REF_PERIOD
OFFSET_STOP = OFFSET_CLOCK + 0.5 * REF_PERIOD

# Filter run from precharged filter nodes. The buffered ph0 sits low for its first 2 ns, which
# drained the precharged mux output by 45 mV and left a 9 mV dip to settle at the slow mode, so
# the phase is selected only once it toggles.
FILTER_SELECT = 4e-9
FILTER_STOP = 104e-9
FILTER_CODE = 16
SETTLE_CHECK = 60e-9

LEVEL = 0.1

# Every transient with the phases toggling runs at this tolerance. At the default the buffered
# ph0 came out 0.5 % of duty lower than at 1e-4, and the filter followed it.
RELTOL = 1e-4

# ngspice drops trtol from its default of 7 to 1 once a deck holds an XSPICE device, which
# doubled the check reading's time points. The reading is set back to 7, the filter run's own,
# so the reading and the composition it checks share one truncation tolerance.
XSPICE_TRTOL = 7


# -----------------------------------------------------------------------------
# Ideal ladder and reading
# -----------------------------------------------------------------------------
def _code(code):
    if not (isinstance(code, (int, numpy.integer)) and 0 <= code < CODES):
        raise ValueError(f"code {code!r} is not 0 to {CODES - 1}")
    return int(code)


def ideal_tap(code):
    """Tap k as a share of VDD."""
    return TAP_LOW + TAP_SPAN * _code(code) / (CODES - 1)


def reading_pct(code):
    """The duty that a code reads: its ideal tap plus half a code, in %."""
    return 100 * ideal_tap(code) + CODE_PCT / 2


SWEEP_SPAN = (40.0, 60.0)


def sweep_targets(step):
    """Duty targets from 40 to 60 % at `step` %, both ends included."""
    low, high = SWEEP_SPAN
    if not (math.isfinite(step) and step > 0):
        raise ValueError(f"a sweep step must be positive, not {step}")
    count = round((high - low) / step)
    if count < 1 or abs(low + count * step - high) > 1e-9:
        raise ValueError(f"a step of {step} % does not divide 40 to 60 %")
    return [low + step * index for index in range(count + 1)]


# -----------------------------------------------------------------------------
# Block figures
# -----------------------------------------------------------------------------
def _finite(values, name, size=None):
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or (size is not None and values.size != size):
        raise ValueError(f"{name} must be a list of {size or 'some'} values, not shape {values.shape}")
    if not numpy.isfinite(values).all():
        raise ValueError(f"{name} holds NaN or infinity")
    return values


def _supply(vdd):
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd} V must be positive")
    return float(vdd)


def checked_taps(taps, vdd):
    """The 32 ladder taps in V, each inside the supply."""
    taps = _finite(taps, "taps", CODES)
    vdd = _supply(vdd)
    if ((taps <= 0) | (taps >= vdd)).any():
        raise ValueError(f"a tap lies outside 0 to {vdd} V: {taps.min():.4g} to {taps.max():.4g} V")
    return taps


def design_tap(code):
    """Tap k of the drawn string as a share of VDD."""
    return (UNITS_BELOW + _code(code)) / STRING_UNITS


def tap_errors_mv(taps, vdd):
    """Each tap less the string's design level, in mV."""
    taps = checked_taps(taps, vdd)
    design = numpy.array([design_tap(code) for code in range(CODES)]) * vdd
    return 1e3 * (taps - design)


def worst(values):
    """(signed value of largest magnitude, its index); the first of equal magnitudes."""
    values = _finite(values, "values")
    index = int(numpy.argmax(numpy.abs(values)))
    return float(values[index]), index


def offset_at(levels, offsets, level):
    """Input-referred offset at a common mode, linear between the measured ones and flat beyond."""
    levels = _finite(levels, "common modes")
    offsets = _finite(offsets, "offsets", levels.size)
    if not (numpy.diff(levels) > 0).all():
        raise ValueError(f"common modes {levels} are not increasing")
    if not math.isfinite(level):
        raise ValueError(f"common mode {level} is not finite")
    return float(numpy.interp(level, levels, offsets))


# -----------------------------------------------------------------------------
# Composition
# -----------------------------------------------------------------------------
def transitions_pct(taps, vdd, levels, offsets, filter_err_pct):
    """The input duty at which each trial code is decided as reached, in %.

    The comparator says 1 when filt - tap exceeds its offset, and filt is VDD times the duty
    plus the filter error, so code k is reached above (tap_k + offset) / VDD less the filter error.
    """
    taps = checked_taps(taps, vdd)
    if not math.isfinite(filter_err_pct):
        raise ValueError(f"filter error {filter_err_pct} is not finite")
    offset = numpy.array([offset_at(levels, offsets, tap) for tap in taps])
    return 100 * (taps + offset) / vdd - filter_err_pct


def sar_code(duty_pct, transitions):
    """The code that five decisions, most significant first, give at a duty."""
    transitions = _finite(transitions, "transitions", CODES)
    if not math.isfinite(duty_pct):
        raise ValueError(f"duty {duty_pct} is not finite")
    code = 0
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        if duty_pct > transitions[trial]:
            code = trial
    return code


def reading_error(transitions, window=WINDOW_PCT):
    """(largest |reading - duty| in %, the duty where it falls, its code) over the window.

    The reading is constant between transitions, so the largest error of each stretch lies at
    one of its ends, and the stretches' ends are the transitions inside the window and the
    window's own ends.
    """
    transitions = _finite(transitions, "transitions", CODES)
    low, high = window
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise ValueError(f"window {window} is empty")
    inside = transitions[(transitions > low) & (transitions < high)]
    ends = numpy.unique(numpy.concatenate([[low, high], inside]))
    found = (-1.0, low, 0)
    for left, right in zip(ends[:-1], ends[1:]):
        code = sar_code((left + right) / 2, transitions)
        reading = reading_pct(code)
        for duty in (left, right):
            error = abs(reading - duty)
            if error > found[0]:
                found = (error, float(duty), code)
    return found


def transition_near(transitions, level):
    """(code, duty in %) of the transition nearest a duty."""
    transitions = _finite(transitions, "transitions", CODES)
    codes = numpy.arange(1, CODES)
    code = int(codes[numpy.argmin(numpy.abs(transitions[1:] - level))])
    return code, float(transitions[code])


def window_middle(transitions, level):
    """(code, duty in %) at the middle of the composed window of the code read at a duty."""
    code = sar_code(level, transitions)
    if code in (0, CODES - 1):
        raise ValueError(f"duty {level} % reads the end code {code}, which has an open window")
    return code, float((transitions[code] + transitions[code + 1]) / 2)


# -----------------------------------------------------------------------------
# Waveform figures
# -----------------------------------------------------------------------------
def values_at(time, wave, instants):
    """A waveform interpolated at instants inside it."""
    time, wave = measure._series(time, wave)
    instants = _finite(instants, "instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(f"instants {instants.min():.4g} to {instants.max():.4g} s lie outside the run")
    return numpy.interp(instants, time, wave)


def logic_levels(values, vdd):
    """0 or 1 for each level, which must lie within LEVEL of a rail."""
    values = _finite(values, "logic levels")
    vdd = _supply(vdd)
    high = values > (1 - LEVEL) * vdd
    low = values < LEVEL * vdd
    if not (high | low).all():
        bad = values[~(high | low)][0]
        raise ValueError(f"a logic level of {bad:.3f} V is neither 0 nor 1")
    return high.astype(int)


def filter_error_pct(filt, vdd, duty_pct):
    """The filter output at the sampling instant against VDD times the duty, in % of VDD."""
    vdd = _supply(vdd)
    if not (math.isfinite(filt) and math.isfinite(duty_pct)):
        raise ValueError(f"filter output {filt} and duty {duty_pct} must be finite")
    return 100 * filt / vdd - duty_pct


def code_of(levels, vdd):
    """The code from five bit levels, most significant first."""
    bits = logic_levels(levels, vdd)
    if bits.size != 5:
        raise ValueError(f"{bits.size} code bits, 5 needed")
    return int(sum(int(bit) << (4 - index) for index, bit in enumerate(bits)))


# -----------------------------------------------------------------------------
# Bench decks
# -----------------------------------------------------------------------------
# Every deck of a sample holds the same devices in the same order, so that each run draws the
# same mismatch; the decks differ only in their sources, bridges and analyses.
#
# Only the selected phase is built: its buffer, divider load, retiming flop and tap. The seven
# others sit low, as their buffers held them, through their taps alone. Their buffers, dummy
# dividers and flops never moved and took half of every run's time (design notes, 5.15).
CIRCUIT = """\
.include header.spice
.include cells.spice
.include kit.spice
.include parents.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vip  vdd_ip  0  {{vdd}}
vdq  dq      0  0

* -----------------------------------------------------------------------------
* The selected phase from a ring-like pulse through the product's buffer, with its loads
* -----------------------------------------------------------------------------
{sources}
{buffers}

* -----------------------------------------------------------------------------
* Monitor
* -----------------------------------------------------------------------------
xmon  mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 msel0 msel1 msel2 msel3 msel4 msel5 msel6 msel7
+     c0 c1 c2 c3 c4 mon_en cmp_clk cmp 0 0 0 0 0 0 0 0 skew_en chop vdd_ip 0  {cell}
{cmp_wire}

* -----------------------------------------------------------------------------
* Controls
* -----------------------------------------------------------------------------
{controls}
"""

PARENTS = "parents.spice"
# The duty-mode decks hold the windows at 0 and skew_en and chop low.
CONTROLS = [f"msel{k}" for k in range(PHASES)] + [f"c{bit}" for bit in range(5)] + ["mon_en", "cmp_clk", "skew_en", "chop"]

# The selected phase's retiming flop, the kit cell that phase_outputs puts on every phase
FLOP = "sky130_fd_sc_hd__dfxtp_1"


def phase_sources(vdd, duty_pct, selected=SELECTED):
    """(sources, devices): the selected phase's buffer input at the set duty, or held low for
    duty_pct None; the devices are the same in every deck."""
    if selected not in range(PHASES):
        raise ValueError(f"phase {selected!r} is not 0 to {PHASES - 1}")
    sources, _ = mon_filter.phase_sources(vdd, PHASE_MHZ, 50.0 if duty_pct is None else duty_pct)
    low = (mon_filter.RING_COMMON - mon_filter.RING_HALF_SWING) * vdd
    high = (mon_filter.RING_COMMON + mon_filter.RING_HALF_SWING) * vdd
    if duty_pct is None:
        lines = [f"vinp{selected}  inp{selected} 0 {low:.4f}", f"vinn{selected}  inn{selected} 0 {high:.4f}"]
    else:
        names = (f"vinp{selected}", f"vinn{selected}")
        lines = [line for line in sources.splitlines() if line.split()[0] in names]
        if len(lines) != 2:
            raise ValueError(f"the phase sources have no lines {names}")
    lines += [f"vph{k}  ph{k} 0 0" for k in range(PHASES) if k != selected]

    lines += [f"v{node}  {node} 0 {vdd:g}" if outputs.TRIM_RESET >> bit & 1 else f"v{node}  {node} 0 0"
              for bit, node in enumerate(outputs.code_nodes(selected))]

    # The buffer's output feeds the feedback divider on ph0 and a dummy of its input elsewhere,
    # then the phase's trim at its reset code; the trimmed phase takes the flop, its tap and the
    # idle skew detector's two inputs.
    load = "xdiv2  pb0 half vdd_ip 0  div2\ncw_half  half  0  5f" if selected == 0 else \
        f"xdum{selected}  pb{selected} vdd_ip 0  div2_dummy"
    devices = ["xbias  vbn vdd_ip 0  phase_bias",
               f"xbuf{selected}  inp{selected} inn{selected} pb{selected} vbn vdd_ip 0  phase_buffer", load,
               f"xtrim{selected}  pb{selected} ph{selected} {' '.join(outputs.code_nodes(selected))} vdd_ip 0  phase_trim",
               f"xq{selected}  ph{selected} dq 0 0 vdd_ip vdd_ip q{selected} {FLOP}"]
    devices += [f"xt{k}  ph{k} mon{k} 0  phase_tap" for k in range(PHASES)]
    devices.append("xskew  " + " ".join(f"ph{k}" for k in range(PHASES)) + " skew_en "
                   + " ".join(f"sw{k}" for k in range(PHASES)) + " vdd_ip 0  skew_detect")
    return "\n".join(lines), "\n".join(devices)


def fixed_controls(vdd, levels, waves=None):
    """Sources on the monitor's control inputs: a wave if given, else DC at 0 or the level given."""
    waves = waves or {}
    return "\n".join(f"v{name}  {name} 0 {waves.get(name, f'{vdd * levels.get(name, 0):g}')}" for name in CONTROLS)


def code_levels(code):
    return {f"c{bit}": (_code(code) >> bit) & 1 for bit in range(5)}


# -----------------------------------------------------------------------------
# Parts of the monitor
# -----------------------------------------------------------------------------
# A run that leaves blocks idle builds the monitor without them, cut from the top's own monitor
# subcircuit. Its blocks are drawn in the order phase mux, filter A, selects, window mux,
# windows, filter B, chopper, comparator, ladder, so a part that drops blocks from the end
# draws the same mismatch for those it keeps. The offset run forces the ladder's node, so it
# drops the ladder; the duty and filter runs hold the comparator in reset and the code still,
# so they drop both and the chopper, and filter A loses only the comparator's gate and the
# chopper's off dividers on its output (design notes, 5.15 and 7.8).
PARTS = {"monitor_comparator": ("xladder",), "monitor_filter": ("xchop", "xcomparator", "xladder")}
GROUND = {"0", "vss", "gnd"}


def subckt_lines(text, name):
    """The lines of subcircuit `name` in `text`, from its .subckt line to its .ends line, with
    continuation lines joined; a text without it fails."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise ValueError(f"no {name} subcircuit is defined")
    return re.sub(r"\n\+", " ", match[0]).splitlines()


def _elements(lines):
    """The element lines of a subcircuit's body, split into words."""
    return [line.split() for line in lines[1:-1] if line.strip() and line.strip()[0] not in "*."]


def _element_nodes(words):
    """The nodes of one element line: two for R and C, every word before the cell for X."""
    kind = words[0][0].lower()
    if kind in "rc":
        return words[1:3]
    if kind == "x":
        names = [word for word in words[1:] if "=" not in word]
        return names[:-1]
    raise ValueError(f"a device this bench cannot read: {' '.join(words)}")


def monitor_part(parents, name):
    """The subcircuit `name` of PARTS: the monitor of `parents` less the blocks PARTS names,
    and less any wire capacitor or resistor left on a node that nothing else reaches."""
    if name not in PARTS:
        raise ValueError(f"no monitor part {name!r}; parts are {sorted(PARTS)}")
    lines = subckt_lines(parents, "monitor")
    ports = lines[0].split()[2:]
    elements = _elements(lines)
    names = [words[0].lower() for words in elements]
    if missing := [block for block in PARTS[name] if block not in names]:
        raise ValueError(f"the monitor has no {missing}")
    kept = [words for words in elements if words[0].lower() not in PARTS[name]]
    while True:
        used = {}
        for words in kept:
            for node in _element_nodes(words):
                used[node] = used.get(node, 0) + 1
        loose = [words for words in kept if words[0][0].lower() in "rc" and any(
            node not in ports and node.lower() not in GROUND and used[node] == 1 for node in _element_nodes(words))]
        if not loose:
            break
        kept = [words for words in kept if words not in loose]
    body = "\n".join(" ".join(words) for words in kept)
    return (f"* {name}: generated by glostrobe/monitor.py from the monitor subcircuit of the parents, "
            f"less {', '.join(PARTS[name])}\n.subckt {name} {' '.join(ports)}\n{body}\n.ends {name}\n")


def top_with_part(parents, name, top="glostrobe"):
    """The top of `parents` renamed `{top}_{name}`, its monitor replaced by the part `name`."""
    lines = subckt_lines(parents, top)
    monitors = [index for index, line in enumerate(lines) if line.split() and line.split()[-1] == "monitor"
                and line.split()[0].lower().startswith("x")]
    if len(monitors) != 1:
        raise ValueError(f"the {top} subcircuit holds {len(monitors)} monitors, one expected")
    words = lines[monitors[0]].split()
    lines[monitors[0]] = " ".join(words[:-1] + [name])
    lines[0] = re.sub(rf"(?i)^\.subckt\s+{top}\b", f".subckt {top}_{name}", lines[0])
    lines[-1] = f".ends {top}_{name}"
    return (f"* {top}_{name}: generated by glostrobe/monitor.py from the {top} subcircuit of the parents, "
            f"its monitor replaced by {name}\n" + monitor_part(parents, name) + "\n".join(lines) + "\n")


def idle_deck(vdd):
    """The whole monitor idle, as the loop's top holds it (nothing selected, ladder and comparator
    powered down), with the taps' far ends at the phases' mean; its supply current by .op."""
    taps = "\n".join(f"vmon{k}  mon{k} 0 {vdd / 2:g}" for k in range(PHASES))
    return f"""monitor idle supply by .op
.include header.spice
.include cells.spice
.include kit.spice
.include spice/glostrobe.sp
vip  vdd_ip  0  {vdd:g}
{taps}
{fixed_controls(vdd, {})}
xmon  mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 msel0 msel1 msel2 msel3 msel4 msel5 msel6 msel7
+     c0 c1 c2 c3 c4 mon_en cmp_clk cmp 0 0 0 0 0 0 0 0 skew_en chop vdd_ip 0  monitor
cw_cmp  cmp  0  5f
.control
set num_threads=1
op
let idle_uw = -{vdd:g} * i(vip) * 1e6
print idle_uw
.endc
.end
"""


IDLE_LINE = re.compile(r"(?im)^\s*idle_uw\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$")


def idle_uw(log):
    """The idle monitor's supply power in uW from the idle run's log; none, two or a negative one fails."""
    found = IDLE_LINE.findall(log)
    if len(found) != 1:
        raise ValueError(f"the idle run printed {len(found)} supply powers, one expected")
    value = float(found[0])
    if not (math.isfinite(value) and value >= 0):
        raise ValueError(f"the idle monitor draws {value} uW")
    return value


def deck(title, vdd, phases, controls, analysis, cell="monitor", options="klu"):
    if cell != "monitor" and cell not in PARTS:
        raise ValueError(f"no monitor part {cell!r}")
    sources, buffers = phases
    # A part without the comparator leaves cmp undriven, and a node with a capacitor alone has no DC path
    wire = "* cmp: this part holds no comparator" if "xcomparator" in PARTS.get(cell, ()) else \
        "* wire to the logic's input\ncw_cmp  cmp  0  5f"
    text = CIRCUIT.format(sources=sources, buffers=buffers, controls=controls, cell=cell, cmp_wire=wire)
    return f"""{title}
{text}
.options {options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
rusage all
.endc
.end
"""


# -----------------------------------------------------------------------------
# Ladder taps by .op
# -----------------------------------------------------------------------------
# Every operating point of the ladder and offset runs failed its plain Newton run and went on to
# gmin stepping, so those runs skip it. The transient decks keep it: without it their starting
# state moved the filter error by 0.0003 % at tt.
DC_OPTIONS = "klu noopiter"


def ladder_deck(vdd):
    levels = {"mon_en": 1}
    steps = []
    for code in range(CODES):
        steps += [f"alter vc{bit} dc={vdd * level:g}" for bit, level in enumerate(code_levels(code).values())]
        steps += ["op", f"let tap{code} = v(xmon.tap)", f"print tap{code}"]
    controls = fixed_controls(vdd, levels)
    return deck("monitor ladder taps by .op", vdd, phase_sources(vdd, None), controls, "\n".join(steps),
                options=DC_OPTIONS)


TAP_LINE = re.compile(r"(?im)^\s*tap(\d+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$")


def ladder_taps(log):
    """The 32 taps from the ladder run's log; a missing or repeated one fails."""
    found = {}
    for code, value in TAP_LINE.findall(log):
        if int(code) in found:
            raise ValueError(f"tap {code} is printed twice")
        found[int(code)] = float(value)
    if sorted(found) != list(range(CODES)):
        raise ValueError(f"the ladder run printed taps {sorted(found)}, not 0 to {CODES - 1}")
    return numpy.array([found[code] for code in range(CODES)])


# -----------------------------------------------------------------------------
# Comparator offset by bisection on DC inputs
# -----------------------------------------------------------------------------
DECISION = re.compile(r"(?im)^decision\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def offset_deck(vdd, common_modes=COMMON_MODES):
    """Both comparator inputs forced to DC levels, one clocked decision a run.

    Each common mode first tries both ends of the range, then bisects it in the control loop; every
    decision is printed with its difference, so that the offset is worked out again from them.
    """
    clock = (f"pulse(0 {vdd:g} {(OFFSET_CLOCK - SOURCE_EDGE / 2) * 1e9:.4f}n {SOURCE_EDGE * 1e12:g}p "
             f"{SOURCE_EDGE * 1e12:g}p {(REF_PERIOD / 2 - SOURCE_EDGE) * 1e9:.4f}n {REF_PERIOD * 1e9:g}n)")
    controls = "\n".join([
        fixed_controls(vdd, {"mon_en": 1}, {"cmp_clk": clock}),
        "* DC inputs forced onto the comparator's inputs inside the monitor, enabled as in a reading",
        f"vforcep  xmon.filt  0 {0.5 * vdd:g}",
        f"vforcen  xmon.tap   0 {0.5 * vdd:g}"])
    lines = []
    for share in common_modes:
        level = share * vdd

        # Shell variables carry the range from one run's plot to the next.
        decide = [f"let vp = {level:.6f} + mid / 2", f"let vn = {level:.6f} - mid / 2", 'set midv = "$&mid"',
                  "alter vforcep dc = $&vp", "alter vforcen dc = $&vn",
                  f"tran 20p {OFFSET_STOP * 1e9:g}n 0 200p",
                  f"meas tran said find v(cmp) at={OFFSET_READ * 1e9:g}n",
                  f"echo decision {level:.6f} $midv $&said"]
        lines += [f"set lo = {-OFFSET_RANGE:g}", f"set hi = {OFFSET_RANGE:g}"]
        for end in ("lo", "hi"):
            lines += [f"let mid = ${end}"] + decide
        lines += [f"repeat {OFFSET_STEPS}", "let mid = ($lo + $hi) / 2", *decide,
                  f"if said > {vdd / 2:g}", "set hi = $midv", "else", "set lo = $midv", "end", "end"]
    return deck("monitor comparator offset from DC inputs", vdd, phase_sources(vdd, None), controls,
                "\n".join(lines), "monitor_comparator", DC_OPTIONS)


def decisions(log, vdd):
    """{common mode in V: (differences, decisions)} from the offset run's log."""
    found = {}
    for mode, difference, level in DECISION.findall(log):
        try:
            key, step, said = round(float(mode), 6), float(difference), float(level)
        except ValueError:
            raise ValueError(f"unreadable decision line: {mode} {difference} {level}") from None
        found.setdefault(key, ([], []))
        found[key][0].append(step)
        found[key][1].append(int(logic_levels([said], vdd)[0]))
    return found


def threshold(differences, decisions):
    """The input difference at which the comparator turns from 0 to 1, midway between the
    largest difference decided 0 and the smallest decided 1; any 1 below a 0 fails."""
    differences = _finite(differences, "differences")
    decisions = numpy.asarray(decisions)
    if decisions.shape != differences.shape or not numpy.isin(decisions, (0, 1)).all():
        raise ValueError("decisions must be 0 or 1, one for each difference")
    zeros, ones = differences[decisions == 0], differences[decisions == 1]
    if zeros.size == 0 or ones.size == 0:
        raise ValueError(f"the comparator said {int(decisions[0])} from {1e3 * differences.min():.2f} "
                         f"to {1e3 * differences.max():.2f} mV, so its offset lies outside the range")
    if zeros.max() >= ones.min():
        raise ValueError(f"the comparator said 1 at {1e3 * ones.min():.3f} mV and 0 at {1e3 * zeros.max():.3f} mV")
    return float((zeros.max() + ones.min()) / 2)


def offsets(log, vdd, common_modes=COMMON_MODES):
    """(common modes in V, offsets in V) from the offset run; a common mode with too few decisions fails."""
    found = decisions(log, vdd)
    levels = [round(share * vdd, 6) for share in common_modes]
    if sorted(found) != sorted(levels):
        raise ValueError(f"the offset run decided at common modes {sorted(found)}, not {levels}")
    values = []
    for level in levels:
        differences, said = found[level]
        if len(said) != OFFSET_STEPS + 2:
            raise ValueError(f"{len(said)} decisions at {level} V, {OFFSET_STEPS + 2} expected")
        values.append(threshold(differences, said))
    return numpy.array(levels), numpy.array(values)


# -----------------------------------------------------------------------------
# Filter error from one run at a set duty
# -----------------------------------------------------------------------------
def filter_nodes(cells):
    """Internal nodes of mon_filter, read from its subcircuit, for the precharge."""
    lines = subckt_lines(cells, "mon_filter")
    ports = lines[0].split()[2:]
    if len(ports) != 3:
        raise ValueError(f"mon_filter has ports {ports}, not in out vss")
    nodes = {node for words in _elements(lines) for node in _element_nodes(words)}
    return sorted(node for node in nodes - set(ports) if node not in ("0", "vss"))


def sample_instants(stop):
    """The comparator's sampling instants before `stop`: cmp_clk rises a logic delay and half a
    bridge edge after each falling reference edge."""
    count = int((stop - REF_DELAY) / REF_PERIOD) + 1
    instants = REF_DELAY + (numpy.arange(count) + 0.5) * REF_PERIOD + SAMPLE_LAG
    return instants[instants < stop]


def filter_deck(vdd, setting_pct, level, cells, selected=SELECTED):
    """The filter under the set duty, from every filter node precharged to `level` of VDD."""
    levels = {"mon_en": 1, **code_levels(FILTER_CODE)}
    select = f"pwl(0 0 {FILTER_SELECT * 1e9:g}n 0 {(FILTER_SELECT + SOURCE_EDGE) * 1e9:g}n {vdd:g})"
    analysis = (f"option reltol={RELTOL:g}\ntran 20p {FILTER_STOP * 1e9:g}n 0 50p\n"
                f"wrdata filter.txt v(ph{selected}) v(xmon.filt) v(xmon.mux_out)")
    controls = fixed_controls(vdd, levels, {f"msel{selected}": select}) + "\n" + precharge(vdd * level, cells)
    return deck(f"monitor filter at a {setting_pct:g} % setting", vdd, phase_sources(vdd, setting_pct), controls,
                analysis, "monitor_filter")


@dataclass
class FilterRun:
    filt_v: float
    error_pct: float
    drift_mv: float
    ripple_mv: float
    own_duty_pct: float


def filter_figures(waves, vdd, duty_pct, selected=SELECTED):
    """The filter output at the last sampling instant against VDD times the duty, its drift over
    the SETTLE_CHECK before it and its ripple over the four phase periods before it."""
    time = waves["time"]
    stop = float(time[-1])
    instants = sample_instants(stop - PHASE_PERIOD)
    if instants.size == 0:
        raise ValueError("the filter run has no sampling instant")
    earlier = instants[instants <= instants[-1] - SETTLE_CHECK + 0.5e-9]
    if earlier.size == 0:
        raise ValueError(f"the filter run has no sampling instant {SETTLE_CHECK * 1e9:g} ns before its last")
    last, before = values_at(time, waves["v(xmon.filt)"], [instants[-1], earlier[-1]])
    late = (time >= instants[-1] - 4 * PHASE_PERIOD) & (time <= instants[-1])
    ripple = numpy.ptp(waves["v(xmon.filt)"][late])
    own = measure.duty_pct(time, waves[f"v(ph{selected})"], vdd / 2, stop / 2, stop)
    return FilterRun(float(last), filter_error_pct(float(last), vdd, duty_pct), 1e3 * float(last - before),
                     1e3 * float(ripple), own)


# -----------------------------------------------------------------------------
# Full reading with the SAR sequencer co-simulated
# -----------------------------------------------------------------------------
LOGIC_INPUTS = ["clk", "rst_n", "start", "cmp"]
LOGIC_OUTPUTS = (["mon_en"] + [f"msel{k}" for k in reversed(range(PHASES))] + ["cmp_clk"]
                 + [f"c{bit}" for bit in reversed(range(5))] + ["done"] + [f"code{bit}" for bit in reversed(range(5))])
STIMULUS = "logic_in.txt"

# The bench's check reading starts from the filter nodes precharged to the phase's mean, as the
# filter run does, and has the sequencer settle this many cycles in place of 32: its first
# decision then falls about 130 ns after the select, 33 ns later than the filter run's last
# sampling instant after its own.
# `make bist` reads as the field does, from an empty filter after 32 cycles (design notes, 5.15).
CHECK_SETTLE_CYCLES = 5


def _settle(cycles):
    if not (isinstance(cycles, (int, numpy.integer)) and 1 <= cycles <= SETTLE_CYCLES):
        raise ValueError(f"the sequencer settles 1 to {SETTLE_CYCLES} cycles, not {cycles!r}")
    return int(cycles)


def reading_stop(settle=SETTLE_CYCLES):
    """The end of a reading whose sequencer settles `settle` cycles: start, settling, five
    decisions of BIT_CYCLES each and a quarter cycle for the code to show."""
    return START[0] + (1.5 + _settle(settle) + DECISIONS * BIT_CYCLES + 0.25) * REF_PERIOD


READING_STOP = reading_stop()


def compile_sar(folder, selected=SELECTED, settle=SETTLE_CYCLES):
    """The sequencer and its wrapper, built by Icarus in the run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [spice.ROOT / "benches/cosim/sar_cosim.sv", spice.ROOT / "rtl/sar.sv"]
    if missing := [str(path) for path in sources if not path.is_file()]:
        raise spice.SimulationError(f"missing logic sources {missing}")
    command = ["iverilog", "-g2012", "-s", "sar_cosim", "-P", f"sar_cosim.PHASE={selected}",
               "-P", f"sar_cosim.SETTLE={_settle(settle)}", "-o", "sar", *(str(path) for path in sources)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode or not (folder / "sar").exists():
        raise spice.SimulationError(f"iverilog exit {done.returncode}: {(done.stdout + done.stderr).strip()[:400]}")


def stimulus(stop=READING_STOP):
    """d_source lines: the reference clock, reset, start and the cmp capture clock."""
    events = logic_events(stop)
    state = dict(events[0.0])
    lines = ["* time clk rst_n start capture"]
    for when in sorted(events):
        state.update(events[when])
        levels = " ".join(f"{state[name]}s" for name in ("clk", "rst_n", "start", "capture"))
        lines.append(f"{when * 1e9:.4f}e-9 {levels}")
    return "\n".join(lines) + "\n"


def guard_times(stop=READING_STOP):
    """Instants GUARD before every edge of the digital source (clock, reset and start, which
    reach the co-simulator, and the capture clock), and before the captured cmp CAPTURE_DELAY
    after each capture."""
    events = logic_events(stop)
    changes = [when for when in events if when > 0]
    changes += [when + CAPTURE_DELAY for when, change in events.items() if change.get("capture") == 1]
    return sorted({round(when - GUARD, 15) for when in changes})


def guard_source(stop=READING_STOP):
    """A source on its own node whose corners put an analog breakpoint at every guard time."""
    corners = [f"{when * 1e9:.4f}n 0" for when in guard_times(stop)]
    rows = [" ".join(corners[start:start + 8]) for start in range(0, len(corners), 8)]
    return "vguard guard 0 pwl(0 0\n+ " + "\n+ ".join(rows) + ")\nrguard guard 0 1meg"


def logic_events(stop=READING_STOP):
    """{time: {signal: level}} of the digital source, from time 0 to stop.

    The clock edges fall at the middles of the reference's 100 ps edges, so that the comparator
    clock and the sampling instants of the filter run line up.
    """
    if not (math.isfinite(stop) and stop > START[1]):
        raise ValueError(f"a reading must run past its start pulse, not stop at {stop}")
    events = {0.0: {"clk": 0, "rst_n": 0, "start": 0, "capture": 0}}

    def set_at(when, name, level):
        events.setdefault(round(when, 15), {})[name] = level

    set_at(RESET_RELEASE, "rst_n", 1)
    set_at(START[0], "start", 1)
    set_at(START[1], "start", 0)
    edge = REF_DELAY
    while edge < stop:
        set_at(edge, "clk", 1)
        set_at(edge + REF_PERIOD / 2, "clk", 0)
        set_at(edge + REF_PERIOD - CAPTURE_LEAD, "capture", 1)
        set_at(edge + REF_PERIOD - CAPTURE_LEAD / 2, "capture", 0)
        edge += REF_PERIOD
    return events


def cosim_lines(vdd, outputs, stop, program):
    """A sequencer built by Icarus as `program`, through d_cosim: clock, reset and start from the
    digital stimulus, cmp captured before each clock edge, and its outputs onto nodes of the same
    names through bridges."""
    digital = " ".join(f"d_{name}" for name in outputs)
    return f"""* sequencer through d_cosim, its outputs onto the circuit through bridges
alogsrc  [d_clk d_rst_n d_start d_capture] logic_src
alogin   [cmp] [d_cmp_now] logic_in
acapture d_cmp_now d_capture null null d_cmp null capture
alogic   [d_clk d_rst_n d_start d_cmp] [{digital}] logic
alogout  [{digital}] [{" ".join(outputs)}] logic_out
{guard_source(stop)}
.model logic_src  d_source    (input_file="{STIMULUS}")
.model capture    d_dff       (clk_delay={CAPTURE_DELAY * 1e12:g}p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model logic      d_cosim     simulation="ivlng" sim_args=["{program}"] delay={LOGIC_DELAY * 1e12:g}p
.model logic_in   adc_bridge  (in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p)
.model logic_out  dac_bridge  (out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise={BRIDGE_EDGE * 1e12:g}p t_fall={BRIDGE_EDGE * 1e12:g}p)"""


def reading_deck(vdd, duty_pct, settle=SETTLE_CYCLES, precharged=None, selected=SELECTED):
    """The monitor under the co-simulated sequencer: reset, one start pulse, one reading, the
    sequencer settling `settle` cycles; precharged is None for an empty filter, or (level in V,
    the cells) to start every filter node at that level.

    The co-simulator cannot step back, so every input reaches it at a time that no analog step
    decides: the clock, reset and start come from a digital source, and cmp is captured by an
    XSPICE flip-flop CAPTURE_LEAD before each rising clock edge. Through an adc_bridge on the
    buffered reference the ss run stopped with a time reversal in the Icarus shim. A guard
    source puts a breakpoint GUARD before each of those changes, so that no analog step that
    carries one is rejected after the co-simulator has run past it.
    """
    stop = reading_stop(settle)
    controls = f"""* duty mode
vskew_en  skew_en  0  0
vchop     chop     0  0
{cosim_lines(vdd, LOGIC_OUTPUTS, stop, "sar")}"""
    waves = [f"v(ph{selected})", "v(cmp_clk)", "v(cmp)", "v(xmon.filt)", "v(xmon.tap)",
             "v(mon_en)", "v(done)"] + [f"v(code{bit})" for bit in reversed(range(5))]
    analysis = (f"option reltol={RELTOL:g} xtrtol={XSPICE_TRTOL:g}\ntran 20p {stop * 1e9:.3f}n 0 50p\n"
                f"wrdata reading.txt {' '.join(waves)}")
    if precharged is not None:
        level, cells = precharged
        controls += "\n" + precharge(level, cells)
    return deck(f"monitor full reading at {duty_pct:g} % duty, {settle} settling cycles", vdd,
                phase_sources(vdd, duty_pct), controls, analysis)


@dataclass
class Reading:
    duty_pct: float
    code: int
    reading_pct: float
    decisions: list
    filt_v: list
    tap_v: list


def reading_figures(waves, vdd, selected=SELECTED):
    """The code the sequencer read, the phase's duty over the reading, and each decision's inputs."""
    time = waves["time"]
    stop = float(time[-1])
    done = measure.crossings(time, waves["v(done)"], vdd / 2, "rise")
    if done.size != 1:
        raise ValueError(f"done rose {done.size} times in the reading run")
    levels = [float(values_at(time, waves[f"v(code{bit})"], [stop])[0]) for bit in reversed(range(5))]
    code = code_of(levels, vdd)
    clocks = measure.crossings(time, waves["v(cmp_clk)"], vdd / 2, "rise")
    if clocks.size != DECISIONS:
        raise ValueError(f"the comparator was clocked {clocks.size} times, {DECISIONS} expected")
    decided = logic_levels(values_at(time, waves["v(cmp)"], clocks + 0.45 * REF_PERIOD), vdd)
    filt = values_at(time, waves["v(xmon.filt)"], clocks)
    tap = values_at(time, waves["v(xmon.tap)"], clocks)
    selected_on = measure.crossings(time, waves["v(mon_en)"], vdd / 2, "rise")
    if selected_on.size != 1:
        raise ValueError(f"mon_en rose {selected_on.size} times in the reading run")
    duty = measure.duty_pct(time, waves[f"v(ph{selected})"], vdd / 2, float(selected_on[0]), stop)
    return Reading(duty, code, reading_pct(code), [int(bit) for bit in decided], list(map(float, filt)),
                   list(map(float, tap)))


# -----------------------------------------------------------------------------
# Duty of the phase node from a short run at fine tolerance
# -----------------------------------------------------------------------------
# The duty that the monitor is judged against comes from a short run with the filter precharged.
DUTY_SETTLE = 4e-9
DUTY_STOP = DUTY_SETTLE + 8 * PHASE_PERIOD


def duty_deck(vdd, setting_pct, level, cells, name="duty", selected=SELECTED):
    levels = {f"msel{selected}": 1, "mon_en": 1, **code_levels(FILTER_CODE)}
    controls = fixed_controls(vdd, levels) + "\n" + precharge(vdd * level, cells)
    analysis = (f"option reltol={RELTOL:g}\ntran 5p {DUTY_STOP * 1e9:g}n 0 50p\n"
                f"wrdata {name}.txt v(ph{selected}) v(xmon.filt)")
    return deck(f"monitor phase duty at a {setting_pct:g} % setting", vdd, phase_sources(vdd, setting_pct),
                controls, analysis, "monitor_filter")


def duty_figures(waves, vdd, selected=SELECTED):
    """(duty in %, mean of the phase node over whole periods as a share of VDD) after the settling time."""
    time, wave = waves["time"], waves[f"v(ph{selected})"]
    duty = measure.duty_pct(time, wave, vdd / 2, DUTY_SETTLE, float(time[-1]))
    rises = measure.crossings(time, wave, vdd / 2, "rise")
    rises = rises[rises >= DUTY_SETTLE]
    inside = (time > rises[0]) & (time < rises[-1])
    times = numpy.concatenate([[rises[0]], time[inside], [rises[-1]]])
    values = numpy.concatenate([[vdd / 2], wave[inside], [vdd / 2]])
    mean = numpy.sum((values[1:] + values[:-1]) * numpy.diff(times)) / 2 / (rises[-1] - rises[0])
    return duty, float(mean / vdd)


def precharge(level, cells):
    """An initial condition on the mux output and every filter node."""
    nodes = ["xmon.mux_out", "xmon.filt"] + [f"xmon.xfilter.{node}" for node in filter_nodes(cells)]
    return "* filter precharged\n.ic " + " ".join(f"v({node})={level:.5f}" for node in nodes)


# -----------------------------------------------------------------------------
# Runs of one sample
# -----------------------------------------------------------------------------
class Sample:
    """The runs of one mismatch sample, each in the same prepared folder and on the same devices."""

    def __init__(self, folder, vdd, cells):
        self.folder = Path(folder)
        self.vdd = vdd
        self.cells = cells

        # Every run of the sample takes the top's netlist as it stood when the sample began, as
        # its cells do, so that an edit made meanwhile cannot pair a new parent with old cells.
        # The monitor's parts follow it, cut from its monitor.
        parents = (spice.SPICE / "glostrobe.sp").read_text()
        parts = "\n".join(monitor_part(parents, name) for name in PARTS)
        (self.folder / PARENTS).write_text(f"{parents}\n{parts}")

    def _run(self, text, name):
        return spice.run(text, self.folder, name)

    def _waves(self, name):
        try:
            return measure.read_wrdata(self.folder / f"{name}.txt")
        except ValueError as error:
            raise spice.SimulationError(str(error)) from None

    def taps(self):
        return ladder_taps(self._run(ladder_deck(self.vdd), "ladder"))

    def offsets(self):
        return offsets(self._run(offset_deck(self.vdd), "offset"), self.vdd)

    def duty(self, setting_pct, level, name="duty"):
        (self.folder / f"{name}.txt").unlink(missing_ok=True)
        self._run(duty_deck(self.vdd, setting_pct, level, self.cells, name), name)
        return duty_figures(self._waves(name), self.vdd)

    def filter(self, setting_pct):
        """(duty in %, FilterRun): the duty from a short run, then the filter from its mean."""
        duty, mean = self.duty(setting_pct, setting_pct / 100, "duty_filter")
        (self.folder / "filter.txt").unlink(missing_ok=True)
        self._run(filter_deck(self.vdd, setting_pct, mean, self.cells), "filter")
        return duty, mean, filter_figures(self._waves("filter"), self.vdd, duty)

    def reading(self, setting_pct, settle=SETTLE_CYCLES, precharged=False):
        """(duty in %, Reading): the duty from a short run, then one full co-simulated reading,
        from an empty filter or from one precharged to the phase's mean."""
        duty, mean = self.duty(setting_pct, setting_pct / 100, "duty_reading")
        compile_sar(self.folder, settle=settle)
        (self.folder / STIMULUS).write_text(stimulus(reading_stop(settle)))
        (self.folder / "reading.txt").unlink(missing_ok=True)
        start = (self.vdd * mean, self.cells) if precharged else None
        self._run(reading_deck(self.vdd, setting_pct, settle, start), "reading")
        return duty, reading_figures(self._waves("reading"), self.vdd)


SEED_LINE = re.compile(r"(?im)^\s*\.options?\s+seed\s*=\s*(\S+)\s*$")


def reads_in_full(header):
    """Whether a sample makes the full co-simulated reading: only the one seeded 1 does, as
    every sample of a corner is a seed from 1 up. A header with no seed, or two, fails."""
    seeds = SEED_LINE.findall(header)
    if len(seeds) != 1:
        raise ValueError(f"the header holds {len(seeds)} seed lines, one expected")
    try:
        return int(seeds[0]) == 1
    except ValueError:
        raise ValueError(f"the header's seed {seeds[0]} is not a whole number") from None


def setting_for(target_pct, duty_at_half_pct):
    """The pulse setting for a target duty, taking the edge sources' shift at 50 % as constant."""
    return target_pct - (duty_at_half_pct - 50.0)


def composition(taps, vdd, levels, offsets_v, filter_err_pct):
    """Transitions and the figures composed from the block figures of one sample."""
    transitions = transitions_pct(taps, vdd, levels, offsets_v, filter_err_pct)
    error, where, code = reading_error(transitions)
    values = {"error_pct": error, "error_duty_pct": where, "error_code": code}
    for level in NEAR_PCT:
        near, duty = transition_near(transitions, level)
        values[f"transition{level:.0f}_code"] = near
        values[f"transition{level:.0f}_pct"] = duty
        values[f"transition{level:.0f}_err_pct"] = duty - 100 * ideal_tap(near)
    return transitions, values
