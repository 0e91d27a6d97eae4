# -----------------------------------------------------------------------------
# isf.py : ring ISF, device noise and the random-jitter estimate
# -----------------------------------------------------------------------------
import dataclasses
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from glostrobe import edge_noise, measure, model, ring, spice

KICKS = 32
STEPS_PER_PERIOD = 200
BIAS_POINTS = 8
CELLS = 4
WORKERS = 3

# The start kick and the step in the tails' mean disturb vtail, which settles through the bias
# filter; no charge kick comes before this.
SETTLE_S = 15e-9

# Kick pulse: rise, flat top, fall
KICK_RISE_S = 5e-12
KICK_FLAT_S = 10e-12

# Offsets of the estimate and of the plots, in Hz
JITTER_BAND = (1e4, 25e6)
OFFSETS = numpy.logspace(3, 8, 501)
NOISE_SWEEP = "dec 5 1k 1g"

# Edges that a kick may move before index pairing of two runs breaks
MAX_SHIFT_SHARE = 0.25


@dataclass(frozen=True)
class Node:
    name: str
    net: str
    charge: float
    spacing: int
    tail: int


# The output node and the tail hold tens of fC of swing. Half a fC moves an edge by 0.3 to 2 ps,
# a hundred times and more the 0.005 ps that two runs differ by without a kick; kicks of a whole
# fC give an ISF about 5 % rms apart. A kick at p0 or the tail has moved its edges by 92 to 95 %
# of its final shift three periods later; the rest creeps in through vtail. A kick at the mirror
# node reaches the ring through the bias filter and settles with a time constant of about three
# periods. What a kick has not shifted by the next kick falls into that kick's window, whose
# phase lies 1/32 of a cycle later, and the long tail after the last kick keeps the sum. The
# mirror's ISF is flat, and kicks two periods apart gave its figures at tt within 0.1 % of five.
#
# The kicks step by 1/32 of the target period, and the ring at its lock point runs slightly
# faster, so 32 kicks span more than one cycle and the mean over the kicks counts the overlap
# twice. At tt they span 1.22 cycles three periods apart and 1.14 cycles two periods apart, which
# moved the means of p0 and the tail by 18 %, so those keep three periods.
#
# kicked_nodes() names the tail's net as the netlist at hand does.
NODES = (
    Node("p0",   "p0",      0.5e-15, 3, 6),
    Node("tail", None,      0.5e-15, 3, 6),
    Node("tg",   "xv2i.tg", 1.0e-15, 2, 16),
)

RING_NODES = [f"p{k}" for k in range(CELLS)] + [f"n{k}" for k in range(CELLS)]

# Devices of cell 0 and its loads in the schematic's hierarchy; the four cells are alike, each a
# phase step of T/8 from the last
CELL_PREFIXES = ("xring.xs0.", "xring.xbp0.", "xring.xbn0.")
TAIL_DEVICE = "xring.xs0.xtl."

# Phase buffers on p0 and n0, schematics in every form
BUFFER_PREFIXES = ("xbuf0.", "xbuf4.")

SOURCES = ("ring", "tail", "v2i", "pump", "filter", "dividers", "detector")


class IsfError(ValueError):
    pass


# -----------------------------------------------------------------------------
# ISF from two edge lists
# -----------------------------------------------------------------------------
def _edge_list(edges, name):
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not numpy.isfinite(edges).all():
        raise IsfError(f"{name} edges must be a finite 1-D list of at least 3 times")
    if not (numpy.diff(edges) > 0).all():
        raise IsfError(f"{name} edges are not strictly increasing")
    return edges


def kick_times(first, period, spacing, count=KICKS):
    """Kick centres: `count` kicks `spacing` periods apart, each 1/count of a period later in phase."""
    if not (period > 0 and spacing >= 1 and count >= 1):
        raise IsfError(f"period {period}, spacing {spacing} and count {count} must be positive")
    return first + numpy.arange(count) * (spacing + 1 / count) * period


def phase_shifts(clean, kicked, kicks, charge):
    """(kick phase in cycles, sensitivity in rad/C) for each kick.

    `clean` and `kicked` are the rising edges of one ring output in a run without and with the
    kicks, `kicks` the kick centres. The shift that a kick leaves is the edge offset just before
    the next kick (or at the run's end) less the offset just before it. A later edge is a phase
    lag, so the sensitivity is -2 pi shift / (period * charge).
    """
    clean, kicked = _edge_list(clean, "clean"), _edge_list(kicked, "kicked")
    kicks = numpy.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 1 or not numpy.isfinite(kicks).all() or (numpy.diff(kicks) <= 0).any():
        raise IsfError("kick times must be a finite, rising 1-D list")
    if not (math.isfinite(charge) and charge != 0):
        raise IsfError(f"kick charge {charge} must be finite and not zero")
    if kicks.size < 1 or kicks[0] <= clean[1] or kicks[-1] >= clean[-2]:
        raise IsfError("the kicks must fall between the second and the second-last clean edge")
    if kicked.size != clean.size:
        raise IsfError(f"{kicked.size} kicked edges against {clean.size} clean ones")

    period = float(numpy.median(numpy.diff(clean)))
    offset = kicked - clean
    if (numpy.abs(offset) > MAX_SHIFT_SHARE * period).any():
        raise IsfError("a kicked edge moved by more than a quarter period; the runs do not pair")

    margin = KICK_RISE_S + KICK_FLAT_S / 2
    before = numpy.searchsorted(clean, kicks - margin) - 1
    after = numpy.append(before[1:], clean.size - 1)
    if (after <= before).any():
        raise IsfError("two kicks fall within one period")
    phase = (kicks - clean[before]) / (clean[before + 1] - clean[before])
    shift = offset[after] - offset[before]
    return phase, -2 * math.pi * shift / (period * charge)


