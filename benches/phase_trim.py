#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# phase_trim.py : trim delay curve, duty, mismatch and run cost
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

DECK = Path(__file__).resolve().parent / "phase_trim.sp"
CODES = range(64)
RESET_CODE = 32
USABLE = (1, 62)
ALL_CODES = "foreach code " + " ".join(str(code) for code in CODES)
EDGES = ("rise", "fall")
CELL = re.compile(r"(?ims)^\.subckt\s+phase_trim\s.*?^\.ends\s+phase_trim\b[^\n]*\n?")


# -----------------------------------------------------------------------------
# Reading a log
# -----------------------------------------------------------------------------
def code_table(measures, codes=CODES):
    """{code: (rise ps, fall ps, duty %)} from one run's printed figures; a gap fails."""
    table = {}
    for code in codes:
        row = []
        for name in (f"rise_ps_code{code}", f"fall_ps_code{code}", f"duty_pct_code{code}"):
            if name not in measures:
                raise ValueError(f"{name} is missing from the log")
            number = measures[name]
            if not math.isfinite(number) or number <= 0:
                raise ValueError(f"{name} = {number} is not a delay or duty")
            row.append(number)
        table[code] = tuple(row)
    return table


def codes_deck(text, codes):
    """The bench deck with its code loop cut to the given codes."""
    if text.count(ALL_CODES) != 1:
        raise ValueError(f"the deck holds {text.count(ALL_CODES)} full code loops, one expected")
    return text.replace(ALL_CODES, "foreach code " + " ".join(str(code) for code in codes))


def with_cell(cells, cell):
    """A run folder's cells with the trim replaced by another version of it."""
    if len(CELL.findall(cells)) != 1 or len(CELL.findall(cell)) != 1:
        raise ValueError("the trim's subcircuit must appear exactly once in each netlist")
    return CELL.sub(lambda _: CELL.search(cell).group(0), cells)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def steps(delays):
    """Delay at each code less that at the code below, from a {code: ps} curve of 0 to 63."""
    if sorted(delays) != list(CODES):
        raise ValueError(f"the curve holds codes {sorted(delays)}, 0 to 63 expected")
    return [delays[code] - delays[code - 1] for code in CODES[1:]]


def curve_figures(table):
    """Step and monotonicity of each edge over every code, range from the reset code to each end
    of the usable codes, the worst of both edges, and the duty moved over the codes."""
    figures = {}
    for index, edge in enumerate(EDGES):
        delays = {code: row[index] for code, row in table.items()}
        edge_steps = steps(delays)
        figures[f"step_max_{edge}_ps"] = max(edge_steps)
        figures[f"step_min_{edge}_ps"] = min(edge_steps)
        figures[f"range_up_{edge}_ps"] = delays[USABLE[1]] - delays[RESET_CODE]
        figures[f"range_down_{edge}_ps"] = delays[RESET_CODE] - delays[USABLE[0]]
    figures["step_max_ps"] = max(figures[f"step_max_{edge}_ps"] for edge in EDGES)
    figures["step_min_ps"] = min(figures[f"step_min_{edge}_ps"] for edge in EDGES)
    figures["range_up_ps"] = min(figures[f"range_up_{edge}_ps"] for edge in EDGES)
    figures["range_down_ps"] = min(figures[f"range_down_{edge}_ps"] for edge in EDGES)
    figures["monotonic"] = float(figures["step_min_ps"] > 0)
    duties = [row[2] for row in table.values()]
    figures["delay_ps"] = table[RESET_CODE][0]
    figures["delay_fall_ps"] = table[RESET_CODE][1]
    figures["duty_pct"] = table[RESET_CODE][2]
    figures["duty_moved_pct"] = max(duties) - min(duties)
    return figures


def statistics(delays):
    """Mean and sigma (n - 1) of a list of delays."""
    if len(delays) < 2:
        raise ValueError(f"{len(delays)} samples: at least two are needed")
    mean = sum(delays) / len(delays)
    return mean, math.sqrt(sum((delay - mean) ** 2 for delay in delays) / (len(delays) - 1))


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def prepared(folder, corner, at, deck, cell):
    spice.prepare(folder, corner, deck, at=at)
    if cell is not None:
        cells = Path(folder) / "cells.spice"
        cells.write_text(with_cell(cells.read_text(), cell))


def log_figures(log):
    """Every figure of one 64-code run from its log."""
    measures = spice.measures(log)
    figures = curve_figures(code_table(measures))
    for name in ("untrimmed_duty_pct", "trim_power_uw", "added_power_uw"):
        if name not in measures:
            raise ValueError(f"{name} is missing from the log")
        figures[name] = measures[name]
    return figures


