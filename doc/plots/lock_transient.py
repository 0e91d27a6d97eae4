#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# lock_transient.py : vctrl and phase error of the typical loop run
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from glostrobe import measure  # noqa: E402

RUN = ROOT / "build/loop/tt_025C_1v80_n16/whole/waves.txt"
OUT = ROOT / "doc/lock_transient.png"
VDD = 1.8
PERIOD = 20e-9


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    waves = measure.read_wrdata(run)
    t = waves["time"]
    ref = measure.crossings(t, waves["v(ref_clk)"], VDD / 2, "rise")
    fb = measure.crossings(t, waves["v(fb)"], VDD / 2, "rise")
    closed = measure.crossings(t, waves["v(en)"], VDD / 2, "rise")
    locked = measure.crossings(t, waves["v(lock)"], VDD / 2, "rise")
    ref = ref[(ref > closed[0]) & (ref > fb[0] - PERIOD / 2) & (ref < t[-1] - PERIOD / 2)]
    _, error = measure.phase_error_ps(ref, fb, PERIOD, len(ref))
    ref = ref[-len(error):]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(t * 1e6, waves["v(xtop.xpll.vctrl)"], lw=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title("Whole loop with the logic, tt_025C_1v80, N = 16, 0.5 ns step (extracted ring)",
                  fontsize=9)
    bottom.plot(ref * 1e6, error, ".-", ms=3, lw=0.8)
    bottom.axhline(100, color="grey", lw=0.6, ls="--")
    bottom.axhline(-100, color="grey", lw=0.6, ls="--")
    for when in locked[:1]:
        bottom.axvline(when * 1e6, color="tab:green", lw=0.8, label="lock")
        bottom.legend(loc="upper right", fontsize=8)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT)
    print(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
