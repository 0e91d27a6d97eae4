#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# comparator.py : comparator offset over mismatch samples
# -----------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import spice  # noqa: E402

# duty mode over the ladder's span, and skew mode's divided filters near 56 % of VDD
COMMON_MODES = {"low": 0.40, "mid": 0.50, "high": 0.60, "skew": 0.56}
RAMP = 20e-3
RAMP_TIME = 2000e-9

# Input capacitance: each input driven in turn, the other held, in three states of en and clk.
# Deciding holds inp 20 mV high so that the latch sits in one state, not at its balance point.
STATES = {"enabled": ("vdd", "0"), "deciding": ("vdd", "vdd"), "idle": ("0", "0")}
SIDES = ("inp", "inn")
DECIDING_STEP = 20e-3
CAPACITANCE_HZ = 1e6
REFERENCE_FF = 100.0

OFFSET_DECK = """comparator offset sample
* -----------------------------------------------------------------------------
* offset deck : trip points of slow ramps at four common modes
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit.spice

vclksrc   clksrc   0  pulse(0 {{vdd}} 10n 100p 100p 9.9n 20n)
vdrive    vdddrive 0  {{vdd}}
xclkbuf   clksrc   0 0 vdddrive vdddrive clk sky130_fd_sc_hd__buf_2
vcmp      vddcmp   0  {{vdd}}
.param ramp={ramp}
.param tramp={ramp_time}
{instances}
.tran 20p {stop} 0 200p

.control
set num_threads=1
run
let supply = v(vdddrive)[0]
let half = supply/2
{measures}
.endc
.end
"""

INSTANCE = """vcm{name}  cm{name}  0  {{{share}*vdd}}
vr{name}   inp{name} cm{name} pwl(0 {{-ramp}} 10n {{-ramp}} {{10n+tramp}} {{ramp}} {{10n+2*tramp}} {{-ramp}})
x{name}    inp{name} cm{name} clk vddcmp out{name} vddcmp 0    comparator
"""

# Skew mode: both filter outputs, held by ideal sources, reach the comparator through the
# product's dividers and chopper (chop low). The ladder's gate that puts div_mean on inn is a
# short here. The ramp is doubled at the filter side so that the pins see +-ramp.
DIVIDED_INSTANCE = """vfm{name}  mean{name} 0  {{{filter_share:g}*vdd}}
vr{name}   filt{name} mean{name} pwl(0 {{-2*ramp}} 10n {{-2*ramp}} {{10n+tramp}} {{2*ramp}} {{10n+2*tramp}} {{-2*ramp}})
xchop{name} filt{name} mean{name} div{name} vddcmp 0 inp{name} cm{name} div{name} vddcmp 0    mon_chop
x{name}    inp{name} cm{name} clk vddcmp out{name} vddcmp 0    comparator
"""
DIVIDED = ("skew",)

# The SR latch starts at its midpoint in the operating point and falls either way in the
# first nanoseconds, so the rising trip is taken after the first decision. The difference is
# read at the pins 50 ps before the deciding clock edge, ahead of that decision's kick, which
# moves the divided inputs.
MEASURE = """let diff{name} = v(inp{name}) - v(cm{name})
meas tran tup{name}   when v(out{name})=$&half rise=1 td=15n > /dev/null
meas tran tdown{name} when v(out{name})=$&half fall=1 td={turn} > /dev/null
let edgeup{name}   = 10n + floor((tup{name} - 10n)/20n)*20n - 50p
let edgedown{name} = 10n + floor((tdown{name} - 10n)/20n)*20n - 50p
meas tran vup{name}   find diff{name} at=edgeup{name} > /dev/null
meas tran vdown{name} find diff{name} at=edgedown{name} > /dev/null
let offset = (vup{name} + vdown{name})/2*1e3
echo "offset_mv_{name} = $&offset"
"""


