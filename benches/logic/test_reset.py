# -----------------------------------------------------------------------------
# test_reset.py : unknown outputs after reset under random inputs
# -----------------------------------------------------------------------------
import json
import os
import random

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from closed_loop import HALF_PS, OUTPUTS

BEFORE_CYCLES = 20
RESET_CYCLES = 4
AFTER_CYCLES = 600
SEED = 11
ASYNC_INPUTS = ("fb", "wide", "wide_fb", "cmp")


def unknown_bits(dut):
    """(output, bit) pairs that read X or Z now."""
    found = set()
    for name in OUTPUTS:
        text = str(getattr(dut, name).value).lower()
        for position, level in enumerate(reversed(text)):
            if level not in "01":
                found.add((name, position))
    return found


@cocotb.test()
async def reset_clears_outputs(dut):
    """Random inputs run from time zero; reset comes later, mid-cycle, and unknowns are counted
    at every clock edge and every input change after its release."""
    draw = random.Random(SEED)
    dut.rst_n.value = 1
    dut.clk.value = 0
    unknown = set()
    before = set()
    samples = 0
    released = False
    total = BEFORE_CYCLES + RESET_CYCLES + AFTER_CYCLES

    start = int(get_sim_time("ps"))

    for half in range(2 * total):
        edge = start + (half + 1) * HALF_PS

        # asynchronous inputs and the bus at random times inside the half period
        for offset in sorted(draw.sample(range(1, HALF_PS), 3)):
            await Timer(edge - HALF_PS + offset - int(get_sim_time("ps")), "ps")
            getattr(dut, draw.choice(ASYNC_INPUTS)).value = draw.getrandbits(1)
            if half % 2 and draw.random() < 0.3:
                dut.addr.value = draw.getrandbits(4)
                dut.wdata.value = draw.getrandbits(8)
                dut.we.value = int(draw.random() < 0.2)
            if half == 2 * BEFORE_CYCLES:
                dut.rst_n.value = 0
            if half == 2 * (BEFORE_CYCLES + RESET_CYCLES) + 1:
                dut.rst_n.value = 1
                released = True
            await ReadOnly()
            if released:
                unknown |= unknown_bits(dut)
                samples += 1
            elif half < 2 * BEFORE_CYCLES:
                before |= unknown_bits(dut)

        # clock edge
        await Timer(edge - int(get_sim_time("ps")), "ps")
        dut.clk.value = half % 2 == 0
        await ReadOnly()
        if released:
            unknown |= unknown_bits(dut)
            samples += 1

    result = {"unknown_outputs": len(unknown), "samples": samples, "unknown_before_reset": len(before),
              "unknown": sorted(f"{name}[{bit}]" for name, bit in unknown), "end_ps": get_sim_time("ps")}
    with open(os.environ["GLOSTROBE_RESULT"], "w") as file:
        json.dump(result, file)
