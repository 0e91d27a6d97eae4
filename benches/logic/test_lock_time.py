# -----------------------------------------------------------------------------
# test_lock_time.py : reset release to lock against the loop model
# -----------------------------------------------------------------------------
import json
import os

import cocotb

from closed_loop import ClosedLoop
from glostrobe import model

LIMIT_CYCLES = 2000


@cocotb.test()
async def lock_time(dut):
    params = model.Params.from_json(os.environ["GLOSTROBE_PARAMS"])
    driver = ClosedLoop(dut, params)
    await driver.start()
    locked = await driver.until(lambda values: values["lock"] == 1 or values["cal_fail"] == 1, LIMIT_CYCLES)
    last = driver.trace.cycles[-1].values
    result = {"release_ps": driver.trace.release_ps, "lock_rises_ps": driver.trace.rises("lock"),
              "band": last["band"], "cal_fail": last["cal_fail"]}
    if not locked or not last["lock"]:
        result["failure"] = f"no lock within {LIMIT_CYCLES} cycles (cal_fail {last['cal_fail']})"
    with open(os.environ["GLOSTROBE_RESULT"], "w") as file:
        json.dump(result, file)
    assert "failure" not in result, result["failure"]