def periodic(phase, values, at):
    """Values of a function of phase in cycles, linearly interpolated around the period."""
    phase = numpy.asarray(phase, dtype=float) % 1.0
    values = numpy.asarray(values, dtype=float)
    if phase.shape != values.shape or phase.size < 2 or not numpy.isfinite(values).all():
        raise IsfError("phase and values must be finite and of one length, at least 2")
    order = numpy.argsort(phase)
    return numpy.interp(numpy.asarray(at, dtype=float) % 1.0, phase[order], values[order], period=1.0)


# -----------------------------------------------------------------------------
# Phase noise from sensitivities and device noise
# -----------------------------------------------------------------------------
def cyclostationary(amplitude, white):
    """Phase-rate spectrum (rad/s)^2/Hz of one device from its weighted noise at the bias points.

    `amplitude[j, i]` is sensitivity (rad/C) times noise current density (A/rtHz) at bias point j
    and offset i, signed by the sensitivity; `white[j]` is the same at the white floor. Noise
    near the offset reaches the phase through the mean over the cycle; white noise near every
    harmonic of the ring adds the variance over the cycle.
    """
    amplitude = numpy.atleast_2d(numpy.asarray(amplitude, dtype=float))
    white = numpy.asarray(white, dtype=float)
    if white.shape != (amplitude.shape[0],) or amplitude.shape[0] < 2:
        raise IsfError("amplitude must be (bias points, offsets) with a white value a bias point")
    if not (numpy.isfinite(amplitude).all() and numpy.isfinite(white).all()):
        raise IsfError("a weighted noise amplitude is not finite")
    return amplitude.mean(axis=0) ** 2 + white.var()


def phase_spectrum(rate, offsets):
    """Phase noise S_phi in rad^2/Hz from a phase-rate spectrum."""
    offsets = numpy.asarray(offsets, dtype=float)
    return numpy.asarray(rate, dtype=float) / (2 * math.pi * offsets) ** 2


def dbc(s_phi):
    """Single-sideband phase noise L = S_phi / 2 in dBc/Hz."""
    return 10 * numpy.log10(numpy.asarray(s_phi, dtype=float) / 2)


def jitter_ps(offsets, s_phi, f_carrier, band=JITTER_BAND):
    """Rms jitter in ps of S_phi (rad^2/Hz) integrated over `band`, log-log interpolated."""
    offsets = numpy.asarray(offsets, dtype=float)
    s_phi = numpy.asarray(s_phi, dtype=float)
    if offsets.ndim != 1 or offsets.shape != s_phi.shape or offsets.size < 2:
        raise IsfError("offsets and S_phi must be 1-D of one length")
    if not (numpy.isfinite(s_phi).all() and (s_phi >= 0).all() and (offsets > 0).all()):
        raise IsfError("S_phi must be finite and not negative at positive offsets")
    if not (numpy.diff(offsets) > 0).all():
        raise IsfError("offsets must rise")
    if offsets[0] > band[0] * (1 + 1e-9) or offsets[-1] < band[1] * (1 - 1e-9):
        raise IsfError(f"offsets {offsets[0]:g} to {offsets[-1]:g} Hz do not span {band[0]:g} to {band[1]:g} Hz")
    if not f_carrier > 0:
        raise IsfError(f"carrier {f_carrier} must be positive")
    grid = numpy.logspace(math.log10(band[0]), math.log10(band[1]), 2001)
    floor = numpy.maximum(s_phi, 1e-300)
    values = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(offsets), numpy.log(floor)))
    values[numpy.interp(numpy.log(grid), numpy.log(offsets), s_phi) == 0] = 0.0
    variance = numpy.trapezoid(values, grid)
    return float(math.sqrt(variance) / (2 * math.pi * f_carrier) * 1e12)


def device_noise(raw):
    """(frequency, {device: A/rtHz or V/rtHz}) of the per-device totals in a noise rawfile."""
    if "frequency" not in raw:
        raise IsfError("the noise file holds no frequency vector")
    devices = {}
    for name, values in raw.items():
        match = re.fullmatch(r"onoise[._](.+)", name)
        if not match or name == "onoise_spectrum":
            continue
        device = match[1]
        if re.search(r"[._](1overf|thermal|id|rd|rs|rg|rbps|rbpd|rbpb|rbsb|rbdb|igs|igd|igb|corl)$", device):
            continue
        if (values < 0).any() or not numpy.isfinite(values).all():
            raise IsfError(f"device {device} has negative or undefined noise")
        devices[device] = values
    if not devices:
        raise IsfError("the noise file lists no device")
    return raw["frequency"], devices


