# -----------------------------------------------------------------------------
# test_override_reset.py : loop closed from the preset band at reset
# -----------------------------------------------------------------------------
import cocotb

from test_logic import LOCK_TIMEOUT, Misses, corner_params
from closed_loop import ClosedLoop

PRESET_BAND = 3


@cocotb.test()
async def override_at_reset(dut):
    """Built with override and band 3 at reset: the loop closes at the first falling edge after
    the reset synchroniser lets go, two cycles after rst_n rises, and never holds."""
    misses = Misses("override_at_reset")
    driver = ClosedLoop(dut, corner_params("tt_025C_1v80"))
    await driver.start()
    start = driver.trace.release_index
    await driver.cycles(3)
    opened = [cycle.values["en"] for cycle in driver.trace.cycles[start:]]
    misses.check(opened[:2] == [0, 0] and opened[2] == 1, f"en after release: {opened}")
    locked = await driver.until(lambda values: values["lock"] == 1, LOCK_TIMEOUT)
    misses.check(locked, "no lock within 256 cycles of closing")
    closed = [cycle.values for cycle in driver.trace.cycles[start + 2:]]
    misses.check(all(values["band"] == PRESET_BAND and values["hold"] == 0 for values in closed),
                 "band moved or hold rose after closing")
    misses.check(all(values["cal_fail"] == 0 for values in closed), "cal_fail set")
    misses.finish(driver)
