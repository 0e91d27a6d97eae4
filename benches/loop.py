#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop.py : loop settling and transistor runs at one corner and N
# -----------------------------------------------------------------------------
import argparse
import importlib.util
import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor, wait
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import fit, loop, monitor, ring, spice  # noqa: E402

RTL = spice.ROOT / "rtl"


def whole_number(text):
    """An integer from text that signoff may write as a float ("16.0"); a fraction fails."""
    value = float(text)
    if not value.is_integer():
        raise ValueError(f"{text!r} is not a whole number")
    return int(value)


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


# -----------------------------------------------------------------------------
# Model fit and presets
# -----------------------------------------------------------------------------
def model_fit(folder, corner_name, ndiv):
    """The model's parameters from its block benches at this corner, with the window's tuning of
    N's lock band and its neighbours, and the codes so tuned."""
    params, details = fit.fit(folder / "model", corner_name, ndivs=(ndiv,))
    print("# model fitted from the block benches at this corner; bands tuned over the window:")
    print(f"# {' '.join(str(band) for band in details['tuned_bands'])}, the rest scaled from mid-rail")
    report("bias_corner_mhz", params.bias_pole_hz / 1e6)
    return params, details["tuned_bands"]


def presets(folder, corner_name, params, ndiv, tuned):
    """Band from the fit's ring tuning and the secant preset from open-loop runs, printed."""
    bench_cells = loop.deck(loop.Preset(ndiv, 0, 0.9), 1.8, [], 1e-9, 0, [])
    entry = spice.prepare(folder, corner_name, bench_cells)
    for step in range(loop.PRESET_STEPS):
        spice.prepare(folder / f"open{step}", corner_name, bench_cells)
    first, ring_slope, table = loop.choose(params, ndiv)
    if first.band not in tuned:
        raise ValueError(f"band {first.band} holds the target but was not tuned over the window ({tuned})")
    preset, fb, delay, driver, points, slope = loop.preset_vctrl(folder, first, entry.vdd, ring_slope)

    print("# preset from the ring tuning and the open-loop runs of the whole deck")
    print(f"band = {preset.band}")
    for step, (vctrl, frequency) in enumerate(points):
        print(f"open{step}_vctrl = {vctrl:.4f}")
        print(f"open{step}_mhz = {frequency / 1e6:.3f}")
    print(f"vctrl_preset = {preset.vctrl:.4f}")
    report("kvco_open_mhz_per_v", slope / 1e6)
    report("divider_delay_ps", delay * 1e12)
    report("reference_delay_ps", driver * 1e12)
    return entry, preset, fb, delay, driver, slope, table


def static_offset(folder, corner_name, preset, vdd):
    """The detector and pump's zero-charge edge offset in ps at the preset, or None before it is built."""
    if importlib.util.find_spec("glostrobe.offset") is None:
        return None
    from glostrobe import offset
    i1, i0 = loop.pump_setting(preset.ndiv, preset.band)
    return offset.static_offset_ps(folder, vdd, preset.vctrl, 2 * i1 + i0, corner_name)


def offset_report(value):
    """Prints the static offset and returns it in s, 0 before the offset bench is built."""
    if value is None:
        print("# static_offset_ps not printed: glostrobe/offset.py is not built, the model takes 0")
        return 0.0
    print("# static_offset_ps from the detector and pump offset runs at the preset vctrl")
    report("static_offset_ps", value)
    return value * 1e-12


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def settling_report(values, after_first_edge, seconds, log, prefix):
    """Figures common to the settling runs."""
    report("run_us", (after_first_edge + loop.PHASE_STEP) * 1e6)
    for name, value in values.items():
        report(name, value)
    report(f"{prefix}cpu_s", seconds, 5)
    print(f"{prefix}time_steps = {loop.time_points(log)}")


def settling(folder, corner_name, entry, params, preset, fb, delay, driver, slope, table, rtl):
    """The settling run with the behavioural oscillator; its figures are printed."""
    target = loop.FREF * preset.ndiv
    oscillator = loop.Oscillator(preset, target, slope, params.bias_pole_hz, delay, fb[0],
                                 loop.band_table(table, preset, target, slope, entry.vdd))
    spice.prepare(folder / "settle", corner_name, loop.settling_deck(oscillator, entry.vdd, [], 1e-9))
    waves, log, seconds, stop = loop.settle(folder / "settle", oscillator, entry.vdd, rtl, driver)
    values, ref = loop.settling_figures(waves, entry.vdd)

    print("# phase_err_ps, lock_cycle and the rest below from the settling run")
    settling_report(values, stop - fb[0], seconds, log, "settle_")
    try:
        print(f"lock_cycle = {loop.lock_cycle(waves, entry.vdd, ref)}")
    except ValueError as error:
        return f"the settling run's lock: {error}"
    return None


def transistor_start(pool, folder, corner_name, entry, preset, first):
    """The twenty-cycle whole-deck run, started in its own process."""
    spice.prepare(folder / "transistor", corner_name, loop.deck(preset, 1.8, [], 1e-9, 0, []))
    return pool.submit(loop.transistor_run, folder / "transistor", preset, entry.vdd, first)


def monitor_idle(folder, entry):
    """The idle monitor's supply in uW from its .op in the transistor run's folder."""
    return monitor.idle_uw(spice.run(monitor.idle_deck(entry.vdd), folder / "transistor", "monitor_idle"))


