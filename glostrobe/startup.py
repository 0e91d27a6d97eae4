# -----------------------------------------------------------------------------
# startup.py : bias start-up with the sequencer, and ring start
# -----------------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

import numpy

from glostrobe import measure, ring, spice

PERIOD = 20e-9
RAMP = 1e-6
RESET_LENGTH = 2.5e-6
CLOCK_EDGE = 100e-12
SETTLE_AFTER_SEARCH = 0.2e-6

# Trial windows of the binary search in reference cycles, most significant bit first
TRIAL_WINDOWS = (8, 16, 32, 32)

# A refinement can step from band 14 down to band 0, or from band 0 up to 15, before the edge
# recount, so the longest search holds two refinement counts, 14 steps and the recount.
LONGEST_REFINEMENTS = 2 + 14 + 1

# Ring start in band 15 at the window's bottom. The kick is a thousandth of the ring bench's, so
# that the swing grows over many cycles rather than being set by the kick itself.
START_BAND = 15
START_KICK_CHARGE = ring.KICK_CHARGE / 1000
START_SHARE = 0.9
START_STOP = 150e-9
START_FINAL_SPAN = 50e-9
MIN_SWING_SHARE = 0.1

# Pump start-up: supply ramps, one pulse each way after reset release, and the second half of each
# pulse averaged. The loop cannot close before the end of band search, microseconds later.
PUMP_RAMPS = (1e-6, 50e-6, 1e-3)
PUMP_PULSE = 0.4e-6
PUMP_SETTLE = 0.2e-6
PUMP_STEPS_PER_RAMP = 200
PUMP_MAX_STEP = 5e-9
PUMP_CROSSING = "ss,1.71,-40,high,high"


class StartupError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Band search length
# -----------------------------------------------------------------------------
def search_constants(text):
    """(WAIT_CYCLES, REFINE_CYCLES) from the text of band_search.sv; either missing fails."""
    found = {}
    for name in ("WAIT_CYCLES", "REFINE_CYCLES"):
        values = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if len(values) != 1:
            raise StartupError(f"band_search.sv defines {name} {len(values)} times, once expected")
        found[name] = int(values[0])
    return found["WAIT_CYCLES"], found["REFINE_CYCLES"]


def longest_search_cycles(wait, refine, trials=TRIAL_WINDOWS, refinements=LONGEST_REFINEMENTS):
    """Reference cycles of the longest band search, its first idle cycle included."""
    if wait < 1 or refine < 1 or not trials or min(trials) < 1:
        raise StartupError(f"search lengths must be positive: wait {wait}, refine {refine}, trials {trials}")
    return 1 + sum(wait + window for window in trials) + refinements * (wait + refine)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def search_start(time, search, vdd):
    """Time of the first rise of the logic's search flag."""
    rises = measure.crossings(time, search, vdd / 2, "rise")
    if rises.size == 0:
        raise StartupError("band search never started")
    return float(rises[0])


def fast_fall(time, fast, vdd):
    """Time of the last fall of fast, or None when fast never rose; high at the end fails."""
    time, fast = measure._series(time, fast)
    falls = measure.crossings(time, fast, vdd / 2, "fall")
    if falls.size == 0:
        if (fast > vdd / 2).any():
            raise StartupError("fast never fell")
        return None
    return float(falls[-1])


def bias_error_pct(time, current, final, start, stop):
    """Largest |current - final| / final in % between start and stop, ends interpolated."""
    time, current = measure._series(time, current)
    if not (math.isfinite(final) and final > 0):
        raise StartupError(f"final current {final} is not a positive number")
    if not (math.isfinite(start) and math.isfinite(stop) and time[0] <= start < stop <= time[-1]):
        raise StartupError(f"window {start:.4g} to {stop:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    values = numpy.concatenate(([numpy.interp(start, time, current)], current[inside],
                                [numpy.interp(stop, time, current)]))
    return float(100 * numpy.max(numpy.abs(values - final)) / final)


def start_time(time, positive, negative, kick, share=START_SHARE, final_span=START_FINAL_SPAN):
    """Time from the kick until the differential swing first reaches `share` of its final peak."""
    time, positive = measure._series(time, positive)
    _, negative = measure._series(time, negative)
    if not (time[0] <= kick < time[-1] - final_span):
        raise StartupError(f"the kick at {kick:.4g} s leaves no final span in a run to {time[-1]:.4g} s")
    swing = numpy.abs(positive - negative)
    final = float(numpy.max(swing[time >= time[-1] - final_span]))
    early = float(numpy.max(swing[time <= kick])) if (time <= kick).any() else 0.0
    if final <= 0 or final <= 2 * early:
        raise StartupError(f"the ring's final swing {final:.4g} V does not grow from {early:.4g} V at the kick")
    after = (time > kick) & (swing >= share * final)
    return float(time[after][0] - kick)


