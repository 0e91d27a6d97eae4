# -----------------------------------------------------------------------------
# test_deskew.py : deskew cases around a model of spacings and comparator
# -----------------------------------------------------------------------------
import random
from dataclasses import dataclass, field

import cocotb

from glostrobe import deskew
from closed_loop import ADDR_CTRL, ADDR_MON, ADDR_MON_CODE, ADDR_STATUS, ADDR_TRIM, HALF_PS, PERIOD_PS, TRIMS
from test_logic import BUS_READY_CYCLES, CTRL_MON_START, STATUS_BUSY, STATUS_MON_DONE, Misses, begin, corner_params

CTRL_DESKEW = 16
STATUS_DESKEW_DONE, STATUS_DESKEW_FAIL = 32, 64

# Model part at 800 MHz: edge errors drawn at the untrimmed statistic of the phases bench
VDD_MV = 1800.0
PERIOD = 1250.0
EIGHTH = PERIOD / 8
EDGE_SIGMA_PS = 4.9
STEP_PS = 1.5
STEP_SPREAD = 0.05

# TRIM0 to TRIM7 after reset
RESET_CODE = 32

# RTL settling counts, reference cycles
SETTLE_CYCLES = 20
ENTRY_SETTLE_CYCLES = 64
CHOP_SETTLE_CYCLES = 16
SWEEPS = deskew.SWEEPS
FIRST_SWEEP_CYCLES = ENTRY_SETTLE_CYCLES + 7 * SETTLE_CYCLES + 8 * (2 + CHOP_SETTLE_CYCLES) + 1
SWEEP_CYCLES = 8 * (SETTLE_CYCLES + 2 + CHOP_SETTLE_CYCLES) + 1
DESKEW_LIMIT = FIRST_SWEEP_CYCLES + SWEEPS * SWEEP_CYCLES
READING_CYCLES = 42


# -----------------------------------------------------------------------------
# Spacings and comparator
# -----------------------------------------------------------------------------
@dataclass
class Decision:
    edge_ps: int
    window: int
    chop: int
    codes: tuple
    error_ps: float
    cmp: int


@dataclass
class SkewPlant:
    """Eight rising-edge spacings, the trims, both filters' means and the chopped comparator.

    Filter A holds VDD s_k / T for the selected window and filter B the mean of all eight, VDD / 8;
    each passes a 1:1 divider to VDD, and cmp is high when inp > inn less the offset, inp being
    divided filter A with chop low and divided filter B with chop high.
    """
    spacings_ps: list
    trim_ps: dict
    offset_mv: float = 0.0
    decisions: list = field(default_factory=list)

    def spacings(self, codes):
        return deskew.spacings_at(self.spacings_ps, self.trim_ps, codes)

    def decide(self, edge_ps, values):
        selected = values["mon_sel"]
        if selected not in [1 << k for k in range(8)]:
            raise AssertionError(f"skew decision with mon_sel {selected:#04x}")
        window = selected.bit_length() - 1
        codes = tuple(values[name] for name in TRIMS)
        spacings = self.spacings(codes)
        filter_a = VDD_MV * spacings[window] / PERIOD
        filter_b = VDD_MV * sum(spacings) / PERIOD / 8
        divided_a, divided_b = (VDD_MV + filter_a) / 2, (VDD_MV + filter_b) / 2
        inp, inn = (divided_b, divided_a) if values["chop"] else (divided_a, divided_b)
        level = int(inp - inn + self.offset_mv > 0)
        self.decisions.append(Decision(edge_ps, window, values["chop"], codes, spacings[window] - EIGHTH, level))
        return level


def gain_mv_per_ps():
    return VDD_MV / PERIOD / 2


def random_part(seed, late=None):
    """Spacings at code 32 from seeded edge errors, and a trim table whose step differs a few
    percent from phase to phase; `late` = (phase, ps) puts one phase that much later."""
    draw = random.Random(seed)
    edges = [draw.gauss(0.0, EDGE_SIGMA_PS) for _ in range(8)]
    if late is not None:
        edges[late[0]] += late[1]
    mean = sum(edges) / 8
    edges = [edge - mean for edge in edges]
    spacings = [EIGHTH + edges[(k + 1) % 8] - edges[k] for k in range(8)]
    below = [STEP_PS * (1 + STEP_SPREAD * draw.uniform(-1, 1)) for _ in range(8)]
    above = [STEP_PS * (1 + STEP_SPREAD * draw.uniform(-1, 1)) for _ in range(8)]
    table = {0: [-32 * step for step in below], 32: [0.0] * 8, 63: [31 * step for step in above]}
    return spacings, table


