#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ring.py : ring tuning bench over 16 bands and the window
# -----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import bench, ring, spice  # noqa: E402

KVCO_TARGETS_MHZ = (800, 700, 600, 500)


def figures(table, details, vdd):
    mid = round(0.5 * vdd, 4)
    values = {
        "f_low_mhz": ring.f_low_mhz(table),
        "f_high_mhz": ring.f_high_mhz(table),
        "overlap_min_pct": ring.overlap_min_pct(table),
        "band0_mid_mhz": ring.at_mid(table, 0, vdd),
        "band15_mid_mhz": ring.at_mid(table, 15, vdd),
        "kvco_mid_mhz_per_v": ring.kvco_mid(table, ring.nearest_band(table, 800, vdd), vdd),
        "tuning_min_pct": min(min(pair) for pair in ring.tuning_pct(table, vdd).values()),
    }
    for target in KVCO_TARGETS_MHZ:
        band = ring.nearest_band(table, target, vdd)
        values[f"band_{target}"] = band
        values[f"kvco_{target}_mhz_per_v"] = ring.kvco_mid(table, band, vdd)

    common, swing, current = details[(ring.nearest_band(table, 800, vdd), mid)]
    values["common_mode_v"] = common
    values["swing_v"] = swing
    values["power_mw"] = 1e3 * vdd * current
    return values


def drift(folder, corner_name, table, vdd, temp, at=None):
    """Margins of the band search's picks for the end targets, rerun at the far temperature."""
    far = ring.far_temperature(temp)
    window = [round(share * vdd, 4) for share in ring.WINDOW]
    # Bands out of order leave the search's pick undefined, and the bench would then stop before
    # band_overlap is judged. The reruns take the band nearest each target instead, and say so.
    mids = [ring.at_mid(table, band, vdd) for band in sorted(ring.curves(table))]
    pick = ring.search_band
    if any(faster <= slower for faster, slower in zip(mids, mids[1:])):
        print("# bands out of order: the drift reruns take the band nearest each target at mid-rail")
        pick = ring.nearest_band
    picks = {target: pick(table, target, vdd) for target in ring.DRIFT_TARGETS_MHZ}
    spice.prepare(folder, corner_name, at=at)
    rerun = ring.tuning(folder, sorted(set(picks.values())), window, temp=far)

    print(f"# drift reruns at {far:g} C: the bench writes its own .temp after the corner's header")
    values = {"drift_temp_c": far}
    margins = []
    for target, band in picks.items():
        low, middle, high = (rerun[(band, v)] for v in window)
        margin = ring.drift_margin_pct(low, high, target)
        margins.append(margin)
        print(f"# {target:g} MHz: band {band}, {low:.1f} / {middle:.1f} / {high:.1f} MHz at {far:g} C, "
              f"{table[(band, window[1])]:.1f} MHz at mid-rail at the corner")
        values[f"drift_band_{target:g}"] = band
        values[f"drift_margin_{target:g}_pct"] = margin
        values[f"drift_mid_{target:g}_pct"] = 100 * (middle / table[(band, window[1])] - 1)
    values["drift_margin_pct"] = min(margins)
    return values


def bias_filter(folder):
    """Corner and gain of vctrl to tail current from the v2i bench deck, run in the same folder."""
    log = spice.run((spice.ROOT / "benches" / "v2i.sp").read_text(), folder, "v2i")
    found = spice.measures(log)
    if "corner_mhz" not in found or "gain_ua_per_v" not in found:
        raise spice.SimulationError(f"{folder}/v2i.log holds no corner_mhz or gain_ua_per_v")
    return {"bias_corner_mhz": found["corner_mhz"], "v2i_gain_ua_per_v": found["gain_ua_per_v"]}


def show(values):
    """Print figures as they come, so that a later failure leaves the earlier ones in the log."""
    for name, value in values.items():
        print(f"{name} = {value:.4g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tune the ring over every band at both ends and the middle of the window.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", type=bench.crossing, default=None,
                        help="a crossing given by hand, PROCESS,VDD,TEMP,RES,CAP; replaces --corner")
    parser.add_argument("--out", default=None, help="run folder of a hand run")
    args = parser.parse_args(argv)

    if os.environ.get("SIGNOFF_DIR"):
        if args.at or args.out:
            parser.error("--at and --out are for hand runs; signoff names the corner and folder")
        folder = Path(os.environ["SIGNOFF_DIR"]) / "ring"
    else:
        folder = Path(args.out or spice.ROOT / "build" / "ring" / (args.at or spice.corner(args.corner)).name)
    started = spice.child_seconds()
    try:
        entry = spice.prepare(folder, args.corner, at=args.at)
        window = [round(share * entry.vdd, 4) for share in ring.WINDOW]
        details = {}
        try:
            table = ring.tuning(folder, ring.BANDS, window, details)
        except ring.Stopped as stopped:
            if (stopped.band, stopped.vctrl) != (min(ring.BANDS), window[-1]):
                raise spice.SimulationError(str(stopped)) from None
            # A ring that does not start at the top of band 0 still has a measured f_high, below
            # the bound. Its other figures are not measured, so their rows fail as such.
            print(f"# the ring does not oscillate: {stopped}")
            show({"f_high_mhz": stopped.bound_mhz()})
            return 0
        for band in ring.BANDS:
            print(f"# band {band:2d}: " + "  ".join(f"{table[(band, v)]:7.1f}" for v in window) + " MHz")
        show(figures(table, details, entry.vdd))
        creep = ring.creep(folder, table, entry.vdd).values()
        show({"creep_pct": max(abs(pct) for pct, _ in creep), "kick_offset_pct": max(abs(pct) for _, pct in creep)})
        show(bias_filter(folder))
        show(drift(folder.parent / f"{folder.name}_drift", args.corner, table, entry.vdd, entry.temp, args.at))
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {spice.child_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
