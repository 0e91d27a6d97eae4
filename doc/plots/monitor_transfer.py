#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# monitor_transfer.py : monitor reading against bench-measured duty
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from glostrobe import monitor, spice  # noqa: E402

OUT = ROOT / "doc/monitor_transfer.png"
LIMIT_PCT = 1.5
WINDOW_PCT = (45.0, 55.0)


def read(path):
    """(run line, rows of duty, code, reading, error) from the sweep's data file."""
    lines = Path(path).read_text().splitlines()
    runs = [line[len("# run: "):] for line in lines if line.startswith("# run: ")]
    if len(runs) != 1:
        raise SystemExit(f"{path} names {len(runs)} runs, one needed")
    rows = numpy.loadtxt([line for line in lines if not line.startswith("#")], ndmin=2)
    if rows.shape[1] != 4 or rows.shape[0] < 2:
        raise SystemExit(f"{path} holds {rows.shape[0]} rows of {rows.shape[1]} columns, not rows of 4")
    return runs[0], rows


def main():
    corner = spice.corner(sys.argv[1] if len(sys.argv) > 1 else "tt")
    run, rows = read(ROOT / "build/monitor/bist" / corner.name / "transfer.txt")
    duty, _, reading, error = rows.T

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=90,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot([40, 60], [40, 60], color="grey", lw=0.6, ls="--", label="reading = duty")
    # the ideal transfer: code k from tap k to tap k + 1, read as tap k plus half a code
    edges = [100 * monitor.ideal_tap(code) for code in range(1, monitor.CODES)]
    steps = [monitor.reading_pct(code) for code in range(monitor.CODES)]
    top.step([min(39.0, duty.min())] + edges + [max(61.0, duty.max())], steps + [steps[-1]], where="post",
             lw=0.6, color="tab:green", label="ideal ladder, tap + half a code")
    top.plot(duty, reading, "o", ms=4, color="tab:blue", label="full readings")
    top.set_ylabel("reading (%)")
    top.legend(loc="upper left", fontsize=8)
    bottom.plot(duty, error, ".-", ms=4, lw=0.8)
    for sign in (1, -1):
        bottom.axhline(sign * LIMIT_PCT, color="tab:red", lw=0.6, ls="--")
    bottom.set_ylabel("reading - duty (%)")
    bottom.set_xlabel("bench-measured duty of ph0 (%)")
    for axis in (top, bottom):
        axis.axvspan(*WINDOW_PCT, color="tab:green", alpha=0.08)
        axis.grid(alpha=0.3)
    top.set_title(run, fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT)
    print(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
