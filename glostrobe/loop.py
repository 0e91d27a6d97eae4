# -----------------------------------------------------------------------------
# loop.py : loop presets, settling and transistor runs, figures
# -----------------------------------------------------------------------------
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from glostrobe import fit, measure, model, monitor, outputs, ring, spice

FREF = 50e6
PERIOD = 1 / FREF
PHASE_STEP = 0.5e-9
SETTLE_CYCLES = 20
SETTLE_TIME = 3e-6
LOCK_CYCLES = 10
STEP_CYCLES = 10
OPEN_STOP = 80e-9
OPEN_MEASURE = 35e-9
OPEN_REFERENCE = 10e-9
PRESET_STEPS = 2
SECANT_SPAN = 0.015
RESET_RELEASE = 0.03e-9

# The logic keeps the hold source on until it closes the loop, and the source pulls the preset
# vctrl towards mid-rail by about 2 mV a nanosecond. Two short reference pulses right after reset
# release clock the logic through its reset synchroniser, so it closes within half a nanosecond.
WAKE_EDGES = (0.1e-9, 0.3e-9)
WAKE_WIDTH = 0.1e-9
WAKE_RISE = 30e-12

DIVIDER_SETTING = {10: (0, 0), 12: (0, 1), 14: (1, 0), 16: (1, 1)}

# Loop filter capacitors, C1 on vzero and C2 on vctrl
FILTER_C1 = 68e-12
FILTER_C2 = 1.7e-12

# Logic outputs as d_cosim gives them, most significant bit first
LOGIC_INPUTS = ["ref_clk", "rst_n", "fb", "wide", "wide_fb", "cmp"]
LOGIC_OUTPUTS = ["hold", "sel1", "sel0", "en", "b3", "b2", "b1", "b0", "m1", "m0",
                 "isel1", "isel0", "lock", "lol", "cal_fail"]


REGISTERS = spice.ROOT / "rtl" / "regs.sv"


def pump_setting(ndiv, band):
    """(isel1, isel0) that the register block's pump table gives N at a band."""
    isel = model.read_table(REGISTERS.read_text())[(ndiv, band)]
    return isel >> 1, isel & 1


@dataclass
class Preset:
    ndiv: int
    band: int
    vctrl: float


@dataclass
class Oscillator:
    """The behavioural oscillator and dividers, fitted at one corner."""
    preset: Preset
    frequency: float
    slope: float
    corner_hz: float
    delay: float
    first_fb: float
    bands: dict


# -----------------------------------------------------------------------------
# Reference and logic
# -----------------------------------------------------------------------------
def reference_pwl(edges, vdd, stop, rise=100e-12, wake=False):
    """A 50 % clock whose rising edges fall at `edges`, as PWL points.

    With `wake` two short pulses come first. They clock the logic out of its reset
    synchroniser, and the logic closes the loop on the second pulse's falling edge.
    """
    points = [(0.0, 0.0)]
    if wake:
        for edge in WAKE_EDGES:
            points += [(edge - WAKE_RISE / 2, 0.0), (edge + WAKE_RISE / 2, vdd),
                       (edge + WAKE_WIDTH - WAKE_RISE / 2, vdd), (edge + WAKE_WIDTH + WAKE_RISE / 2, 0.0)]
        if edges and edges[0] - rise <= points[-1][0]:
            raise ValueError(f"the first compared reference edge at {edges[0]:.3g} s comes before the wake pulses end")
    for edge in edges:
        for when, level in ((edge - rise / 2, 0.0), (edge + rise / 2, vdd),
                            (edge + PERIOD / 2 - rise / 2, vdd), (edge + PERIOD / 2 + rise / 2, 0.0)):
            if when > points[-1][0] and when < stop:
                points.append((when, level))
    return " ".join(f"{when * 1e9:.4f}n {level:g}" for when, level in points)


def logic_sources(rtl):
    """The logic's SystemVerilog files; a missing glostrobe_ctrl fails."""
    rtl = Path(rtl).resolve()
    if not (rtl / "glostrobe_ctrl.sv").exists():
        raise spice.SimulationError(f"{rtl}/glostrobe_ctrl.sv is missing: the settling run needs the logic")
    return sorted(rtl.glob("*.sv"))


