# -----------------------------------------------------------------------------
# loop.py : the whole-loop transistor run and its figures
# -----------------------------------------------------------------------------
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from glostrobe import measure, ring, spice

FREF = 50e6
PERIOD = 1 / FREF
PHASE_STEP = 0.5e-9
STOP = 1.2e-6
SETTLE_CYCLES = 20
OPEN_STOP = 80e-9
OPEN_MEASURE = 35e-9
PRESET_STEPS = 2

# Pump setting by divide ratio (isel1, isel0): first cut until the model fills the register table
PUMP_SETTING = {10: (0, 0), 12: (0, 0), 14: (0, 0), 16: (0, 0)}
DIVIDER_SETTING = {10: (0, 0), 12: (0, 1), 14: (1, 0), 16: (1, 1)}


@dataclass
class Preset:
    ndiv: int
    band: int
    vctrl: float


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def reference_pwl(edges, vdd, stop, rise=100e-12):
    """A 50 % clock whose rising edges fall at `edges`, as PWL points."""
    points = [(0.0, 0.0)]
    for edge in edges:
        for when, level in ((edge - rise / 2, 0.0), (edge + rise / 2, vdd),
                            (edge + PERIOD / 2 - rise / 2, vdd), (edge + PERIOD / 2 + rise / 2, 0.0)):
            if when > points[-1][0] and when < stop:
                points.append((when, level))
    return " ".join(f"{when * 1e9:.4f}n {level:g}" for when, level in points)


def deck(preset, vdd, ref_edges, stop, enable, waves):
    """The whole transistor deck: glostrobe with bench sources, one corner's models."""
    b = [(preset.band >> bit) & 1 for bit in range(4)]
    m1, m0 = DIVIDER_SETTING[preset.ndiv]
    i1, i0 = PUMP_SETTING[preset.ndiv]
    level = {0: "0", 1: "{vdd}"}
    # The detector stays reset until just before the first reference edge, as the sequencer's
    # close_loop would hold it; flops that power up set would otherwise pump for a whole cycle.
    if enable and ref_edges:
        close = ref_edges[0] - 5e-9
        en = f"pwl(0 0 {close * 1e9:.3f}n 0 {close * 1e9 + 0.1:.3f}n {{vdd}})"
    else:
        en = "0"
    return f"""glostrobe whole loop on transistors, N = {preset.ndiv}
.include header.spice
.include cells.spice
.include kit.spice
.include spice/pll.sp
.include spice/glostrobe.sp

* supplies
vip     vdd_ip   0  {{vdd}}
vbench  vdd_tb   0  {{vdd}}

* reference through a kit buffer and 50 Ohm
vclk    clk_src  0  pwl({reference_pwl(ref_edges, vdd, stop)})
xdrv    clk_src  0 0 vdd_tb vdd_tb clk_drv  sky130_fd_sc_hd__buf_2
rsrc    clk_drv  ref_clk  50

* bias reference, 20 uA with a 1 MOhm shunt
ibias   vdd_ip   ibias  20u
rshunt  ibias    0      1meg

* controls
vrst    rst_n    0  pwl(0 0 1n 0 1.1n {{vdd}})
ven     en       0  {en}
vhold   hold     0  0
vsel0   sel0     0  0
vsel1   sel1     0  0
visel0  isel0    0  {level[i0]}
visel1  isel1    0  {level[i1]}
vm0     m0       0  {level[m0]}
vm1     m1       0  {level[m1]}
vb0     b0       0  {level[b[0]]}
vb1     b1       0  {level[b[1]]}
vb2     b2       0  {level[b[2]]}
vb3     b3       0  {level[b[3]]}
vdq     dq       0  0

xtop ref_clk en hold sel0 sel1 isel0 isel1 b0 b1 b2 b3 m0 m1 rst_n ibias dq
+    wide wide_fb fb q0 q1 q2 q3 q4 q5 q6 q7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_ip 0 glostrobe

* preset control voltage, and a small differential kick near the ring's common mode to start it
.ic v(xtop.xpll.vctrl)={preset.vctrl:.4f} v(xtop.xpll.vzero)={preset.vctrl:.4f}
.ic v(xtop.xpll.p0)={0.63 * vdd + 0.05:.3f} v(xtop.xpll.n0)={0.63 * vdd - 0.05:.3f}

* 50 steps a cycle at 800 MHz; KLU is about an eighth faster here than the default solver
.options klu
.tran 5p {stop * 1e9:.2f}n 0 25p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(waves)}
run
wrdata waves.txt {" ".join(waves)}
rusage all
.endc
.end
"""


