#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# mon_filter.py : monitor mux and averager at one corner
# -----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import bench, mon_filter, spice  # noqa: E402
from glostrobe.bench import crossing  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling, ripple, duty error and leakage of the monitor's mux and filter.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", type=crossing, default=None,
                        help="a crossing given by hand, PROCESS,VDD,TEMP,RES,CAP; replaces --corner")
    parser.add_argument("--out", default=None, help="run folder, by default build/mon_filter/CORNER")
    args = parser.parse_args(argv)
    if args.at and os.environ.get("SIGNOFF_NETLIST"):
        parser.error("--at is for hand runs")

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "mon_filter"
    elif args.out:
        folder = Path(args.out).resolve()
    else:
        folder = spice.ROOT / "build" / "mon_filter" / (args.at or spice.corner(args.corner)).name
    started = spice.child_seconds()
    try:
        entry = spice.prepare(folder, args.corner, mon_filter.kit_cells_named(), at=args.at)
        vdd = entry.vdd

        # on-resistance and leakage
        bench.show(mon_filter.resistance(folder, vdd))
        bench.show(mon_filter.leakage(folder, vdd))

        # settling from an empty filter, and the settled tail
        settled, levels = mon_filter.settling(folder, vdd)
        bench.show(settled)
        tau = settled["slow_mode_ns"] * 1e-9
        tag = f"{mon_filter.SETTLE_MHZ:g}_50"
        bench.show({f"{name}_{tag}": value for name, value in levels.items()})
        errors, shifts = {tag: levels["error_pct"]}, {tag: levels["shift_pct"]}
        ripples = {f"{mon_filter.SETTLE_MHZ:g}": levels["ripple_pct"]}

        # level, errors and ripple against duty
        for duty in mon_filter.DUTIES:
            values = mon_filter.duty_run(folder, vdd, duty, tau)
            tag = f"{mon_filter.DUTY_MHZ:g}_{duty:g}"
            bench.show({f"{name}_{tag}": value for name, value in values.items()})
            errors[tag], shifts[tag] = values["error_pct"], values["shift_pct"]
            ripples[f"{mon_filter.DUTY_MHZ:g}"] = max(ripples.get(f"{mon_filter.DUTY_MHZ:g}", 0.0), values["ripple_pct"])
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    bench.show({f"ripple_{f_mhz}_pct": value for f_mhz, value in ripples.items()})
    for label, table in (("error", errors), ("shift", shifts)):
        name, value = mon_filter.worst(table)
        print(f"# worst {label} at {name.replace('_', ' MHz, ')} %")
        bench.show({f"worst_{label}_pct": value})
    bench.show({"cpu_s": spice.child_seconds() - started})
    return 0


if __name__ == "__main__":
    sys.exit(main())
