# -----------------------------------------------------------------------------
# test_isf.py : known-answer and bad-input tests of the ISF and jitter estimate
# -----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy
import pytest

from glostrobe import isf, measure, model

PERIOD = 1.25e-9
CHARGE = 0.5e-15

CASES = Path(__file__).resolve().parent / "cases"
FLAT = (CASES / "isf_flat_ring.spice").read_text()
NESTED = (CASES / "isf_nested_ring.spice").read_text()


# -----------------------------------------------------------------------------
# Signals
# -----------------------------------------------------------------------------
def sensitivity(phase):
    """A made-up ISF in rad/C: a DC part and a first and second harmonic."""
    return (2e12 + 1.5e13 * numpy.cos(2 * math.pi * phase) + 4e12 * numpy.sin(4 * math.pi * phase))


def kicked_edges(spacing=4, count=isf.KICKS, first=15e-9, function=sensitivity, charge=CHARGE, settle=0.0, tail=8):
    """(clean, kicked, kicks): edges every PERIOD, each kick moving later edges.

    With `settle` zero a kick moves all later edges at once; otherwise its shift creeps in with
    that time constant in periods.
    """
    kicks = isf.kick_times(first, PERIOD, spacing, count)
    clean = 0.3e-9 + numpy.arange(int((kicks[-1] + tail * PERIOD) / PERIOD)) * PERIOD
    kicked = clean.copy()
    for centre in kicks:
        phase = ((centre - clean[0]) / PERIOD) % 1.0
        delay = -function(phase) * charge * PERIOD / (2 * math.pi)
        later = clean > centre + PERIOD / 2
        share = 1 - numpy.exp(-(clean[later] - centre) / (settle * PERIOD)) if settle else 1.0
        kicked[later] += delay * share
    return clean, kicked, kicks


