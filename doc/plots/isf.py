#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# isf.py : ISF of the three kicked nodes against phase
# -----------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from glostrobe import spice  # noqa: E402

OUT = ROOT / "doc/isf.png"
LABELS = {"p0": "ring output p0", "tail": "tail of cell 0", "tg": "v2i mirror node tg, before the bias filter"}
FORMS = {"flat": "ring from its flat extraction", "schematic": "schematic"}


def main():
    corner = spice.corner(sys.argv[1] if len(sys.argv) > 1 else "tt")
    run = ROOT / "build/isf" / corner.name / "isf.json"
    data = json.loads(run.read_text())

    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=80)
    for node, label in LABELS.items():
        phase, values = (numpy.array(column) for column in data["isf"][node])
        order = numpy.argsort(phase)
        axis.plot(360 * phase[order], 1e-15 * values[order], ".-", ms=4, lw=0.8, label=label)
    axis.axhline(0, color="grey", lw=0.6)
    axis.set_xlim(0, 360)
    axis.set_xlabel("kick phase after the rising crossing of p0 - n0 (degrees)")
    axis.set_ylabel("phase shift per charge (rad/fC)")
    axis.set_title(f"ISF from 32 kicks a node, {corner.name}, 800 MHz ({FORMS[data['ring_netlist']]})", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT)
    print(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
