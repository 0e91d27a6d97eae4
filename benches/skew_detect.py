#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# skew_detect.py : window gain, duty, power, load and width mismatch
# -----------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import spice  # noqa: E402
from glostrobe.bench import crossing  # noqa: E402

DECK = Path(__file__).resolve().parent / "skew_detect.sp"
PERIOD_PS = 1250.0
WINDOWS = range(8)
SHIFTS_PS = (-20, -10, -5, 5, 10, 20)
DUTIES = (47, 53)
SAMPLES_FLAG = "set samples_only = 0"


# -----------------------------------------------------------------------------
# Reading a log
# -----------------------------------------------------------------------------
def value(measures, name):
    """One printed figure; a missing or non-finite one fails."""
    if name not in measures:
        raise ValueError(f"{name} is missing from the log")
    number = measures[name]
    if not math.isfinite(number):
        raise ValueError(f"{name} = {number} is not finite")
    return number


def sample_deck(text):
    """The bench deck cut to its nominal case, as a mismatch sample runs it."""
    if text.count(SAMPLES_FLAG) != 1:
        raise ValueError(f"the deck holds {text.count(SAMPLES_FLAG)} lines `{SAMPLES_FLAG}`, one expected")
    return text.replace(SAMPLES_FLAG, "set samples_only = 1")