def raw_text(names, rows, plot="Noise Spectral Density Curves"):
    lines = ["Title: test", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Phase shifts from edge lists
# -----------------------------------------------------------------------------
def test_phase_shifts_recover_known_isf():
    clean, kicked, kicks = kicked_edges()
    phase, found = isf.phase_shifts(clean, kicked, kicks, CHARGE)
    expected_phase = ((kicks - clean[0]) / PERIOD) % 1.0
    assert phase == pytest.approx(expected_phase, abs=1e-9)
    assert found == pytest.approx(sensitivity(expected_phase), rel=1e-6, abs=1e6)


@pytest.mark.parametrize("node", isf.NODES, ids=lambda node: node.name)
def test_phase_shifts_at_each_node_spacing(node):
    clean, kicked, kicks = kicked_edges(node.spacing, tail=node.tail, charge=node.charge)
    assert numpy.diff(kicks) == pytest.approx(numpy.full(kicks.size - 1, (node.spacing + 1 / 32) * PERIOD))
    phase, found = isf.phase_shifts(clean, kicked, kicks, node.charge)
    expected_phase = ((kicks - clean[0]) / PERIOD) % 1.0
    assert phase == pytest.approx(expected_phase, abs=1e-9)
    assert found == pytest.approx(sensitivity(expected_phase), rel=1e-6, abs=1e6)


@pytest.mark.parametrize("spacing, rms", [(2, 1.0383), (3, 1.0131), (5, 1.0024)])
def test_phase_shifts_of_a_slow_flat_kick(spacing, rms):
    """The mirror's case: a flat ISF whose shift settles over three periods. The sum holds, the
    first kick reads only what it shifted by the edge before the next kick, the last one high."""
    flat = lambda phase: 1e13 + 0 * phase
    clean, kicked, kicks = kicked_edges(spacing, function=flat, settle=3.0, tail=40)
    _, found = isf.phase_shifts(clean, kicked, kicks, CHARGE)
    seen = clean[clean < kicks[1]][-1] - kicks[0]
    assert found.mean() == pytest.approx(1e13, rel=1e-6)
    assert found[0] == pytest.approx(1e13 * (1 - math.exp(-seen / (3 * PERIOD))), rel=1e-6)
    assert numpy.sqrt((found ** 2).mean()) == pytest.approx(rms * 1e13, rel=1e-4)
    assert found[0] < found[1] < found[2] < 1e13 < found[-1]


def test_phase_shifts_later_edge_is_negative():
    clean, kicked, kicks = kicked_edges(function=lambda phase: -1e13 + 0 * phase)
    assert (kicked[-1] - clean[-1]) > 0
    _, found = isf.phase_shifts(clean, kicked, kicks, CHARGE)
    assert found == pytest.approx(numpy.full(kicks.size, -1e13), rel=1e-6)


def test_phase_shifts_swapped_runs_flip_sign():
    clean, kicked, kicks = kicked_edges()
    _, forward = isf.phase_shifts(clean, kicked, kicks, CHARGE)
    _, swapped = isf.phase_shifts(kicked, clean, kicks, CHARGE)
    assert swapped == pytest.approx(-forward, rel=1e-3, abs=1e9)


def test_phase_shifts_scale_with_charge():
    clean, kicked, kicks = kicked_edges()
    _, once = isf.phase_shifts(clean, kicked, kicks, CHARGE)
    _, twice = isf.phase_shifts(clean, kicked, kicks, 2 * CHARGE)
    assert twice == pytest.approx(once / 2, rel=1e-9)


def test_phase_shifts_unequal_edge_counts_fail():
    clean, kicked, kicks = kicked_edges()
    with pytest.raises(isf.IsfError, match="kicked edges"):
        isf.phase_shifts(clean, kicked[:-1], kicks, CHARGE)


def test_phase_shifts_garbled_edges_fail():
    clean, kicked, kicks = kicked_edges()
    broken = kicked.copy()
    broken[40] = numpy.nan
    with pytest.raises(isf.IsfError, match="finite"):
        isf.phase_shifts(clean, broken, kicks, CHARGE)
    with pytest.raises(isf.IsfError, match="increasing"):
        isf.phase_shifts(clean[::-1], kicked, kicks, CHARGE)
    with pytest.raises(isf.IsfError, match="at least 3"):
        isf.phase_shifts([], kicked, kicks, CHARGE)


def test_phase_shifts_unpaired_runs_fail():
    clean, kicked, kicks = kicked_edges()
    with pytest.raises(isf.IsfError, match="quarter period"):
        isf.phase_shifts(clean, kicked + 0.4 * PERIOD, kicks, CHARGE)


def test_phase_shifts_kicks_outside_run_fail():
    clean, kicked, kicks = kicked_edges()
    with pytest.raises(isf.IsfError, match="between"):
        isf.phase_shifts(clean, kicked, kicks + 1e-6, CHARGE)
    with pytest.raises(isf.IsfError, match="charge"):
        isf.phase_shifts(clean, kicked, kicks, 0.0)
    with pytest.raises(isf.IsfError, match="kick times"):
        isf.phase_shifts(clean, kicked, kicks[::-1], CHARGE)
    with pytest.raises(isf.IsfError, match="kick times"):
        isf.phase_shifts(clean, kicked, [], CHARGE)


def test_phase_shifts_crowded_kicks_fail():
    clean, kicked, _ = kicked_edges()
    crowded = 15e-9 + numpy.arange(5) * 0.2 * PERIOD
    with pytest.raises(isf.IsfError, match="within one period"):
        isf.phase_shifts(clean, kicked, crowded, CHARGE)


def test_paired_edges_end_before_the_kicked_stop():
    clean, kicked, _ = kicked_edges(2)
    stop = clean[40] + 0.2 * PERIOD
    first, second = isf.paired(clean, kicked[:41], stop, PERIOD)
    assert first == pytest.approx(clean[:40]) and second == pytest.approx(kicked[:40])
    first, second = isf.paired(clean, kicked, clean[-1] + PERIOD, PERIOD)
    assert first.size == second.size == clean.size


def test_paired_short_or_garbled_kicked_run_fails():
    clean, kicked, _ = kicked_edges(2)
    with pytest.raises(isf.IsfError, match="kicked edges"):
        isf.paired(clean, kicked[:30], clean[40] + 0.2 * PERIOD, PERIOD)
    broken = kicked.copy()
    broken[10] = numpy.nan
    with pytest.raises(isf.IsfError, match="finite"):
        isf.paired(clean, broken, clean[40], PERIOD)
    with pytest.raises(isf.IsfError, match="increasing"):
        isf.paired(clean[::-1], kicked, clean[40], PERIOD)


def test_kick_pulses_carry_their_charge():
    kicks = isf.kick_times(15e-9, PERIOD, 4, 3)
    points = numpy.array(isf.kick_pwl(kicks, CHARGE).split(), dtype=float).reshape(-1, 2)
    assert numpy.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(3 * CHARGE, rel=1e-6)
    assert numpy.diff(kicks) == pytest.approx(numpy.full(2, (4 + 1 / 3) * PERIOD))


def test_periodic_wraps_around_the_cycle():
    assert isf.periodic([0.1, 0.9], [1.0, 3.0], 0.0) == pytest.approx(2.0)
    assert isf.periodic([0.9, 0.1], [3.0, 1.0], 0.3) == pytest.approx(1.5)
    with pytest.raises(isf.IsfError):
        isf.periodic([0.1, 0.9], [1.0, numpy.nan], 0.5)


# -----------------------------------------------------------------------------
# Cyclostationary weighting
# -----------------------------------------------------------------------------
def test_cyclostationary_constant_weight():
    amplitude = numpy.full((8, 3), 2.0)
    assert isf.cyclostationary(amplitude, numpy.full(8, 2.0)) == pytest.approx([4.0, 4.0, 4.0])


def test_cyclostationary_zero_mean_weight_leaves_only_white():
    phase = numpy.arange(8) / 8
    weight = 3.0 * numpy.cos(2 * math.pi * phase)
    rate = isf.cyclostationary(numpy.outer(weight, [10.0, 1.0]), weight)
    assert rate == pytest.approx([4.5, 4.5], abs=1e-12)


def test_cyclostationary_mean_sets_flicker_term():
    phase = numpy.arange(8) / 8
    weight = 1.0 + 3.0 * numpy.cos(2 * math.pi * phase)
    flicker = numpy.outer(weight, [10.0])
    assert isf.cyclostationary(flicker, weight) == pytest.approx([100.0 + 4.5])


def test_cyclostationary_bad_shapes_fail():
    with pytest.raises(isf.IsfError):
        isf.cyclostationary(numpy.ones((8, 3)), numpy.ones(7))
    with pytest.raises(isf.IsfError):
        isf.cyclostationary(numpy.full((8, 3), numpy.nan), numpy.ones(8))


def channel_points(first, second):
    """Noise files of one device seen at two held nodes, listed in the given order."""
    frequency = numpy.array([1e3, 1e9])
    density = numpy.array([1e-11, 1e-12])
    point = {first: (frequency, {"m.xring.xs0.xin2.mx": density, "m.xring.xs0.xtl.mx": density}),
             second: (frequency, {"m.xring.xs0.xin2.mx": density})}
    return {j: dict(point) for j in range(4)}


def test_ring_rates_channel_between_nodes_in_both_orders():
    phase = numpy.arange(32) / 32
    sensitivities = {"p0": (phase, 1e13 + 0 * phase), "tail": (phase, 4e12 + 0 * phase)}
    bias = numpy.arange(4) / 4
    offsets = numpy.array([1e4, 1e6])
    nets = isf.ring_nets(NESTED)
    one = isf.ring_rates(channel_points("tail", "p0"), sensitivities, bias, 8e8, nets, offsets)
    other = isf.ring_rates(channel_points("p0", "tail"), sensitivities, bias, 8e8, nets, offsets)
    density = measure.loglog([1e3, 1e9], [1e-11, 1e-12], offsets)
    assert one["ring"] == pytest.approx(4 * (6e12 * density) ** 2, rel=1e-9)
    assert other["ring"] == pytest.approx(one["ring"], rel=1e-9)


def test_ring_rates_without_tail_device_fail():
    points = channel_points("p0", "tail")
    for point in points.values():
        for _, found in point.values():
            found.pop("m.xring.xs0.xtl.mx", None)
    phase = numpy.arange(32) / 32
    with pytest.raises(isf.IsfError, match="tail device"):
        isf.ring_rates(points, {"p0": (phase, phase), "tail": (phase, phase)}, numpy.arange(4) / 4, 8e8,
                       isf.ring_nets(NESTED))


def test_v2i_rates_as_current_into_tg():
    phase = numpy.arange(32) / 32
    sensitivities = {"tg": (phase, 1.4e13 + 0 * phase)}
    frequency = numpy.array([1e3, 1e9])
    found = {"m.xv2i.xo.mx": numpy.full(2, 4e-9), "r.xv2i.xrf.rbody": numpy.full(2, 2e-9),
             "r.xv2i.xrf.rhead": numpy.full(2, 1e-9), "m.xring.xs0.xtl.mx": numpy.full(2, 1.0)}
    rates = isf.v2i_rates((frequency, found), 400.0, sensitivities, 8e8, numpy.array([1e5]))
    assert sorted(rates) == ["xo", "xrf"]
    assert rates["xo"] == pytest.approx([(1.4e13 * 4e-9 / 400) ** 2])
    assert rates["xrf"] == pytest.approx([(1.4e13 / 400) ** 2 * (4e-18 + 1e-18)])
    with pytest.raises(isf.IsfError, match="no v2i device"):
        isf.v2i_rates((frequency, {"m.xring.xs0.xtl.mx": numpy.ones(2)}), 400.0, sensitivities, 8e8)


# -----------------------------------------------------------------------------
# Ring netlist forms
# -----------------------------------------------------------------------------
FLAT_ROLES = {
    0:  (0, "tail"),   1:  (0, "tail"),   2:  (0, "input"),  3:  (0, "input"),
    4:  (0, "diode"),  5:  (0, "diode"),  6:  (0, "cross"),  7:  (0, "cross"),
    8:  (0, "switch"), 9:  (0, "keeper"), 10: (0, "capacitor"),
    11: (0, "switch"), 12: (0, "keeper"), 13: (0, "capacitor"),
    14: (1, "tail"),   15: (1, "input"),  16: (1, "diode"),  17: (1, "cross"),  18: (1, "switch"),
    19: (2, "tail"),   20: (2, "input"),  21: (2, "diode"),  22: (2, "cross"),
    23: (3, "tail"),   24: (3, "input"),  25: (3, "diode"),  26: (3, "cross"),
}


def test_flat_ring_tails_and_roles():
    nets = isf.ring_nets(FLAT)
    assert nets.form == "flat"
    assert nets.tails == tuple(f"xring.xs{stage}_tail" for stage in range(4))
    assert nets.roles == {f"xring.x{number}.": role for number, role in FLAT_ROLES.items()}
    assert isf.frozen_nets(nets)[-4:] == list(nets.tails)
    assert dict((node.name, node.net) for node in isf.kicked_nodes(nets))["tail"] == "xring.xs0_tail"


def test_flat_ring_sources_of_cell_zero():
    nets = isf.ring_nets(FLAT)
    sources = {number: nets.source(f"xring.x{number}.") for number in FLAT_ROLES}
    assert [number for number, source in sources.items() if source == "tail"] == [0, 1]
    assert [number for number, source in sources.items() if source == "ring"] == list(range(2, 14))
    assert all(sources[number] is None for number in range(14, 27))
    assert nets.source(measure.instance("m.xring.x12.msky130_fd_pr__pfet_01v8_lvt")) == "ring"
    assert nets.source(measure.instance("m.xring.x14.msky130_fd_pr__nfet_01v8")) is None
    assert nets.source("xbuf4.xm1.") == "ring"
    assert nets.source("xbuf1.xm1.") is None
    assert nets.source("xv2i.xo.") is None


def test_nested_ring_tails_and_sources():
    nets = isf.ring_nets(NESTED)
    assert nets.form == "schematic"
    assert nets.tails == tuple(f"xring.xs{stage}.tail" for stage in range(4))
    assert nets.source("xring.xs0.xtl.") == "tail"
    assert nets.source("xring.xs0.xin1.") == "ring"
    assert nets.source("xring.xbn0.xk2.") == "ring"
    assert nets.source("xring.xs1.xtl.") is None
    assert nets.source("xring.xbp1.xm0.") is None


def test_ring_without_tail_names_fails():
    with pytest.raises(isf.IsfError, match="neither"):
        isf.ring_nets(FLAT.replace("_tail", "_sink"))
    with pytest.raises(isf.IsfError, match="neither"):
        isf.ring_nets(NESTED.replace(" tail ", " sink "))
    with pytest.raises(isf.IsfError, match="neither"):
        isf.ring_nets(FLAT.replace("xs3_tail", "xs3_sink"))
    with pytest.raises(isf.IsfError, match="no ring subcircuit"):
        isf.ring_nets(FLAT.replace(".subckt ring ", ".subckt loop "))
    with pytest.raises(isf.IsfError, match="ports lack"):
        isf.ring_nets(FLAT.replace(" n3 vdd vss", " vdd vss", 1))


def test_ring_mixing_both_forms_fails():
    mixed = NESTED.replace(".ends ring\n", "X40 xs0_tail vtail vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5\n"
                           "X41 xs1_tail vtail vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5\n"
                           "X42 xs2_tail vtail vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5\n"
                           "X43 xs3_tail vtail vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5\n.ends ring\n")
    with pytest.raises(isf.IsfError, match="neither"):
        isf.ring_nets(mixed)


def test_flat_ring_unknown_or_missing_role_fails():
    with pytest.raises(isf.IsfError, match="x27 .*no known role"):
        isf.ring_nets(FLAT.replace("Cw0", "X27 p0 b2 vdd vdd sky130_fd_pr__pfet_01v8\nCw0"))
    with pytest.raises(isf.IsfError, match="stage 2 .*cross"):
        isf.ring_nets(FLAT.replace("X22 vdd n2 p2", "* X22 vdd n2 p2"))


def flat_points(first, second):
    """Noise files of a flat cell-0 input device seen at two held nodes, with a stage-1 tail at both."""
    frequency = numpy.array([1e3, 1e9])
    density = numpy.array([1e-11, 1e-12])
    loud = 30 * density
    point = {first: (frequency, {"m.xring.x2.msky130_fd_pr__nfet_01v8_lvt": density,
                                 "m.xring.x0.msky130_fd_pr__nfet_01v8": density,
                                 "m.xring.x14.msky130_fd_pr__nfet_01v8": loud}),
             second: (frequency, {"m.xring.x2.msky130_fd_pr__nfet_01v8_lvt": density,
                                  "m.xring.x14.msky130_fd_pr__nfet_01v8": loud})}
    return {j: dict(point) for j in range(4)}


def test_ring_rates_of_a_flat_ring_in_both_orders():
    phase = numpy.arange(32) / 32
    sensitivities = {"p0": (phase, 1e13 + 0 * phase), "tail": (phase, 4e12 + 0 * phase)}
    bias = numpy.arange(4) / 4
    offsets = numpy.array([1e4, 1e6])
    nets = isf.ring_nets(FLAT)
    one = isf.ring_rates(flat_points("tail", "p0"), sensitivities, bias, 8e8, nets, offsets)
    other = isf.ring_rates(flat_points("p0", "tail"), sensitivities, bias, 8e8, nets, offsets)
    density = measure.loglog([1e3, 1e9], [1e-11, 1e-12], offsets)
    assert one["ring"] == pytest.approx(4 * (6e12 * density) ** 2, rel=1e-9)
    assert other["ring"] == pytest.approx(one["ring"], rel=1e-9)
    assert one["tail"] == pytest.approx(4 * (4e12 * density) ** 2, rel=1e-9)


def test_ring_rates_of_a_flat_ring_without_cell_zero_tail_fail():
    points = flat_points("p0", "tail")
    for point in points.values():
        for _, found in point.values():
            found.pop("m.xring.x0.msky130_fd_pr__nfet_01v8", None)
    phase = numpy.arange(32) / 32
    with pytest.raises(isf.IsfError, match="tail device"):
        isf.ring_rates(points, {"p0": (phase, phase), "tail": (phase, phase)}, numpy.arange(4) / 4, 8e8,
                       isf.ring_nets(FLAT))


def test_decks_name_the_tail_as_the_netlist_does():
    frozen = [dict.fromkeys(isf.RING_NODES + [f"xring.xs{stage}_tail" for stage in range(4)], 0.5)]
    deck = isf.noise_deck(0.9, 3, frozen, isf.ring_nets(FLAT))
    assert "vfz8  xring.xs0_tail 0" in deck and "xs0.tail" not in deck
    nodes = isf.kicked_nodes(isf.ring_nets(NESTED))
    assert "ikick_tail  0 xring.xs0.tail  pwl(" in isf.transient_deck(nodes, "tail", 0.9, 3, PERIOD, CHARGE, ["v(p0)"])
    with pytest.raises(isf.IsfError, match="names no net"):
        isf.transient_deck(isf.NODES, "p0", 0.9, 3, PERIOD, CHARGE, ["v(p0)"])
    with pytest.raises(isf.IsfError, match="no kicked node"):
        isf.transient_deck(nodes, "p1", 0.9, 3, PERIOD, CHARGE, ["v(p0)"])


def deck_sources(deck):
    """({source: (times, levels)}, stop) of the kick sources and .tran line of a transient deck."""
    sources = {}
    for name, points in re.findall(r"(?m)^(ikick_\w+)\s+0 \S+\s+pwl\(([^)]*)\)", deck):
        values = numpy.array(points.split(), dtype=float).reshape(-1, 2)
        sources[name] = (values[:, 0], values[:, 1])
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+)", deck)[1])
    return sources, stop


