# -----------------------------------------------------------------------------
# edge_noise.py : divider and detector noise as reference-edge jitter
# -----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy

from glostrobe import measure, spice

# Edge paths to the pump's switches, each node in the order its edge passes. The first node of
# each path is its input: ph0 belongs to the ring's source and the reference is noiseless.
FLOP_NODES = ("a_27_47#", "a_193_47#", "a_1108_47#", "a_1283_21#")
PATHS = {
    "feedback": ("ph0", "xdiv2.qb", "half", *(f"xdiv58.xfb.{node}" for node in FLOP_NODES), "fb",
                 "xpfd.fba", "xpfd.fbi", *(f"xpfd.xflopdn.{node}" for node in FLOP_NODES), "xpfd.qdn",
                 "xpfd.dna", "dn"),
    "reference": ("ref_clk", "xpfd.refa", "xpfd.refi", *(f"xpfd.xflopup.{node}" for node in FLOP_NODES),
                  "xpfd.qup", "xpfd.upc", "upb"),
}

# Devices by source, by instance path
SOURCES = {"dividers": ("xdiv2.", "xdiv58."), "detector": ("xpfd.",)}

# A node's edge is the one nearest the next node's edge, at most this far from it
EDGE_REACH = 0.5e-9

# Run lengths: the divider chain settles within five of its clocks
SETTLE_S = 20e-9
STEP_S = 2e-12
PROBE_STEP_S = 10e-12
NOISE_SWEEP = "dec 5 1k 1g"

# Nets that the deck drives from sources, never held
DRIVEN = {"0", "vdd_buf", "vdd_div", "vdd_load", "vdd_pfd", "vdd_cp", "vdd_drive", "en", "isel0", "isel1",
          "vctrl", "rst_n", "dq", "sp", "sn", "clk_src"}


class EdgeNoiseError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Edges and their timing noise
# -----------------------------------------------------------------------------
def path_edges(waves, path, final):
    """[(time, slope V/s, half swing V)] of each node of `path` at the edge that leads to `final`.

    `final` is the time of the last node's edge. Walking back, each node's edge is its mid-swing
    crossing nearest the next node's edge, within EDGE_REACH.
    """
    if "time" not in waves:
        raise EdgeNoiseError("the waves hold no time")
    time = numpy.asarray(waves["time"], dtype=float)
    edges = []
    after = float(final)
    for node in reversed(path):
        key = f"v({node})"
        if key not in waves:
            raise EdgeNoiseError(f"the waves hold no {key}")
        value = numpy.asarray(waves[key], dtype=float)
        if value.shape != time.shape or not numpy.isfinite(value).all():
            raise EdgeNoiseError(f"{key} is not a finite series over the run's time")
        low, high = float(value.min()), float(value.max())
        level = (low + high) / 2
        found = numpy.concatenate([measure.crossings(time, value, level, "rise"),
                                   measure.crossings(time, value, level, "fall")])
        found = found[numpy.abs(found - after) <= EDGE_REACH]
        if found.size == 0 or high - low <= 0:
            raise EdgeNoiseError(f"{node} has no edge within {EDGE_REACH * 1e9:g} ns of {after * 1e9:.4f} ns")
        when = float(found[numpy.argmin(numpy.abs(found - after))])
        slope = abs(float(numpy.interp(when, time, numpy.gradient(value, time))))
        if not slope > 0:
            raise EdgeNoiseError(f"{node} has no slope at its edge at {when * 1e9:.4f} ns")
        edges.append((when, slope, (high - low) / 2))
        after = when
    return edges[::-1]


def timing_density(current, half_swing, slope, switching):
    """Edge-time noise in s/rtHz of a node from the noise current into it, A/rtHz.

    The node charges with `switching` amperes at its crossing, so it leaves its rail about
    half_swing / slope before it; a slow noise current i over that window moves the crossing
    by i * half_swing / (slope * switching).
    """
    current = numpy.asarray(current, dtype=float)
    if not (half_swing > 0 and slope > 0 and switching > 0):
        raise EdgeNoiseError(f"half swing {half_swing}, slope {slope} and switching current {switching} must be positive")
    if not (numpy.isfinite(current).all() and (current >= 0).all()):
        raise EdgeNoiseError("a noise current is negative or not finite")
    return current * half_swing / (slope * switching)


