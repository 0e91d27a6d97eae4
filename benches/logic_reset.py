#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# logic_reset.py : Icarus reset test of the logic under random inputs
# -----------------------------------------------------------------------------
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import rtl_sim  # noqa: E402


def unknown_outputs(folder):
    """Output bits seen X or Z after reset release, and their names."""
    folder = Path(folder).resolve()
    result = folder / "reset.json"
    if result.exists():
        result.unlink()
    found = rtl_sim.simulate(rtl_sim.build(folder), folder, "test_reset", {"GLOSTROBE_RESULT": str(result)})
    if not all(passed for _, passed in found) or not result.is_file():
        raise rtl_sim.RtlError(f"the reset test did not finish: {found}")
    data = json.loads(result.read_text())
    if not data.get("samples"):
        raise rtl_sim.RtlError("the reset test sampled no output after release")
    # Outputs read unknown before the first reset, which shows the test can see them.
    if not data.get("unknown_before_reset"):
        raise rtl_sim.RtlError("no output read unknown before reset, so the test cannot see X")
    return data["unknown_outputs"], data["unknown"]


def main():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "reset"
    else:
        folder = rtl_sim.ROOT / "build" / "logic" / "reset"
    try:
        count, names = unknown_outputs(folder)
    except rtl_sim.RtlError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"# unknown after reset: {name}")
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
