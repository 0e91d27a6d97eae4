# -----------------------------------------------------------------------------
# test_logic.py : self-checking cases of the logic around the loop model
# -----------------------------------------------------------------------------
import os
from pathlib import Path

import cocotb
import numpy as np

from glostrobe import model

from closed_loop import (ADDR_BAND, ADDR_CTRL, ADDR_DIV, ADDR_MON, ADDR_MON_CODE, ADDR_PUMP, ADDR_STATUS,
                         NSEL_BY_NDIV, ClosedLoop, count_error, params_with_bands, read_bands)

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89")

STARTUP_CYCLES = 24
FAST_LEAD = 4
BINARY_CYCLES = 4 * 4 + 8 + 16 + 32 + 32
WINDOW_CYCLES = 4 + 64
SYNC_CYCLES = 3
BUS_READY_CYCLES = 3
ACQUIRE_LIMIT = 1500
HOLD_LOCK_CYCLES = 150
LOCK_TIMEOUT = 256

# A duty reading: 32 cycles of settling, then five bits of two cycles, the ladder settling
# for 1.5 periods before each decision
READING_CYCLES = 32 + 5 * 2
BIT_SETTLE_PS = 30_000

CTRL_START, CTRL_RECAL, CTRL_OVERRIDE, CTRL_MON_START = 1, 2, 4, 8
STATUS_LOCK, STATUS_LOL, STATUS_CAL_FAIL, STATUS_BUSY, STATUS_MON_DONE = 1, 2, 4, 8, 16


# -----------------------------------------------------------------------------
# Band tables and targets
# -----------------------------------------------------------------------------
def corner_params(corner, scale=1.0):
    return params_with_bands(read_bands(CASES / f"bands_{corner}.txt"), scale)


def scale_for(corner, band, share, frequency):
    """Factor that puts `band` at `frequency` with vctrl at `share` of the supply."""
    params = corner_params(corner)
    return frequency / float(params.curves[band](share * params.vdd))


def ladder_bands(frequency, band, step=0.925, tuning=0.15):
    """Bands a fixed ratio apart, `band` at `frequency` at mid-rail, +-`tuning` over the window."""
    vctrl = np.array([0.54, 0.72, 0.90, 1.08, 1.26])
    shape = 1 + tuning * (vctrl - 0.90) / 0.36
    return {code: (vctrl, frequency * step ** (code - band) * shape) for code in range(16)}


def pinned_params(frequency):
    """Every band at one frequency, barely moved by vctrl."""
    base = corner_params("tt_025C_1v80")
    bands = {}
    for band, (vctrl, _) in base.bands.items():
        bands[band] = (vctrl, frequency * (1 + 1e-4 * (vctrl - vctrl.mean())))
    return params_with_bands(bands)


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
class Misses:
    def __init__(self, name):
        self.name = name
        self.items = []

    def check(self, condition, text):
        if not condition:
            self.items.append(text)

    def finish(self, driver):
        self.check(driver.trace.hold_en_violations == 0,
                   f"en high while hold high at {driver.trace.hold_en_violations} edges")
        record = os.environ.get("GLOSTROBE_CASE_LOG")
        if record:
            with open(record, "a") as log:
                state = "miss" if self.items else "pass"
                log.write(f"{self.name}: {state}" + "".join(f"\n    {item}" for item in self.items) + "\n")
        assert not self.items, "; ".join(self.items)


def nearest_ok(params, ndiv, band):
    """True when `band` is within 1.5 counts of the nearest band in a 64-cycle count at mid-rail."""
    errors = {code: abs(count_error(params, code, ndiv)) for code in range(16)}
    return errors[band] <= min(errors.values()) + 1.5


def closing_index(driver, start_index):
    for cycle in driver.trace.cycles[start_index:]:
        if cycle.values["en"]:
            return cycle.index
    return None


def refinement_windows(driver, start_index, end_index):
    """64-cycle windows counted after the binary search, from the search's length in cycles."""
    length = end_index - start_index - STARTUP_CYCLES - SYNC_CYCLES - BINARY_CYCLES
    return round(length / WINDOW_CYCLES)


async def begin(dut, params, ndiv, **options):
    """Reset, then N by a DIV write once the reset synchroniser lets the bus in."""
    driver = ClosedLoop(dut, params, **options)
    await driver.start()
    start = driver.trace.release_index
    if ndiv != 16:
        await driver.cycles(BUS_READY_CYCLES)
        await driver.write(ADDR_DIV, NSEL_BY_NDIV[ndiv])
        start = len(driver.trace.cycles) - 1
    return driver, start


