#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# phases_lock.py : nominal lock point and trim table for samples
# -----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import phases, spice  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search the nominal lock point at 800 MHz at each corner, measure the "
                                                 "trims' nominal curve, and write the table the mismatch samples run at.")
    parser.add_argument("corners", nargs="*", default=["tt"])
    parser.add_argument("--table", default=str(phases.LOCK_TABLE))
    args = parser.parse_args(argv)

    points = {}
    try:
        for name in args.corners:
            entry = spice.corner(name)
            folder = spice.ROOT / "build" / "phases_lock" / entry.name
            spice.prepare(folder, name, phases.circuit())
            if spice.mismatch_on(folder):
                raise spice.SimulationError(f"{folder}/header.spice draws mismatch; the table holds nominal points")
            search = phases.Search(folder, entry.vdd)
            band, vctrl, found = phases.lock_point(search)
            print(f"{entry.name}: band {band} at {vctrl:.5f} V gives {found:.2f} MHz in {search.runs} search runs",
                  flush=True)
            curve = phases.trim_calibration(folder, entry.vdd)
            print(f"{entry.name}: trims {', '.join(f'{curve[code]:.3f}' for code in phases.TRIM_CODES)} ps at codes "
                  f"{', '.join(map(str, phases.TRIM_CODES))}", flush=True)
            points[entry.name] = (band, vctrl, found, search.runs, curve)
    except (spice.SimulationError, ValueError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    Path(args.table).write_text(phases.lock_table_text(points))
    phases.read_lock_table(args.table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