def deck_period_ps(text):
    """The period the deck drives, in ps, from its `period` parameter."""
    found = re.findall(r"(?im)^\.param\s.*\bperiod\s*=\s*([\d.]+)n\b", text)
    if len(found) != 1:
        raise ValueError(f"the deck sets its period {len(found)} times, once expected")
    return float(found[0]) * 1e3


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def line_fit(points):
    """Least-squares slope, intercept and largest residual of (x, y) points."""
    if len(points) < 3:
        raise ValueError(f"{len(points)} points: at least three are needed for a line and its residual")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise ValueError("the points share one x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    intercept = mean_y - slope * mean_x
    residual = max(abs(y - intercept - slope * x) for x, y in points)
    return slope, intercept, residual


def nominal_figures(measures):
    """The block's figures from one corner's full run of the deck."""
    vdd = value(measures, "supply_v")
    ideal = 1e3 * vdd / PERIOD_PS
    extras = [value(measures, f"extra_ps_w{k}") for k in WINDOWS]
    pulses = [value(measures, f"pulse_ps_w{k}") for k in WINDOWS]
    means = [value(measures, f"mean_mv_w{k}") for k in WINDOWS]

    # spacing error on ph1: window 0 grows, window 1 shrinks
    fits = []
    for window, sign in ((0, 1), (1, -1)):
        points = [(0.0, means[window])]
        for index, shift in enumerate(SHIFTS_PS):
            if value(measures, f"shift_ps{index}") != shift:
                raise ValueError(f"shift_ps{index} is not {shift} ps")
            points.append((float(shift), value(measures, f"shift_mean_mv_w{window}_{index}")))
        slope, _, residual = line_fit(points)
        if sign * slope <= 0:
            raise ValueError(f"window {window} moves the wrong way with ph1 (slope {slope:g} mV/ps)")
        fits.append((sign * slope, residual))
    gain = min(slope for slope, _ in fits)
    linearity = max(residual / slope for slope, residual in fits)

    # falling edges moved, rising edges held
    duty_move = max(abs(value(measures, f"duty{duty}_mean_mv_w{k}") - means[k]) / gain
                    for duty in DUTIES for k in WINDOWS)

    return {
        "extra_ps": sum(extras) / len(extras),
        "extra_spread_ps": max(extras) - min(extras),
        "pulse_extra_ps": sum(pulses) / len(pulses),
        "gain_mv_per_ps": gain,
        "gain_pct_of_vdd_over_t": 100 * gain / ideal,
        "linearity_ps": linearity,
        "duty_move_ps": duty_move,
        "high_v": value(measures, "high_v"),
        "low_mv": value(measures, "low_mv"),
        "power_uw": value(measures, "power_uw"),
        "idle_power_nw": value(measures, "idle_power_nw"),
        "idle_leakage_nw": value(measures, "idle_leakage_nw"),
        "idle_swing_mv": value(measures, "idle_swing_mv"),
        "idle_rail_mv": value(measures, "idle_rail_mv"),
        "idle_op_rail_mv": value(measures, "idle_op_rail_mv"),
        "input_ff": value(measures, "input_ff"),
        "idle_input_ff": value(measures, "idle_input_ff"),
        "edge_ps": value(measures, "edge_ps"),
    }


def sample_widths(measures):
    """The eight windows' extra widths (ps) from one sample's log."""
    return [value(measures, f"extra_ps_w{k}") for k in WINDOWS]


def mismatch_figures(samples):
    """Mean and sigma of the extra width over every window of every sample, and the sigma
    of a window about its own part's mean of eight, which is what the deskew compares."""
    if len(samples) < 2:
        raise ValueError(f"{len(samples)} samples: at least two are needed")
    if any(len(widths) != len(WINDOWS) for widths in samples):
        raise ValueError("a sample does not hold eight windows")
    widths = [width for sample in samples for width in sample]
    mean = sum(widths) / len(widths)
    sigma = math.sqrt(sum((width - mean) ** 2 for width in widths) / (len(widths) - 1))
    about_part = sum((width - sum(sample) / len(sample)) ** 2 for sample in samples for width in sample)
    within = math.sqrt(about_part / (len(samples) * (len(WINDOWS) - 1)))
    largest = max(abs(width - sum(sample) / len(sample)) for sample in samples for width in sample)
    return {"width_mean_ps": mean, "width_sigma_ps": sigma, "width_sigma_in_part_ps": within,
            "width_largest_from_part_mean_ps": largest}


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def nominal(folder, corner, at):
    text = DECK.read_text()
    spice.prepare(folder, corner, text, at=at)
    return nominal_figures(spice.measures(spice.run(text, folder, "skew_detect")))


def sample(root, corner, seed):
    text = sample_deck(DECK.read_text())
    folder = Path(root) / f"seed{seed}"
    spice.prepare(folder, corner, text)
    spice.seeded_header(folder, seed)
    return sample_widths(spice.measures(spice.run(text, folder, "skew_detect")))


def show(values):
    for name, number in values.items():
        print(f"{name} = {number:.5g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="skew_detect at one corner: gain, duty, power, load, and "
                                                 "the width mismatch over seeded samples.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", type=crossing, default=None,
                        help="a crossing given by hand, PROCESS,VDD,TEMP,RES,CAP; replaces --corner")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples, seeds 1 up")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="samples run at once, at most 2")
    parser.add_argument("--out", default=None, help="run folder, by default build/skew_detect/CORNER")
    args = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_NETLIST"):
        print("FAIL this script draws its own mismatch samples and runs by hand only", file=sys.stderr)
        return 1
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs is 1 or 2")
    if args.samples and args.at:
        parser.error("mismatch samples run at the named corners only")

    entry = args.at or spice.corner(args.corner)
    root = Path(args.out or spice.ROOT / "build" / "skew_detect" / entry.name).resolve()
    started = spice.child_seconds()
    try:
        if deck_period_ps(DECK.read_text()) != PERIOD_PS:
            raise ValueError(f"the deck's period is not the driver's {PERIOD_PS:g} ps")
        print(f"# {entry.name}", flush=True)
        show(nominal(root / "nominal", args.corner, args.at))
        if args.samples:
            seeds = range(1, args.samples + 1)
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                samples = list(pool.map(lambda seed: sample(root / "samples", args.corner, seed), seeds))
            for seed, widths in zip(seeds, samples):
                print(f"# seed {seed}: " + " ".join(f"{width:+.3f}" for width in widths), flush=True)
            print(f"# {len(samples)} samples, seeds 1 to {args.samples}")
            show(mismatch_figures(samples))
    except (spice.SimulationError, ValueError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {spice.child_seconds() - started:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