async def settle(driver, limit=ACQUIRE_LIMIT):
    return await driver.until(lambda values: values["lock"] or values["cal_fail"], limit)


async def expect_lock(driver, misses, params, ndiv, start_index, windows_max=4, lol=0):
    """Lock at the nearest band within the search and acquisition budget, then hold it."""
    ended = await settle(driver)
    last = driver.trace.cycles[-1].values
    misses.check(ended and last["lock"] == 1, f"no lock within {ACQUIRE_LIMIT} cycles")
    misses.check(last["cal_fail"] == 0, "cal_fail set")
    misses.check(nearest_ok(params, ndiv, last["band"]),
                 f"band {last['band']} is not the nearest for N = {ndiv}")
    close = closing_index(driver, start_index)
    misses.check(close is not None, "the loop never closed")
    if close is not None:
        windows = refinement_windows(driver, start_index, close)
        misses.check(windows <= windows_max, f"{windows} refinement windows ({close - start_index} cycles "
                                             f"to closing), at most {windows_max} expected")
        misses.check(len(driver.trace.cycles) - 1 - close <= LOCK_TIMEOUT, "lock later than 256 cycles after closing")

    await driver.cycles(HOLD_LOCK_CYCLES)
    tail = [cycle.values for cycle in driver.trace.cycles[-HOLD_LOCK_CYCLES:]]
    misses.check(all(values["lock"] == 1 for values in tail), f"lock dropped within {HOLD_LOCK_CYCLES} cycles")
    misses.check(all(values["lol"] == lol for values in tail), f"lol not {lol} while in lock")
    return close


async def expect_flag(driver, misses, start_index, windows_expected=3):
    """cal_fail and no lock, with hold left high, after exactly the edge recount."""
    ended = await settle(driver)
    last = driver.trace.cycles[-1].values
    misses.check(ended and last["cal_fail"] == 1, "cal_fail not set")
    failed = next((cycle.index for cycle in driver.trace.cycles[start_index:] if cycle.values["cal_fail"]), None)
    if failed is not None:
        windows = refinement_windows(driver, start_index, failed)
        misses.check(windows == windows_expected,
                     f"flagged after {windows} refinement windows, {windows_expected} expected")
    await driver.cycles(300)
    tail = [cycle.values for cycle in driver.trace.cycles[start_index:]]
    misses.check(all(values["lock"] == 0 for values in tail), "lock asserted")
    misses.check(all(values["en"] == 0 for values in tail), "the loop was closed")
    misses.check(tail[-1]["hold"] == 1 and tail[-1]["sel"] == 0, "hold not left high at mid-rail")
    status = await driver.read(ADDR_STATUS)
    misses.check(status & STATUS_CAL_FAIL and not status & STATUS_LOCK and not status & STATUS_BUSY,
                 f"STATUS reads {status:#04x}")


# -----------------------------------------------------------------------------
# Lock at every corner
# -----------------------------------------------------------------------------
async def lock_case(dut, name, corner, ndiv):
    misses = Misses(name)
    params = corner_params(corner)
    driver, start = await begin(dut, params, ndiv)
    await expect_lock(driver, misses, params, ndiv, start)
    misses.finish(driver)


@cocotb.test()
async def lock_tt_n10(dut):
    await lock_case(dut, "lock_tt_n10", "tt_025C_1v80", 10)


@cocotb.test()
async def lock_tt_n16(dut):
    await lock_case(dut, "lock_tt_n16", "tt_025C_1v80", 16)


@cocotb.test()
async def lock_ss_n10(dut):
    await lock_case(dut, "lock_ss_n10", "ss_125C_1v71", 10)


@cocotb.test()
async def lock_ss_n16(dut):
    await lock_case(dut, "lock_ss_n16", "ss_125C_1v71", 16)


@cocotb.test()
async def lock_ff_n10(dut):
    await lock_case(dut, "lock_ff_n10", "ff_n40C_1v89", 10)


@cocotb.test()
async def lock_ff_n16(dut):
    await lock_case(dut, "lock_ff_n16", "ff_n40C_1v89", 16)