def largest_step(table):
    return max(max(-low / 32, high / 31) for low, high in zip(table[0], table[63]))


# -----------------------------------------------------------------------------
# Runs and checks
# -----------------------------------------------------------------------------
def codes_of(values):
    return tuple(values[name] for name in TRIMS)


async def run_deskew(driver, misses, limit=DESKEW_LIMIT):
    """DESKEW start and the run to the end of skew mode; returns the index of the cycle of the
    write, the last before skew mode."""
    await driver.write(ADDR_CTRL, CTRL_DESKEW)
    started = len(driver.trace.cycles) - 2
    await driver.cycles(1)
    misses.check(driver.trace.cycles[-1].values["skew_en"] == 1, "skew_en not raised by the DESKEW write")
    ended = await driver.until(lambda values: values["skew_en"] == 0, limit)
    misses.check(ended, f"deskew still running after {limit} cycles")
    await driver.cycles(1)
    return started


def pairs_of(plant, misses):
    """(first, second) decisions of each pair in order; a lone or misordered decision is a miss."""
    pairs = []
    decisions = plant.decisions
    for first, second in zip(decisions[::2], decisions[1::2]):
        if not (first.chop == 0 and second.chop == 1 and first.window == second.window
                and first.codes == second.codes):
            misses.check(False, f"decisions at {first.edge_ps} and {second.edge_ps} ps are not a chopped pair")
            break
        pairs.append((first, second))
    misses.check(len(decisions) % 2 == 0, f"{len(decisions)} skew decisions, not whole pairs")
    return pairs