def pump_error_pct(pumped, operating):
    """Largest |pumped / operating - 1| in % over the up and down currents.

    Both take {"up": A, "down": A}, up positive into vctrl and down negative. An operating-point
    current that is missing, zero or of the wrong sign fails.
    """
    worst = 0.0
    for direction, sign in (("up", 1), ("down", -1)):
        if direction not in pumped or direction not in operating:
            raise StartupError(f"no {direction} current in {sorted(pumped)} or {sorted(operating)}")
        current, reference = pumped[direction], operating[direction]
        if not (math.isfinite(current) and math.isfinite(reference) and sign * reference > 0):
            raise StartupError(f"{direction} current {current} A against an operating point of {reference} A")
        worst = max(worst, 100 * abs(current / reference - 1))
    return worst


def ramp_label(ramp):
    """A ramp's length as a figure's name part: 1us, 50us, 1ms."""
    if not (math.isfinite(ramp) and ramp > 0):
        raise StartupError(f"a ramp of {ramp} s is no ramp")
    if ramp >= 1e-3:
        return f"{ramp * 1e3:g}ms"
    return f"{ramp * 1e6:g}us"


# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------
def compile_logic(folder, rtl):
    """The sequencer's top, built by Icarus in the run folder as `startup`."""
    rtl = Path(rtl).resolve()
    sources = sorted(rtl.glob("*.sv"))
    if not (rtl / "glostrobe_ctrl.sv").exists():
        raise spice.SimulationError(f"{rtl}/glostrobe_ctrl.sv is missing: the start-up run needs the logic")
    command = ["iverilog", "-g2012", "-s", "startup_cosim", "-o", "startup",
               str(spice.ROOT / "benches/cosim/startup_cosim.sv"), *(str(path) for path in sources)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode or not (Path(folder) / "startup").exists():
        raise spice.SimulationError(f"iverilog exit {done.returncode}: {(done.stdout + done.stderr).strip()[:400]}")


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
BIAS_LOAD = """* v2i with the ring's four tails as its load; each pair of outputs is tied, so the ring holds
* its balanced point and needs no time steps of a cycle
xv2i   vctrl vtail ibias fast vdd_ip 0  v2i
xring  vtail b 0 b b p0 p1 p2 p3 p0 p1 p2 p3 vdd_ring 0  ring
cw_vtail  vtail  0  30f
"""


def bias_deck(vdd, release, stop):
    """Supply and reference ramp, reset release at `release`, the sequencer in Icarus."""
    return f"""glostrobe bias start-up with the sequencer co-simulated
.include header.spice
.include cells.spice
.include kit.spice

* supplies and the 20 uA reference, ramped together
vip     vdd_ip    0  pwl(0 0 {RAMP:.4g} {{vdd}})
vring   vdd_ring  0  pwl(0 0 {RAMP:.4g} {{vdd}})
ibias   vdd_ip    ibias  pwl(0 0 {RAMP:.4g} 20u)
rshunt  ibias     0      1meg

* vctrl at the hold source's mid-rail level; its own settling is the hold source's figure
bctrl   vctrl     0  v={{v(vdd_ip) / 2}}
bband   b         0  v={{v(vdd_ip)}}

* reference clock and reset
vclk    clk       0  pulse(0 {{vdd}} {PERIOD / 2:.4g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} {PERIOD / 2 - CLOCK_EDGE:.4g} {PERIOD:.4g})
vrst    rst_n     0  pwl(0 0 {release:.6g} 0 {release + CLOCK_EDGE:.6g} {{vdd}})

* sequencer through d_cosim; fast reaches the v2i through a kit buffer on the ramped supply
alogin   [clk rst_n] [d_clk d_rst_n] logic_in
alogic   [d_clk d_rst_n] [d_fast d_search] logic
alogout  [d_fast d_search] [fast_logic search] logic_out
.model logic      d_cosim     simulation="ivlng" sim_args=["startup"] delay=10p
.model logic_in   adc_bridge  (in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)
.model logic_out  dac_bridge  (out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p)
xfast   fast_logic 0 0 vdd_ip vdd_ip fast  sky130_fd_sc_hd__buf_2
cw_fast fast      0  5f

{BIAS_LOAD}
.options klu
.tran 1n {stop:.6g} 0 10n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(fast) v(search) i(vring) v(xv2i.na) v(xv2i.naf)
rusage all
.endc
.end
"""


def final_deck():
    """The same v2i and load at the full supply with fast low, by .op."""
    return f"""glostrobe bias final value
.include header.spice
.include cells.spice
.include kit.spice

vip     vdd_ip    0  {{vdd}}
vring   vdd_ring  0  {{vdd}}
ibias   vdd_ip    ibias  20u
rshunt  ibias     0      1meg
vctrl   vctrl     0  {{vdd / 2}}
vband   b         0  {{vdd}}
vfast   fast      0  0

{BIAS_LOAD}
.control
set num_threads=1
op
let tail_total_ua = -i(vring) * 1e6
print tail_total_ua
.endc
.end
"""


PUMP_DRIVE = """* kit inverter pairs, as the detector drives the switches
xupa    upin  0 0 vdd vdd upb  sky130_fd_sc_hd__inv_2
xupb    upb   0 0 vdd vdd up   sky130_fd_sc_hd__inv_2
xdna    dnin  0 0 vdd vdd dnb  sky130_fd_sc_hd__inv_2
xdnb    dnb   0 0 vdd vdd dn   sky130_fd_sc_hd__inv_2
cw_up   up    0  5f
cw_upb  upb   0  5f
cw_dn   dn    0  5f
cw_dnb  dnb   0  5f
"""


def pump_deck(ramp, release):
    """The pump from a supply ramp with no initial condition, idle until `release`, then up and down."""
    up_end = release + PUMP_PULSE
    down_end = up_end + PUMP_PULSE
    edge = CLOCK_EDGE
    step = max(PUMP_MAX_STEP, ramp / PUMP_STEPS_PER_RAMP)
    return f"""glostrobe pump start-up from a supply ramp
.include header.spice
.include cells.spice
.include kit.spice

* supply from 0 V; the pump takes its reference from VDD, not from ibias
vdd     vdd    0  pwl(0 0 {ramp:.6g} {{vdd}})
vsel0   isel0  0  0
vsel1   isel1  0  0

* The detector is held off through reset and band search, so the pump idles into its dump.
vupin   upin   0  pwl(0 0 {release:.6g} 0 {release + edge:.6g} {{vdd}} {up_end:.6g} {{vdd}} {up_end + edge:.6g} 0)
vdnin   dnin   0  pwl(0 0 {up_end:.6g} 0 {up_end + edge:.6g} {{vdd}} {down_end:.6g} {{vdd}} {down_end + edge:.6g} 0)
{PUMP_DRIVE}
* vctrl at mid-rail through a current sense
xcp     up upb dn dnb isel0 isel1 out vdd 0  cp
vsense  out    vctrl  0
vctrl   vctrl  0  pwl(0 0 {ramp:.6g} {{vdd / 2}})
cw_out  out    0  20f

.options klu
.tran 1n {down_end + PUMP_SETTLE:.6g} 0 {step:.4g} uic
.control
set num_threads=1
run
meas tran up_current avg i(vsense) from={release + PUMP_SETTLE:.6g} to={up_end:.6g}
meas tran down_current avg i(vsense) from={up_end + PUMP_SETTLE:.6g} to={down_end:.6g}
rusage all
.endc
.end
"""


def pump_operating_deck():
    """Two pumps at the full supply by .op, one held pumping up and one down."""
    return """glostrobe pump operating point
.include header.spice
.include cells.spice
.include kit.spice

vdd     vdd    0  {vdd}
vsel0   isel0  0  0
vsel1   isel1  0  0
vhigh   high   0  {vdd}
xcpup   high 0 0 high isel0 isel1 outup vdd 0  cp
vsenseu outup  vctrl  0
xcpdn   0 high high 0 isel0 isel1 outdn vdd 0  cp
vsensed outdn  vctrl  0
vctrl   vctrl  0  {vdd / 2}

.control
set num_threads=1
op
let up_current = i(vsenseu)
let down_current = i(vsensed)
print up_current down_current
.endc
.end
"""


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def bias_run(folder, vdd, reset_length=RESET_LENGTH, rtl=None):
    """bias_error_pct and its times from the co-simulated start-up and the final .op."""
    folder = Path(folder)
    compile_logic(folder, rtl or spice.ROOT / "rtl")
    wait, refine = search_constants((Path(rtl or spice.ROOT / "rtl") / "band_search.sv").read_text())
    span = longest_search_cycles(wait, refine) * PERIOD
    release = RAMP + reset_length

    # The search starts about 26 cycles after release; 40 leave room for a later start.
    stop = release + 40 * PERIOD + span + SETTLE_AFTER_SEARCH
    text = bias_deck(vdd, release, stop)
    ring._prepare_kit(folder, text)
    spice.run(text, folder, "bias")
    waves = measure.read_wrdata(folder / "waves.txt")
    log = spice.run(final_deck(), folder, "final")
    found = spice.measures(log)
    if "tail_total_ua" not in found:
        raise spice.SimulationError(f"{folder}/final.log holds no tail_total_ua")
    final = found["tail_total_ua"] * 1e-6

    time = waves["time"]
    begin = search_start(time, waves["v(search)"], vdd)
    fell = fast_fall(time, waves["v(fast)"], vdd)

    # A fast that never rose leaves the bias to its own start, which the row judges.
    if fell is not None and not release < fell < begin:
        raise StartupError(f"fast fell at {fell * 1e6:.4f} us, outside reset release at {release * 1e6:.4f} us "
                           f"to band search at {begin * 1e6:.4f} us")
    error = bias_error_pct(time, -waves["i(vring)"], final, begin, begin + span)
    at_search = 100 * (-numpy.interp(begin, time, waves["i(vring)"]) / final - 1)
    figures = {"bias_error_pct": error,
               "bias_at_search_pct": at_search,
               "tail_final_ua": final * 1e6 / 4,
               "release_us": release * 1e6,
               "search_start_us": begin * 1e6,
               "search_span_us": span * 1e6}
    if fell is not None:
        figures["fast_fall_us"] = fell * 1e6
    return figures


def start_run(folder, vdd):
    """Time in ns for the ring in band 15 at the window's bottom to reach its swing after a kick."""
    folder = Path(folder)
    vctrl = round(ring.WINDOW[0] * vdd, 4)
    step = ring.probe_bounds(START_BAND)[0] / ring.STEPS_PER_PERIOD
    text = ring.deck([(START_BAND, 0, vctrl, step, START_STOP)], vdd, ring.has_buffers(folder))
    if ring.kick_sources() not in text:
        raise spice.SimulationError("the ring bench's deck no longer holds its kick, which the start run scales")
    text = text.replace(ring.kick_sources(), ring.kick_sources(START_KICK_CHARGE))
    ring._prepare_kit(folder, text)
    spice.run(text, folder, "start")
    waves = measure.read_wrdata(folder / ring.wave_name(START_BAND, 0))
    return 1e9 * start_time(waves["time"], waves["v(p0)"], waves["v(n0)"], 0.0)


def pump_run(folder, reset_length=RESET_LENGTH, ramps=PUMP_RAMPS):
    """pump_error_pct over the ramps, each ramp's own, and the operating-point currents in uA."""
    folder = Path(folder)
    found = spice.measures(spice.run(pump_operating_deck(), folder, "operating"))
    if "up_current" not in found or "down_current" not in found:
        raise spice.SimulationError(f"{folder}/operating.log holds no up_current or down_current")
    operating = {"up": found["up_current"], "down": found["down_current"]}
    figures = {}
    for ramp in ramps:
        text = pump_deck(ramp, ramp + reset_length)
        ring._prepare_kit(folder, text)
        label = ramp_label(ramp)
        found = spice.measures(spice.run(text, folder, f"ramp_{label}"))
        if "up_current" not in found or "down_current" not in found:
            raise spice.SimulationError(f"{folder}/ramp_{label}.log holds no up_current or down_current")
        pumped = {"up": found["up_current"], "down": found["down_current"]}
        figures[f"pump_error_{label}_pct"] = pump_error_pct(pumped, operating)
        figures[f"pump_up_{label}_ua"] = pumped["up"] * 1e6
        figures[f"pump_down_{label}_ua"] = pumped["down"] * 1e6
    figures["pump_error_pct"] = max(figures[f"pump_error_{ramp_label(ramp)}_pct"] for ramp in ramps)
    figures["pump_up_operating_ua"] = operating["up"] * 1e6
    figures["pump_down_operating_ua"] = operating["down"] * 1e6
    return figures
