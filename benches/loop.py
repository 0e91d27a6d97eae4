#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop.py : whole-loop transistor settling run, one corner and N
# -----------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import loop, spice  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the whole loop on transistors from preset codes.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ndiv", type=int, default=int(os.environ.get("SIGNOFF_NDIV", "16")))
    args = parser.parse_args(argv)
    if args.ndiv not in loop.DIVIDER_SETTING:
        print(f"FAIL N = {args.ndiv} is not one of {sorted(loop.DIVIDER_SETTING)}", file=sys.stderr)
        return 1

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = spice.ROOT / "build" / "loop" / f"{spice.corner(args.corner).name}_n{args.ndiv}"
    try:
        bench_cells = loop.deck(loop.Preset(args.ndiv, 0, 0.9), 1.8, [], 1e-9, 0, [])
        entry = spice.prepare(folder, args.corner, bench_cells)
        for part in ("ring", *(f"open{step}" for step in range(loop.PRESET_STEPS))):
            spice.prepare(folder / part, args.corner, bench_cells)
        first, slope = loop.choose(folder, args.ndiv, entry.vdd)
        preset, fb, points = loop.preset_vctrl(folder, first, entry.vdd, slope)
        waves, log, seconds = loop.settle(folder, preset, entry.vdd, fb)
        values = loop.figures(waves, entry.vdd, args.ndiv)
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    steps = re.search(r"Transient timepoints = (\d+)", log)
    if not steps:
        print("FAIL the loop run's log gives no time-point count", file=sys.stderr)
        return 1
    print(f"band = {preset.band}")
    for step, (vctrl, frequency) in enumerate(points):
        print(f"open{step}_vctrl = {vctrl:.4f}")
        print(f"open{step}_mhz = {frequency / 1e6:.3f}")
    print(f"vctrl_preset = {preset.vctrl:.4f}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {seconds:.1f}")
    print(f"time_steps = {steps[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
