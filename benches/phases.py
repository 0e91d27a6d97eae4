#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# phases.py : adjacent-phase spacing at 800 MHz
# -----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import deskew, monitor, phases, spice  # noqa: E402
from glostrobe.bench import crossing  # noqa: E402


def show(values):
    """Print figures as they come, so that a later failure leaves the earlier ones in the log."""
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)


def note(shift):
    if shift:
        print(f"# window moved {shift * 1e9:.4f} ns earlier")
    else:
        print("# a crossing lies at a moved bound: run again at full length, window unmoved")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase spacing of the ring's eight loaded outputs at 800 MHz.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", type=crossing, default=None,
                        help="a crossing given by hand, PROCESS,VDD,TEMP,RES,CAP; replaces --corner")
    parser.add_argument("--seed", type=int, help="draw mismatch with this seed (hand runs only)")
    parser.add_argument("--out", default=None, help="run folder, by default build/phases/CORNER")
    args = parser.parse_args(argv)
    if args.at and (args.seed is not None or os.environ.get("SIGNOFF_NETLIST")):
        parser.error("--at is for one hand run without mismatch")

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "phases"
    elif args.out:
        folder = Path(args.out).resolve()
    else:
        name = (args.at or spice.corner(args.corner)).name + ("" if args.seed is None else f"_seed{args.seed}")
        folder = spice.ROOT / "build" / "phases" / name
    started = spice.child_seconds()
    try:
        entry = spice.prepare(folder, args.corner, phases.circuit(), at=args.at)
        if missing := {"mon_mux", "mon_filter"} - spice.defined((folder / "cells.spice").read_text()):
            raise spice.SimulationError(f"the netlist lacks {sorted(missing)}: the bench selects phases through them")
        if missing := set(phases.CHECK_CELLS) - spice.defined((folder / "cells.spice").read_text()):
            raise spice.SimulationError(f"the netlist lacks {sorted(missing)}: sample 1's transistor check holds them")
        if args.seed is not None and not os.environ.get("SIGNOFF_NETLIST"):
            spice.seeded_header(folder, args.seed)
        # A mismatch sample judges ph0's window alone, the worst at nominal, to keep 30 samples
        # near the plan's CPU time; the nominal run at each corner steps through all eight. A
        # sample also takes the nominal lock point from the generated table, without a search.
        stepping = not spice.mismatch_on(folder)
        windows = phases.select_windows() if stepping else phases.sample_windows()
        if stepping:
            print(f"# the monitor's mux selects ph0 in any search run, and ph0 to ph7 in turn in the final run, "
                  f"each judged {phases.SWITCH_SETTLE_CYCLES} cycles after its select edge over "
                  f"{phases.WINDOW_CYCLES} cycles")
        else:
            print(f"# mismatch sample: the monitor's mux selects ph0 throughout, judged over "
                  f"{phases.WINDOW_CYCLES} cycles after {phases.FINAL_SETTLE_S * 1e9:g} ns, moved "
                  f"{phases.EARLY_CYCLES} of the run's own periods earlier in a run that ends as much sooner")

        # Untrimmed, every code at 32, in skew mode: the detector's inputs load every phase alike,
        # and its windows are read over the judged cycles. A nominal run starts at the lock table's
        # point where the table holds its corner, and searches anew only when the final run's
        # frequency there is further off than the search accepts.
        if stepping:
            band, runs = None, 0
            if entry.name in phases.read_lock_table():
                band, vctrl = phases.nominal_lock_point(entry.name)
                waves = phases.final_run(folder, entry.vdd, band, vctrl, stepping, skew=True)
                values = phases.figures(waves, entry.vdd, windows)
                within = "within" if phases.lock_accepted(values["f_mhz"]) else "beyond"
                print(f"# lock point: band {band} at {vctrl:.4f} V from the generated lock table gives "
                      f"{values['f_mhz']:.2f} MHz in the final run, {within} the search's {100 * phases.ACCEPT:g} %")
                if within == "beyond":
                    band = None
            if band is None:
                search = phases.Search(folder, entry.vdd)
                band, vctrl, found = phases.lock_point(search)
                runs = search.runs
                print(f"# lock point: band {band} at {vctrl:.4f} V gives {found:.2f} MHz in {runs} search runs")
                waves = phases.final_run(folder, entry.vdd, band, vctrl, stepping, skew=True)
                values = phases.figures(waves, entry.vdd, windows)
            show({"band": band, "vctrl_v": vctrl, "search_runs": runs})
            values.update(phases.split(waves, entry.vdd))
        else:
            band, vctrl = phases.nominal_lock_point(entry.name)
            print(f"# lock point: band {band} at {vctrl:.4f} V, the nominal one from the generated lock table")
            show({"band": band, "vctrl_v": vctrl, "search_runs": 0})
            waves, windows, shift = phases.sample_run(folder, entry.vdd, band, vctrl, skew=True)
            note(shift)
            values = phases.figures(waves, entry.vdd, windows)
            phases.check_sample_frequency(values["f_mhz"])
            values.update(phases.split(waves, entry.vdd, phases.FINAL_SETTLE_S - shift, phases.full_stop() - shift))
        show(values)

        # deskew composed from this part's windows, the trims' nominal curve and a drawn offset
        period, means = phases.window_means(waves, entry.vdd, windows[0].start, windows[-1].stop)
        window_errors = phases.window_errors_ps(period, means)
        if stepping:
            curve = phases.trim_calibration(folder, entry.vdd)
            phases.check_trim_curve(curve, entry.name)
        else:
            curve = phases.nominal_trim_curve(entry.name)
        offset = phases.drawn_offset_mv(folder)
        print(f"# deskew composed in Icarus from the windows' means, the trims' nominal delays at codes "
              f"{', '.join(str(code) for code in curve)} " + ("from a calibration run" if stepping else "from the lock table")
              + f" and a comparator offset of {offset:.3f} mV")
        result = phases.compose_deskew(folder, window_errors, period, entry.vdd, curve, offset)
        show({f"skew{k}_err_ps": error for k, error in enumerate(window_errors)})
        show({f"trim_code{code}_ps": delay for code, delay in curve.items()})
        show({"cmp_offset_mv": offset, "deskew_done": int(result.done), "deskew_fail": int(result.fail),
              "deskew_sweeps": result.sweeps})
        show({f"deskew_code{k}": code for k, code in enumerate(result.codes)})

        # sample 1: window 0's first pair on transistors with the RTL co-simulated
        if not stepping and monitor.reads_in_full((folder / "header.spice").read_text()):
            print(f"# transistor check: window 0's first pair from filters precharged to the windows' means, "
                  f"{phases.CHECK_SETTLE_CYCLES} cycles of settling, ph{phases.CHECK_PHASE} moved to read "
                  f"{phases.CHECK_SIGNAL_PS:g} ps off T/8 or more, the sample's windows from sources")
            check = phases.transistor_check(folder, entry.vdd, waves, windows[0], window_errors, means, period,
                                            curve, offset)
            show(check)
            said = [check["check_first"], check["check_second"], check["check_code"]]
            composed = [check["check_composed_first"], check["check_composed_second"], check["check_composed_code"]]
            if said != composed:
                raise spice.SimulationError(f"the transistor pair said {said[:2]} and left code {said[2]}, the "
                                            f"composed one {composed[:2]} and code {composed[2]}")

        # deskewed: the same part at the reached codes, skew mode off
        if stepping:
            after = phases.final_run(folder, entry.vdd, band, vctrl, stepping, codes=result.codes, name="deskewed")
        else:
            after, windows, shift = phases.sample_run(folder, entry.vdd, band, vctrl, codes=result.codes,
                                                      name="deskewed")
            note(shift)
        deskewed = phases.figures(after, entry.vdd, windows)
        values = {"deskewed_err_ps": deskewed["spacing_err_ps"]}
        values.update({f"deskewed{k}_err_ps": deskewed[f"spacing{k}_err_ps"] for k in range(phases.PHASES)})
        values.update({f"deskewed_duty{k}_pct": deskewed[f"duty{k}_pct"] for k in range(phases.PHASES)})
    except (spice.SimulationError, deskew.DeskewError, ValueError, KeyError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    show(values)
    show({"cpu_s": spice.child_seconds() - started})
    return 0


if __name__ == "__main__":
    sys.exit(main())