# -----------------------------------------------------------------------------
# Ring netlist: flat extraction or schematic hierarchy
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class RingNets:
    form: str
    tails: tuple
    roles: dict

    def source(self, path):
        """"tail", "ring" or None for a device's instance path: cell 0 and its loads, or neither."""
        if path.startswith(BUFFER_PREFIXES):
            return "ring"
        if self.form == "schematic":
            if path.startswith(TAIL_DEVICE):
                return "tail"
            return "ring" if path.startswith(CELL_PREFIXES) else None
        stage, role = self.roles.get(path, (None, None))
        if stage != 0:
            return None
        return "tail" if role == "tail" else "ring"


def _role(nets, model):
    """(stage, role) of one flat ring device from its terminal nets and model, else None."""
    if "cap_mim" in model:
        banks = [net for net in nets if re.fullmatch(r"xb[pn]\d_k\d", net)]
        return (int(banks[0][3]), "capacitor") if len(banks) == 1 else None
    if len(nets) != 4 or "fet" not in model:
        return None
    drain, gate, source, _ = nets
    channel = {drain, source}
    tails = [net for net in channel if re.fullmatch(r"xs\d_tail", net)]
    banks = [net for net in channel if re.fullmatch(r"xb[pn]\d_k\d", net)]
    nodes = [net for net in channel if net in RING_NODES]
    if len(tails) == 1:
        return int(tails[0][2]), "tail" if gate == "vtail" else "input"
    if len(banks) == 1:
        stage = int(banks[0][3])
        if "nfet" in model and gate == f"b{banks[0][-1]}" and "vss" in channel:
            return stage, "switch"
        if "pfet" in model and gate == f"b{banks[0][-1]}" and f"{banks[0][2]}{stage}" in channel:
            return stage, "keeper"
        return None
    if "pfet" in model and "vdd" in channel and len(nodes) == 1 and gate in RING_NODES:
        other = {"p": "n", "n": "p"}
        if gate == nodes[0]:
            return int(gate[1]), "diode"
        if gate == other[nodes[0][0]] + nodes[0][1]:
            return int(nodes[0][1]), "cross"
    return None


def ring_nets(text, instance_name="xring"):
    """RingNets of the `ring` subcircuit in a netlist, by what it holds.

    A flat ring (Magic's extraction) names stage k's tail xs{k}_tail and each device's stage
    and role follow from its nets and model; the schematic's ring holds cells xs0 to xs3 with an
    inner net `tail`. A netlist with neither, a mix of both, or a flat device of no known role fails.
    """
    found = measure.subcircuits(text)
    if "ring" not in found:
        raise IsfError("the netlist holds no ring subcircuit")
    ports, devices = found["ring"]
    missing = [net for net in RING_NODES + ["vtail", "vdd", "vss"] if net not in ports]
    if missing:
        raise IsfError(f"the ring's ports lack {missing}")
    nets = {net for _, terminals, _ in devices for net in terminals}
    cells = {name: model for name, _, model in devices}
    flat, nested = [], []
    for stage in range(CELLS):
        if f"xs{stage}_tail" in nets:
            flat.append(stage)
        model = cells.get(f"xs{stage}")
        if model in found and "tail" in {net for _, terminals, _ in found[model][1] for net in terminals}:
            nested.append(stage)
    if len(flat) == CELLS and not nested:
        tails = tuple(f"{instance_name}.xs{stage}_tail" for stage in range(CELLS))
        roles = {}
        for name, terminals, model in devices:
            role = _role(terminals, model)
            if role is None:
                raise IsfError(f"flat ring device {name} ({' '.join(terminals)} {model}) has no known role")
            roles[f"{instance_name}.{name}."] = role
        for stage in range(CELLS):
            held = {role for at, role in roles.values() if at == stage}
            if not {"tail", "input", "diode", "cross"} <= held:
                raise IsfError(f"stage {stage} of the flat ring lacks {sorted({'tail', 'input', 'diode', 'cross'} - held)}")
        return RingNets("flat", tails, roles)
    if len(nested) == CELLS and not flat:
        return RingNets("schematic", tuple(f"{instance_name}.xs{stage}.tail" for stage in range(CELLS)), {})
    raise IsfError(f"the ring names its tails neither xs{{k}}_tail for every stage (found {flat}) "
                   f"nor xs{{k}}.tail for every stage (found {nested})")


def netlist_nets(folder, corner):
    """RingNets of the netlist that runs in `folder` take: signoff's, or spice/ with drawn blocks extracted."""
    prepared = _prepared(Path(folder) / "netlist", corner, "")
    return ring_nets((prepared / "cells.spice").read_text())


def frozen_nets(nets):
    """The held nets: the ring's outputs and the four tails."""
    return RING_NODES + list(nets.tails)