CAPACITANCE_DECK = """comparator input capacitance
* -----------------------------------------------------------------------------
* capacitance deck : small-signal load of each input, by state and common mode
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit.spice

vcmp      vddcmp   0  {{vdd}}
vref      refsrc   0  dc 0 ac 1
vrefsense refsrc   refin  0
cref      refin    0  {reference}f
{instances}
.ac lin 1 {frequency:g} {frequency:g}

.control
set num_threads=1
run
let cin_ff_reference = imag(i(vrefsense))/(2*pi*{frequency:g})*1e15
echo "cin_ff_reference = $&cin_ff_reference"
{measures}
.endc
.end
"""

# The driven input's source sits above its sense source, so current into the comparator reads positive.
CAPACITANCE_INSTANCE = """vp{tag}  psrc{tag}  0  dc {{{share}*vdd+{step:g}}}{pac}
vps{tag} psrc{tag}  p{tag}  0
vn{tag}  nsrc{tag}  0  dc {{{share}*vdd}}{nac}
vns{tag} nsrc{tag}  n{tag}  0
x{tag}   p{tag} n{tag} {clk} {enable} out{tag} vddcmp 0    comparator
"""

CAPACITANCE_MEASURE = """let cin_ff_{tag} = imag(i(v{sense}{tag}))/(2*pi*{frequency:g})*1e15
echo "cin_ff_{tag} = $&cin_ff_{tag}"
"""


# -----------------------------------------------------------------------------
# Deck and figures
# -----------------------------------------------------------------------------
def offset_deck():
    """One deck holding a comparator at each common mode, ramped up and then down, skew mode divided."""
    instances = "".join(DIVIDED_INSTANCE.format(name=name, filter_share=round(2 * share - 1, 6))
                        if name in DIVIDED else INSTANCE.format(name=name, share=share)
                        for name, share in COMMON_MODES.items())
    measures = "".join(MEASURE.format(name=name, turn=f"{10e-9 + RAMP_TIME:.4g}") for name in COMMON_MODES)
    return OFFSET_DECK.format(ramp=RAMP, ramp_time=RAMP_TIME, stop=f"{10e-9 + 2 * RAMP_TIME + 10e-9:.4g}",
                              instances=instances, measures=measures)


def parse_offsets(log):
    """Offsets in mV at each common mode from one run's log; a missing or odd line fails."""
    offsets = {}
    for name in COMMON_MODES:
        found = re.findall(rf"(?m)^offset_mv_{name} = (\S+)\s*$", log)
        if len(found) != 1:
            raise ValueError(f"offset_mv_{name}: {len(found)} lines in the log")
        try:
            offsets[name] = float(found[0])
        except ValueError:
            raise ValueError(f"offset_mv_{name}: {found[0]!r} is not a number") from None
        if not math.isfinite(offsets[name]) or abs(offsets[name]) >= RAMP * 1e3:
            raise ValueError(f"offset_mv_{name} = {found[0]} lies outside the ramp")
    return offsets


def capacitance_tags():
    return [f"{state}_{mode}_{side}" for state in STATES for mode in COMMON_MODES for side in SIDES]


def capacitance_deck():
    """One comparator for each state, common mode and driven input, with a reference capacitor."""
    instances, measures = [], []
    for tag in capacitance_tags():
        state, mode, side = tag.split("_")
        enable, clk = (f"vddcmp" if level == "vdd" else "0" for level in STATES[state])
        step = DECIDING_STEP if state == "deciding" else 0.0
        instances.append(CAPACITANCE_INSTANCE.format(
            tag=tag, share=COMMON_MODES[mode], step=step, clk=clk, enable=enable,
            pac=" ac 1" if side == "inp" else "", nac=" ac 1" if side == "inn" else ""))
        measures.append(CAPACITANCE_MEASURE.format(tag=tag, sense="ps" if side == "inp" else "ns",
                                                   frequency=CAPACITANCE_HZ))
    return CAPACITANCE_DECK.format(reference=REFERENCE_FF, frequency=CAPACITANCE_HZ,
                                   instances="".join(instances), measures="".join(measures))


