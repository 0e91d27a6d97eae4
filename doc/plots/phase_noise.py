#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# phase_noise.py : estimated phase noise by source, free-running and in loop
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
from glostrobe import isf, spice  # noqa: E402

OUT = ROOT / "doc/phase_noise.png"
LABELS = {"ring": "ring devices", "tail": "ring tails", "v2i": "v2i and bias filter",
          "pump": "charge pump", "filter": "loop filter resistor", "dividers": "dividers",
          "detector": "detector"}
FORMS = {"flat": "ring from its flat extraction", "schematic": "schematic"}


def main():
    corner = spice.corner(sys.argv[1] if len(sys.argv) > 1 else "tt")
    run = ROOT / "build/isf" / corner.name / "isf.json"
    data = json.loads(run.read_text())
    offsets = numpy.array(data["offsets"])

    figure, (free, loop) = plt.subplots(1, 2, sharey=True, figsize=(7.6, 3.6), dpi=80)
    for axis, key in ((free, "free"), (loop, "loop")):
        spectra = data[key]
        for source, label in LABELS.items():
            if source in spectra:
                axis.semilogx(offsets, isf.dbc(numpy.maximum(spectra[source], 1e-30)), lw=0.9, label=label)
        total = sum(numpy.array(values) for values in spectra.values())
        axis.semilogx(offsets, isf.dbc(total), "k", lw=1.4, label="total")
        axis.axvspan(*isf.JITTER_BAND, color="grey", alpha=0.08)
        axis.set_xlabel("offset from 800 MHz (Hz)")
        axis.grid(alpha=0.3, which="both")
    free.set_ylim(-170, 0)
    free.set_ylabel("L (dBc/Hz), estimate")
    free.set_title("free-running oscillator", fontsize=9)
    loop.set_title(f"in loop, N = 16: rj = {data['rj_ps']:.1f} ps rms (estimate)", fontsize=9)
    loop.legend(fontsize=7, loc="lower left")
    figure.suptitle(f"Phase noise from ISF and .noise, {corner.name} ({FORMS[data['ring_netlist']]}); "
                    "reference noiseless", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT)
    print(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