def kicked_nodes(nets):
    """NODES with the tail of stage 0 named as the netlist names it."""
    return tuple(dataclasses.replace(node, net=nets.tails[0]) if node.name == "tail" else node for node in NODES)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def _oscillator(vctrl, band):
    bits = "\n".join(f"vb{bit}       b{bit}       0  {'{vdd}' if (band >> bit) & 1 else '0'}" for bit in range(4))
    pairs = [(f"p{k}", f"n{k}") for k in range(CELLS)] + [(f"n{k}", f"p{k}") for k in range(CELLS)]
    load = "xbias  vbn vbuf 0  phase_bias\n" + "\n".join(f"xbuf{k}  {inp} {inn} ph{k} vbn vbuf 0  phase_buffer\n"
                     f"xclk{k}  ph{k} 0 0 vbuf vbuf clk{k}  sky130_fd_sc_hd__inv_1\n"
                     f"cw_ph{k} ph{k} 0 5f" for k, (inp, inn) in enumerate(pairs))
    return f""".include header.spice
.include cells.spice
.include kit.spice

* -----------------------------------------------------------------------------
* Supplies, bias and lock point
* -----------------------------------------------------------------------------
vosc      vdd_osc  0  {{vdd}}
vbench    vbuf     0  {{vdd}}
ibias     vdd_osc  ibias  20u
rshunt    ibias    0      1meg
vcontrol  vctrl    0  {vctrl:.5f}
* the runs start from the operating point, so no fast start
vfast     fast     0  0
{bits}

* -----------------------------------------------------------------------------
* Oscillator and its loads
* -----------------------------------------------------------------------------
xv2i   vctrl vtail ibias fast vdd_osc 0  v2i
xring  vtail b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 vdd_osc 0  ring
cw_vtail  vtail  0  30f

* The phase buffer drives a clock pin, a 10 kOhm monitor tap and a divider input or dummy;
* one kit inverter stands for the gate loads, as in the ring bench.
{load}
"""


def kick_pwl(kicks, charge):
    """PWL points of trapezoid current pulses of `charge` centred on `kicks`."""
    amplitude = charge / (KICK_FLAT_S + KICK_RISE_S)
    points = ["0 0"]
    for centre in kicks:
        start = centre - KICK_RISE_S - KICK_FLAT_S / 2
        for when, level in ((start, 0), (start + KICK_RISE_S, amplitude),
                            (start + KICK_RISE_S + KICK_FLAT_S, amplitude), (start + 2 * KICK_RISE_S + KICK_FLAT_S, 0)):
            points.append(f"{when:.6e} {level:.6e}")
    return " ".join(points)


def schedule(nodes, period):
    """{node name: (kick centres, stop)}: each node's kicks and the end of its kicked run."""
    plan = {}
    for node in nodes:
        kicks = kick_times(SETTLE_S, period, node.spacing)
        plan[node.name] = (kicks, kicks[-1] + node.tail * period)
    return plan


def transient_deck(nodes, kicked, vctrl, band, period, charge, waves):
    """Run with the kick sources of all `nodes`, those of the node named `kicked` at `charge`.

    The other sources keep their pulses at zero height, and with `kicked` None all do: that is
    the clean run, which lasts as long as the longest kicked run. Every run so has the same time
    breakpoints up to its stop, and one clean run pairs with the kicked run of each node.
    """
    for node in nodes:
        if not node.net:
            raise IsfError(f"node {node.name} names no net; take it from kicked_nodes()")
    if kicked is not None and kicked not in {node.name for node in nodes}:
        raise IsfError(f"no kicked node is named {kicked}")
    plan = schedule(nodes, period)
    stop = max(end for _, end in plan.values()) if kicked is None else plan[kicked][1]
    step = period / STEPS_PER_PERIOD
    heights = {node.name: charge if node.name == kicked else 0.0 for node in nodes}
    width = max(len(node.name) for node in nodes) + len("ikick_") + 2
    sources = "\n".join(f"{'ikick_' + node.name:<{width}}0 {node.net}  pwl({kick_pwl(plan[node.name][0], heights[node.name])})"
                         for node in nodes)
    saved = " ".join(dict.fromkeys(waves))
    title = "ISF clean run" if kicked is None else f"ISF kicks at {kicked}, {charge * 1e15:g} fC"
    return f"""{title}
{_oscillator(vctrl, band)}
* start in the running pattern
{ring.kick_sources()}

* Every run carries every node's pulses, at zero height but the kicked node's, so all runs
* share their time breakpoints.
{sources}

.options klu
.tran {step:.4g} {stop:.4g} 0 {step:.4g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
run
wrdata waves.txt {saved}
rusage all
.endc
.end
"""


