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
        entry = spice.prepare(folder, args.corner)
        for part in ("ring", "open"):
            spice.prepare(folder / part, args.corner)
        preset = loop.choose(folder, args.ndiv, entry.vdd)
        print(f"band = {preset.band}")
        print(f"vctrl_preset = {preset.vctrl:.4f}")
        waves, log, seconds = loop.settle(folder, preset, entry.vdd)
        values = loop.figures(waves, entry.vdd, args.ndiv)
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    steps = re.search(r"Transient timepoints = (\d+)", log)
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {seconds:.1f}")
    print(f"time_steps = {steps[1] if steps else 'unknown'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