def curve(folder, corner, at, cell):
    deck = DECK.read_text()
    prepared(folder, corner, at, deck, cell)
    return log_figures(spice.run(deck, folder, "phase_trim"))


def sample(root, corner, seed, cell):
    deck = codes_deck(DECK.read_text(), [RESET_CODE])
    folder = Path(root) / f"seed{seed}"
    prepared(folder, corner, None, deck, cell)
    spice.seeded_header(folder, seed)
    measures = spice.measures(spice.run(deck, folder, "phase_trim"))
    return code_table(measures, [RESET_CODE])[RESET_CODE]


# Eight trims at code 32 on staggered 800 MHz edges, as they sit in a whole-chip run
COST_DECK = """eight phase_trim cells, run cost
.include header.spice
.include cells.spice
vdd vdd 0 {{vdd}}
vlow low 0 0
{instances}
.control
set num_threads=1
tran 1p 10n 0 1p
rusage trantime
.endc
.end
"""


def cost_deck():
    lines = []
    for phase in range(8):
        delay = phase * 156.25
        lines.append(f"vin{phase} in{phase} 0 pulse(0 {{vdd}} {delay:g}p 40p 40p 585p 1250p)")
        lines.append(f"xtrim{phase} in{phase} ph{phase} low low low low low vdd vdd 0 phase_trim")
        lines.append(f"cload{phase} ph{phase} 0 20f")
    return COST_DECK.format(instances="\n".join(lines))


def cost(folder, corner, cell):
    deck = cost_deck()
    prepared(folder, corner, None, deck, cell)
    return tran_seconds(spice.run(deck, folder, "cost"))


def tran_seconds(log):
    """The CPU seconds that ngspice's rusage gives the one transient of a log."""
    found = re.findall(r"(?im)^\s*transient analysis time\s*=\s*([\d.]+)\s*$", log)
    if len(found) != 1:
        raise ValueError(f"the cost run printed its transient time {len(found)} times, once expected")
    return float(found[0])


def show(values):
    for name, number in values.items():
        print(f"{name} = {number:.5g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase_trim at one corner: delay per code, step, range, "
                                                 "duty and power; the delay sigma at code 32 over seeded "
                                                 "samples; the cost of eight cells in a transient.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", type=crossing, default=None,
                        help="a crossing given by hand, PROCESS,VDD,TEMP,RES,CAP; replaces --corner")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples at code 32, seeds 1 up")
    parser.add_argument("--no-curve", action="store_true", help="skip the 64-code run")
    parser.add_argument("--cost", action="store_true", help="time a 10 ns transient of eight cells")
    parser.add_argument("--cell", type=Path, default=None,
                        help="a netlist holding another version of the trim, run in place of spice/'s")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="samples run at once, at most 2")
    parser.add_argument("--out", default=None, help="run folder, by default build/phase_trim/CORNER")
    args = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_NETLIST"):
        print("FAIL this script draws its own mismatch samples and runs by hand only", file=sys.stderr)
        return 1
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs is 1 or 2")
    if args.at and (args.samples or args.cost):
        parser.error("samples and the cost run take a named corner")

    entry = args.at or spice.corner(args.corner)
    root = Path(args.out or spice.ROOT / "build" / "phase_trim" / entry.name).resolve()
    started = spice.child_seconds()
    try:
        cell = args.cell.read_text() if args.cell else None
        print(f"# {entry.name}" + (f", cell from {args.cell}" if cell else ""), flush=True)
        if not args.no_curve:
            show(curve(root / "curve", args.corner, args.at, cell))
        if args.samples:
            seeds = range(1, args.samples + 1)
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                rows = list(pool.map(lambda seed: sample(root / "samples", args.corner, seed, cell), seeds))
            for seed, (rise, fall, duty) in zip(seeds, rows):
                print(f"# seed {seed}: rise {rise:.3f} ps, fall {fall:.3f} ps, duty {duty:.3f} %", flush=True)
            print(f"# {len(rows)} samples at code {RESET_CODE}, seeds 1 to {args.samples}")
            sigmas = {}
            for index, edge in enumerate(EDGES):
                mean, sigmas[edge] = statistics([row[index] for row in rows])
                show({f"sample_delay_{edge}_mean_ps": mean, f"sigma_{edge}_ps": sigmas[edge]})
            show({"sigma_ps": max(sigmas.values())})
        if args.cost:
            show({"cost_tran_s": cost(root / "cost", args.corner, cell)})
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {spice.child_seconds() - started:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
