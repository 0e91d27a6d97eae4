# -----------------------------------------------------------------------------
# test_edge_noise.py : known answers of the divider and detector edge noise
# -----------------------------------------------------------------------------
import math

import numpy
import pytest

from glostrobe import edge_noise, isf, measure
from test_isf import raw_text

FREF = 50e6
OFFSETS = isf.OFFSETS


def ramp_waves(edges, slopes, vdd=1.8, step=1e-12, stop=3e-9):
    """Waves of nodes that each rise through vdd/2 once, at the given time and slope."""
    time = numpy.arange(0, stop, step)
    waves = {"time": time}
    for k, (edge, slope) in enumerate(zip(edges, slopes)):
        waves[f"v(n{k})"] = numpy.clip(vdd / 2 + slope * (time - edge), 0, vdd)
    return waves


# -----------------------------------------------------------------------------
# Timing density and sampling
# -----------------------------------------------------------------------------
def test_timing_density_known_answer_and_factor_of_two():
    density = edge_noise.timing_density([1e-12], 0.9, 1e10, 1e-4)
    assert density[0] == pytest.approx(9e-19, rel=1e-12)
    assert edge_noise.timing_density([2e-12], 0.9, 1e10, 1e-4)[0] == pytest.approx(2 * density[0], rel=1e-12)
    assert edge_noise.timing_density([1e-12], 0.9, 2e10, 1e-4)[0] == pytest.approx(density[0] / 2, rel=1e-12)
    assert edge_noise.timing_density([1e-12], 0.9, 1e10, 2e-4)[0] == pytest.approx(density[0] / 2, rel=1e-12)


@pytest.mark.parametrize("current, half, slope, switching", [([-1e-12], 0.9, 1e10, 1e-4), ([math.nan], 0.9, 1e10, 1e-4),
                                                             ([1e-12], 0.9, 0.0, 1e-4), ([1e-12], 0.9, 1e10, -1e-4)])
def test_timing_density_bad_input_fails(current, half, slope, switching):
    with pytest.raises(edge_noise.EdgeNoiseError):
        edge_noise.timing_density(current, half, slope, switching)


def test_sampled_white_floor_folds_by_the_window():
    frequency = numpy.logspace(3, 9, 31)
    density = numpy.full(frequency.size, 1e-18)
    window = 100e-12
    spectrum = edge_noise.sampled(frequency, density, window, FREF, OFFSETS)
    expected = 1e-36 * (1 / (2 * window)) / (FREF / 2)
    assert spectrum == pytest.approx(numpy.full(OFFSETS.size, expected), rel=1e-9)
    assert edge_noise.sampled(frequency, density, window / 2, FREF, OFFSETS)[0] == pytest.approx(2 * expected, rel=1e-9)


def test_sampled_flicker_stays_where_it_is():
    frequency = numpy.logspace(3, 9, 31)
    floor = 1e-36
    power = floor * (1 + 1e6 / frequency)
    spectrum = edge_noise.sampled(frequency, numpy.sqrt(power), 100e-12, FREF, [1e4, 1e5])
    folded = floor * (1 / 200e-12) / (FREF / 2)
    assert spectrum - folded == pytest.approx([floor * 1e2, floor * 1e1], rel=1e-3)


@pytest.mark.parametrize("frequency, density", [([1e3], [1e-18]), ([1e4, 1e3], [1e-18, 1e-18]),
                                                ([1e3, 1e4], [1e-18, math.inf]), ([1e3, 1e4], [1e-18])])
def test_sampled_garbled_input_fails(frequency, density):
    with pytest.raises(edge_noise.EdgeNoiseError):
        edge_noise.sampled(frequency, density, 100e-12, FREF, OFFSETS)


# -----------------------------------------------------------------------------
# Edges along a path
# -----------------------------------------------------------------------------
def test_path_edges_walk_back_from_the_final_edge():
    edges, slopes = [1.0e-9, 1.1e-9, 1.25e-9], [1e10, 2e10, 5e9]
    waves = ramp_waves(edges, slopes)
    found = edge_noise.path_edges(waves, ["n0", "n1", "n2"], 1.25e-9)
    assert [when for when, _, _ in found] == pytest.approx(edges, abs=1e-13)
    assert [slope for _, slope, _ in found] == pytest.approx(slopes, rel=1e-3)
    assert [half for _, _, half in found] == pytest.approx([0.9] * 3, rel=1e-9)


