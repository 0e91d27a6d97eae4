#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# isf.py : ring ISF and random-jitter estimate at one corner
# -----------------------------------------------------------------------------
import argparse
import dataclasses
import json
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import isf, model, ring, spice  # noqa: E402


FORMS = {"flat": "flat extraction", "schematic": "schematic"}


def corner_params(folder, corner, vdd):
    """The model's typical stand-in with this corner's supply and the ring's tuning measured here."""
    spice.prepare(folder, corner)
    window = [round(share * vdd, 4) for share in ring.WINDOW]
    table = ring.tuning(folder, ring.BANDS, window)
    bands = {band: (numpy.array(window), numpy.array([table[(band, v)] * 1e6 for v in window]))
             for band in ring.BANDS}
    return dataclasses.replace(model.Params.typical(), vdd=vdd, bands=bands, corner=str(corner))


def record(path, rj, details):
    spectra = details["spectra"]
    data = {
        "rj_ps": rj,
        "ring_netlist": details["ring_netlist"],
        "figures": {name: value for name, value in details.items() if isinstance(value, (int, float))},
        "offsets": list(spectra["offsets"]),
        "free": {source: list(values) for source, values in spectra["free"].items()},
        "loop": {source: list(values) for source, values in spectra["loop"].items()},
        "isf": {node: [list(phase), list(values)] for node, (phase, values) in details["isf"].items()},
    }
    path.write_text(json.dumps(data) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="ISF of the ring and the random-jitter estimate at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ndiv", type=int, default=int(os.environ.get("SIGNOFF_NDIV", 16)))
    parser.add_argument("--isel", type=int, default=0)
    parser.add_argument("--linearity", action="store_true", help="also kick p0 at twice the charge and compare")
    args = parser.parse_args(argv)

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "isf"
        entry = spice.signoff_corner()
    else:
        entry = spice.corner(args.corner)
        folder = spice.ROOT / "build" / "isf" / entry.name
    started = spice.child_seconds()
    try:
        params = corner_params(folder / "tuning", entry.name, entry.vdd)
        tuned = spice.child_seconds() - started
        rj, details = isf.rj_ps(folder, params, args.ndiv, args.isel, corner=entry.name)
        if args.linearity:
            spread = isf.linearity(folder, entry.name, params, details["isf"], args.ndiv)
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    record(folder / "isf.json", rj, details)
    print(f"# {entry.name}, N = {args.ndiv}, ring from its {FORMS[details['ring_netlist']]}.")
    print("# Random jitter and phase noise are estimates from the ISF and .noise; the reference is taken")
    print("# as noiseless, the dividers and the detector enter as edge-time noise at the detector, and the")
    print("# loop takes the model's typical stand-in figures with the ring's tuning measured here.")
    for name, value in details.items():
        if isinstance(value, (int, float)):
            print(f"{name} = {value:.4g}")
    if args.linearity:
        print(f"linearity_2x_pct = {100 * spread:.3g}")
    print(f"rj_ps = {rj:.4g}  # estimate")
    print(f"cpu_tuning_s = {tuned:.1f}")
    print(f"cpu_s = {spice.child_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