def sampled(frequency, density, window, fref, offsets):
    """One-sided edge-time spectrum in s^2/Hz at `offsets` of an edge taken once a reference cycle.

    `density` (s/rtHz over `frequency`) is flat above its flicker corner. That white floor,
    taken at the highest frequency, passes the edge's window of `window` seconds, a bandwidth
    of 1 / (2 window), and folds into 0 to fref / 2; the part above the floor stays where it is.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise EdgeNoiseError("frequency and density must be 1-D of one length, at least 2")
    if not (numpy.diff(frequency) > 0).all() or not (frequency > 0).all():
        raise EdgeNoiseError("frequencies must be positive and rise")
    if not (numpy.isfinite(density).all() and (density >= 0).all()):
        raise EdgeNoiseError("a timing density is negative or not finite")
    if not (window > 0 and fref > 0):
        raise EdgeNoiseError(f"window {window} and fref {fref} must be positive")
    power = density ** 2
    floor = float(power[-1])
    excess = numpy.maximum(measure.loglog(frequency, power, offsets) - floor, 0.0)
    return excess + floor * (1 / (2 * window)) / (fref / 2)


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------
def flat_devices(text, instances):
    """[(path, [flat nets], model)] of every primitive under the top-level `instances`.

    `text` holds the subcircuits, `instances` is [(name, [nets], subcircuit)]. A primitive is an
    instance line whose model is no subcircuit; its path is the instance names joined by dots,
    as ngspice names nodes.
    """
    found = measure.subcircuits(text)
    devices = []

    def walk(prefix, nets, cell, depth):
        if depth > 8:
            raise EdgeNoiseError(f"subcircuit {cell} nests too deep")
        if cell not in found:
            raise EdgeNoiseError(f"no subcircuit {cell}")
        ports, lines = found[cell]
        if len(ports) != len(nets):
            raise EdgeNoiseError(f"{prefix[:-1]}: {len(nets)} nets for the {len(ports)} ports of {cell}")
        mapping = dict(zip(ports, nets))
        for name, inner, model in lines:
            flat = [mapping.get(net, net if net == "0" else prefix + net) for net in inner]
            if model in found:
                walk(f"{prefix}{name}.", flat, model, depth + 1)
            else:
                devices.append((f"{prefix}{name}", flat, model))

    for name, nets, cell in instances:
        walk(f"{name.lower()}.", [net.lower() for net in nets], cell.lower(), 0)
    return devices


def held_nets(devices):
    """Every net that drives a transistor's gate, less the nets the deck drives.

    Series-stack nodes drive no gate and stay free, so the noise of a stack's lower device
    reaches the node above it, as it does while the stack switches.
    """
    gates = {nets[1] for _, nets, model in devices if "fet" in model and len(nets) == 4}
    if not gates:
        raise EdgeNoiseError("no transistor gate among the devices")
    return sorted(gates - DRIVEN)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
INSTANCES = (
    ("xbias",  ["vbn", "vdd_buf", "0"],                                                        "phase_bias"),
    ("xbuf",   ["p", "n", "ph0", "vbn", "vdd_buf", "0"],                                       "phase_buffer"),
    ("xdiv2",  ["ph0", "half", "vdd_div", "0"],                                                "div2"),
    ("xdiv58", ["half", "vdd_load", "vdd_load", "rst_n", "fb", "vdd_div", "0"],                "div58"),
    ("xpfd",   ["ref_clk", "fb", "en", "up", "upb", "dn", "dnb", "wide", "wide_fb", "vdd_pfd", "0"], "pfd"),
    ("xcp",    ["up", "upb", "dn", "dnb", "isel0", "isel1", "vctrl", "vdd_cp", "0"],          "cp"),
)


def _instance_lines():
    return "\n".join(f"{name:<7}{' '.join(nets)}  {cell}" for name, nets, cell in INSTANCES)


def circuit(f_out, vctrl, isel, ref_edges, stop):
    """The chain from a ring-shaped ph0 through div2, div58 and the detector to the pump's switches.

    With no reference edges the detector stays disabled. The reference is an ideal clock through a
    kit buffer and 50 Ohm, as on the loop bench.
    """
    i1, i0 = (1, 1) if isel >= 2 else (0, int(isel))
    level = {0: "0", 1: "{vdd}"}
    points = ["0 0"]
    for edge in ref_edges:
        for when, value in ((edge - 50e-12, "0"), (edge + 50e-12, "{vdd}"), (edge + 9.95e-9, "{vdd}"), (edge + 10.05e-9, "0")):
            if when < stop:
                points.append(f"{when * 1e9:.4f}n {value}")
    enable = "{vdd}" if ref_edges else "0"
    return f""".include header.spice
