#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# phase_chain.py : buffer and trim delay sigma over mismatch samples
# -----------------------------------------------------------------------------
import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import spice  # noqa: E402

DECK = Path(__file__).resolve().parent / "phase_chain.sp"
CHAINS = ("a", "b")
EDGES = ("rise", "fall")


# -----------------------------------------------------------------------------
# Reading a log
# -----------------------------------------------------------------------------
def chain_delays(measures):
    """{(chain, edge): ps} and {chain: duty %} from one run's printed figures; a gap fails."""
    delays, duties = {}, {}
    for chain in CHAINS:
        for edge in EDGES:
            name = f"{edge}_ps_{chain}"
            if name not in measures:
                raise ValueError(f"{name} is missing from the log")
            if not (math.isfinite(measures[name]) and measures[name] > 0):
                raise ValueError(f"{name} = {measures[name]} is not a delay")
            delays[(chain, edge)] = measures[name]
        name = f"duty_pct_{chain}"
        if name not in measures or not 0 < measures[name] < 100:
            raise ValueError(f"{name} is missing or no duty")
        duties[chain] = measures[name]
    return delays, duties


def statistics(values):
    """Mean and sigma (n - 1) of a list."""
    if len(values) < 2:
        raise ValueError(f"{len(values)} samples: at least two are needed")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def sigma_figures(rows):
    """Per-chain delay sigma of each edge, the larger, and the share of it that is each chain's own.

    Both chains share one bias, whose mismatch moves every phase alike; half the variance of their
    difference is what each chain adds by itself.
    """
    figures = {}
    for edge in EDGES:
        mean, sigma = statistics([row[("a", edge)] for row in rows])
        _, apart = statistics([row[("a", edge)] - row[("b", edge)] for row in rows])
        figures[f"delay_{edge}_mean_ps"] = mean
        figures[f"sigma_{edge}_ps"] = sigma
        figures[f"sigma_own_{edge}_ps"] = apart / math.sqrt(2)
    figures["sigma_ps"] = max(figures[f"sigma_{edge}_ps"] for edge in EDGES)
    figures["sigma_own_ps"] = max(figures[f"sigma_own_{edge}_ps"] for edge in EDGES)
    return figures


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def run(folder, corner, seed=None):
    deck = DECK.read_text()
    spice.prepare(folder, corner, deck)
    if seed is not None:
        spice.seeded_header(folder, seed)
    return chain_delays(spice.measures(spice.run(deck, folder, "phase_chain")))


def show(values):
    for name, number in values.items():
        print(f"{name} = {number:.5g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Delay of the phase buffer and trim into a phase's loads at "
                                                 "800 MHz, nominal and over seeded mismatch samples.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples, seeds 1 up")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="samples run at once, at most 2")
    parser.add_argument("--out", default=None, help="run folder, by default build/phase_chain/CORNER")
    args = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_NETLIST"):
        print("FAIL this script draws its own mismatch samples and runs by hand only", file=sys.stderr)
        return 1
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs is 1 or 2")
    if args.samples < 2:
        parser.error("--samples is at least 2")

    entry = spice.corner(args.corner)
    root = Path(args.out or spice.ROOT / "build" / "phase_chain" / entry.name).resolve()
    started = spice.child_seconds()
    try:
        print(f"# {entry.name}", flush=True)
        delays, duties = run(root / "nominal", args.corner)
        show({"delay_rise_ps": delays[("a", "rise")], "delay_fall_ps": delays[("a", "fall")],
              "duty_pct": duties["a"]})
        seeds = range(1, args.samples + 1)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            rows = list(pool.map(lambda seed: run(root / "samples" / f"seed{seed}", args.corner, seed)[0], seeds))
        for seed, row in zip(seeds, rows):
            print(f"# seed {seed}: " + ", ".join(f"{chain} {row[(chain, 'rise')]:.3f} / {row[(chain, 'fall')]:.3f} ps"
                                                 for chain in CHAINS), flush=True)
        print(f"# {len(rows)} samples, seeds 1 to {args.samples}")
        show(sigma_figures(rows))
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {spice.child_seconds() - started:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
