# -----------------------------------------------------------------------------
# bench.py : run one block bench deck at one corner
# -----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from glostrobe import spice


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench deck from benches/ at one corner.")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)

    deck = spice.ROOT / "benches" / f"{args.bench}.sp"
    entry = spice.corner(args.corner)
    folder = Path(args.out or spice.ROOT / "build" / "bench" / args.bench / entry.name)
    spice.prepare(folder, entry.name, deck.read_text())
    try:
        log = spice.run(deck.read_text(), folder, args.bench)
    except spice.SimulationError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    for name, value in spice.measures(log).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