.include cells.spice
.include kit.spice

* supplies and controls
vbuf    vdd_buf    0  {{vdd}}
vdiv    vdd_div    0  {{vdd}}
vload   vdd_load   0  {{vdd}}
vpfd    vdd_pfd    0  {{vdd}}
vcp     vdd_cp     0  {{vdd}}
vdrive  vdd_drive  0  {{vdd}}
ven     en         0  {enable}
visel0  isel0      0  {level[i0]}
visel1  isel1      0  {level[i1]}
vfilter vctrl      0  {vctrl:.5f}
vrst    rst_n      0  pwl(0 0 1n 0 1.1n {{vdd}})
vdq     dq         0  0

* ring-shaped phase through the ring's output resistance, as on the divider's fit bench
.param cm=1.2 amp=0.35 rout=3k
bp      sp   0  v = cm + amp*sin(2*pi*{f_out:.6e}*time)
bn      sn   0  v = cm - amp*sin(2*pi*{f_out:.6e}*time)
rp      sp   p  {{rout}}
rn      sn   n  {{rout}}

* reference, ideal, through a kit buffer and 50 Ohm
vclk    clk_src  0  pwl({' '.join(points)})
xdrv    clk_src  0 0 vdd_drive vdd_drive clk_drv  sky130_fd_sc_hd__buf_2
rsrc    clk_drv  ref_clk  50

