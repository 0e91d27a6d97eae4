#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# startup.py : bias start-up through reset, and ring start
# -----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import bench, spice, startup  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bias start-up with the sequencer co-simulated, and ring start.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", type=bench.crossing, default=None,
                        help="a crossing given by hand, PROCESS,VDD,TEMP,RES,CAP; replaces --corner")
    parser.add_argument("--reset-us", type=float, default=startup.RESET_LENGTH * 1e6,
                        help="reset length after the supply and reference are up, in us")
    parser.add_argument("--out", default=None, help="run folder of a hand run")
    args = parser.parse_args(argv)

    if os.environ.get("SIGNOFF_DIR"):
        if args.at or args.out:
            parser.error("--at and --out are for hand runs; signoff names the corner and folder")
        folder = Path(os.environ["SIGNOFF_DIR"]) / "startup"
    else:
        folder = Path(args.out or spice.ROOT / "build" / "startup" / (args.at or spice.corner(args.corner)).name)
    started = spice.child_seconds()
    try:
        entry = spice.prepare(folder / "bias", args.corner, at=args.at)
        print(f"# reset held {args.reset_us:g} us after a {startup.RAMP * 1e6:g} us ramp of the supply and reference")
        figures = startup.bias_run(folder / "bias", entry.vdd, args.reset_us * 1e-6)
        if "fast_fall_us" not in figures:
            print("# fast never rose")
        bench.show(figures)

        spice.prepare(folder / "ring", args.corner, at=args.at)
        print(f"# ring start: band {startup.START_BAND} at the window's bottom, from the operating point and a "
              f"{startup.START_KICK_CHARGE * 1e18:g} aC kick to {100 * startup.START_SHARE:g} % of the final swing")
        bench.show({"ring_start_ns": startup.start_run(folder / "ring", entry.vdd)})

        spice.prepare(folder / "pump", args.corner, at=args.at)
        ramps = ", ".join(startup.ramp_label(ramp) for ramp in startup.PUMP_RAMPS)
        print(f"# pump start: supply ramps of {ramps} with no initial condition, reset held {args.reset_us:g} us, "
              f"then {startup.PUMP_PULSE * 1e6:g} us up and {startup.PUMP_PULSE * 1e6:g} us down")
        bench.show(startup.pump_run(folder / "pump", args.reset_us * 1e-6))

        # crossing A, slow and cold, with the typical corner's run
        if args.at is None and entry.name == spice.CORNERS["tt"].name:
            crossing = bench.crossing(startup.PUMP_CROSSING)
            spice.prepare(folder / "pump_a", args.corner, at=crossing)
            figures = startup.pump_run(folder / "pump_a", args.reset_us * 1e-6)
            bench.show({name.replace("pump_", "pump_a_", 1): value for name, value in figures.items()})
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    bench.show({"cpu_s": spice.child_seconds() - started})
    return 0


if __name__ == "__main__":
    sys.exit(main())
