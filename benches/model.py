#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model.py : loop model fitted at one corner, its figures
# -----------------------------------------------------------------------------
import argparse
import importlib
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import fit, model, spice  # noqa: E402

REGISTERS = spice.ROOT / "rtl" / "regs.sv"
JITTER_NDIV = 16


def held_table():
    if not REGISTERS.is_file():
        raise ValueError(f"{REGISTERS.relative_to(spice.ROOT)} is missing, so no pump table is held")
    return model.read_table(REGISTERS.read_text())


def random_jitter(folder, params, isel, corner):
    """The ISF estimate at 800 MHz and its figures by source; a missing extraction fails."""
    try:
        isf = importlib.import_module("glostrobe.isf")
    except ImportError as error:
        raise ValueError(f"no ISF extraction to estimate rj_ps with: {error}") from None
    estimate, details = isf.rj_ps(folder, params, ndiv=JITTER_NDIV, isel=isel, corner=corner)
    figures = {f"{kind}_{source}_{unit}": details[f"{kind}_{source}_{unit}"]
               for source in isf.SOURCES for kind, unit in (("rj", "ps"), ("rj_share", "pct"))}
    return float(estimate), figures


def lock_time(folder, params, ndiv):
    try:
        rtl_sim = importlib.import_module("glostrobe.rtl_sim")
    except ImportError as error:
        raise ValueError(f"no RTL harness to run the lock time with: {error}") from None
    return float(rtl_sim.lock_time_us(params, ndiv, folder))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the loop model at one corner and print its figures.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ndiv", type=int, default=None, help="one N only, as `make model` runs it")
    args = parser.parse_args(argv)
    ndivs = model.NDIVS if args.ndiv is None else (args.ndiv,)
    if not set(ndivs) <= set(model.NDIVS):
        print(f"FAIL N = {args.ndiv} is not one of {model.NDIVS}", file=sys.stderr)
        return 1

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = spice.ROOT / "build" / "model" / spice.corner(args.corner).name
    step = "the fit"
    try:
        params, details = fit.fit(folder, args.corner)
        params.to_json(folder / "params.json")

        # fitted parameters
        print(f"# model fitted at {params.corner} from block benches in {folder}")
        print(f"r_kohm = {params.r / 1e3:.4g}")
        print(f"c1_pf = {params.c1 * 1e12:.4g}")
        print(f"c2_pf = {params.c2 * 1e12:.4g}")
        print(f"bias_pole_mhz = {params.bias_pole_hz / 1e6:.4g}")
        print(f"v2i_gain_ua_per_v = {details['v2i_gain_ua_per_v']:.4g}")
        print(f"reset_overlap_ps = {params.reset_delay * 1e12:.4g}")
        print(f"divider_delay_ps = {params.divider_delay * 1e12:.4g}")
        for setting in model.SETTINGS:
            print(f"icp_up_isel{setting:02b}_ua = {params.icp[setting] * 1e6:.4g}")
            print(f"mismatch_isel{setting:02b}_pct = {params.mismatch[setting] * 100:.3g}")

        # pump tables
        step = "the pump table"
        held = held_table()
        print(f"# pump table held in the register block: {model.format_table(held)}")

        # bandwidth and peaking at each lock point, with the held table's setting for its band
        bandwidths, peakings = [], []
        for ndiv in ndivs:
            band, vctrl, isel, bw, peaking = model.held_figures(params, ndiv, held)
            kvco = params.curves[band].gain(vctrl)
            bandwidths.append(bw)
            peakings.append(peaking)
            print(f"n{ndiv}_band = {band}")
            print(f"n{ndiv}_vctrl = {vctrl:.4f}")
            print(f"n{ndiv}_kvco_mhz_per_v = {kvco / 1e6:.4g}")
            print(f"n{ndiv}_isel = {isel}")
            print(f"n{ndiv}_bw_mhz = {bw / 1e6:.4g}")
            print(f"n{ndiv}_peaking_db = {peaking:.3g}")
            # The setting the table's generator would want is a note: a loop that no setting keeps
            # inside the limits is still judged, on the held table's setting, by its rows.
            try:
                print(f"n{ndiv}_wanted_isel = {model.corner_setting(params, ndiv)[1]}")
            except ValueError as error:
                print(f"# {error}")
        print(f"bw_min_mhz = {min(bandwidths) / 1e6:.4g}")
        print(f"bw_max_mhz = {max(bandwidths) / 1e6:.4g}")
        print(f"peaking_db = {max(peakings):.3g}")
        sys.stdout.flush()

        # lock time through the logic
        step = "the lock time"
        times = []
        for ndiv in ndivs:
            times.append(lock_time(folder / "rtl", params, ndiv))
            print(f"n{ndiv}_lock_time_us = {times[-1]:.4g}")
        print(f"lock_time_us = {max(times):.4g}")
        sys.stdout.flush()

        # random jitter, an estimate
        step = "the random-jitter estimate"
        if JITTER_NDIV in ndivs:
            band, _ = model.lock_point(params, JITTER_NDIV)
            rj, shares = random_jitter(folder / "isf", params, held[(JITTER_NDIV, band)], args.corner)
            print("# rj_ps is an estimate from the ISF and .noise with the dividers and the detector as")
            print("# edge-time noise at the detector; the reference is taken as noiseless")
            for name, value in shares.items():
                print(f"{name} = {value:.4g}")
            print(f"rj_ps = {rj:.4g}")
    except Exception as error:  # every failure of a step fails the bench
        print(f"FAIL {step}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