# -----------------------------------------------------------------------------
# Targets outside every band and at the window edge
# -----------------------------------------------------------------------------
@cocotb.test()
async def target_above_band0(dut):
    misses = Misses("target_above_band0")
    scale = scale_for("tt_025C_1v80", 0, 0.70, 800e6 / 1.03)
    driver, start = await begin(dut, corner_params("tt_025C_1v80", scale), 16)
    await expect_flag(driver, misses, start)
    misses.finish(driver)


@cocotb.test()
async def target_below_band15(dut):
    misses = Misses("target_below_band15")
    scale = scale_for("tt_025C_1v80", 15, 0.30, 500e6 * 1.03)
    driver, start = await begin(dut, corner_params("tt_025C_1v80", scale), 10)
    await expect_flag(driver, misses, start)
    misses.finish(driver)


async def edge_case(dut, name, band, ndiv, factor, sel):
    misses = Misses(name)
    scale = scale_for("tt_025C_1v80", band, 0.50, ndiv * 50e6 * factor)
    params = corner_params("tt_025C_1v80", scale)
    driver, start = await begin(dut, params, ndiv)
    await expect_lock(driver, misses, params, ndiv, start, windows_max=3)
    levels = {cycle.values["sel"] for cycle in driver.trace.cycles[start:] if cycle.values["hold"]}
    misses.check(sel in levels, f"no recount with sel = {sel:02b}")
    misses.check(driver.trace.cycles[-1].values["band"] == band, f"band {driver.trace.cycles[-1].values['band']}, not {band}")
    misses.finish(driver)


@cocotb.test()
async def band0_at_window_edge(dut):
    await edge_case(dut, "band0_at_window_edge", 0, 16, 1 / 1.03, 0b10)


@cocotb.test()
async def band15_at_window_edge(dut):
    await edge_case(dut, "band15_at_window_edge", 15, 10, 1.03, 0b01)


# -----------------------------------------------------------------------------
# Top bit misjudged by the 8-cycle trial
# -----------------------------------------------------------------------------
@cocotb.test()
async def top_bit_misjudged(dut):
    """Band 8 lies 5 % fast and band 9 2.9 % slow: the 8-cycle count can read 8, drop the top
    bit and leave c = 7, from where only stepping reaches band 9.

    Whether the count reads 8 or 9 depends on the feedback phase at the start of the trial, which
    every band met before it moves, so the case runs on a fixed ladder of bands rather than on a
    ring's table. On the tt table the case stopped arising when the table was regenerated."""
    misses = Misses("top_bit_misjudged")
    params = params_with_bands(ladder_bands(525e6, 8))
    driver, start = await begin(dut, params, 10)
    await expect_lock(driver, misses, params, 10, start, windows_max=3)
    trials = [cycle.values["band"] for cycle in driver.trace.cycles[start:] if cycle.values["hold"]]
    misses.check(4 in trials and 12 not in trials, "the top bit was not dropped, so the case did not arise")
    misses.check(driver.trace.cycles[-1].values["band"] == 9, f"band {driver.trace.cycles[-1].values['band']}, not 9")
    misses.finish(driver)


# -----------------------------------------------------------------------------
# Pinned fast ring, jitter at the reference edge, slip
# -----------------------------------------------------------------------------
async def pinned_case(dut, name, factor, **options):
    """The ring runs fast by `factor` whatever vctrl does, so feedback gains steadily on the
    reference; the loop is closed by override at band 0 and must never lock."""
    misses = Misses(name)
    driver, _ = await begin(dut, pinned_params(factor * 800e6), 16, **options)
    await driver.cycles(BUS_READY_CYCLES)
    await driver.write(ADDR_CTRL, CTRL_OVERRIDE)
    start = len(driver.trace.cycles)
    await driver.cycles(600)
    tail = [cycle.values for cycle in driver.trace.cycles[start:]]
    misses.check(any(values["en"] for values in tail), "the loop never closed")
    misses.check(all(values["lock"] == 0 for values in tail), f"lock asserted on a ring pinned at {factor}")
    misses.check(tail[-1]["cal_fail"] == 1, "no cal_fail after the 256-cycle timeout")
    misses.finish(driver)


@cocotb.test()
async def pinned_one_percent_fast(dut):
    await pinned_case(dut, "pinned_one_percent_fast", 1.01)


@cocotb.test()
async def pinned_half_percent_fast(dut):
    """At 0.5 % the count difference steps only every 100 cycles, so only wide_fb, high while
    feedback leads by more than the sampling delay, keeps lock off."""
    await pinned_case(dut, "pinned_half_percent_fast", 1.005)