def test_kicked_and_clean_decks_share_breakpoints():
    nodes = isf.kicked_nodes(isf.ring_nets(FLAT))
    clean, clean_stop = deck_sources(isf.transient_deck(nodes, None, 0.9, 3, PERIOD, 0.0, ["v(p0)"]))
    plan = isf.schedule(nodes, PERIOD)
    assert sorted(clean) == ["ikick_p0", "ikick_tail", "ikick_tg"]
    assert clean_stop == pytest.approx(max(stop for _, stop in plan.values()), rel=1e-3)
    assert all((levels == 0).all() for _, levels in clean.values())
    for node in nodes:
        kicked, stop = deck_sources(isf.transient_deck(nodes, node.name, 0.9, 3, PERIOD, node.charge, ["v(p0)"]))
        assert stop == pytest.approx(plan[node.name][1], rel=1e-3) and stop <= clean_stop
        assert sorted(kicked) == sorted(clean)
        for name, (times, levels) in kicked.items():
            assert times.tolist() == clean[name][0].tolist()
            assert (levels != 0).any() == (name == f"ikick_{node.name}")
        times, levels = kicked[f"ikick_{node.name}"]
        assert numpy.trapezoid(levels, times) == pytest.approx(isf.KICKS * node.charge, rel=1e-6)