def compile_logic(folder, preset, rtl):
    """The co-simulated logic, built by Icarus in the run folder with the preset band and N."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    m1, m0 = DIVIDER_SETTING[preset.ndiv]
    command = ["iverilog", "-g2012", "-s", "ctrl_cosim",
               "-P", f"ctrl_cosim.BAND={preset.band}", "-P", f"ctrl_cosim.NSEL={2 * m1 + m0}",
               "-o", "ctrl", str(spice.ROOT / "benches/cosim/ctrl_cosim.sv"),
               *(str(path) for path in logic_sources(rtl))]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode or not (folder / "ctrl").exists():
        raise spice.SimulationError(f"iverilog exit {done.returncode}: {(done.stdout + done.stderr).strip()[:400]}")


def logic_lines():
    """Bridges and the d_cosim instance of the logic, with every delay and edge set; a source holds
    cmp low, as the idle comparator would (the loop's top holds no comparator)."""
    inputs = " ".join(f"d_{name}" for name in LOGIC_INPUTS)
    outputs = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    return f"""* logic through d_cosim
vcmp     cmp  0  0
alogin   [{" ".join(LOGIC_INPUTS)}] [{inputs}] logic_in
alogic   [{inputs}] [{outputs}] logic
alogout  [{outputs}] [{" ".join(LOGIC_OUTPUTS)}] logic_out
.model logic      d_cosim     simulation="ivlng" sim_args=["ctrl"] delay=10p
.model logic_in   adc_bridge  (in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)
.model logic_out  dac_bridge  (out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p)
"""


# -----------------------------------------------------------------------------
# Whole transistor deck
# -----------------------------------------------------------------------------
TOP_CELL = "glostrobe_monitor_filter"
TOP_CODES = "\n".join("+    " + " ".join(outputs.code_nodes(phase)) for phase in range(outputs.PHASES))
LOOP_TOP = monitor.top_with_part((spice.SPICE / "glostrobe.sp").read_text(), "monitor_filter")


def deck(preset, vdd, ref_edges, stop, enable, waves, logic=False, step=25e-12):
    """The whole transistor deck: glostrobe with bench sources or the logic, one corner's models."""
    b = [(preset.band >> bit) & 1 for bit in range(4)]
    m1, m0 = DIVIDER_SETTING[preset.ndiv]
    i1, i0 = pump_setting(preset.ndiv, preset.band)
    level = {0: "0", 1: "{vdd}"}
    # The detector stays reset until just before the first reference edge, as the sequencer's
    # close_loop would hold it; flops that power up set would otherwise pump for a whole cycle.
    if enable and ref_edges:
        close = ref_edges[0] - 5e-9
        en = f"pwl(0 0 {close * 1e9:.3f}n 0 {close * 1e9 + 0.1:.3f}n {{vdd}})"
    else:
        en = "0"
    if logic:
        controls = logic_lines()
    else:
        controls = f"""ven     en       0  {en}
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
"""
    return f"""glostrobe whole loop on transistors, N = {preset.ndiv}
.include header.spice
.include cells.spice
.include kit.spice
.include spice/pll.sp
.include spice/glostrobe.sp

* The top with its monitor's idle comparator and ladder left out: they touch no phase, took about a
* third of every time step, and their supply is added from the monitor's idle run (design notes, 5.15).
{LOOP_TOP}
* supplies
vip     vdd_ip   0  {{vdd}}
vbench  vdd_tb   0  {{vdd}}

* reference through a kit buffer and 50 Ohm
vclk    clk_src  0  pwl({reference_pwl(ref_edges, vdd, stop, wake=logic)})
xdrv    clk_src  0 0 vdd_tb vdd_tb clk_drv  sky130_fd_sc_hd__buf_2
rsrc    clk_drv  ref_clk  50

* bias reference, 20 uA with a 1 MOhm shunt
ibias   vdd_ip   ibias  20u
rshunt  ibias    0      1meg

* controls
vrst    rst_n    0  pwl(0 0 {RESET_RELEASE * 0.5e9:g}n 0 {RESET_RELEASE * 1e9:g}n {{vdd}})
* the runs start from preset codes and voltages, so no fast start
vfast   fast     0  0
vdq     dq       0  0
{controls}
* monitor idle: no phase selected, ladder off, comparator reset
vmsel0  msel0    0  0
vmsel1  msel1    0  0
vmsel2  msel2    0  0
vmsel3  msel3    0  0
vmsel4  msel4    0  0
vmsel5  msel5    0  0
vmsel6  msel6    0  0
vmsel7  msel7    0  0
vc0     c0       0  0
vc1     c1       0  0
vc2     c2       0  0
vc3     c3       0  0
vc4     c4       0  0
vmon_en mon_en   0  0
vcmpclk cmp_clk  0  0
* skew mode off, every trim at its reset code
vskew_en skew_en 0  0
vchop   chop     0  0
{outputs.code_sources([outputs.TRIM_RESET] * outputs.PHASES)}

xtop ref_clk en hold sel0 sel1 isel0 isel1 b0 b1 b2 b3 m0 m1 rst_n fast ibias dq
+    wide wide_fb fb q0 q1 q2 q3 q4 q5 q6 q7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+    msel0 msel1 msel2 msel3 msel4 msel5 msel6 msel7 c0 c1 c2 c3 c4 mon_en cmp_clk cmp skew_en chop
{TOP_CODES}
+    vdd_ip 0 {TOP_CELL}

* preset control voltage, and a small differential kick near the ring's common mode to start it
.ic v(xtop.xpll.vctrl)={preset.vctrl:.4f} v(xtop.xpll.vzero)={preset.vctrl:.4f}
.ic v(xtop.xpll.p0)={0.63 * vdd + 0.05:.3f} v(xtop.xpll.n0)={0.63 * vdd - 0.05:.3f}

* 50 steps a cycle at 800 MHz; KLU is about an eighth faster here than the default solver
.options klu
.tran 5p {stop * 1e9:.2f}n 0 {step * 1e12:g}p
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


WAVES = ["v(ref_clk)", "v(fb)", "v(xtop.xpll.vctrl)", "v(xtop.xpll.vzero)", *(f"v(ph{k})" for k in range(8)), "i(vip)"]
LOGIC_WAVES = ["v(en)", "v(hold)", "v(lock)"]


# -----------------------------------------------------------------------------
# Presets
# -----------------------------------------------------------------------------
def coarse_table(params):
    """{(band, vctrl): f_mhz} of the model fit's tuning at the points that every band shares."""
    shared = None
    for vctrls, _ in params.bands.values():
        points = {round(float(v), 4) for v in vctrls}
        shared = points if shared is None else shared & points
    table = {}
    for band, (vctrls, frequencies) in params.bands.items():
        for vctrl, frequency in zip(vctrls, frequencies):
            if round(float(vctrl), 4) in shared:
                table[(band, round(float(vctrl), 4))] = frequency / 1e6
    return table


def choose(params, ndiv):
    """Band and a first vctrl for the target from the model fit's ring tuning at this corner."""
    table = coarse_table(params)
    band, vctrl = ring.pick(table, FREF * ndiv / 1e6, params.vdd)
    slope = ring.kvco_mid(table, band, params.vdd) * 1e6
    return Preset(ndiv, band, vctrl), slope, table


def open_loop(folder, preset, vdd, stop=OPEN_STOP):
    """The whole deck with the detector held off.

    Returns the output frequency, the feedback edges, the dividers' delay from ph0's buffer output
    and the reference driver's delay from its source edge to the detector's input.
    """
    sources = [OPEN_REFERENCE + k * PERIOD for k in range(int((stop - OPEN_REFERENCE) / PERIOD))]
    text = deck(preset, vdd, sources, stop, enable=0,
                waves=["v(ref_clk)", "v(fb)", "v(ph0)", "v(xtop.pb0)", "v(xtop.xpll.half)"])
    spice.run(text, folder, "open")
    waves = measure.read_wrdata(Path(folder) / "waves.txt")
    fb = measure.crossings(waves["time"], waves["v(fb)"], vdd / 2, "rise")
    out = measure.crossings(waves["time"], waves["v(ph0)"], vdd / 2, "rise")
    ref = measure.crossings(waves["time"], waves["v(ref_clk)"], vdd / 2, "rise")
    late = out[out > stop - OPEN_MEASURE]
    if len(fb) < 1 or len(late) < 8:
        raise spice.SimulationError(f"the open-loop run gave {len(fb)} feedback and {len(late)} output edges")
    if len(ref) != len(sources):
        raise spice.SimulationError(f"the open-loop run gave {len(ref)} reference edges for {len(sources)}")
    # the divider is clocked by ph0's buffer output, ahead of ph0's trim
    delay = fit.divider_delay(waves["time"], waves["v(xtop.pb0)"], waves["v(xtop.xpll.half)"], waves["v(fb)"], vdd)
    driver = float(np.mean(ref - np.array(sources)))
    return (len(late) - 1) / (late[-1] - late[0]), fb, delay, driver


def preset_vctrl(folder, preset, vdd, slope):
    """Secant steps of the open-loop deck onto the target frequency.

    The filter's large capacitor starts at the preset, and each millivolt it is off costs a slow
    tail of about 30 ps of phase error through the zero, so the preset comes from the loop's own
    deck and loads rather than from the ring bench. The second point is kept at least
    SECANT_SPAN away from the first, so the slope it gives is not lost in the frequency reading.
    Returns the preset, the last run's feedback edges, divider delay and reference driver delay,
    the points and the slope.
    """
    target = FREF * preset.ndiv
    points = []
    for step in range(PRESET_STEPS):
        frequency, fb, delay, driver = open_loop(Path(folder) / f"open{step}", preset, vdd)
        points.append((preset.vctrl, frequency))
        if len(points) == 1:
            move = -(frequency - target) / slope
            if abs(move) < SECANT_SPAN:
                move = math.copysign(SECANT_SPAN, move)
            vctrl = preset.vctrl + move
        else:
            (v0, f0), (v1, f1) = points[-2:]
            slope = (f1 - f0) / (v1 - v0)
            vctrl = v1 - (f1 - target) / slope
        preset = Preset(preset.ndiv, preset.band, vctrl)
    if not slope > 0:
        raise spice.SimulationError(f"the open-loop runs give a slope of {slope / 1e6:.1f} MHz/V")
    return preset, fb, delay, driver, points, slope


def band_table(table, preset, frequency, slope, vdd):
    """{band: (shift Hz, slope Hz/V)} at the preset vctrl, the ring table scaled onto the loop deck."""
    curves = ring.curves(table)
    scale = frequency / (1e6 * np.interp(preset.vctrl, *curves[preset.band]))
    bands = {}
    for band, (vctrls, frequencies) in curves.items():
        here = 1e6 * scale * np.interp(preset.vctrl, vctrls, frequencies)
        gain = 1e6 * scale * ring.kvco_mid(table, band, vdd)
        bands[band] = (here - frequency, gain)
    bands[preset.band] = (0.0, slope)
    return bands


# -----------------------------------------------------------------------------
# Settling run: transistor detector, pump, filter and hold, behavioural oscillator
# -----------------------------------------------------------------------------
def settling_deck(oscillator, vdd, ref_edges, stop):
    """Transistor pfd, cp, lpf and vhold with the logic, around the fitted oscillator."""
    preset = oscillator.preset
    codes = sorted(oscillator.bands)
    shifts = ", ".join(f"{code}, {oscillator.bands[code][0] / 1e6:.5f}" for code in codes)
    gains = ", ".join(f"{code}, {oscillator.bands[code][1] / 1e6:.4f}" for code in codes)

    # Start the excess phase so that the feedback's first edge falls where the open-loop run put it.
    start = (oscillator.frequency * (oscillator.first_fb - oscillator.delay)) % preset.ndiv
    start = -start if start < preset.ndiv / 2 else preset.ndiv - start
    return f"""glostrobe settling run: transistor detector, pump, filter and hold, behavioural oscillator
.include header.spice
.include cells.spice
.include kit.spice

.param fpre={oscillator.frequency:.6e} vpre={preset.vctrl:.5f} delay={oscillator.delay:.4e}
.param cpole={1 / (2 * math.pi * 1e3 * oscillator.corner_hz):.4e}
.param phase_start={start:.5f}

* supplies
vip     vdd_ip   0  {{vdd}}
vbench  vdd_tb   0  {{vdd}}

* reference through a kit buffer and 50 Ohm
vclk    clk_src  0  pwl({reference_pwl(ref_edges, vdd, stop, wake=True)})
xdrv    clk_src  0 0 vdd_tb vdd_tb clk_drv  sky130_fd_sc_hd__buf_2
rsrc    clk_drv  ref_clk  50

* reset
vrst    rst_n    0  pwl(0 0 {RESET_RELEASE * 0.5e9:g}n 0 {RESET_RELEASE * 1e9:g}n {{vdd}})

{logic_lines()}
* transistor blocks
xpfd   ref_clk fb en up upb dn dnb wide wide_fb vdd_ip 0   pfd
xcp    up upb dn dnb isel0 isel1 vctrl vdd_ip 0             cp
xlpf   vctrl vzero 0                                        lpf
xhold  hold sel0 sel1 vctrl vzero vdd_ip 0                  vhold
cw_vctrl  vctrl  0  20f
cw_vzero  vzero  0  20f
cw_up     up     0  5f
cw_upb    upb    0  5f
cw_dn     dn     0  5f
cw_dnb    dnb    0  5f

* band code and divide ratio from the logic
bcode   code   0  v={{(8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)) / vdd}}
bratio  ratio  0  v={{2*(5 + (2*v(m1) + v(m0)) / vdd)}}

* bias pole of the v2i
bcopy   vcopy  0      v={{v(vctrl)}}
rpole   vcopy  vbias  1k
cpole   vbias  0      {{cpole}}

* frequency offset from the preset in MHz, by band
bshift  shift  0  v={{pwl(v(code), {shifts}) + pwl(v(code), {gains})*(v(vbias) - vpre)}}

* The node holds the phase in output cycles beyond fpre*time and starts at zero, the start being in
* phase_start. The solver's relative tolerance of 1e-3 on a node started six cycles out is 7.5 ps at
* 800 MHz; from zero the node stays under half a cycle.
bphase  0 phase  i={{1e6*v(shift)}}
cphase  phase 0  1

* dividers: feedback edge when the delayed output phase passes a multiple of N
bfb     fbi 0  v={{vdd/2*(1 + tanh(20*sin(2*pi*(fpre*(time - delay) + phase_start + v(phase) - 1e6*v(shift)*delay)/v(ratio))))}}
xfbb    fbi 0 0 vdd_tb vdd_tb fb  sky130_fd_sc_hd__buf_2
cw_fb   fb  0  10f

* The buffer's gate charge lies under chgtol, so the step control did not see fbi's edge and stepped
* across it. A capacitor on the ideal source changes no node voltage, and its charge makes the step
* control follow the edge.
cstep   fbi 0  1p

.ic v(vctrl)={preset.vctrl:.4f} v(vzero)={preset.vctrl:.4f} v(vbias)={preset.vctrl:.4f} v(phase)=0
* Quiet stretches between edges take the 500 ps maximum step; 1 ns moved lock_cycle (design notes, 6.6).
.options klu
.tran 5p {stop * 1e9:.2f}n 0 500p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref_clk) v(fb) v(vctrl) v(vzero) v(en) v(hold) v(lock) v(phase)
run
wrdata waves.txt v(ref_clk) v(fb) v(vctrl) v(vzero) v(en) v(hold) v(lock) v(phase)
rusage all
.endc
.end
"""


def step_edges(first_fb, cycles, step_at=0):
    """Reference edges on the feedback's schedule, moved earlier by PHASE_STEP from edge `step_at`."""
    return [first_fb + k * PERIOD - (PHASE_STEP if k >= step_at else 0.0) for k in range(cycles)]


def settle(folder, oscillator, vdd, rtl, driver):
    """The settling run from the preset with a reference phase step; waves, log, CPU s, stop."""
    compile_logic(folder, oscillator.preset, rtl)

    # The feedback buffer adds its own delay to the fitted divider's, so a short run finds the
    # first feedback edge at the detector, and the reference, less its driver's delay, is
    # stepped from there.
    spice.run(settling_deck(oscillator, vdd, [], oscillator.first_fb + 2e-9), folder, "probe")
    probe = measure.read_wrdata(Path(folder) / "waves.txt")
    first = measure.crossings(probe["time"], probe["v(fb)"], vdd / 2, "rise")
    if first.size == 0:
        raise spice.SimulationError("the settling deck's feedback gave no edge in its probe run")

    edges = step_edges(float(first[0]) - driver, int(SETTLE_TIME / PERIOD) + SETTLE_CYCLES + 2)
    stop = edges[0] + SETTLE_TIME + (SETTLE_CYCLES + 0.5) * PERIOD
    started = spice.child_seconds()
    log = spice.run(settling_deck(oscillator, vdd, edges, stop), folder, "settle")
    used = spice.child_seconds() - started
    return measure.read_wrdata(Path(folder) / "waves.txt"), log, used, stop


def whole_settle(folder, preset, vdd, first_fb, rtl):
    """The whole transistor deck with the logic, from the preset with a reference phase step."""
    compile_logic(folder, preset, rtl)
    edges = step_edges(first_fb, int(SETTLE_TIME / PERIOD) + SETTLE_CYCLES + 2)
    stop = edges[0] + SETTLE_TIME + (SETTLE_CYCLES + 0.5) * PERIOD
    started = spice.child_seconds()
    text = deck(preset, vdd, edges, stop, enable=1, waves=WAVES + LOGIC_WAVES, logic=True)
    log = spice.run(text, folder, "loop", progress=lambda time: print(
        f"# whole run at {time * 1e6:.3f} of {stop * 1e6:.3f} us simulated", flush=True))
    used = spice.child_seconds() - started
    return measure.read_wrdata(Path(folder) / "waves.txt"), log, used, stop


def transistor_schedule(first_fb):
    """Reference edges and stop of the transistor run: ten edges in lock, then the step and ten more.

    The run stops a quarter period after the last edge that the step figures compare, since no
    figure reads a later edge.
    """
    edges = step_edges(first_fb, LOCK_CYCLES + STEP_CYCLES, LOCK_CYCLES)
    return edges, edges[-1] + PERIOD / 4


def transistor_run(folder, preset, vdd, first_fb):
    """Twenty reference cycles of the whole deck: ten in lock, then the step and ten more."""
    edges, stop = transistor_schedule(first_fb)
    started = spice.child_seconds()
    log = spice.run(deck(preset, vdd, edges, stop, enable=1, waves=WAVES), folder, "transistor")
    used = spice.child_seconds() - started
    return measure.read_wrdata(Path(folder) / "waves.txt"), log, used, edges


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def time_points(log):
    """The transient's time-point count from an ngspice log with rusage."""
    found = re.search(r"Transient timepoints = (\d+)", log)
    if not found:
        raise spice.SimulationError("the log gives no time-point count")
    return int(found[1])


def settling_figures(waves, vdd, vctrl_name="v(vctrl)"):
    """Phase error over the last cycles and the settled vctrl, and the reference edges after closing."""
    t = waves["time"]
    stop = t[-1]
    ref = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise")
    fb = measure.crossings(t, waves["v(fb)"], vdd / 2, "rise")
    phase_peak, series = measure.phase_error_ps(ref[ref < stop - PERIOD / 2], fb, PERIOD, SETTLE_CYCLES)
    closed = measure.crossings(t, waves["v(en)"], vdd / 2, "rise")
    if closed.size == 0:
        raise ValueError("the logic never raised en")
    ref = ref[ref > closed[0]]
    _, start = measure.phase_error_ps(ref[:1], fb, PERIOD, 1)
    values = {"step_ps": float(start[0]),
              "phase_err_ps": phase_peak,
              "phase_mean_ps": float(np.mean(series)),
              "vctrl_end": float(np.mean(waves[vctrl_name][t > stop - SETTLE_CYCLES * PERIOD]))}
    return values, ref


def lock_cycle(waves, vdd, ref):
    """The reference cycle after closing at which the logic's lock rose."""
    return measure.rise_cycle(waves["time"], waves["v(lock)"], vdd / 2, ref)


def lock_figures(waves, vdd, ndiv, edges):
    """count_err, spur, duty and power over the ten cycles in lock of the transistor run."""
    t = waves["time"]
    start, stop = edges[0], edges[LOCK_CYCLES]
    out = measure.crossings(t, waves["v(ph0)"], vdd / 2, "rise")
    duties = [measure.duty_pct(t, waves[f"v(ph{k})"], vdd / 2, start, stop) for k in range(8)]
    low, high = measure.duty_extremes(duties)
    return {
        "count_err": measure.count_error(out, start, LOCK_CYCLES, PERIOD, ndiv),
        "spur_dbc": measure.spur_dbc(out, FREF, start, stop),
        "duty_min_pct": low,
        "duty_max_pct": high,
        "power_mw": measure.power_mw(t, waves["i(vip)"], vdd, start, stop),
    }


def step_figures(waves, vdd, edges, slope):
    """The first cycle's net pump charge after the step and whether its sign reduces the step."""
    t = waves["time"]
    step_edge = edges[LOCK_CYCLES]
    # From just before the stepped edge to just before the next one, past the charge's spread
    # from C2 into C1, which takes about a filter time constant.
    start, stop = step_edge - 1e-9, step_edge + PERIOD - 1e-9
    charge = measure.net_charge(t, [waves["v(xtop.xpll.vzero)"], waves["v(xtop.xpll.vctrl)"]],
                                [FILTER_C1, FILTER_C2], start, stop)
    ref = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise")
    fb = measure.crossings(t, waves["v(fb)"], vdd / 2, "rise")
    after = ref[(ref > step_edge - PERIOD / 2) & (ref < step_edge + (STEP_CYCLES - 0.5) * PERIOD)]
    _, series = measure.phase_error_ps(after, fb, PERIOD, STEP_CYCLES)
    return {"step_charge_fc": charge * 1e15,
            "correction_ok": measure.correction_ok(charge, PHASE_STEP, slope)}, series


# -----------------------------------------------------------------------------
# Model against the transistors
# -----------------------------------------------------------------------------
def model_agreement(params, preset, waves, vdd, start, cycles, names=("v(xtop.xpll.vctrl)", "v(xtop.xpll.vzero)")):
    """(error in % of the step, model series, transistor series) over `cycles` reference edges.

    The model starts at `start` from the run's vctrl and vzero, its bias at vctrl and its divider
    from the run's next feedback edge, and takes the run's own reference edges at the detector.
    """
    t = waves["time"]
    ref = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise")
    fb = measure.crossings(t, waves["v(fb)"], vdd / 2, "rise")
    ref = ref[ref > start][:cycles]
    if ref.size < cycles:
        raise ValueError(f"{ref.size} reference edges after {start:.6g} s, {cycles} needed")
    _, measured = measure.phase_error_ps(ref, fb, PERIOD, cycles)

    vctrl = float(np.interp(start, t, waves[names[0]]))
    vzero = float(np.interp(start, t, waves[names[1]]))
    i1, i0 = pump_setting(preset.ndiv, preset.band)
    isel = 2 * i1 + i0
    loop_model = model.Loop(params, preset.ndiv, preset.band, vctrl, vzero, isel, start,
                            vbias=vctrl, next_fb=float(fb[fb > start][0]))
    events = loop_model.advance(float(ref[-1]) + PERIOD / 2, list(ref), band=preset.band, ndiv=preset.ndiv,
                                isel=isel, hold=False, sel=0, en=True)
    model_fb = [when for when, name, _ in events if name == "fb"]
    _, predicted = measure.phase_error_ps(ref, model_fb, PERIOD, cycles)
    return measure.trajectory_error_pct(predicted, measured, PHASE_STEP * 1e12), predicted, measured
