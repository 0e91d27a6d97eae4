#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# deskew.py : eight phase spacings before and after deskew
# -----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "doc/deskew.png"
PHASES = 8
TARGET_PS = 6.0
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read(path):
    """(run line, spacing errors before, after) from a `make deskew` log."""
    lines = Path(path).read_text().splitlines()
    runs = [line[len("# run: "):] for line in lines if line.startswith("# run: ")]
    if len(runs) != 1:
        raise SystemExit(f"{path} names {len(runs)} runs, one needed")
    values = {}
    for line in lines:
        if match := FIGURE.match(line):
            values[match[1]] = float(match[2])
    try:
        before = [values[f"spacing{k}_err_ps"] for k in range(PHASES)]
        after = [values[f"deskewed{k}_err_ps"] for k in range(PHASES)]
    except KeyError as missing:
        raise SystemExit(f"{path} lacks the figure {missing}") from None
    return runs[0], before, after


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    run, before, after = read(ROOT / "build/deskew" / f"{corner}.log")
    index = numpy.arange(PHASES)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    axis.bar(index - 0.2, before, 0.4, label="every trim at its reset code")
    axis.bar(index + 0.2, after, 0.4, label="at the codes deskew reached")
    for sign in (1, -1):
        axis.axhline(sign * TARGET_PS, color="tab:red", lw=0.6, ls="--")
    axis.axhline(0, color="grey", lw=0.6)
    axis.set_xticks(index, [f"ph{k}-ph{(k + 1) % PHASES}" for k in index], fontsize=8)
    axis.set_ylabel("spacing - T/8 (ps)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, axis="y")
    axis.set_title(run, fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT)
    print(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