def check_sequence(driver, plant, misses, started):
    """Windows in order, settling counts, and every pair's move by the rule."""
    pairs = pairs_of(plant, misses)
    windows = [first.window for first, _ in pairs]
    misses.check(windows == [index % 8 for index in range(len(windows))], f"windows out of order: {windows}")

    cycles = driver.trace.cycles[started:]
    by_time = {cycle.time_ps: cycle.values for cycle in cycles}
    changes = [cycle.time_ps for before, cycle in zip(cycles, cycles[1:])
               if cycle.values["mon_sel"] != before.values["mon_sel"] and cycle.values["skew_en"]]
    chops = [cycle.time_ps for before, cycle in zip(cycles, cycles[1:])
             if cycle.values["chop"] and not before.values["chop"]]
    settles, swaps = [], []
    for first, second in pairs:
        change = max((when for when in changes if when < first.edge_ps), default=None)
        swap = max((when for when in chops if when < second.edge_ps), default=None)
        if change is not None:
            settles.append((first.edge_ps - HALF_PS - change) // PERIOD_PS)
        if swap is not None:
            swaps.append((second.edge_ps - HALF_PS - swap) // PERIOD_PS)
    expected = [ENTRY_SETTLE_CYCLES] + [SETTLE_CYCLES] * (len(pairs) - 1)
    misses.check(settles == expected[:len(settles)] and len(settles) == len(pairs),
                 f"settling before the first decisions {sorted(set(settles))} cycles, not {ENTRY_SETTLE_CYCLES} "
                 f"then {SETTLE_CYCLES}")
    misses.check(swaps == [CHOP_SETTLE_CYCLES] * len(pairs),
                 f"settling after the swap {sorted(set(swaps))} cycles, not {CHOP_SETTLE_CYCLES}")

    wrong = []
    for first, second in pairs:
        longer = (first.cmp, 1 - second.cmp)
        step = -1 if longer == (1, 1) else 1 if longer == (0, 0) else 0
        moved = (first.window + 1) % 8
        expected_codes = list(first.codes)
        expected_codes[moved] += step
        after = by_time.get(second.edge_ps + HALF_PS)
        if after is None or list(codes_of(after)) != expected_codes:
            wrong.append((first.window, longer, first.codes, after and codes_of(after)))
    misses.check(not wrong, f"{len(wrong)} pairs moved against the rule, first {wrong[:1]}")
    return pairs


async def deskewed_part(dut, name, spacings, table, offset_mv, start_codes=None, sweeps_below=None):
    """Deskew of one part to deskew_done: rule, settling, spacings within the dead zone and a step."""
    misses = Misses(name)
    plant = SkewPlant(spacings, table, offset_mv)
    driver, _ = await begin(dut, corner_params("tt_025C_1v80"), 16, skew=plant)
    await driver.cycles(BUS_READY_CYCLES)
    if start_codes is not None:
        readings = [await driver.read(address) for address in ADDR_TRIM]
        misses.check(readings == [RESET_CODE] * 8, f"TRIM reads {readings} after reset, not {RESET_CODE}")
        for address, code in zip(ADDR_TRIM, start_codes):
            await driver.write(address, code)
        readings = [await driver.read(address) for address in ADDR_TRIM]
        misses.check(readings == list(start_codes), f"TRIM reads {readings} after writing {list(start_codes)}")

    started = await run_deskew(driver, misses)
    centred = next(codes_of(cycle.values) for cycle in driver.trace.cycles[started:] if cycle.values["skew_en"])
    if start_codes is not None:
        misses.check(sum(centred) in range(252, 260), f"codes {centred} not centred on 32 at the start")
    pairs = check_sequence(driver, plant, misses, started)

    status = await driver.read(ADDR_STATUS)
    misses.check(status & STATUS_DESKEW_DONE and not status & STATUS_DESKEW_FAIL and not status & STATUS_BUSY,
                 f"STATUS reads {status:#04x} after deskew")
    last = driver.trace.cycles[-1].values
    misses.check(last["mon_en"] == 0 and last["chop"] == 0 and last["mon_sel"] == 0,
                 "monitor left on after deskew")
    codes = codes_of(last)
    readings = tuple([await driver.read(address) for address in ADDR_TRIM])
    misses.check(readings == codes, f"TRIM reads {readings}, codes in use {codes}")

    errors = [value - EIGHTH for value in plant.spacings(codes)]
    bound = abs(offset_mv) / gain_mv_per_ps() + largest_step(table)
    misses.check(max(map(abs, errors)) <= bound,
                 f"spacing errors {[round(error, 2) for error in errors]} ps, beyond {bound:.2f} ps")
    sweeps = len(pairs) // 8
    misses.check(1 <= sweeps <= SWEEPS and len(pairs) % 8 == 0, f"{len(pairs)} pairs, not whole sweeps")
    if sweeps_below is not None:
        misses.check(sweeps < sweeps_below, f"{sweeps} sweeps, an end by a sweep without change expected")
    misses.finish(driver)
    return codes, errors, sweeps


# -----------------------------------------------------------------------------
# Convergence
# -----------------------------------------------------------------------------
@cocotb.test()
async def deskew_without_offset(dut):
    """No comparator offset, so no dead zone: the errors end within one step of T/8."""
    spacings, table = random_part(5)
    await deskewed_part(dut, "deskew_without_offset", spacings, table, 0.0)


@cocotb.test()
async def deskew_with_4mv_offset(dut):
    """4 mV of offset: the pair's dead zone is 5.6 ps, wider than a step, so the sequence ends by
    a sweep that changes nothing, and every pair inside the dead zone disagrees."""
    spacings, table = random_part(5)
    await deskewed_part(dut, "deskew_with_4mv_offset", spacings, table, 4.0, sweeps_below=SWEEPS)


@cocotb.test()
async def deskew_from_codes_0(dut):
    """All eight trims written to 0: the start centres them on 32 and the part converges."""
    spacings, table = random_part(8)
    await deskewed_part(dut, "deskew_from_codes_0", spacings, table, -4.0, start_codes=[0] * 8,
                        sweeps_below=SWEEPS)


@cocotb.test()
async def deskew_from_codes_63(dut):
    spacings, table = random_part(8)
    await deskewed_part(dut, "deskew_from_codes_63", spacings, table, 4.0, start_codes=[63] * 8,
                        sweeps_below=SWEEPS)


@cocotb.test()
async def deskew_toggles_to_the_sweep_limit(dut):
    """ph3 8 ps late, five steps and a fraction, and 0.25 mV of offset, whose 0.35 ps dead zone is
    far narrower than a step: codes still move in the last sweep the limit allows, and the end
    must leave every spacing within one step of T/8."""
    misses = Misses("deskew_toggles_to_the_sweep_limit")
    _, table = random_part(12)
    spacings = [EIGHTH] * 8
    spacings[2] += 8.0
    spacings[3] -= 8.0
    plant = SkewPlant(spacings, table, 0.25)
    driver, _ = await begin(dut, corner_params("tt_025C_1v80"), 16, skew=plant)
    await driver.cycles(BUS_READY_CYCLES)
    started = await run_deskew(driver, misses)
    pairs = check_sequence(driver, plant, misses, started)
    misses.check(len(pairs) == 8 * SWEEPS, f"{len(pairs)} pairs, not {8 * SWEEPS}")
    moved = [first.window for first, second in pairs[-8:] if first.cmp == 1 - second.cmp]
    misses.check(len(moved) > 0, f"no code moved in sweep {SWEEPS}")
    status = await driver.read(ADDR_STATUS)
    misses.check(status & STATUS_DESKEW_DONE and not status & STATUS_DESKEW_FAIL, f"STATUS reads {status:#04x}")
    codes = codes_of(driver.trace.cycles[-1].values)
    errors = [value - EIGHTH for value in plant.spacings(codes)]
    bound = largest_step(table)
    misses.check(max(map(abs, errors)) <= bound,
                 f"spacing errors {[round(error, 2) for error in errors]} ps, beyond a step of {bound:.2f} ps")
    misses.finish(driver)


# -----------------------------------------------------------------------------
# Beyond the trim range
# -----------------------------------------------------------------------------
@cocotb.test()
async def deskew_beyond_range(dut):
    """ph4 60 ps late needs about 40 codes below the others, which a mean of 32 cannot give:
    from the reset codes deskew ends with deskew_fail before the sweep limit."""
    misses = Misses("deskew_beyond_range")
    spacings, table = random_part(5, late=(4, 60.0))
    plant = SkewPlant(spacings, table, 1.0)
    driver, _ = await begin(dut, corner_params("tt_025C_1v80"), 16, skew=plant)
    await driver.cycles(BUS_READY_CYCLES)
    started = await run_deskew(driver, misses)
    pairs = check_sequence(driver, plant, misses, started)
    misses.check(len(pairs) < 8 * SWEEPS, f"{len(pairs)} pairs, an end before sweep {SWEEPS} expected")
    status = await driver.read(ADDR_STATUS)
    misses.check(status & STATUS_DESKEW_FAIL and not status & STATUS_DESKEW_DONE and not status & STATUS_BUSY,
                 f"STATUS reads {status:#04x}, deskew_fail alone expected")
    last = driver.trace.cycles[-1].values
    codes = codes_of(last)
    misses.check(min(codes) <= 1, f"codes {codes} end far from code 0")
    misses.check(last["skew_en"] == 0 and last["mon_en"] == 0 and last["mon_sel"] == 0, "monitor left on")
    misses.finish(driver)


# -----------------------------------------------------------------------------
# Sharing the monitor with the duty reading
# -----------------------------------------------------------------------------
@cocotb.test()
async def duty_reading_during_deskew(dut):
    """A duty reading requested during deskew waits until deskew ends, then reads as it would
    alone: 42 cycles, MON_CODE 19 for 52.3 % duty; STATUS shows busy while it waits."""
    misses = Misses("duty_reading_during_deskew")
    spacings, table = random_part(5)
    plant = SkewPlant(spacings, table, 4.0)
    driver, _ = await begin(dut, corner_params("tt_025C_1v80"), 16, duty=0.523, skew=plant)
    await driver.cycles(BUS_READY_CYCLES)
    await driver.write(ADDR_MON, 5)
    await driver.write(ADDR_CTRL, CTRL_DESKEW)
    started = len(driver.trace.cycles) - 2
    await driver.cycles(100)
    await driver.write(ADDR_CTRL, CTRL_MON_START)
    await driver.cycles(2)
    status = await driver.read(ADDR_STATUS)
    misses.check(status & STATUS_BUSY, f"STATUS reads {status:#04x} without busy while the reading waits")
    ended = await driver.until(lambda values: values["mon_done"] == 1, DESKEW_LIMIT)
    misses.check(ended, "no mon_done after deskew")
    check_sequence(driver, plant, misses, started)

    cycles = driver.trace.cycles[started:]
    entered = next((index for index, cycle in enumerate(cycles) if cycle.values["skew_en"]), len(cycles))
    skew_end = next((cycle.time_ps for cycle in cycles[entered:] if not cycle.values["skew_en"]), None)
    reading = [cycle for cycle in cycles if cycle.values["mon_en"] and not cycle.values["skew_en"]]
    misses.check(skew_end is not None and reading and reading[0].time_ps == skew_end + PERIOD_PS,
                 "the reading did not start the cycle after deskew ended")
    misses.check(all(cycle.values["ladder"] == 0 for cycle in cycles if cycle.values["skew_en"]),
                 "the ladder moved during deskew")
    misses.check(all(cycle.values["skew_en"] == 0 and cycle.values["chop"] == 0 for cycle in reading),
                 "skew mode during the reading")
    done_at = driver.trace.rises("mon_done")
    if reading and done_at:
        length = (done_at[-1] - reading[0].time_ps) // PERIOD_PS
        misses.check(length == READING_CYCLES, f"reading took {length} cycles, not {READING_CYCLES}")
    misses.check(driver.trace.cmp_pulses == 5, f"{driver.trace.cmp_pulses} duty decisions, not 5")
    code = await driver.read(ADDR_MON_CODE)
    misses.check(code == 19, f"MON_CODE {code}, not 19")
    status = await driver.read(ADDR_STATUS)
    misses.check(status & STATUS_MON_DONE and status & STATUS_DESKEW_DONE, f"STATUS reads {status:#04x}")
    misses.finish(driver)


@cocotb.test()
async def deskew_during_duty_reading(dut):
    """A DESKEW start during a duty reading waits for the reading's end."""
    misses = Misses("deskew_during_duty_reading")
    plant = SkewPlant([EIGHTH] * 8, {0: -48.0, 32: 0.0, 63: 46.5}, 1.0)
    driver, _ = await begin(dut, corner_params("tt_025C_1v80"), 16, duty=0.523, skew=plant)
    await driver.cycles(BUS_READY_CYCLES)
    await driver.write(ADDR_MON, 5)
    await driver.write(ADDR_CTRL, CTRL_MON_START)
    await driver.cycles(5)
    await driver.write(ADDR_CTRL, CTRL_DESKEW)
    started = len(driver.trace.cycles) - 2
    ended = await driver.until(lambda values: values["mon_done"] == 1, 60)
    misses.check(ended, "no mon_done within 60 cycles")
    misses.check(all(cycle.values["skew_en"] == 0 for cycle in driver.trace.cycles[started:]),
                 "skew mode during the duty reading")
    code = await driver.read(ADDR_MON_CODE)
    misses.check(code == 19, f"MON_CODE {code}, not 19")
    ended = await driver.until(lambda values: values["skew_en"] == 1, 3)
    misses.check(ended, "deskew did not start after the reading")
    ended = await driver.until(lambda values: values["skew_en"] == 0, DESKEW_LIMIT)
    misses.check(ended, f"deskew still running after {DESKEW_LIMIT} cycles")
    await driver.cycles(1)
    pairs = check_sequence(driver, plant, misses, started)
    misses.check(len(pairs) == 8, f"{len(pairs)} pairs, one sweep expected")
    status = await driver.read(ADDR_STATUS)
    misses.check(status & STATUS_DESKEW_DONE, f"STATUS reads {status:#04x} without deskew_done")
    misses.check(codes_of(driver.trace.cycles[-1].values) == (32,) * 8, "equal spacings moved a code")
    misses.finish(driver)
