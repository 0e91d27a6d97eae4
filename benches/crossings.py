#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# crossings.py : ring overlap and drift margin at crossings C and D
# -----------------------------------------------------------------------------
import argparse
import importlib.util
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import bench, ring, spice  # noqa: E402

# Crossings of design notes section 3: C is ss, 125 C, 1.71 V with low resistors and capacitors,
# D is ff, -40 C, 1.89 V with high ones
CROSSINGS = {"c": "ss,1.71,125,low,low", "d": "ff,1.89,-40,high,high"}

# Design targets of the ring's second cut, printed beside the rows' own thresholds
TARGET_OVERLAP_PCT = 6.0
TARGET_DRIFT_PCT = 2.0


def ring_bench():
    """The ring bench's own preparation and drift reruns, so both benches judge alike."""
    spec = importlib.util.spec_from_file_location("ring_bench", Path(__file__).resolve().parent / "ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def at_crossing(folder, label, at, rings):
    """Overlap and drift margin of the extracted ring at one crossing."""
    entry = spice.prepare(folder, "tt", at=at)
    window = [round(share * entry.vdd, 4) for share in ring.WINDOW]
    table = ring.tuning(folder, ring.BANDS, window)
    for band in ring.BANDS:
        print(f"# {label} band {band:2d}: " + "  ".join(f"{table[(band, v)]:7.1f}" for v in window) + " MHz")
    values = {f"overlap_{label}_pct": ring.overlap_min_pct(table)}
    drift = rings.drift(folder.parent / f"{folder.name}_drift", "tt", table, entry.vdd, entry.temp, at)
    values[f"drift_margin_{label}_pct"] = drift["drift_margin_pct"]
    values[f"drift_temp_{label}_c"] = drift["drift_temp_c"]
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring overlap and drift margin on the extraction at crossings C and D.")
    parser.add_argument("--out", default=None, help="run folder of a hand run")
    args = parser.parse_args(argv)

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "crossings"
    else:
        folder = Path(args.out or spice.ROOT / "build" / "crossings")
    started = spice.child_seconds()
    rings = ring_bench()
    print(f"# design targets of the second cut: overlap at least {TARGET_OVERLAP_PCT:g} %, "
          f"drift margin at least {TARGET_DRIFT_PCT:g} %")
    try:
        for label, text in CROSSINGS.items():
            at = bench.crossing(text)
            print(f"# crossing {label.upper()}: {at.name}")
            rings.show(at_crossing(folder / label, label, at, rings))
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {spice.child_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