@cocotb.test()
async def count_drift_with_flags_low(dut):
    """Window flags stuck low and a ring 2 % fast: the count difference alone must keep lock off."""
    await pinned_case(dut, "count_drift_with_flags_low", 1.02, flags_low=True)


@cocotb.test()
async def feedback_at_reference_edge(dut):
    """Feedback edges within 200 ps of the reference edge, with seeded jitter, must still lock."""
    misses = Misses("feedback_at_reference_edge")
    params = corner_params("tt_025C_1v80")
    driver, start = await begin(dut, params, 16, jitter_ps=180, seed=7)
    await expect_lock(driver, misses, params, 16, start)
    trace = driver.trace
    # the last reference edge's feedback may still be pending in the driver
    references = np.array(trace.ref_edges_ps[-HOLD_LOCK_CYCLES:-1])
    feedback = np.array(trace.fb_edges_ps)
    nearest = feedback[np.clip(np.searchsorted(feedback, references), 0, feedback.size - 1)]
    before = feedback[np.clip(np.searchsorted(feedback, references) - 1, 0, feedback.size - 1)]
    offsets = np.where(np.abs(nearest - references) < np.abs(before - references), nearest - references,
                       before - references)
    misses.check(np.abs(offsets).max() <= 200, f"feedback {np.abs(offsets).max()} ps from the reference")
    misses.check((offsets < 0).any() and (offsets > 0).any(), "feedback never crossed the reference edge")
    misses.finish(driver)


async def slip(driver):
    """One reference pulse is missing, so feedback gains a whole cycle on the reference."""
    driver.skip_reference = 1
    await driver.cycles(1)


@cocotb.test()
async def slip_in_lock(dut):
    misses = Misses("slip_in_lock")
    params = corner_params("tt_025C_1v80")
    driver, start = await begin(dut, params, 16)
    await expect_lock(driver, misses, params, 16, start)
    await slip(driver)
    lost = await driver.until(lambda values: values["lol"] == 1, 40)
    misses.check(lost, "lol not set within 40 cycles of the slip")
    misses.check(driver.trace.cycles[-1].values["lock"] == 0, "lock still asserted with lol")
    await driver.cycles(5)
    status = await driver.read(ADDR_STATUS)
    misses.check(status & STATUS_LOL, f"STATUS reads {status:#04x} without lol")
    await driver.write(ADDR_STATUS, STATUS_LOL)
    await driver.cycles(2)
    misses.check(driver.trace.cycles[-1].values["lol"] == 0, "writing 1 to STATUS bit 1 did not clear lol")
    misses.finish(driver)


# -----------------------------------------------------------------------------
# Sequences
# -----------------------------------------------------------------------------
@cocotb.test()
async def enable_low_during_hold(dut):
    """Search, close, then restart by the start bit and close again: hold and en change only
    at falling edges, and never both high."""
    misses = Misses("enable_low_during_hold")
    params = corner_params("tt_025C_1v80")
    driver, start = await begin(dut, params, 16)
    await expect_lock(driver, misses, params, 16, start)
    await driver.write(ADDR_CTRL, CTRL_START)
    await expect_lock(driver, misses, params, 16, len(driver.trace.cycles))
    opened = [cycle.values for cycle in driver.trace.cycles if cycle.values["hold"]]
    closed = [cycle.values for cycle in driver.trace.cycles if cycle.values["en"]]
    misses.check(opened and closed, "the sequence did not both hold and close")
    trace = driver.trace
    misses.check(trace.loop_changes_at_falling >= 3, f"only {trace.loop_changes_at_falling} loop changes seen")
    misses.check(trace.loop_changes_at_rising == 0, f"hold or en changed at {trace.loop_changes_at_rising} rising edges")
    misses.finish(driver)


@cocotb.test()
async def divider_written_in_lock(dut):
    misses = Misses("divider_written_in_lock")
    params = corner_params("tt_025C_1v80")
    driver, start = await begin(dut, params, 16)
    await expect_lock(driver, misses, params, 16, start)
    await driver.write(ADDR_DIV, NSEL_BY_NDIV[10])
    restart = len(driver.trace.cycles)
    await driver.cycles(3)
    misses.check(driver.trace.cycles[-1].values["hold"] == 1, "hold not raised by the DIV write")
    misses.check(driver.trace.cycles[-1].values["lock"] == 0, "lock kept after the DIV write")
    await expect_lock(driver, misses, params, 10, restart)
    misses.check(driver.trace.cycles[-1].values["nsel"] == NSEL_BY_NDIV[10], "nsel not 00")
    misses.check(driver.trace.cycles[-1].values["lol"] == 0, "a restart set lol")
    misses.finish(driver)