def parse_capacitances(log):
    """Input capacitances in fF by tag; the reference capacitor must read its own value."""
    values = {}
    for tag in ["reference"] + capacitance_tags():
        found = re.findall(rf"(?m)^cin_ff_{tag} = (\S+)\s*$", log)
        if len(found) != 1:
            raise ValueError(f"cin_ff_{tag}: {len(found)} lines in the log")
        try:
            values[tag] = float(found[0])
        except ValueError:
            raise ValueError(f"cin_ff_{tag}: {found[0]!r} is not a number") from None
        if not math.isfinite(values[tag]):
            raise ValueError(f"cin_ff_{tag} = {found[0]} is not finite")
    if abs(values["reference"] - REFERENCE_FF) > 0.01 * REFERENCE_FF:
        raise ValueError(f"the {REFERENCE_FF:g} fF reference read {values['reference']:g} fF")
    reference = values.pop("reference")
    negative = [tag for tag, value in values.items() if value <= 0]
    if negative:
        raise ValueError(f"cin_ff_{negative[0]} = {values[negative[0]]:g} fF is not a load")
    return values, reference


def statistics(samples):
    """Mean, sigma (n - 1) and the largest |mean| + 3 sigma over common modes, from per-sample offsets."""
    if len(samples) < 2:
        raise ValueError(f"{len(samples)} samples: at least two are needed")
    figures = {}
    worst = None
    for name in COMMON_MODES:
        values = [sample[name] for sample in samples]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        figures[f"mean_mv_{name}"] = mean
        figures[f"sigma_mv_{name}"] = sigma
        bound = abs(mean) + 3 * sigma
        if worst is None or bound > worst[1]:
            worst = (name, bound)
    figures["sigma_mv"] = max(figures[f"sigma_mv_{name}"] for name in COMMON_MODES)
    figures["offset_sigma_mv_skew"] = figures["sigma_mv_skew"]
    figures["offset_3sigma_mv"] = worst[1]
    return figures, worst[0]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def sample(corner, seed, root):
    deck = offset_deck()
    folder = Path(root) / f"{spice.corner(corner).name}_seed{seed}"
    spice.prepare(folder, corner, deck)
    spice.seeded_header(folder, seed)
    return parse_offsets(spice.run(deck, folder, "offset"))


def capacitance(corner, root):
    deck = capacitance_deck()
    folder = Path(root) / f"{spice.corner(corner).name}_capacitance"
    spice.prepare(folder, corner, deck)
    return parse_capacitances(spice.run(deck, folder, "capacitance"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Comparator offset over seeded mismatch samples (hand runs).")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("--capacitance", action="store_true", help="input capacitance with nominal devices instead")
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "monitor_blocks" / "comparator"))
    args = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_NETLIST"):
        print("FAIL this script draws its own mismatch samples and runs by hand only", file=sys.stderr)
        return 1

    if args.capacitance:
        started = spice.child_seconds()
        try:
            values, reference = capacitance(args.corner, args.out)
        except (spice.SimulationError, ValueError) as error:
            print(f"FAIL {error}", file=sys.stderr)
            return 1
        print(f"# input capacitance at {CAPACITANCE_HZ / 1e6:g} MHz, {spice.corner(args.corner).name}, "
              f"reference {reference:.4g} fF")
        for tag, value in values.items():
            print(f"cin_ff_{tag} = {value:.4g}")
        print(f"cpu_s = {spice.child_seconds() - started:.4g}")
        return 0

    if args.jobs < 1:
        print(f"FAIL --jobs {args.jobs}: at least one run is needed", file=sys.stderr)
        return 1
    samples = []
    seeds = range(args.first_seed, args.first_seed + args.samples)
    started = spice.child_seconds()
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = [pool.submit(sample, args.corner, seed, args.out) for seed in seeds]
            for seed, run in zip(seeds, runs):
                offsets = run.result()
                print(f"# seed {seed}: " + ", ".join(f"{name} {value:+.3f} mV" for name, value in offsets.items()), flush=True)
                samples.append(offsets)
        figures, worst = statistics(samples)
    except (spice.SimulationError, ValueError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    print(f"# {len(samples)} samples at {spice.corner(args.corner).name}, seeds {args.first_seed} to "
          f"{args.first_seed + args.samples - 1}; worst common mode {worst}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {spice.child_seconds() - started:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