def noise_deck(vctrl, band, frozen, nets):
    """`.noise` at each bias point with the ring's nodes held at their values from a clean run.

    `frozen` is a list of {net: volts}, one a bias point. Each held node's current is sensed
    by a unit transresistance, so a device's noise at that output is its current into the node.
    The v2i is static: its noise at vtail and the transresistance from tg to vtail are taken at
    the first bias point.
    """
    held = frozen_nets(nets)
    holds = "\n".join(f"vfz{k}  {net} 0  {frozen[0][net]:.6f}\nhsn{k}  sense{k} 0  vfz{k} 1"
                      for k, net in enumerate(held))
    outputs = {name: held.index(net) for name, net in (("p0", "p0"), ("n0", "n0"), ("tail", nets.tails[0]))}
    steps = []
    for j, point in enumerate(frozen):
        steps += [f"alter vfz{k} dc={point[net]:.6f}" for k, net in enumerate(held)]
        for name, k in outputs.items():
            steps += [f"noise v(sense{k}) itest {NOISE_SWEEP} 1", "setplot noise1",
                      f"write noise_{j}_{name}.raw", "destroy all"]
    steps += [f"alter vfz{k} dc={frozen[0][net]:.6f}" for k, net in enumerate(held)]
    steps += [f"noise v(vtail) itest {NOISE_SWEEP} 1", "setplot noise1", "write noise_v2i.raw", "destroy all",
              "ac lin 1 1k 1k", "let transresistance = mag(v(vtail))", "print transresistance"]
    return f"""ring and v2i noise at bias points across the cycle
{_oscillator(vctrl, band)}
* -----------------------------------------------------------------------------
* Held ring nodes, their current sense and the tg probe
* -----------------------------------------------------------------------------
{holds}
* A unit AC current into tg is the noise runs' input and gives the transresistance to vtail.
itest  0 xv2i.tg  dc 0 ac 1

* The default sparse solver: KLU breaks .noise.
.control
set num_threads=1
set filetype=ascii
{chr(10).join(steps)}
.endc
.end
"""


def pump_deck(vctrl, isel, vdd):
    """Pump and filter with vctrl held at the lock point: up current, and noise with the pump on and off."""
    i1, i0 = (1, 1) if isel >= 2 else (0, int(isel))
    level = {0: "0", 1: "{vdd}"}
    return f"""pump and filter noise at the lock point
.include header.spice
.include cells.spice
.include kit.spice

vsupply  vdd_cp  0  {{vdd}}
visel0   isel0   0  {level[i0]}
visel1   isel1   0  {level[i1]}
vup      up      0  0
vupb     upb     0  {{vdd}}
vdn      dn      0  0
vdnb     dnb     0  {{vdd}}
vfz      vctrl   0  dc {vctrl:.5f} ac 1
hsense   sense   0  vfz 1

xcp   up upb dn dnb isel0 isel1 vctrl vdd_cp 0  cp
xlpf  vctrl vzero 0  lpf

.control
set num_threads=1
set filetype=ascii
noise v(sense) vfz {NOISE_SWEEP} 1
setplot noise1
write noise_off.raw
destroy all
alter vup dc={vdd:g}
alter vupb dc=0
op
let icp_up = i(vfz)
print icp_up
alter vdn dc={vdd:g}
alter vdnb dc=0
noise v(sense) vfz {NOISE_SWEEP} 1
setplot noise1
write noise_on.raw
.endc
.end
"""


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def lock_point(params, ndiv):
    """(band, vctrl) that band search picks for N from the corner's tuning in `params`."""
    table = {}
    for band, (vctrls, frequencies) in params.bands.items():
        for vctrl, f_hz in zip(vctrls, frequencies):
            table[(int(band), round(float(vctrl), 6))] = float(f_hz) / 1e6
    return ring.pick(table, ndiv * params.fref / 1e6, params.vdd)


def edges_of(path, start=0.0):
    """Rising zero crossings of p0 - n0 in a wrdata file."""
    try:
        waves = measure.read_wrdata(path)
        edges = measure.crossings(waves["time"], waves["v(p0)"] - waves["v(n0)"], 0.0, "rise")
    except (ValueError, KeyError) as error:
        raise IsfError(f"{path}: {error}") from None
    return edges[edges >= start]


def bias_points(path, first_kick, nets, count=BIAS_POINTS):
    """[{net: volts}] of the held nets at `count` instants across the last whole period before the first kick."""
    try:
        waves = measure.read_wrdata(path)
        edges = measure.crossings(waves["time"], waves["v(p0)"] - waves["v(n0)"], 0.0, "rise")
        edges = edges[edges < first_kick - KICK_RISE_S - KICK_FLAT_S / 2]
        if edges.size < 2:
            raise IsfError(f"{path}: no whole period before the first kick")
        times = edges[-2] + numpy.arange(count) / count * (edges[-1] - edges[-2])
        return [{net: float(numpy.interp(when, waves["time"], waves[f"v({net})"])) for net in frozen_nets(nets)}
                for when in times]
    except (ValueError, KeyError) as error:
        raise IsfError(f"{path}: {error}") from None