def test_node_schedules_and_stops():
    plan = isf.schedule(isf.NODES, PERIOD)
    for node in isf.NODES:
        kicks, stop = plan[node.name]
        assert kicks[0] == pytest.approx(isf.SETTLE_S)
        assert kicks[-1] == pytest.approx(isf.SETTLE_S + 31 * (node.spacing + 1 / 32) * PERIOD)
        assert stop == pytest.approx(kicks[-1] + node.tail * PERIOD)


def test_clean_deck_saves_each_vector_once():
    nets = isf.ring_nets(FLAT)
    every = ["v(p0)", "v(n0)"] + [f"v({net})" for net in isf.frozen_nets(nets)]
    deck = isf.transient_deck(isf.kicked_nodes(nets), None, 0.9, 3, PERIOD, 0.0, every)
    saved = re.search(r"(?m)^save (.*)$", deck)[1].split()
    assert len(saved) == len(set(saved)) == 12
    assert saved[:2] == ["v(p0)", "v(n0)"] and "v(xring.xs3_tail)" in saved
    assert re.search(r"(?m)^wrdata waves.txt (.*)$", deck)[1].split() == saved


# -----------------------------------------------------------------------------
# Integral and spectra
# -----------------------------------------------------------------------------
def test_jitter_of_flat_phase_noise():
    offsets = numpy.logspace(3, 8, 51)
    s_phi = numpy.full(offsets.size, 2e-10)
    expected = math.sqrt(2e-10 * (25e6 - 1e4)) / (2 * math.pi * 800e6) * 1e12
    assert isf.dbc(s_phi[0]) == pytest.approx(-100.0)
    assert isf.jitter_ps(offsets, s_phi, 800e6) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(14.07, abs=0.01)


