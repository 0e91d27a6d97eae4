#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_crossings.py : loop bandwidth and peaking at the cold crossings
# -----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import bench, fit, model, spice  # noqa: E402

# Cold crossings, where the oscillator's gain is highest for its band
CROSSINGS = {"cold_ss_171": "ss,1.71,-40,high,high",
             "cold_ss_189": "ss,1.89,-40,high,high",
             "cold_tt_171": "tt,1.71,-40,nom,nom"}
REGISTERS = spice.ROOT / "rtl" / "regs.sv"


def crossing_figures(params, table, label):
    """bw_min, bw_max and peaking over N at the held table's setting for each lock band."""
    bandwidths, peakings = [], []
    for ndiv in model.NDIVS:
        band, vctrl, isel, bw, peaking = model.held_figures(params, ndiv, table)
        kvco = params.curves[band].gain(vctrl)
        print(f"# {label} N = {ndiv}: band {band}, vctrl {vctrl:.4f} V, Kvco {kvco / 1e6:.4g} MHz/V, "
              f"isel {isel:02b}, {bw / 1e6:.4g} MHz, {peaking:.3g} dB")
        bandwidths.append(bw)
        peakings.append(peaking)
    return {f"bw_min_{label}_mhz": min(bandwidths) / 1e6,
            f"bw_max_{label}_mhz": max(bandwidths) / 1e6,
            f"peaking_{label}_db": max(peakings)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the loop model at the cold crossings and judge it with "
                                                 "the held pump table.")
    parser.add_argument("--out", default=None, help="run folder of a hand run")
    args = parser.parse_args(argv)

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "model_crossings"
    else:
        folder = Path(args.out or spice.ROOT / "build" / "model_crossings")
    started = spice.child_seconds()
    try:
        table = model.read_table(REGISTERS.read_text())
        print(f"# pump table held in the register block: {model.format_table(table)}")
        for label, text in CROSSINGS.items():
            at = bench.crossing(text)
            print(f"# {label}: {at.name}")
            params, _ = fit.fit(folder / label, "tt", at=at)
            params.to_json(folder / label / "params.json")
            bench.show(crossing_figures(params, table, label))
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"FAIL {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    bench.show({"cpu_s": spice.child_seconds() - started})
    return 0


if __name__ == "__main__":
    sys.exit(main())