WAVES = ["v(ref_clk)", "v(fb)", "v(xtop.xpll.vctrl)", *(f"v(ph{k})" for k in range(8)), "i(vip)"]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def choose(folder, ndiv, vdd):
    """Band and a first vctrl for the target from a short ring run at this corner."""
    window = [round(vdd * share, 4) for share in (0.30, 0.50, 0.70)]
    table = ring.tuning(Path(folder) / "ring", range(16), window)
    band, vctrl = ring.pick(table, FREF * ndiv / 1e6, vdd)
    slope = ring.kvco_mid(table, band, vdd) * 1e6
    return Preset(ndiv, band, vctrl), slope


def open_loop(folder, preset, vdd, stop=OPEN_STOP):
    """The whole deck with the detector held off: output frequency and feedback edges."""
    text = deck(preset, vdd, [], stop, enable=0, waves=["v(fb)", "v(ph0)"])
    spice.run(text, folder, "open")
    waves = measure.read_wrdata(Path(folder) / "waves.txt")
    fb = measure.crossings(waves["time"], waves["v(fb)"], vdd / 2, "rise")
    out = measure.crossings(waves["time"], waves["v(ph0)"], vdd / 2, "rise")
    out = out[out > stop - OPEN_MEASURE]
    if len(fb) < 1 or len(out) < 8:
        raise spice.SimulationError(f"the open-loop run gave {len(fb)} feedback and {len(out)} output edges")
    return (len(out) - 1) / (out[-1] - out[0]), fb


def preset_vctrl(folder, preset, vdd, slope):
    """Secant steps of the open-loop deck onto the target frequency.

    The filter's large capacitor starts at the preset, and each millivolt it is off costs a slow
    tail of about 30 ps of phase error through the zero, so the preset comes from the loop's own
    deck and loads rather than from the ring bench.
    """
    target = FREF * preset.ndiv
    points = []
    for step in range(PRESET_STEPS):
        frequency, fb = open_loop(Path(folder) / f"open{step}", preset, vdd)
        points.append((preset.vctrl, frequency))
        if len(points) == 1:
            vctrl = preset.vctrl - (frequency - target) / slope
        else:
            (v0, f0), (v1, f1) = points[-2:]
            vctrl = v1 - (f1 - target) * (v1 - v0) / (f1 - f0)
        preset = Preset(preset.ndiv, preset.band, vctrl)
    return preset, fb, points


def settle(folder, preset, vdd, fb):
    """The closed-loop run from the preset with a reference phase step."""
    edges = [fb[0] - PHASE_STEP + k * PERIOD for k in range(int(STOP / PERIOD) + 1)]
    started = _child_seconds()
    log = spice.run(deck(preset, vdd, edges, STOP, enable=1, waves=WAVES), folder, "loop")
    used = _child_seconds() - started
    waves = measure.read_wrdata(Path(folder) / "waves.txt")
    return waves, log, used


def _child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figures(waves, vdd, ndiv):
    """phase error, spur, duty and power over the last reference cycles."""
    t = waves["time"]
    stop = t[-1]
    start = stop - SETTLE_CYCLES * PERIOD
    ref = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise")
    fb = measure.crossings(t, waves["v(fb)"], vdd / 2, "rise")
    phase_peak, series = measure.phase_error_ps(ref[ref < stop - PERIOD / 2], fb, PERIOD, SETTLE_CYCLES)
    out = measure.crossings(t, waves["v(ph0)"], vdd / 2, "rise")
    duties = [measure.duty_pct(t, waves[f"v(ph{k})"], vdd / 2, start, stop) for k in range(8)]
    low, high = measure.duty_extremes(duties)
    return {
        "phase_err_ps": phase_peak,
        "spur_dbc": measure.spur_dbc(out, FREF, start, stop),
        "duty_min_pct": low,
        "duty_max_pct": high,
        "power_mw": measure.power_mw(t, waves["i(vip)"], vdd, start, stop),
        "fout_mhz": (len(out[(out >= start) & (out < stop)]) - 1) / (out[out < stop][-1] - out[out >= start][0]) / 1e6,
    }