def test_path_edges_pick_the_nearest_edge():
    waves = ramp_waves([1.0e-9, 1.2e-9], [1e10, 1e10])
    time = waves["time"]
    clock = numpy.where((time % 1.25e-9) < 0.625e-9, 1.8, 0.0)
    waves["v(clock)"] = numpy.convolve(clock, numpy.ones(20) / 20, mode="same")
    found = edge_noise.path_edges(waves, ["clock", "n1"], 1.2e-9)
    assert found[0][0] == pytest.approx(1.25e-9, abs=15e-12)


@pytest.mark.parametrize("change", ["missing", "nan", "far"])
def test_path_edges_garbled_input_fails(change):
    waves = ramp_waves([1.0e-9, 1.1e-9], [1e10, 1e10])
    if change == "missing":
        del waves["v(n0)"]
    elif change == "nan":
        waves["v(n0)"][5] = math.nan
    else:
        waves["v(n0)"] = ramp_waves([2.5e-9], [1e10])["v(n0)"]
    with pytest.raises(edge_noise.EdgeNoiseError):
        edge_noise.path_edges(waves, ["n0", "n1"], 1.1e-9)


# -----------------------------------------------------------------------------
# Netlist and noise files
# -----------------------------------------------------------------------------
NETLIST = """
.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
.subckt stage in out vdd vss
xa in mid vdd vss inv
xs out mid s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xt s in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def test_flat_devices_and_held_nets_leave_stack_nodes_free():
    devices = edge_noise.flat_devices(NETLIST, [("xd", ["ph0", "q", "vdd_div", "0"], "stage")])
    names = [path for path, _, _ in devices]
    assert names == ["xd.xa.xn", "xd.xa.xp", "xd.xs", "xd.xt"]
    assert devices[2][1] == ["q", "xd.mid", "xd.s", "0"]
    assert edge_noise.held_nets(devices) == ["ph0", "xd.mid"]


def test_flat_devices_wrong_port_count_fails():
    with pytest.raises(edge_noise.EdgeNoiseError):
        edge_noise.flat_devices(NETLIST, [("xd", ["ph0", "q", "vdd_div"], "stage")])
    with pytest.raises(edge_noise.EdgeNoiseError):
        edge_noise.flat_devices(NETLIST, [("xd", ["ph0", "q", "vdd_div", "0"], "missing")])


def test_node_noise_sums_power_by_source(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise.m.xdiv2.xn1.msky130_fd_pr__nfet_01v8",
             "onoise.m.xdiv2.xn1.msky130_fd_pr__nfet_01v8.1overf", "onoise.m.xdiv58.xfb.x3.msky130_fd_pr__nfet_01v8",
             "onoise.m.xpfd.xup2n.msky130_fd_pr__nfet_01v8", "onoise.m.xcp.xswno.msky130_fd_pr__nfet_01v8",
             "onoise_spectrum"]
    rows = [[1e3, 0, 3e-12, 2e-12, 4e-12, 1e-12, 9e-12, 1e-11], [1e6, 0, 3e-12, 2e-12, 4e-12, 2e-12, 9e-12, 1e-11]]
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(names, rows))
    frequency, power = edge_noise.node_noise(measure.read_raw(path))
    assert list(frequency) == [1e3, 1e6]
    assert power["dividers"] == pytest.approx([25e-24, 25e-24], rel=1e-6)
    assert power["detector"] == pytest.approx([1e-24, 4e-24], rel=1e-6)


def test_node_noise_without_chain_devices_or_with_negative_noise_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(["frequency", "onoise.m.xcp.xswno.msky130_fd_pr__nfet_01v8"], [[1e3, 1e-12], [1e6, 1e-12]]))
    with pytest.raises(edge_noise.EdgeNoiseError):
        edge_noise.node_noise(measure.read_raw(path))
    path.write_text(raw_text(["frequency", "onoise.m.xpfd.xup2n.msky130_fd_pr__nfet_01v8"], [[1e3, -1e-12], [1e6, 1e-12]]))
    with pytest.raises(edge_noise.EdgeNoiseError):
        edge_noise.node_noise(measure.read_raw(path))


# -----------------------------------------------------------------------------
# Loop shaping
# -----------------------------------------------------------------------------
def test_edge_shaped_passes_low_offsets_as_reference_noise():
    open_loop = numpy.array([1e6, 1.0, 1e-6])
    timing = {"detector": numpy.full(3, 1e-30)}
    shaped = isf.edge_shaped(timing, open_loop, 800e6)["detector"]
    carrier = (2 * math.pi * 800e6) ** 2 * 1e-30
    assert shaped == pytest.approx([carrier, carrier / 4, carrier * 1e-12], rel=1e-5)