def _run_all(jobs):
    """Run (deck, folder, name) jobs on WORKERS threads; the first failure raises."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(spice.run, deck, folder, name) for deck, folder, name in jobs]
        return [future.result() for future in futures]


def _prepared(folder, corner, deck):
    spice.prepare(folder, corner, deck)
    return folder


def paired(clean, kicked, stop, period):
    """(clean, kicked) edges of one pair of runs.

    The clean run's edges are kept up to half a period before the kicked run's `stop`, and as
    many kicked edges. A shorter kicked run shares the clean run's steps up to its own last step.
    """
    clean = _edge_list(clean, "clean")
    clean = clean[clean < stop - period / 2]
    kicked = _edge_list(kicked, "kicked")
    if kicked.size < clean.size:
        raise IsfError(f"{kicked.size} kicked edges against {clean.size} clean ones before {stop:.4g} s")
    return clean, kicked[:clean.size]


def kick_runs(folder, corner, vctrl, band, period, nets, names=None, scale=1.0):
    """{node name: (phase, rad/C)} from one kicked run a node and the clean run they share.

    `names` picks the nodes kicked, by default all of kicked_nodes(nets); every deck carries the
    sources of all of them. Runs start longest first, the clean run as long as the longest.

    With `scale` other than 1 only the kicked runs are made, at `scale` times each node's charge,
    and compared with the clean run already in `folder`.
    """
    jobs, read = kick_plan(folder, corner, vctrl, band, period, nets, names, scale)
    _run_all(jobs)
    return read()


def kick_plan(folder, corner, vctrl, band, period, nets, names=None, scale=1.0):
    """(jobs, read) of kick_runs: its (deck, folder, name) jobs, the clean run first when made,
    and a function that reads the shifts once they have run."""
    folder = Path(folder)
    nodes = kicked_nodes(nets)
    plan = schedule(nodes, period)
    chosen = sorted((node for node in nodes if names is None or node.name in names), key=lambda node: -plan[node.name][1])
    if not chosen:
        raise IsfError(f"no kicked node is named in {names}")
    tag = "" if scale == 1.0 else f"_x{scale:g}"
    jobs = []
    if not tag:
        every = ["v(p0)", "v(n0)"] + [f"v({net})" for net in frozen_nets(nets)]
        clean = transient_deck(nodes, None, vctrl, band, period, 0.0, every)
        jobs.append((clean, _prepared(folder / "clean", corner, clean), "clean"))
    for node in chosen:
        kicked = transient_deck(nodes, node.name, vctrl, band, period, node.charge * scale, ["v(p0)", "v(n0)"])
        jobs.append((kicked, _prepared(folder / f"kick_{node.name}{tag}", corner, kicked), "kick"))

    def read():
        clean = edges_of(folder / "clean" / "waves.txt")
        result = {}
        for node in chosen:
            kicks, stop = plan[node.name]
            kicked = edges_of(folder / f"kick_{node.name}{tag}" / "waves.txt")
            result[node.name] = phase_shifts(*paired(clean, kicked, stop, period), kicks, node.charge * scale)
        return result
    return jobs, read


def ring_noise(folder, corner, vctrl, band, frozen, nets):
    """Per-device densities: ({bias point: {output: (f, {device: A/rtHz})}}, (f, {device: V/rtHz at vtail}), ohms)."""
    folder = Path(folder)
    deck = noise_deck(vctrl, band, frozen, nets)
    log = spice.run(deck, _prepared(folder, corner, deck), "noise")
    found = spice.measures(log)
    if "transresistance" not in found or not found["transresistance"] > 0:
        raise IsfError(f"{folder}/noise.log gives no transresistance from tg to vtail")
    points = {}
    for j in range(len(frozen)):
        points[j] = {name: device_noise(measure.read_raw(folder / f"noise_{j}_{name}.raw")) for name in ("p0", "n0", "tail")}
    return points, device_noise(measure.read_raw(folder / "noise_v2i.raw")), found["transresistance"]


def pump_noise(folder, corner, vctrl, isel, vdd):
    """((f, {device: A/rtHz}) with the pump off, the same with it on, up current in A)."""
    folder = Path(folder)
    deck = pump_deck(vctrl, isel, vdd)
    log = spice.run(deck, _prepared(folder, corner, deck), "pump")
    found = spice.measures(log)
    if "icp_up" not in found:
        raise IsfError(f"{folder}/pump.log gives no up current")
    off = device_noise(measure.read_raw(folder / "noise_off.raw"))
    on = device_noise(measure.read_raw(folder / "noise_on.raw"))
    return off, on, abs(found["icp_up"])


# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------
def ring_rates(points, isf, bias_phase, f_carrier, nets, offsets=OFFSETS):
    """{"ring": rate, "tail": rate} in (rad/s)^2/Hz of all four cells from cell 0's devices.

    `nets` (a RingNets) tells cell 0's devices and its tail from the rest.

    A device seen at two held nodes is a channel between them: its current leaves one and
    enters the other, so the sensitivities subtract. Its sign is taken from the output where it
    is largest.
    """
    sensitivity = {
        "p0":   periodic(*isf["p0"], bias_phase),
        "n0":   periodic(*isf["p0"], numpy.asarray(bias_phase) + 0.5),
        "tail": periodic(*isf["tail"], bias_phase),
    }
    devices = sorted({device for point in points.values() for _, found in point.values() for device in found
                      if nets.source(measure.instance(device))})
    if not any(nets.source(measure.instance(device)) == "tail" for device in devices):
        raise IsfError("the tail device of cell 0 is missing from the noise files")
    rates = {"ring": numpy.zeros(len(offsets)), "tail": numpy.zeros(len(offsets))}
    at = numpy.append(offsets, f_carrier)
    for device in devices:
        amplitude = numpy.zeros((len(points), len(at)))
        for j, point in points.items():
            densities = {}
            for output, (frequency, found) in point.items():
                if device in found:
                    densities[output] = measure.loglog(frequency, found[device], at)
            if not densities:
                continue
            largest = max(densities, key=lambda output: densities[output][-1])
            for output, density in densities.items():
                sign = 1.0 if output == largest else -1.0
                amplitude[j] += sign * sensitivity[output][j] * density
        rates[nets.source(measure.instance(device))] += CELLS * cyclostationary(amplitude[:, :-1], amplitude[:, -1])
    return rates


def v2i_rates(v2i, transresistance, isf, f_carrier, offsets=OFFSETS):
    """{instance: rate} of the v2i and bias-filter devices: their vtail noise as a current into tg."""
    frequency, found = v2i
    rates = {}
    at = numpy.append(offsets, f_carrier)
    for device in found:
        path = measure.instance(device)
        if not path.startswith("xv2i."):
            continue
        current = measure.loglog(frequency, found[device], at) / transresistance
        amplitude = numpy.outer(isf["tg"][1], current)
        name = path[len("xv2i."):-1]
        rates[name] = rates.get(name, 0.0) + cyclostationary(amplitude[:, :-1], amplitude[:, -1])
    if not rates:
        raise IsfError("no v2i device in the vtail noise file")
    return rates


def loop_currents(off, on, duty, offsets=OFFSETS):
    """{"pump": A^2/Hz, "filter": A^2/Hz} into the held vctrl, the pump on for `duty` of each cycle."""
    if not 0 <= duty <= 1:
        raise IsfError(f"pump duty {duty} lies outside 0 to 1")
    result = {"pump": numpy.zeros(len(offsets)), "filter": numpy.zeros(len(offsets))}
    for device in set(off[1]) | set(on[1]):
        path = measure.instance(device)
        source = "pump" if path.startswith("xcp.") else "filter" if path.startswith("xlpf.") else None
        if source is None:
            continue
        power = numpy.zeros(len(offsets))
        for share, (frequency, found) in ((1 - duty, off), (duty, on)):
            if device in found:
                power += share * measure.loglog(frequency, found[device], offsets) ** 2
        result[source] += power
    return result


def shaped(free, currents, open_loop, ndiv, icp, offsets=OFFSETS):
    """In-loop S_phi by source: the oscillator's own noise through 1/(1+G), currents at vctrl
    through the forward path 2 pi N / Icp * G/(1+G)."""
    free_gain = numpy.abs(1 / (1 + open_loop)) ** 2
    current_gain = numpy.abs(2 * math.pi * ndiv / icp * open_loop / (1 + open_loop)) ** 2
    result = {source: s_phi * free_gain for source, s_phi in free.items()}
    result.update({source: power * current_gain for source, power in currents.items()})
    return result


def edge_shaped(timing, open_loop, f_carrier):
    """In-loop S_phi by source of edge-time noise at the detector (s^2/Hz), which the loop passes
    to the output as it passes the reference's, through G/(1+G)."""
    if not f_carrier > 0:
        raise IsfError(f"carrier {f_carrier} must be positive")
    gain = numpy.abs(open_loop / (1 + open_loop)) ** 2 * (2 * math.pi * f_carrier) ** 2
    return {source: numpy.asarray(s_t, dtype=float) * gain for source, s_t in timing.items()}


