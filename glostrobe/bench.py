# -----------------------------------------------------------------------------
# bench.py : run one block bench deck at one corner
# -----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from glostrobe import spice

LEVELS = ("low", "nom", "high")


def show(values):
    """Print figures as `name = number` as they come, so that a later failure leaves the earlier
    ones in the log."""
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)


def crossing(text):
    """A corner given by hand as PROCESS,VDD,TEMP,RES,CAP, e.g. ss,1.80,-40,high,high."""
    try:
        process, vdd, temp, res, cap = text.split(",")
        vdd, temp = float(vdd), float(temp)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not PROCESS,VDD,TEMP,RES,CAP") from None
    if process not in ("tt", "ss", "ff", "sf", "fs") or res not in LEVELS or cap not in LEVELS:
        raise argparse.ArgumentTypeError(f"{text!r}: process tt, ss, ff, sf or fs; res and cap low, nom or high")
    if not 1.5 <= vdd <= 2.0 or not -55 <= temp <= 150:
        raise argparse.ArgumentTypeError(f"{text!r}: supply or temperature outside the kit's models")
    kelvin = f"n{-temp:g}" if temp < 0 else f"{temp:03g}"
    name = f"{process}_{kelvin}C_{vdd:.2f}".replace(".", "v") + f"_r{res}_c{cap}"
    return spice.Corner(name, process, vdd, temp, res, cap)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench deck from benches/ at one corner.")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", type=crossing, default=None,
                        help="a crossing given by hand, PROCESS,VDD,TEMP,RES,CAP; replaces --corner")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)

    deck = spice.ROOT / "benches" / f"{args.bench}.sp"
    entry = args.at or spice.corner(args.corner)
    folder = Path(args.out or spice.ROOT / "build" / "bench" / args.bench / entry.name)
    spice.prepare(folder, entry.name, deck.read_text(), at=args.at)
    try:
        log = spice.run(deck.read_text(), folder, args.bench)
    except spice.SimulationError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    print(f"corner = {entry.name}", file=sys.stderr)
    for name, value in spice.measures(log).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