def transistor(job, entry, preset, slope, idle):
    """Figures of the twenty-cycle whole-deck run, printed once it ends."""
    waves, log, seconds, edges = job.result()
    values = loop.lock_figures(waves, entry.vdd, preset.ndiv, edges)
    step_values, series = loop.step_figures(waves, entry.vdd, edges, slope)

    # The run's top leaves out the monitor's idle comparator and ladder; their supply comes from
    # the whole monitor held idle by .op in the same folder, and joins the run's power.
    values["power_mw"] += idle / 1e3

    print("# count_err, spur, duty and power from the ten cycles in lock of the transistor run,")
    print(f"# power with the idle monitor's {idle:.3f} uW from its .op")
    report("monitor_idle_uw", idle)
    print(f"count_err = {values.pop('count_err')}")
    for name, value in values.items():
        report(name, value)
    print("# correction_ok from the first cycle after the step of the transistor run; en from the bench")
    report("step_charge_fc", step_values["step_charge_fc"])
    print(f"correction_ok = {step_values['correction_ok']}")
    print("# phase error after the step, cycles 1 to 10 of the transistor run (ps)")
    print("# " + " ".join(f"{value:.1f}" for value in series))
    report("transistor_cpu_s", seconds, 5)
    print(f"transistor_time_steps = {loop.time_points(log)}")
    return waves, edges


def model_check(params, preset, waves, vdd, start, cycles, label):
    """The fitted model against a transistor run from `start`; figures printed."""
    error, predicted, measured = loop.model_agreement(params, preset, waves, vdd, start, cycles)
    print(f"# model_err_pct: the model, its band scaled onto the open-loop runs, against the {label}")
    report("model_err_pct", error)
    print("# model phase error over the same cycles (ps)")
    print("# " + " ".join(f"{value:.1f}" for value in predicted))


def whole(folder, corner_name, entry, preset, fb, driver, rtl):
    """The whole transistor deck settling with the logic; its figures are printed."""
    spice.prepare(folder / "whole", corner_name, loop.deck(preset, 1.8, [], 1e-9, 0, [], logic=True))
    waves, log, seconds, stop = loop.whole_settle(folder / "whole", preset, entry.vdd, fb[0] - driver, rtl)
    values, ref = loop.settling_figures(waves, entry.vdd, "v(xtop.xpll.vctrl)")

    print("# phase_err_ps and lock_cycle from the whole transistor settling run")
    settling_report(values, stop - fb[0], seconds, log, "whole_")
    print(f"lock_cycle = {loop.lock_cycle(waves, entry.vdd, ref)}")
    start = fb[0] - loop.PHASE_STEP - 1e-9
    return waves, start, int((stop - start) / loop.PERIOD) - 1


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the loop's settling and transistor runs from preset codes.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ndiv", type=int, default=whole_number(os.environ.get("SIGNOFF_NDIV", "16")))
    parser.add_argument("--whole", action="store_true",
                        help="settle the whole transistor deck with the logic instead (make loop)")
    parser.add_argument("--rtl", default=str(RTL), help="folder of the logic's SystemVerilog")
    parser.add_argument("--out", default=None, help="run folder, by default build/loop/CORNER_nN")
    parser.add_argument("--jobs", type=int, default=ring.WORKERS,
                        help="parallel runs of the model fit, and beside the transistor run")
    args = parser.parse_args(argv)
    ring.WORKERS = fit.WORKERS = max(1, args.jobs)
    if args.ndiv not in loop.DIVIDER_SETTING:
        print(f"FAIL N = {args.ndiv} is not one of {sorted(loop.DIVIDER_SETTING)}", file=sys.stderr)
        return 1

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    elif args.out:
        folder = Path(args.out).resolve()
    else:
        folder = spice.ROOT / "build" / "loop" / f"{spice.corner(args.corner).name}_n{args.ndiv}"
    corner_name = None if os.environ.get("SIGNOFF_NETLIST") else spice.corner(args.corner).name

    failure = None
    try:
        params, tuned = model_fit(folder, corner_name, args.ndiv)
        entry, preset, fb, delay, driver, slope, table = presets(folder, corner_name, params, args.ndiv, tuned)
        if args.whole:
            waves, start, cycles = whole(folder, corner_name, entry, preset, fb, driver, args.rtl)
            offset = static_offset(folder / "offset", corner_name, preset, entry.vdd)
            label = "whole transistor settling run"
        else:
            # The transistor run takes most of the bench, so with two jobs the settling, offset and
            # idle runs go beside it. Its process is joined only after the settling run's CPU time
            # is read, because joining adds its CPU to this process's children.
            with ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("fork")) as pool:
                job = transistor_start(pool, folder, corner_name, entry, preset, fb[0] - driver)
                if args.jobs < 2:
                    wait([job])
                failure = settling(folder, corner_name, entry, params, preset, fb, delay, driver, slope, table,
                                   args.rtl)
                offset = static_offset(folder / "offset", corner_name, preset, entry.vdd)
                idle = monitor_idle(folder, entry)
                waves, edges = transistor(job, entry, preset, slope, idle)
            start, cycles = edges[loop.LOCK_CYCLES] - 1e-9, loop.STEP_CYCLES
            label = "ten cycles after the step of the transistor run"
        params.static_offset = offset_report(offset)
        model_check(params.retuned(preset.band, preset.vctrl, loop.FREF * preset.ndiv), preset, waves,
                    entry.vdd, start, cycles, label)
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    report("cpu_s", spice.child_seconds(), 5)
    if failure:
        print(f"FAIL {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