# -----------------------------------------------------------------------------
# Estimate
# -----------------------------------------------------------------------------
def continuous(params, ndiv, isel, band, vctrl, f):
    """The model's loop in its continuous form.

    The sampled form folds about half the reference frequency, and the spectra here run to 100 MHz.
    """
    return model.transfer(params, ndiv, isel, band, vctrl, f, sampled=False)


def rj_ps(folder, params, ndiv=16, isel=0, corner=None, transfer=None):
    """(rj_ps, details): the random-jitter estimate at the lock point of N, in ps rms.

    rj_ps(folder, params, ndiv=16, isel=0, corner=None, transfer=None) -> (float, dict)

    Runs in sub-folders of `folder` prepared by glostrobe.spice.prepare, so under signoff it
    uses $SIGNOFF_HEADER and $SIGNOFF_NETLIST; by hand `corner` names the corner. `params` is a
    model.Params of that corner: its tuning sets the band and vctrl, and the loop takes its
    transfer (continuous() unless `transfer` is given with the same signature). The
    reference is noiseless; the dividers' and the detector's noise enters as edge-time noise at
    the detector (glostrobe.edge_noise). `details` holds the per-source jitter (rj_SOURCE_ps),
    each source's share of the variance (rj_share_SOURCE_pct), that of each v2i device
    (rj_v2i_DEVICE_ps), phase noise at 1 MHz, the ISF of each node and the spectra.
    """
    folder = Path(folder)
    transfer = transfer or continuous
    band, vctrl = lock_point(params, ndiv)
    f_target = ndiv * params.fref
    period = 1 / f_target

    nets = netlist_nets(folder, corner)
    jobs, read = kick_plan(folder, corner, vctrl, band, period, nets)
    clean = folder / "clean" / "waves.txt"
    first_kick = min(kicks[0] for kicks, _ in schedule(NODES, period).values())
    bias_phase = numpy.arange(BIAS_POINTS) / BIAS_POINTS

    def carrier():
        runs[0].result()
        edges = edges_of(clean, SETTLE_S)
        return float((edges.size - 1) / (edges[-1] - edges[0]))

    def divider_edges():
        return edge_noise.edge_jitter(folder / "edges", corner, carrier(), vctrl, isel, params.fref, OFFSETS)[0]

    def device_noise_runs():
        runs[0].result()
        return ring_noise(folder / "noise", corner, vctrl, band, bias_points(clean, first_kick, nets), nets)

    # One queue on WORKERS threads. The divider edges' three runs make the longest chain and need
    # only the clean run's carrier, so they are queued after the first kicked run. A task waits
    # only on the clean run, which is queued ahead of it, so no worker count can deadlock.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(spice.run, *job) for job in jobs[:2]]
        timing = pool.submit(divider_edges)
        runs += [pool.submit(spice.run, *job) for job in jobs[2:]]
        noise = pool.submit(device_noise_runs)
        pump = pool.submit(pump_noise, folder / "pump", corner, vctrl, isel, params.vdd)
        for run in runs:
            run.result()
        f_carrier = carrier()
        points, v2i, transresistance = noise.result()
        off, on, icp_up = pump.result()
        timing = timing.result()
    isf = read()

    # A hand run takes spice/ as it stands when each folder is prepared.
    used = ["clean"] + [f"kick_{node.name}" for node in NODES] + ["noise", "pump", "edges", "netlist"]
    netlists = {(folder / sub / "cells.spice").read_text() for sub in used}
    if len(netlists) != 1:
        raise IsfError(f"the sub-folders of {folder} hold {len(netlists)} different netlists; spice/ changed during the run")

    rates = ring_rates(points, isf, bias_phase, f_carrier, nets)
    parts = v2i_rates(v2i, transresistance, isf, f_carrier)
    rates["v2i"] = sum(parts.values())
    free = {source: phase_spectrum(rate, OFFSETS) for source, rate in rates.items()}

    duty = params.reset_delay * params.fref
    currents = loop_currents(off, on, duty)
    open_loop, _ = transfer(params, ndiv, isel, band, vctrl, OFFSETS)
    up, down = params.pump(isel)
    loop = shaped(free, currents, open_loop, ndiv, (up + down) / 2)
    loop.update(edge_shaped(timing, open_loop, f_carrier))

    details = {"ring_netlist": nets.form, "band": band, "vctrl_v": vctrl, "f_carrier_mhz": f_carrier / 1e6, "icp_up_ua": icp_up * 1e6,
               "tg_to_vtail_ohm": transresistance, "pump_duty_pct": 100 * duty}
    for source in SOURCES:
        details[f"rj_{source}_ps"] = jitter_ps(OFFSETS, loop[source], f_carrier)
    total = sum(details[f"rj_{source}_ps"] ** 2 for source in SOURCES)
    for source in SOURCES:
        details[f"rj_share_{source}_pct"] = 100 * details[f"rj_{source}_ps"] ** 2 / total
    free_gain = numpy.abs(1 / (1 + open_loop)) ** 2
    for name, rate in sorted(parts.items()):
        details[f"rj_v2i_{name}_ps"] = jitter_ps(OFFSETS, phase_spectrum(rate, OFFSETS) * free_gain, f_carrier)
    total_loop = sum(loop.values())
    total_free = sum(free.values())
    details["pn_free_1mhz_dbc"] = float(dbc(numpy.interp(1e6, OFFSETS, total_free)))
    details["pn_loop_1mhz_dbc"] = float(dbc(numpy.interp(1e6, OFFSETS, total_loop)))
    for name, (phase, sensitivity) in isf.items():
        details[f"isf_{name}_mean_rad_per_fc"] = float(sensitivity.mean() * 1e-15)
        details[f"isf_{name}_rms_rad_per_fc"] = float(numpy.sqrt((sensitivity ** 2).mean()) * 1e-15)
    rj = jitter_ps(OFFSETS, total_loop, f_carrier)
    details["spectra"] = {"offsets": OFFSETS, "free": free, "loop": loop}
    details["isf"] = isf
    return rj, details


def linearity(folder, corner, params, isf, ndiv=16, scale=2.0, node=NODES[0]):
    """Rms difference of one node's sensitivity at `scale` times its charge from `isf` (the run at
    its own charge in `folder`), over the rms of `isf`."""
    band, vctrl = lock_point(params, ndiv)
    period = 1 / (ndiv * params.fref)
    first = isf[node.name][1]
    second = kick_runs(folder, corner, vctrl, band, period, netlist_nets(folder, corner), (node.name,), scale)[node.name][1]
    return float(numpy.sqrt(((second - first) ** 2).mean() / (first ** 2).mean()))
