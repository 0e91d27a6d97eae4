# -----------------------------------------------------------------------------
# offset.py : static offset of the detector and pump
# -----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy

from glostrobe import loop, measure, spice

PERIOD = loop.PERIOD
OSCILLATOR_PERIOD = PERIOD / 16
PRESTOP = 12e-9
REFERENCE_PROBES = (2e-9,)
CHARGE_BEFORE = 8e-9
CHARGE_AFTER = 12e-9

OPTIONS = """* Tight reltol holds the zero-charge offset to a fraction of a ps; 3e-4 moved it 0.1 ps
* and 1e-3 by 2 ps. minbreak merges PWL corners closer than 10 fs.
.option klu reltol=1e-4 trtol=2 minbreak=1e-14"""
MAX_STEP = "50p"

# fb minus ref, in ps; wide enough to bracket every corner and crossing
SWEEP_PS = (-120.0, -60.0, -20.0, 20.0, 60.0)

# isel (isel1, isel0): 0 is 68 uA, 1 is 85 uA, 2 and 3 are 102 uA
PUMP_BITS = {0: (0, 0), 1: (0, 1), 2: (1, 0), 3: (1, 1)}


# -----------------------------------------------------------------------------
# Zero crossing
# -----------------------------------------------------------------------------
def zero_crossing(offsets, charges):
    """The offset where the net charge crosses zero, by linear interpolation.

    The points are sorted by offset first. Exactly one sign change must be present;
    none, or more than one, raises ValueError.
    """
    offsets = numpy.asarray(offsets, dtype=float)
    charges = numpy.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise ValueError(f"offsets and charges must be 1-D of one length, at least 2: {offsets.shape} {charges.shape}")
    if not (numpy.isfinite(offsets).all() and numpy.isfinite(charges).all()):
        raise ValueError("offsets or charges hold NaN or infinity")
    order = numpy.argsort(offsets, kind="stable")
    offsets, charges = offsets[order], charges[order]
    if (numpy.diff(offsets) == 0).any():
        raise ValueError("two points share one offset")

    signs = numpy.sign(charges)
    if (signs == 0).any():
        zeros = offsets[signs == 0]
        if zeros.size > 1:
            raise ValueError(f"the charge is zero at {zeros.size} offsets")
        return float(zeros[0])
    changes = numpy.flatnonzero(signs[:-1] != signs[1:])
    if changes.size == 0:
        raise ValueError(f"the charge keeps one sign over {offsets[0]:g} to {offsets[-1]:g}: no bracket")
    if changes.size > 1:
        raise ValueError(f"the charge changes sign {changes.size} times: the crossing is undecided")
    k = changes[0]
    return float(offsets[k] - charges[k] * (offsets[k + 1] - offsets[k]) / (charges[k + 1] - charges[k]))


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def deck(vdd, vctrl, isel, ref_edges, stop, close=None, cycles=(), extra=""):
    """Detector, pump, filter and hold source between the loop's real clock drivers.

    ref_edges are the reference's rising edges at the source, and en rises at close (never
    when close is None). Each entry of cycles is a reference edge around which the offset
    and the pump charge of one cycle are measured; without cycles the feedback is written out.
    """
    isel1, isel0 = PUMP_BITS[isel]
    level = {0: "0", 1: f"{vdd:g}"}
    if close is None:
        en = "0"
    else:
        en = f"pwl(0 0 {close * 1e9:.3f}n 0 {close * 1e9 + 0.1:.3f}n {vdd:g})"
    oscillator = (f"pulse(0 {vdd:g} 0.5n 50p 50p "
                  f"{OSCILLATOR_PERIOD * 5e8 - 0.05:.4f}n {OSCILLATOR_PERIOD * 1e9:.4f}n)")

    measures = []
    for k, edge in enumerate(cycles):
        start, begin, end = edge - 2e-9, edge - CHARGE_BEFORE, edge + CHARGE_AFTER
        measures += [f"meas tran tref{k} when v(ref)={vdd / 2:g} rise=1 td={start * 1e9:.4f}n",
                     f"meas tran tfb{k} when v(fb)={vdd / 2:g} rise=1 td={start * 1e9:.4f}n",
                     f"meas tran charge{k} integ i(vq) from={begin * 1e9:.4f}n to={end * 1e9:.4f}n"]
    if not cycles:
        measures += ["set wr_singlescale", "set wr_vecnames", "wrdata feedback.txt v(fb) v(ref)"]
    body = "\n".join(measures) + extra

    return f"""static offset bench: detector and pump between the loop's clock drivers
.include header.spice
.include cells.spice
.include kit.spice

* supplies
vip      vdd_ip   0  {vdd:g}
vbench   vdd_tb   0  {vdd:g}

* reference through a kit buffer and 50 Ohm, as in the loop deck
vclk     clk_src  0  pwl({loop.reference_pwl(ref_edges, vdd, stop)})
xdrv     clk_src  0 0 vdd_tb vdd_tb clk_drv  sky130_fd_sc_hd__buf_2
rsrc     clk_drv  ref  50

* divider at N = 16 from an 800 MHz clock that stands in for ph0
vosc     osc_src  0  {oscillator}
xosc     osc_src  0 0 vdd_tb vdd_tb ph0  sky130_fd_sc_hd__buf_2
vrst     rst_n    0  pwl(0 0 1n 0 1.1n {vdd:g})
xdiv2    ph0 half vdd_ip 0                              div2
xdiv58   half vdd_ip vdd_ip rst_n fb vdd_ip 0           div58

* the logic's clock-tree inputs on ref and fb, its synchroniser inputs on the flags
xlogref  ref      0 0 vdd_tb vdd_tb logref   sky130_fd_sc_hd__clkbuf_1
xlogfb   fb       0 0 vdd_tb vdd_tb logfb    sky130_fd_sc_hd__clkbuf_1
xlogw    wide     0 0 vdd_tb vdd_tb logw     sky130_fd_sc_hd__inv_1
xlogwfb  wide_fb  0 0 vdd_tb vdd_tb logwfb   sky130_fd_sc_hd__inv_1

* detector, pump at its setting, filter and idle hold source
ven      en       0  {en}
visel0   isel0    0  {level[isel0]}
visel1   isel1    0  {level[isel1]}
xpfd     ref fb en up upb dn dnb wide wide_fb vdd_ip 0  pfd
xcp      up upb dn dnb isel0 isel1 pump vdd_ip 0        cp
vq       pump vctrl 0
xlpf     vctrl vzero 0                                  lpf
xhold    0 0 0 vctrl vzero vdd_ip 0                     vhold

* wire estimates of the loop
cw_vctrl vctrl  0  20f
cw_vzero vzero  0  20f
cw_up    up     0  5f
cw_upb   upb    0  5f
cw_dn    dn     0  5f
cw_dnb   dnb    0  5f
cw_half  half   0  5f
cw_fb    fb     0  10f

.ic v(vctrl)={vctrl:.4f} v(vzero)={vctrl:.4f}
{OPTIONS}
.tran 5p {stop * 1e9:.3f}n 0 {MAX_STEP}
.control
set num_threads=1
run
{body}
.endc
.end
"""


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def _prepare(folder, corner):
    """Run folder on signoff's header and netlist, or on the given corner by hand."""
    text = deck(1.8, 0.9, 0, list(REFERENCE_PROBES), PRESTOP)
    if isinstance(corner, spice.Corner):
        spice.prepare(folder, "tt", text)
        (Path(folder) / "header.spice").write_text(spice.header(corner))
        return corner
    return spice.prepare(folder, corner, text)