def test_jitter_of_one_over_f_squared():
    offsets = numpy.logspace(3, 8, 11)
    s_phi = 1e3 / offsets ** 2
    expected = math.sqrt(1e3 * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * 500e6) * 1e12
    assert isf.jitter_ps(offsets, s_phi, 500e6) == pytest.approx(expected, rel=1e-4)


def test_jitter_short_or_bad_spectrum_fails():
    offsets = numpy.logspace(5, 8, 11)
    with pytest.raises(isf.IsfError, match="span"):
        isf.jitter_ps(offsets, numpy.ones(11), 8e8)
    offsets = numpy.logspace(3, 8, 11)
    with pytest.raises(isf.IsfError, match="negative"):
        isf.jitter_ps(offsets, -numpy.ones(11), 8e8)
    with pytest.raises(isf.IsfError, match="negative"):
        isf.jitter_ps(offsets, numpy.full(11, numpy.nan), 8e8)
    with pytest.raises(isf.IsfError, match="rise"):
        isf.jitter_ps(offsets[::-1], numpy.ones(11), 8e8)


def test_phase_spectrum_of_white_rate():
    assert isf.phase_spectrum(4 * math.pi ** 2, 1e3) == pytest.approx(1e-6)


def test_loglog_negative_noise_fails():
    with pytest.raises(ValueError, match="negative"):
        measure.loglog([1, 10], [1e-12, -1e-12], [5])


