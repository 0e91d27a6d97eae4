#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# crossings.py : ring at crossings C and D, buffer duty at A
# -----------------------------------------------------------------------------
import argparse
import importlib.util
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import bench, ring, spice  # noqa: E402

# Crossings of design notes section 3: C is ss, 125 C, 1.71 V with low resistors and capacitors,
# D is ff, -40 C, 1.89 V with high ones, A is ss, -40 C, 1.71 V with high ones
CROSSINGS = {"c": "ss,1.71,125,low,low", "d": "ff,1.89,-40,high,high"}
DUTY_CROSSING = ("a", "ss,1.71,-40,high,high")
DUTY_DECK = Path(__file__).resolve().parent / "phase_buffer.sp"
DUTY_TARGETS_MHZ = (500, 800)

# Design targets of the second cuts, printed beside the rows' own thresholds
TARGET_OVERLAP_PCT = 6.0
TARGET_DRIFT_PCT = 2.0
TARGET_DUTY_PCT = 2.0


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


def worst_duty(low, high):
    """Of a phase set's least and greatest duty in %, the one farther from 50 %."""
    for value in (low, high):
        if not 0 < value < 100:
            raise ValueError(f"a duty of {value} % is no duty")
    if low > high:
        raise ValueError(f"least duty {low} % above the greatest {high} %")
    return low if 50 - low > high - 50 else high


def duty_figures(measures, label):
    """The worst phase duty at each target from the phase buffer bench's printed figures."""
    values = {}
    for target in DUTY_TARGETS_MHZ:
        names = (f"duty_min_pct_{target}", f"duty_max_pct_{target}", f"f_mhz_{target}")
        missing = [name for name in names if name not in measures]
        if missing:
            raise ValueError(f"the duty run printed no {', '.join(missing)}")
        print(f"# crossing {label.upper()}, {target} MHz: band {measures.get(f'band_{target}', -1):g} at "
              f"{measures[names[2]]:.1f} MHz, duty {measures[names[0]]:.3f} to {measures[names[1]]:.3f} %")
        values[f"duty_{label}_{target}_pct"] = worst_duty(measures[names[0]], measures[names[1]])
    return values


def duty_at_crossing(folder, label, at):
    """The phase buffer bench, eight buffers with their real loads, at one crossing."""
    deck = DUTY_DECK.read_text()
    spice.prepare(folder, "tt", deck, at=at)
    return duty_figures(spice.measures(spice.run(deck, folder, "phase_buffer")), label)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring overlap and drift margin on the extraction at crossings C and D, "
                                                 "phase buffer duty at crossing A.")
    parser.add_argument("--out", default=None, help="run folder of a hand run")
    args = parser.parse_args(argv)

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "crossings"
    else:
        folder = Path(args.out or spice.ROOT / "build" / "crossings")
    started = spice.child_seconds()
    rings = ring_bench()
    print(f"# design targets of the second cut: overlap at least {TARGET_OVERLAP_PCT:g} %, "
          f"drift margin at least {TARGET_DRIFT_PCT:g} %, duty within 50 +- {TARGET_DUTY_PCT:g} %")
    try:
        for label, text in CROSSINGS.items():
            at = bench.crossing(text)
            print(f"# crossing {label.upper()}: {at.name}")
            rings.show(at_crossing(folder / label, label, at, rings))
        label, text = DUTY_CROSSING
        at = bench.crossing(text)
        print(f"# crossing {label.upper()}: {at.name}")
        rings.show(duty_at_crossing(folder / f"duty_{label}", label, at))
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {spice.child_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