def _value(values, name):
    if name not in values:
        raise spice.SimulationError(f"the offset run printed no {name}")
    return values[name]


def feedback_edges(folder, vdd, vctrl, isel=0, corner=None):
    """First feedback edge of the detector-off run, and the reference driver's delay.

    The divider leaves reset at 1.1 ns and gives its first edge near 8.5 ns; later edges
    follow every 20 ns, as the sweep run's own measured offsets confirm.
    """
    _prepare(folder, corner)
    spice.run(deck(vdd, vctrl, isel, list(REFERENCE_PROBES), PRESTOP), folder, "feedback")
    waves = measure.read_wrdata(Path(folder) / "feedback.txt")
    fb = measure.crossings(waves["time"], waves["v(fb)"], vdd / 2, "rise")
    ref = measure.crossings(waves["time"], waves["v(ref)"], vdd / 2, "rise")
    if ref.size != len(REFERENCE_PROBES):
        raise spice.SimulationError(f"the detector-off run gave {ref.size} reference edges, not {len(REFERENCE_PROBES)}")
    if fb.size != 1:
        raise spice.SimulationError(f"the detector-off run gave {fb.size} feedback edges, not 1")
    return float(fb[0]), float(numpy.mean(ref - numpy.array(REFERENCE_PROBES)))


