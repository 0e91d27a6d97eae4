#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ring_drawn.py : band 0 of the drawn ring at the window's top
# -----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import ring, spice  # noqa: E402

BAND = 0

# The v2i, the phase buffers and their bias are not drawn, so their schematics drive and load the extracted ring.
UNDRAWN = ("v2i", "phase_buffer", "phase_bias")


def main():
    parser = argparse.ArgumentParser(description="band 0 of the extracted ring at mid-rail and the window's top")
    parser.add_argument("--corner", default="tt", help="tt, ss or ff for a hand run")
    args = parser.parse_args()

    if os.environ.get("SIGNOFF_NETLIST"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = spice.ROOT / "build" / "ring_drawn" / args.corner
    entry = spice.prepare(folder, args.corner)
    cells = folder / "cells.spice"
    text = cells.read_text()
    if "ring" not in spice.defined(text):
        raise spice.SimulationError(f"{cells} holds no ring")
    missing = [block for block in UNDRAWN if block not in spice.defined(text)]
    cells.write_text(text + "".join("\n" + (spice.SPICE / f"{block}.sp").read_text() for block in missing))
    mid, top = (round(share * entry.vdd, 4) for share in ring.WINDOW[1:])
    table = ring.tuning(folder, bands=[BAND], vctrls=[mid, top])

    print(f"# {entry.name}: band {BAND} at vctrl {mid:g} and {top:g} V")
    print(f"f_mid_mhz = {table[(BAND, mid)]:.6g}")
    print(f"f_high_mhz = {table[(BAND, top)]:.6g}")


if __name__ == "__main__":
    main()