@cocotb.test()
async def reset_during_search(dut):
    misses = Misses("reset_during_search")
    params = corner_params("tt_025C_1v80")
    driver, _ = await begin(dut, params, 16)
    await driver.cycles(STARTUP_CYCLES + 40)
    misses.check(driver.trace.cycles[-1].values["hold"] == 1, "not searching when reset came")
    await driver.reset(3)
    start = driver.trace.release_index
    await driver.cycles(1)
    values = driver.trace.cycles[-1].values
    misses.check(values["hold"] == 1 and values["en"] == 0 and values["band"] == 0 and values["sel"] == 0,
                 f"outputs after reset: {values}")
    await expect_lock(driver, misses, params, 16, start)
    misses.finish(driver)


@cocotb.test()
async def fast_through_startup(dut):
    misses = Misses("fast_through_startup")
    params = corner_params("tt_025C_1v80")
    driver, start = await begin(dut, params, 16)
    await expect_lock(driver, misses, params, 16, start)
    cycles = driver.trace.cycles
    held = [cycle.values["fast"] for cycle in cycles[:start]]
    misses.check(held and all(level == 1 for level in held), f"fast in reset: {held}")

    # band search sets its first trial band one cycle after it starts
    search = next((cycle.index for cycle in cycles[start:] if cycle.values["band"] != 0), None)
    fall = next((cycle.index for cycle in cycles[start:] if cycle.values["fast"] == 0), None)
    misses.check(search is not None and fall is not None, "band search or the fall of fast not seen")
    if search is not None and fall is not None:
        misses.check(fall - start >= STARTUP_CYCLES - FAST_LEAD,
                     f"fast fell {fall - start} cycles after release, before the start-up cycles ended")
        misses.check(search - 1 - fall >= 1, f"fast fell {search - 1 - fall} cycles before band search")
    misses.check(all(cycle.values["fast"] == 0 for cycle in cycles[fall or start:]), "fast rose again")
    misses.finish(driver)


@cocotb.test()
async def recal_after_loss(dut):
    misses = Misses("recal_after_loss")
    params = corner_params("tt_025C_1v80")
    driver, start = await begin(dut, params, 16)
    await driver.cycles(BUS_READY_CYCLES)
    await driver.write(ADDR_CTRL, CTRL_RECAL)
    await expect_lock(driver, misses, params, 16, start)
    await slip(driver)
    lost = await driver.until(lambda values: values["lol"] == 1, 40)
    misses.check(lost, "lol not set within 40 cycles of the slip")
    await driver.cycles(3)
    restart = len(driver.trace.cycles) - 1
    misses.check(driver.trace.cycles[-1].values["hold"] == 1, "no restart after loss of lock with recal")
    await expect_lock(driver, misses, params, 16, restart, lol=1)
    misses.check(driver.trace.cycles[-1].values["lol"] == 1, "lol not kept through the restart")
    misses.finish(driver)


@cocotb.test()
async def override_band(dut):
    """Override closes the loop at the next falling edge on the BAND code, with no search."""
    misses = Misses("override_band")
    params = corner_params("tt_025C_1v80")
    driver, _ = await begin(dut, params, 16)
    await driver.cycles(BUS_READY_CYCLES)
    await driver.write(ADDR_BAND, 3)
    await driver.write(ADDR_CTRL, CTRL_OVERRIDE)
    written = len(driver.trace.cycles) - 1
    await driver.cycles(2)
    misses.check(driver.trace.cycles[-1].values["en"] == 1, "the loop not closed two cycles after the write")
    locked = await driver.until(lambda values: values["lock"] == 1, LOCK_TIMEOUT)
    misses.check(locked, "no lock within 256 cycles of closing")
    closed = [cycle.values for cycle in driver.trace.cycles[written + 2:]]
    misses.check(all(values["band"] == 3 and values["hold"] == 0 for values in closed),
                 "band moved or hold rose after closing")
    readings = {"BAND": (await driver.read(ADDR_BAND), 3), "DIV": (await driver.read(ADDR_DIV), 3),
                "PUMP": (await driver.read(ADDR_PUMP), driver.trace.cycles[-1].values["isel"]),
                "CTRL": (await driver.read(ADDR_CTRL), CTRL_OVERRIDE)}
    for name, (value, expected) in readings.items():
        misses.check(value == expected, f"{name} reads {value}, not {expected}")
    misses.finish(driver)


