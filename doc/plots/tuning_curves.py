#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# tuning_curves.py : ring frequency against vctrl for every band
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from glostrobe import ring, spice  # noqa: E402

CORNER = "tt"
OUT = ROOT / "doc/tuning_curves.png"


def main():
    entry = spice.corner(CORNER)
    folder = ROOT / "build/ring" / entry.name
    window = [round(share * entry.vdd, 4) for share in ring.WINDOW]
    table = ring.read_table(folder, ring.BANDS, window, entry.vdd)

    figure, axis = plt.subplots(figsize=(4.8, 3.6), dpi=100)
    for band, (vctrls, frequencies) in ring.curves(table).items():
        axis.plot(vctrls / entry.vdd, frequencies, ".-", lw=0.8, ms=3, color=plt.cm.viridis(band / 15))
        axis.annotate(str(band), (vctrls[-1] / entry.vdd, frequencies[-1]), fontsize=6,
                      xytext=(2, 0), textcoords="offset points", va="center")
    for edge in ring.COVER_MHZ:
        axis.axhline(edge, color="grey", lw=0.6, ls="--")
    axis.set_xlabel("vctrl / VDD")
    axis.set_ylabel("ring frequency (MHz)")
    axis.set_xlim(0.28, 0.74)
    axis.grid(alpha=0.3)
    axis.set_title(f"Ring tuning per band at {entry.name}, extracted ring with phase buffers", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT)
    print(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
