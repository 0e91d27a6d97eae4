#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# skew_pair.py : chopped decision pairs of the monitor in skew mode
# -----------------------------------------------------------------------------
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import skew, spice  # noqa: E402


def show(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)


def offsets_ps(text):
    try:
        values = [float(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"offsets {text!r} are not numbers separated by commas") from None
    if not values or any(value <= 0 for value in values):
        raise argparse.ArgumentTypeError("offsets must be positive")
    return sorted(values, reverse=True)


RUNS = ("pairs", "mean", "selection")


def runs(text):
    chosen = [] if text == "none" else text.split(",")
    if unknown := [name for name in chosen if name not in RUNS]:
        raise argparse.ArgumentTypeError(f"unknown runs {unknown}, not among {RUNS}")
    return tuple(chosen)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Chopped decision pairs of the monitor in skew mode, the dead "
                                                 "zone, the signal and the settling after a selection change.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None, help="run folder, by default build/skew_pair/CORNER")
    parser.add_argument("--window", type=int, default=0, help="the selected window k")
    parser.add_argument("--settle", type=int, default=skew.SETTLE_CYCLES,
                        help="reference cycles from the precharged start to the first decision")
    parser.add_argument("--chop-settle", type=int, default=None,
                        help="reference cycles from the first decision to the second, by default --settle")
    parser.add_argument("--offsets", type=offsets_ps, default=[2.0, 1.0, 0.5, 0.25],
                        help="window offsets d in ps, one pair each")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--selection-offset", type=float, default=25.0,
                        help="offset of window 0 in ps for the selection change to window 1; 0 skips it")
    parser.add_argument("--runs", type=runs, default=RUNS,
                        help=f"transient runs to make, some of {','.join(RUNS)} separated by commas, or none")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j must be at least 1")

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "skew_pair"
    elif args.out:
        folder = Path(args.out).resolve()
    else:
        folder = spice.ROOT / "build" / "skew_pair" / spice.corner(args.corner).name
    started = spice.child_seconds()
    try:
        entry = spice.prepare(folder, args.corner, skew.op_deck(1.8, skew.window_widths(0.0), 0))
        bench = skew.Bench(folder, entry.vdd)

        # signal and power at the operating point
        levels, power = bench.levels(skew.window_widths(0.0, args.window), args.window, "op_zero")
        shifted, _ = bench.levels(skew.window_widths(1e-12, args.window), args.window, "op_one")
        # The operating point holds the comparator in reset with its SR latch at the balanced
        # point, so its power carries that latch's crowbar current; the pairs give the power.
        show({"op_power_uw": power, "divided_a_v": levels["xmon.xchop.div"], "divided_b_v": levels["xmon.div_mean"],
              "divided_pct": 100 * levels["xmon.xchop.div"] / entry.vdd,
              "zero_difference_mv": 1e3 * (levels["xmon.xchop.div"] - levels["xmon.div_mean"])})
        signal = 1e3 * ((shifted["xmon.xchop.div"] - shifted["xmon.div_mean"])
                        - (levels["xmon.xchop.div"] - levels["xmon.div_mean"]))
        show({"signal_mv_per_ps": signal})

        # ladder alone in skew mode, its mean input at the divided mean
        ladder = bench.ladder(levels["xmon.div_mean"])
        show({"ladder_skew_na": max(abs(supply) for supply, _ in ladder.values()),
              "ladder_onto_mean_na": max(abs(onto) for _, onto in ladder.values())})

        # idle, mon_en and skew_en low
        show({"idle_nw": bench.idle()})

        if skipped := [name for name in RUNS if name not in args.runs]:
            print(f"# not run: {', '.join(skipped)}")

        # chopped pairs, -j at a time
        if "pairs" in args.runs:
            print(f"# pairs on window {args.window}, {args.settle} cycles to the first decision, "
                  f"{args.chop_settle or args.settle} to the second, filters precharged to the operating point")
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                pairs = list(pool.map(lambda offset: bench.pair(offset * 1e-12, args.window, args.settle, args.chop_settle,
                                                                name=f"pair_{offset:g}"), args.offsets))
            for offset, pair in zip(args.offsets, pairs):
                print(f"# d {offset:g} ps: cmp {pair.decisions[0]} {pair.decisions[1]} with chop 0 1, says longer "
                      f"{pair.says_longer[0]} {pair.says_longer[1]}, inp - inn {pair.difference_mv[0]:.4f} "
                      f"{pair.difference_mv[1]:.4f} mV, {'agree' if pair.agree else 'disagree'}", flush=True)
                if pair.agree and pair.says_longer[0] != 1:
                    raise spice.SimulationError(f"both decisions say window {args.window} is shorter at +{offset:g} ps")
                show({f"pair_power_uw_{offset:g}": pair.power_uw})
            agreed = [pair.agree for pair in pairs]
            show({"dead_zone_ps": skew.dead_zone(args.offsets, agreed), "smallest_offset_tried_ps": min(args.offsets),
                  "all_tried_agree": float(all(agreed))})

        # filter B against filter A on a window at the true mean, the others uneven
        if "mean" in args.runs:
            error = bench.mean(args.window)
            show({"mean_error_mv": error, "mean_error_ps": error / signal})

        # settling after a selection change
        if "selection" in args.runs and args.selection_offset:
            step, residue = bench.selection(args.selection_offset * 1e-12, jobs=args.jobs)
            print(f"# window 0 at +{args.selection_offset:g} ps to window 1, {skew.SETTLE_CYCLES} cycles after the change")
            show({"selection_step_pct": step, "settle_filt_pct": residue["v(xmon.filt)"],
                  "settle_divided_a_pct": residue["v(xmon.xchop.div)"],
                  "settle_divided_b_pct": residue["v(xmon.div_mean)"]})
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    show({"cpu_s": spice.child_seconds() - started})
    return 0


if __name__ == "__main__":
    sys.exit(main())
