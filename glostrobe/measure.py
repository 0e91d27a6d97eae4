# -----------------------------------------------------------------------------
# measure.py : readers and figures of ngspice output
# -----------------------------------------------------------------------------
import math
import warnings
from pathlib import Path

import numpy

SPUR_HARMONICS = 3


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------
def _series(time, value):
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError(f"time and value must be 1-D of one length, at least 2 points: {time.shape} {value.shape}")
    if not (numpy.isfinite(time).all() and numpy.isfinite(value).all()):
        raise ValueError("waveform holds NaN or infinity")
    if not (numpy.diff(time) > 0).all():
        raise ValueError("time is not strictly increasing")
    return time, value


def _edges(edges, name):
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or not numpy.isfinite(edges).all():
        raise ValueError(f"{name} edges must be a 1-D list of finite times")
    if not (numpy.diff(edges) > 0).all():
        raise ValueError(f"{name} edges are not strictly increasing")
    return edges


def _window(start, stop):
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise ValueError(f"window [{start}, {stop}] is empty or not finite")


# -----------------------------------------------------------------------------
# Waveform file
# -----------------------------------------------------------------------------
def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        with path.open() as stream, warnings.catch_warnings():
            # An empty body only warns here; the row count below fails it.
            warnings.simplefilter("ignore", UserWarning)
            names = stream.readline().split()
            table = numpy.loadtxt(stream, dtype=float, ndmin=2) if names else None
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not names:
        raise ValueError(f"{path} is empty or starts with a blank line")

    if names[0] != "time" or len(names) < 2 or len(set(names)) != len(names):
        raise ValueError(f"{path}: header {names} is not 'time' then distinct vector names "
                         "(set wr_singlescale and wr_vecnames)")
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise ValueError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns under a header of {len(names)}")
    if not numpy.isfinite(table).all():
        raise ValueError(f"{path} holds NaN or infinity")
    if not (numpy.diff(table[:, 0]) > 0).all():
        raise ValueError(f"{path}: time is not strictly increasing")
    return {name: table[:, column] for column, name in enumerate(names)}