# -----------------------------------------------------------------------------
# Loop shaping
# -----------------------------------------------------------------------------
def test_shaping_with_the_model_loop():
    params = model.Params.typical()
    band, vctrl = isf.lock_point(params, 16)
    offsets = numpy.array([1e4, 1e8])
    open_loop, _ = isf.continuous(params, 16, 0, band, vctrl, offsets)
    icp = numpy.mean(params.pump(0))
    loop = isf.shaped({"ring": numpy.ones(2)}, {"pump": numpy.ones(2)}, open_loop, 16, icp)
    assert loop["ring"][0] < 1e-3
    assert loop["ring"][1] == pytest.approx(1.0, rel=0.05)
    assert loop["pump"][0] == pytest.approx((2 * math.pi * 16 / icp) ** 2, rel=0.01)
    assert loop["pump"][1] < 1e-3 * loop["pump"][0]


def test_lock_point_from_typical_tuning():
    params = model.Params.typical()
    band, vctrl = isf.lock_point(params, 16)
    assert 0.3 * params.vdd < vctrl < 0.7 * params.vdd
    assert float(params.curves[band](vctrl)) == pytest.approx(800e6, rel=0.02)


def test_loop_currents_take_the_pump_duty():
    frequency = numpy.array([1e3, 1e9])
    off = (frequency, {"m.xcp.xmn0.mx": numpy.full(2, 1e-13), "r.xlpf.xr.rbody": numpy.full(2, 2e-12)})
    on = (frequency, {"m.xcp.xmn0.mx": numpy.full(2, 1e-11), "r.xlpf.xr.rbody": numpy.full(2, 2e-12)})
    currents = isf.loop_currents(off, on, 0.01, numpy.array([1e5]))
    assert currents["pump"] == pytest.approx([0.99 * 1e-26 + 0.01 * 1e-22])
    assert currents["filter"] == pytest.approx([4e-24])
    with pytest.raises(isf.IsfError, match="duty"):
        isf.loop_currents(off, on, 1.5)