def sweep(folder, vdd, vctrl, isel=0, corner=None, offsets_ps=SWEEP_PS):
    """Measured offsets (fb minus ref) in ps and net pump charge a cycle in fC."""
    folder = Path(folder)
    first, delay = feedback_edges(folder / "feedback", vdd, vctrl, isel, corner)
    _prepare(folder, corner)

    measured = [first + k * PERIOD - delay - offset * 1e-12 for k, offset in enumerate(offsets_ps)]
    early = [edge for edge in [first - delay - PERIOD] if edge > 1e-9]
    stop = measured[-1] + CHARGE_AFTER
    close = measured[0] - 5e-9

    log = spice.run(deck(vdd, vctrl, isel, early + measured, stop, close, measured), folder, "sweep")
    values = spice.measures(log)
    offsets, charges = [], []
    for k in range(len(measured)):
        offsets.append((_value(values, f"tfb{k}") - _value(values, f"tref{k}")) * 1e12)
        charges.append(_value(values, f"charge{k}") * 1e15)
    return numpy.array(offsets), numpy.array(charges)


def static_offset_ps(folder, vdd, vctrl, isel=0, corner=None):
    """Edge offset (fb minus ref, ps) at which the net pump charge a cycle is zero.

    Under signoff the run uses its header and netlist; otherwise corner names one of
    spice.CORNERS or is a spice.Corner given by hand. A run that fails, or a sweep that
    does not bracket zero, raises.
    """
    offsets, charges = sweep(folder, vdd, vctrl, isel, corner)
    return zero_crossing(offsets, charges)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    from glostrobe import bench

    parser = argparse.ArgumentParser(description="Static offset of the detector and pump at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", type=bench.crossing, default=None,
                        help="a crossing given by hand, PROCESS,VDD,TEMP,RES,CAP; replaces --corner")
    parser.add_argument("--vctrl", type=float, default=None, help="default mid-rail")
    parser.add_argument("--isel", type=int, choices=sorted(PUMP_BITS), default=0)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)

    entry = args.at or spice.corner(args.corner)
    vctrl = args.vctrl if args.vctrl is not None else entry.vdd / 2
    folder = Path(args.out or spice.ROOT / "build" / "offset" / f"{entry.name}_{vctrl:.3f}_isel{args.isel}")
    try:
        offsets, charges = sweep(folder, entry.vdd, vctrl, args.isel, args.at or entry.name)
        zero = zero_crossing(offsets, charges)
    except (spice.SimulationError, ValueError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    for value, charge in zip(offsets, charges):
        print(f"# offset {value:8.2f} ps  charge {charge:8.3f} fC", file=sys.stderr)
    print(f"static_offset_ps = {zero:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