# -----------------------------------------------------------------------------
# Pump table by band
# -----------------------------------------------------------------------------
async def pump_case(dut, name, side):
    """After band search, PUMP reads the register block's setting for the band picked: the table's
    boundary band (side 0) or the band above it (side 1), at the highest N whose two sides differ."""
    misses = Misses(name)
    table = model.read_table((ROOT / "rtl" / "regs.sv").read_text())
    ndiv = next((n for n in (16, 14, 12, 10) if table.slow[n] != table.rest[n]), 16)
    boundary = table.boundary[ndiv]
    band = (boundary, boundary + 1)[side] if boundary < 15 else (boundary - 1, boundary)[side]
    params = params_with_bands(ladder_bands(ndiv * 50e6, band))
    driver, start = await begin(dut, params, ndiv)
    await expect_lock(driver, misses, params, ndiv, start)
    last = driver.trace.cycles[-1].values
    expected = table[(ndiv, last["band"])]
    misses.check(last["band"] == band, f"search picked band {last['band']}, not {band}")
    misses.check(last["isel"] == expected, f"isel {last['isel']} at band {last['band']}, not {expected}")
    reading = await driver.read(ADDR_PUMP)
    misses.check(reading == expected, f"PUMP reads {reading} at band {last['band']}, not {expected}")
    misses.finish(driver)


@cocotb.test()
async def pump_at_boundary(dut):
    await pump_case(dut, "pump_at_boundary", 0)


@cocotb.test()
async def pump_above_boundary(dut):
    await pump_case(dut, "pump_above_boundary", 1)


# -----------------------------------------------------------------------------
# Monitor
# -----------------------------------------------------------------------------
@cocotb.test()
async def monitor_reading(dut):
    """Duty 52.3 % lies between taps 19 and 20 of 0.40 + 0.20 k / 31, so the code is 19. Each
    decision sees a trial code that has stood on the ladder since 1.5 periods before it."""
    misses = Misses("monitor_reading")
    driver, _ = await begin(dut, corner_params("tt_025C_1v80"), 16, duty=0.523)
    decided = []
    compare = driver.compare

    def recording(edge_ps, values):
        decided.append((edge_ps, values["ladder"]))
        compare(edge_ps, values)

    driver.compare = recording
    await driver.cycles(BUS_READY_CYCLES)
    await driver.write(ADDR_MON, 5)
    await driver.write(ADDR_CTRL, CTRL_MON_START)
    done = await driver.until(lambda values: values["mon_done"] == 1, 60)
    misses.check(done, "no mon_done within 60 cycles")
    rises, falls = driver.trace.rises("mon_en"), driver.trace.falls("mon_en")
    done_at = driver.trace.rises("mon_done")
    if rises and done_at:
        cycles = (done_at[0] - rises[0]) // 20_000
        misses.check(cycles == READING_CYCLES, f"reading took {cycles} cycles, not {READING_CYCLES}")
    ladder_at = {cycle.time_ps: cycle.values["ladder"] for cycle in driver.trace.cycles}
    early = [(edge, code) for edge, code in decided if ladder_at.get(edge - BIT_SETTLE_PS) != code]
    misses.check(not early, f"decisions less than 1.5 periods after their trial code (ps, code): {early}")
    misses.check(falls and done_at and falls[0] == done_at[0], "mon_en not dropped with mon_done")
    selected = {cycle.values["mon_sel"] for cycle in driver.trace.cycles if cycle.values["mon_en"]}
    misses.check(selected == {1 << 5}, f"mon_sel {selected}, not phase 5 alone")
    misses.check(driver.trace.cmp_pulses == 5, f"{driver.trace.cmp_pulses} comparator decisions, not 5")
    code = await driver.read(ADDR_MON_CODE)
    misses.check(code == 19, f"MON_CODE {code}, not 19")
    status = await driver.read(ADDR_STATUS)
    misses.check(status & STATUS_MON_DONE, f"STATUS reads {status:#04x} without mon_done")
    misses.finish(driver)