# -----------------------------------------------------------------------------
# Noise rawfiles and netlists
# -----------------------------------------------------------------------------
def loglog(frequency, density, at):
    """A positive spectrum interpolated on log axes, held flat beyond its ends."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if (density < 0).any() or not numpy.isfinite(density).all():
        raise ValueError("a noise density is negative or not finite (a fully-on thick-oxide switch?)")
    floor = numpy.maximum(density, 1e-300)
    return numpy.exp(numpy.interp(numpy.log(at), numpy.log(frequency), numpy.log(floor)))


def read_raw(path):
    """{vector: values} of an ASCII rawfile with one real plot."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        plot = next(line.split(":", 1)[1].strip() for line in lines if line.startswith("Plotname:"))
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        body = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path} is not an ASCII rawfile") from None
    if plot != "Noise Spectral Density Curves":
        raise ValueError(f"{path} holds the plot {plot!r}, not noise spectral densities")
    if len(body) != points * (count + 1):
        raise ValueError(f"{path}: {len(body)} numbers for {points} points of {count} vectors")
    try:
        table = numpy.array(body, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not (table[:, 0] == numpy.arange(points)).all():
        raise ValueError(f"{path}: garbled point index")
    return {name: table[:, k + 1] for k, name in enumerate(names)}


def instance(device):
    """Hierarchical instance path of an ngspice device name, e.g. xring.xs0.xtl."""
    path = device.split(".", 1)[1] if "." in device else device
    return path.rsplit(".", 1)[0] + "." if "." in path else path


def subcircuits(text):
    """{name: (ports, [(instance, nets, model)])} of every subcircuit in a netlist, lower case."""
    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            if len(words) < 2:
                raise ValueError(f"a .subckt line without a name: {line!r}")
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            name = None
        elif name and words[0].startswith("x"):
            fields = [word for word in words[1:] if "=" not in word]
            if len(fields) < 2:
                raise ValueError(f"{name}: unreadable instance line {line!r}")
            found[name][1].append((words[0], fields[:-1], fields[-1]))
    return found


# -----------------------------------------------------------------------------
# Edges and duty
# -----------------------------------------------------------------------------
def crossings(time, value, level, edge):
    """Linearly interpolated times where value crosses level on the given edge."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _series(time, value)

    above = value > level
    if edge == "rise":
        index = numpy.flatnonzero(~above[:-1] & above[1:])
    else:
        index = numpy.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_error_ps(ref_edges, fb_edges, period, cycles=20):
    """Peak |fb - ref| in ps over the last `cycles` reference edges, and the signed series in ps."""
    ref_edges = _edges(ref_edges, "reference")
    fb_edges = _edges(fb_edges, "feedback")
    if not period > 0 or cycles < 1:
        raise ValueError(f"period {period} and cycles {cycles} must be positive")
    if ref_edges.size < cycles:
        raise ValueError(f"{ref_edges.size} reference edges, {cycles} needed")
    if fb_edges.size == 0:
        raise ValueError("no feedback edges")

    ref_edges = ref_edges[-cycles:]
    after = numpy.searchsorted(fb_edges, ref_edges)
    before = numpy.clip(after - 1, 0, fb_edges.size - 1)
    after = numpy.clip(after, 0, fb_edges.size - 1)
    candidates = numpy.stack([fb_edges[before] - ref_edges, fb_edges[after] - ref_edges])
    offsets = candidates[numpy.argmin(numpy.abs(candidates), axis=0), numpy.arange(ref_edges.size)]
    if (numpy.abs(offsets) > period / 2).any():
        unmatched = ref_edges[numpy.abs(offsets) > period / 2][0]
        raise ValueError(f"no feedback edge within half a period of the reference edge at {unmatched:.6g} s")

    series = offsets * 1e12
    return float(numpy.abs(series).max()), series


def duty_pct(time, value, level, start, stop):
    """Time above level over whole periods between rising crossings in [start, stop], in %."""
    _window(start, stop)
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise ValueError(f"{max(rises.size - 1, 0)} whole periods in [{start}, {stop}], at least 2 needed")

    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise ValueError(f"{falls.size} falling crossings between {rises.size} rising ones")
    return float(100 * (falls - rises[:-1]).sum() / (rises[-1] - rises[0]))


def duty_extremes(duties):
    """(min, max) of per-phase duties."""
    duties = numpy.asarray(list(duties), dtype=float)
    if duties.size == 0 or not numpy.isfinite(duties).all():
        raise ValueError(f"duties must be finite and not empty: {duties}")
    return float(duties.min()), float(duties.max())


# -----------------------------------------------------------------------------
# Spur and power
# -----------------------------------------------------------------------------
def spur_dbc(edges, f_ref, start, stop):
    """Largest reference spur, in dBc, of a clock from its rising edge times."""
    _window(start, stop)
    edges = _edges(edges, "output")
    if not f_ref > 0:
        raise ValueError(f"reference frequency {f_ref} must be positive")

    cycles = math.floor((stop - start) * f_ref + 1e-9)
    if cycles < 1:
        raise ValueError(f"[{start}, {stop}] holds no whole reference cycle")
    edges = edges[(edges >= start) & (edges < start + cycles / f_ref)]
    if edges.size <= 2 * SPUR_HARMONICS * cycles:
        raise ValueError(f"{edges.size} edges over {cycles} reference cycles are too few for harmonic {SPUR_HARMONICS}")

    # Fit the line together with the reference harmonics: a line fitted alone over k reference
    # cycles absorbs up to 6/(pi*k)^2 of a sine-phase spur.
    index = numpy.arange(edges.size, dtype=float)
    angle = 2 * numpy.pi * f_ref * (edges - start)
    harmonics = range(1, SPUR_HARMONICS + 1)
    columns = [numpy.ones_like(index), index]
    columns += [wave(h * angle) for h in harmonics for wave in (numpy.cos, numpy.sin)]
    solution = numpy.linalg.lstsq(numpy.stack(columns, axis=1), edges, rcond=None)[0]

    f_out = 1 / solution[1]
    amplitude = max(math.hypot(solution[2 * h], solution[2 * h + 1]) for h in harmonics)
    return 20 * math.log10(math.pi * f_out * amplitude)


def power_mw(time, current, vdd, start, stop):
    """Average power in mW drawn from a supply source over [start, stop]."""
    _window(start, stop)
    time, current = _series(time, current)
    if not vdd > 0:
        raise ValueError(f"supply {vdd} V must be positive")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"[{start}, {stop}] is outside the waveform [{time[0]}, {time[-1]}]")

    inside = (time > start) & (time < stop)
    times = numpy.concatenate([[start], time[inside], [stop]])
    currents = numpy.concatenate([[numpy.interp(start, time, current)], current[inside],
                                  [numpy.interp(stop, time, current)]])
    charge = numpy.sum((currents[1:] + currents[:-1]) * numpy.diff(times)) / 2
    return float(-vdd * charge / (stop - start) * 1e3)


# -----------------------------------------------------------------------------
# Loop runs
# -----------------------------------------------------------------------------
def count_error(edges, start, cycles, period, ndiv):
    """Output edges over `cycles` reference periods from `start`, less cycles * ndiv.

    The window opens halfway between the output edges around `start`, so that no edge sits on
    either end of it when the output is on frequency.
    """
    edges = _edges(edges, "output")
    if not (period > 0 and cycles >= 1 and ndiv >= 1 and math.isfinite(start)):
        raise ValueError(f"period {period}, cycles {cycles} and N {ndiv} must be positive")
    after = numpy.searchsorted(edges, start)
    if after == 0 or after >= edges.size:
        raise ValueError(f"no output edges on both sides of {start:.6g} s")
    opening = (edges[after - 1] + edges[after]) / 2
    closing = opening + cycles * period
    if edges[-1] < closing:
        raise ValueError(f"the output edges end at {edges[-1]:.6g} s, before the window closes at {closing:.6g} s")
    count = numpy.count_nonzero((edges >= opening) & (edges < closing))
    return int(count - cycles * ndiv)


def rise_cycle(time, flag, level, ref_edges):
    """The number of reference edges before a flag first rises; a flag that never rises fails."""
    time, flag = _series(time, flag)
    ref_edges = _edges(ref_edges, "reference")
    if flag[0] > level:
        raise ValueError("the flag is already high at the start of the run")
    rises = crossings(time, flag, level, "rise")
    if rises.size == 0:
        raise ValueError(f"the flag never rose by {time[-1]:.6g} s")
    return int(numpy.count_nonzero(ref_edges < rises[0]))


def net_charge(time, voltages, capacitors, start, stop):
    """Charge gained over [start, stop] by capacitors to ground at the given node voltages."""
    _window(start, stop)
    if len(voltages) != len(capacitors) or not voltages:
        raise ValueError(f"{len(voltages)} voltages for {len(capacitors)} capacitors")
    charge = 0.0
    for voltage, capacitor in zip(voltages, capacitors):
        series_time, voltage = _series(time, voltage)
        if start < series_time[0] or stop > series_time[-1]:
            raise ValueError(f"[{start}, {stop}] is outside the waveform [{series_time[0]}, {series_time[-1]}]")
        charge += capacitor * (numpy.interp(stop, series_time, voltage) - numpy.interp(start, series_time, voltage))
    return float(charge)


def correction_ok(charge, lag, slope):
    """1 when a net charge moves the oscillator to cut a feedback lag, else 0.

    `lag` is positive when the feedback edge is late on the reference and `slope` is the
    oscillator's gain in Hz/V. A late feedback needs a faster oscillator.
    """
    if not all(math.isfinite(value) for value in (charge, lag, slope)) or lag == 0 or slope == 0:
        raise ValueError(f"charge {charge}, lag {lag} and slope {slope} must be finite, lag and slope non-zero")
    return int(charge * slope * lag > 0)


def trajectory_error_pct(model, reference, step):
    """Largest |model - reference| of two equal-length phase-error series, in % of the step."""
    model = numpy.asarray(model, dtype=float)
    reference = numpy.asarray(reference, dtype=float)
    if model.ndim != 1 or model.shape != reference.shape or model.size == 0:
        raise ValueError(f"series must be 1-D of one length: {model.shape} {reference.shape}")
    if not (numpy.isfinite(model).all() and numpy.isfinite(reference).all() and math.isfinite(step) and step):
        raise ValueError("series and step must be finite, the step non-zero")
    return float(100 * numpy.abs(model - reference).max() / abs(step))
