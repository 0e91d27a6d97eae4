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

CORNERS = ("tt", "ss", "ff")
OUT = ROOT / "doc/tuning_curves.png"


def main():
    figure, axes = plt.subplots(1, len(CORNERS), sharey=True, figsize=(9.6, 4.0), dpi=100)
    for axis, name in zip(axes, CORNERS):
        entry = spice.corner(name)
        folder = ROOT / "build/ring" / entry.name
        window = [round(share * entry.vdd, 4) for share in ring.WINDOW]
        table = ring.read_table(folder, ring.BANDS, window, entry.vdd)
        for band, (vctrls, frequencies) in ring.curves(table).items():
            axis.plot(vctrls / entry.vdd, frequencies, ".-", lw=0.8, ms=3, color=plt.cm.viridis(band / 15))
            axis.annotate(str(band), (vctrls[-1] / entry.vdd, frequencies[-1]), fontsize=6,
                          xytext=(2, 0), textcoords="offset points", va="center")
        for edge in ring.COVER_MHZ:
            axis.axhline(edge, color="grey", lw=0.6, ls="--")
        axis.set_title(entry.name, fontsize=9)
        axis.set_xlabel("vctrl / VDD")
        axis.set_xlim(0.28, 0.74)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("ring frequency (MHz)")
    figure.suptitle("Ring tuning per band, from the schematic loaded by the eight phase buffers (ring bench)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT)
    print(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