# -----------------------------------------------------------------------------
# Noise files
# -----------------------------------------------------------------------------
NAMES = ["frequency", "inoise_spectrum", "onoise.m.xring.xs0.xtl.msky130_fd_pr__nfet_01v8",
         "onoise.m.xring.xs0.xtl.msky130_fd_pr__nfet_01v8.1overf", "onoise_r.xv2i.xrf.rbody",
         "onoise_r.xv2i.xrf.rbody_thermal", "onoise_spectrum"]
ROWS = [[1e3, math.inf, 3e-11, 2.9e-11, 1e-12, 1e-12, 4e-11], [1e6, math.inf, 4e-12, 1e-12, 1e-12, 1e-12, 5e-12]]


def test_read_noise_file(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NAMES, ROWS))
    frequency, devices = isf.device_noise(measure.read_raw(path))
    assert list(frequency) == [1e3, 1e6]
    assert sorted(devices) == ["m.xring.xs0.xtl.msky130_fd_pr__nfet_01v8", "r.xv2i.xrf.rbody"]
    assert devices["m.xring.xs0.xtl.msky130_fd_pr__nfet_01v8"] == pytest.approx([3e-11, 4e-12])
    assert measure.instance("m.xring.xs0.xtl.msky130_fd_pr__nfet_01v8") == "xring.xs0.xtl."
    assert measure.instance("r.xv2i.xrf.rbody") == "xv2i.xrf."


def test_noise_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_raw(tmp_path / "absent.raw")
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NAMES, ROWS, plot="constants"))
    with pytest.raises(ValueError, match="plot"):
        measure.read_raw(path)
    path.write_text(raw_text(NAMES, ROWS).replace("4.000000000e-12", "4.0e-1x"))
    with pytest.raises(ValueError, match="not a number"):
        measure.read_raw(path)
    path.write_text(raw_text(NAMES, ROWS)[:-40])
    with pytest.raises(ValueError, match="numbers for"):
        measure.read_raw(path)
    path.write_text("no rawfile here\n")
    with pytest.raises(ValueError, match="not an ASCII rawfile"):
        measure.read_raw(path)


def test_negative_device_noise_fails(tmp_path):
    rows = [list(row) for row in ROWS]
    rows[1][2] = -1e-12
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NAMES, rows))
    with pytest.raises(isf.IsfError, match="negative"):
        isf.device_noise(measure.read_raw(path))
