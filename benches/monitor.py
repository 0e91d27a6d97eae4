#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# monitor.py : duty-monitor error, and the monitor sweep
# -----------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import bench, monitor, spice  # noqa: E402
from glostrobe.bench import crossing  # noqa: E402


def prepared(folder, corner_name, seed=None):
    """A run folder with the corner's header and cells; returns (corner, sample runner).

    `corner_name` may also be a crossing given by hand (a spice.Corner), whose header replaces the typical one.
    """
    deck = monitor.ladder_deck(1.8)
    crossing = corner_name if isinstance(corner_name, spice.Corner) else None
    entry = spice.prepare(folder, "tt" if crossing else corner_name, deck, at=crossing)
    if seed is not None and not os.environ.get("SIGNOFF_NETLIST"):
        spice.seeded_header(folder, seed)
    cells = (Path(folder) / "cells.spice").read_text()
    return entry, monitor.Sample(folder, entry.vdd, cells)


# -----------------------------------------------------------------------------
# One sample
# -----------------------------------------------------------------------------
def one_sample(folder, corner_name, seed):
    started = spice.child_seconds()
    entry, sample = prepared(folder, corner_name, seed)
    vdd = entry.vdd
    hand = seed is None and not os.environ.get("SIGNOFF_NETLIST")
    full = hand or monitor.reads_in_full((Path(folder) / "header.spice").read_text())

    taps = sample.taps()
    errors = monitor.tap_errors_mv(taps, vdd)
    worst, code = monitor.worst(errors)
    bench.show({"ladder_worst_mv": worst, "ladder_worst_code": code, "tap0_v": taps[0], "tap31_v": taps[-1]})

    levels, offsets = sample.offsets()
    bench.show({"offset45_mv": 1e3 * offsets[0], "offset_mv": 1e3 * offsets[1], "offset55_mv": 1e3 * offsets[2]})

    print("# the filter run starts from every filter node precharged to the phase's mean over a short run")
    duty, mean, run = sample.filter(50.0)
    bench.show({"duty50_pct": duty, "phase_mean_pct": 100 * mean, "filter_err_pct": run.error_pct,
          "filter_drift_mv": run.drift_mv, "ripple_mv": run.ripple_mv, "filter_run_duty_pct": run.own_duty_pct})

    transitions, values = monitor.composition(taps, vdd, levels, offsets, run.error_pct)
    bench.show(values)

    if not full:
        print("# no full reading: this sample's composition is checked by sample 1's full reading")
        bench.show({"cpu_s": spice.child_seconds() - started})
        return

    code, target = monitor.window_middle(transitions, 50.0)
    setting = monitor.setting_for(target, duty)
    print(f"# full reading at a {setting:.3f} % setting, aimed at {target:.3f} %, the middle of code {code}'s window,"
          f" from the filter precharged to the phase's mean, the sequencer settling {monitor.CHECK_SETTLE_CYCLES}"
          " cycles")
    full_duty, reading = sample.reading(setting, monitor.CHECK_SETTLE_CYCLES, precharged=True)
    composed = monitor.sar_code(full_duty, transitions)
    difference = reading.reading_pct - monitor.reading_pct(composed)
    bench.show({"full_duty_pct": full_duty, "full_code": reading.code, "full_reading_pct": reading.reading_pct,
          "composed_code": composed, "composition_diff_pct": difference,
          "composition_diff_codes": reading.code - composed, "full_error_pct": reading.reading_pct - full_duty})
    for index, (said, filt, tap) in enumerate(zip(reading.decisions, reading.filt_v, reading.tap_v)):
        print(f"# decision {index}: cmp {said}, filt {filt:.5f} V, tap {tap:.5f} V")
    bench.show({"cpu_s": spice.child_seconds() - started})


# -----------------------------------------------------------------------------
# Sweep over 40 to 60 % at one corner
# -----------------------------------------------------------------------------
def git_state():
    """The commit and whether the netlists differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "spice", "rtl"], cwd=spice.ROOT, capture_output=True,
                           text=True)
    if head.returncode or dirty.returncode:
        raise spice.SimulationError("git cannot name the commit of this run")
    return head.stdout.strip() + (" with uncommitted netlists" if dirty.stdout.strip() else "")


def sweep_point(folder, corner_name, setting):
    _, sample = prepared(folder, corner_name)
    return sample.reading(setting)


def sweep(corner_name, jobs, step):
    entry = spice.corner(corner_name)
    root = spice.ROOT / "build" / "monitor" / "bist" / entry.name
    root.mkdir(parents=True, exist_ok=True)
    started = spice.child_seconds()
    _, sample = prepared(root / "half", corner_name)
    half, _ = sample.duty(50.0, 0.5)
    print(f"# {entry.name}: a 50 % setting gives {half:.3f} % at the phase node")

    targets = monitor.sweep_targets(step)
    settings = [monitor.setting_for(target, half) for target in targets]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(sweep_point, root / f"p{target:.1f}", corner_name, setting)
                   for target, setting in zip(targets, settings)]
        results = [future.result() for future in futures]

    rows = []
    print(f"{'duty %':>8} {'code':>5} {'reading %':>10} {'error %':>8}")
    for duty, reading in results:
        error = reading.reading_pct - duty
        rows.append((duty, reading.code, reading.reading_pct, error))
        print(f"{duty:8.3f} {reading.code:5d} {reading.reading_pct:10.3f} {error:8.3f}")
    inside = [abs(error) for duty, _, _, error in rows if monitor.WINDOW_PCT[0] <= duty <= monitor.WINDOW_PCT[1]]
    if not inside:
        raise spice.SimulationError("no sweep point fell inside 45 to 55 %")
    bench.show({"sweep_error_pct": max(inside), "sweep_points": len(rows), "cpu_s": spice.child_seconds() - started})

    state = git_state()
    data = root / "transfer.txt"
    lines = ["# monitor transfer, written by `make bist` (benches/monitor.py --sweep)",
             f"# run: benches/monitor.py --sweep --corner {entry.name}, commit {state}, schematic netlists",
             "# duty_pct code reading_pct error_pct"]
    lines += [f"{duty:.4f} {code} {reading:.4f} {error:.4f}" for duty, code, reading, error in rows]
    data.write_text("\n".join(lines) + "\n")
    print(f"# wrote {data.relative_to(spice.ROOT)}")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Duty-monitor error from block figures and one full reading.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", type=crossing, default=None,
                        help="a crossing given by hand, PROCESS,VDD,TEMP,RES,CAP; replaces --corner")
    parser.add_argument("--seed", type=int, help="draw mismatch with this seed (hand runs only)")
    parser.add_argument("--sweep", action="store_true", help="full readings over 40 to 60 %% (make bist)")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="sweep workers")
    parser.add_argument("--step", type=float, default=2.5, help="sweep step in %% of duty")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j must be at least 1")
    if args.at and (args.sweep or os.environ.get("SIGNOFF_NETLIST")):
        parser.error("--at is for one hand-run sample")

    try:
        if args.sweep:
            sweep(args.corner, args.jobs, args.step)
        else:
            if os.environ.get("SIGNOFF_DIR"):
                folder = Path(os.environ["SIGNOFF_DIR"]) / "monitor"
            else:
                entry = args.at or spice.corner(args.corner)
                name = entry.name + ("" if args.seed is None else f"_seed{args.seed}")
                folder = spice.ROOT / "build" / "monitor" / name
            one_sample(folder, args.at or args.corner, args.seed)
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