* chain and its loads
{_instance_lines()}
xq      ph0 dq 0 0 vdd_load vdd_load q  sky130_fd_sc_hd__dfxtp_1
cw_ph0  ph0   0  15f
cw_half half  0  5f
cw_fb   fb    0  10f
cw_up   up    0  5f
cw_upb  upb   0  5f
cw_dn   dn    0  5f
cw_dnb  dnb   0  5f
"""


def transient_deck(f_out, vctrl, isel, ref_edges, stop, nets, start=0.0, step=STEP_S):
    """A transient that keeps `nets` from `start` on, at most `step` apart."""
    saved = " ".join(f"v({net})" for net in nets)
    return f"""divider and detector edges{' with the reference' if ref_edges else ''}
{circuit(f_out, vctrl, isel, ref_edges, stop)}
.options klu
.tran {step:.3g} {stop:.4g} {start:.4g} {step:.3g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
run
wrdata waves.txt {saved}
.endc
.end
"""


def noise_deck(f_out, vctrl, isel, ref_edges, stop, nets, points):
    """`.noise` of the current into each path node, all gate nets held as at that node's edge.

    `points` is [(node, {net: volts})]. Each held net's source is sensed by a unit
    transresistance, and an op first gives the node's switching current.
    """
    holds = "\n".join(f"vfz{k}  {net} 0  {points[0][1][net]:.6f}" for k, net in enumerate(nets))
    index = {net: k for k, net in enumerate(nets)}
    senses = "\n".join(f"hsn{index[node]}  sense{index[node]} 0  vfz{index[node]} 1" for node in dict.fromkeys(node for node, _ in points))
    steps = []
    for j, (node, values) in enumerate(points):
        steps += [f"alter vfz{k} dc={values[net]:.6f}" for k, net in enumerate(nets)]
        steps += ["op", f"let switching_{j} = i(vfz{index[node]})", f"print switching_{j}", "destroy all",
                  f"noise v(sense{index[node]}) itest {NOISE_SWEEP} 1", "setplot noise1",
                  f"write noise_{j}.raw", "destroy all"]
    return f"""divider and detector noise at the path's edges
{circuit(f_out, vctrl, isel, ref_edges, stop)}
* held gate nets and the sensed path nodes
{holds}
{senses}
itest  0 ph0  dc 0 ac 1

* The default sparse solver: KLU breaks .noise.
.control
set num_threads=1
set filetype=ascii
{chr(10).join(steps)}
.endc
.end
"""


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------
def source_of(device):
    """"dividers", "detector" or None for a noise file's device name."""
    path = measure.instance(device)
    for source, prefixes in SOURCES.items():
        if path.startswith(prefixes):
            return source
    return None


def node_noise(raw):
    """(f, {source: A^2/Hz}) of the dividers' and the detector's devices in one noise rawfile."""
    if "frequency" not in raw:
        raise EdgeNoiseError("the noise file holds no frequency vector")
    power = {source: numpy.zeros(len(raw["frequency"])) for source in SOURCES}
    counted = 0
    for name, values in raw.items():
        match = re.fullmatch(r"onoise[._](.+)", name)
        if not match or name == "onoise_spectrum":
            continue
        device = match[1]
        if re.search(r"[._](1overf|thermal|id|rd|rs|rg|rbps|rbpd|rbpb|rbsb|rbdb|igs|igd|igb|corl)$", device):
            continue
        source = source_of(device)
        if source is None:
            continue
        if (values < 0).any() or not numpy.isfinite(values).all():
            raise EdgeNoiseError(f"device {device} has negative or undefined noise")
        power[source] += values ** 2
        counted += 1
    if not counted:
        raise EdgeNoiseError("the noise file lists no divider or detector device")
    return numpy.asarray(raw["frequency"], dtype=float), power


def edge_jitter(folder, corner, f_out, vctrl, isel, fref, offsets):
    """({source: s^2/Hz at offsets}, details): edge-time noise of the dividers and the detector,
    both paths referred to the reference edge at the detector.

    The first run finds the feedback edges; the second adds reference edges on them, so the
    detector sees the two edges together as in lock.
    """
    folder = Path(folder)
    spice.prepare(folder, corner, circuit(f_out, vctrl, isel, [], 1e-9))
    text = "".join((folder / name).read_text() for name in ("cells.spice", "kit.spice"))
    nets = held_nets(flat_devices(text, INSTANCES))
    missing = [node for path in PATHS.values() for node in path if node not in nets]
    if missing:
        raise EdgeNoiseError(f"path nodes that drive no gate: {missing}")
    period = 1 / fref

    # feedback edges, then the reference on them
    stop = SETTLE_S + 1.5 * period
    spice.run(transient_deck(f_out, vctrl, isel, [], stop, ["fb"], step=PROBE_STEP_S), folder, "probe")
    probe = measure.read_wrdata(folder / "waves.txt")
    fb = measure.crossings(probe["time"], probe["v(fb)"], float(probe["v(fb)"].max()) / 2, "rise")
    fb = fb[fb > SETTLE_S]
    if fb.size == 0:
        raise EdgeNoiseError("the divider gave no feedback edge after settling")
    ref_edges = [float(fb[0]) - 0.1e-9 + k * period for k in range(2)]
    stop = ref_edges[-1] + 3e-9
    spice.run(transient_deck(f_out, vctrl, isel, ref_edges, stop, nets, start=ref_edges[-1] - 2e-9), folder, "edges")
    waves = measure.read_wrdata(folder / "waves.txt")

    # bias points at each path node's edge in the second cycle
    edges, points = {}, []
    for name, path in PATHS.items():
        last = f"v({path[-1]})"
        level = (waves[last].min() + waves[last].max()) / 2
        direction = "rise" if name == "feedback" else "fall"
        final = measure.crossings(waves["time"], waves[last], level, direction)
        final = final[final > ref_edges[-1] - 1e-9]
        if final.size == 0:
            raise EdgeNoiseError(f"{path[-1]} has no {direction} edge after the last reference edge")
        edges[name] = path_edges(waves, path, final[0])
        for node, (when, _, _) in zip(path[1:], edges[name][1:]):
            points.append((node, {net: float(numpy.interp(when, waves["time"], waves[f"v({net})"])) for net in nets}))
    log = spice.run(noise_deck(f_out, vctrl, isel, ref_edges, stop, nets, points), folder, "noise")
    found = spice.measures(log)

    # timing noise by source
    spectra = {source: numpy.zeros(len(offsets)) for source in SOURCES}
    details = {}
    j = 0
    for name, path in PATHS.items():
        for node, (when, slope, half) in zip(path[1:], edges[name][1:]):
            switching = abs(found.get(f"switching_{j}", math.nan))
            if not (math.isfinite(switching) and switching > 0):
                raise EdgeNoiseError(f"no switching current at {node}'s edge in {folder}/noise.log")
            frequency, power = node_noise(measure.read_raw(folder / f"noise_{j}.raw"))
            for source, values in power.items():
                density = timing_density(numpy.sqrt(values), half, slope, switching)
                spectra[source] += sampled(frequency, density, half / slope, fref, offsets)
            details[f"{name}_{j}_{node}"] = (when, slope, switching)
            j += 1
    return spectra, details
