# -----------------------------------------------------------------------------
# rtl_sim.py : the logic in Icarus through cocotb, and its lock time
# -----------------------------------------------------------------------------
import json
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTS = ROOT / "benches" / "logic"
TOP = "glostrobe_ctrl"
NSEL_BY_NDIV = {10: 0, 12: 1, 14: 2, 16: 3}


class RtlError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Build and run
# -----------------------------------------------------------------------------
def sources():
    files = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOP for path in files):
        raise RtlError(f"{RTL / (TOP + '.sv')} is missing")
    return files


def runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise RtlError(f"cocotb is not installed: {error}") from None
    return get_runner("icarus")


def build(folder, ndiv=16, override=False, band=0):
    """Compile glostrobe_ctrl for N at reset (and override from `band` at reset) into a folder.

    Returns the runner that built it, which `simulate` needs.
    """
    if ndiv not in NSEL_BY_NDIV:
        raise RtlError(f"N = {ndiv} is not one of {sorted(NSEL_BY_NDIV)}")
    folder = Path(folder).resolve()
    target = folder / (f"build_n{ndiv}_override_band{band}" if override else f"build_n{ndiv}")
    target.mkdir(parents=True, exist_ok=True)
    icarus = runner()
    try:
        icarus.build(sources=sources(), hdl_toplevel=TOP, build_dir=target, always=True,
                       parameters={"NSEL_RESET": NSEL_BY_NDIV[ndiv], "OVERRIDE_RESET": int(override),
                                   "BAND_RESET": band},
                       build_args=["-g2012"], timescale=("1ps", "1ps"), log_file=target / "build.log")
    except (SystemExit, Exception) as error:
        raise RtlError(f"Icarus build failed, see {target / 'build.log'}: {error}") from None
    return icarus, target


def simulate(built, folder, module, environment=None, testcase=None):
    """Run one cocotb test module; returns [(test name, passed)] from its results file."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / f"{module}.xml"
    if results.exists():
        results.unlink()
    # The runner hands this process's module path to the simulator's Python.
    for entry in (str(TESTS), str(ROOT)):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    env = {"COCOTB_RANDOM_SEED": "1", **(environment or {})}
    try:
        icarus, target = built
        icarus.test(test_module=module, hdl_toplevel=TOP, build_dir=target, test_dir=folder,
                      testcase=testcase, extra_env=env, results_xml=str(results),
                      log_file=folder / f"{module}.log")
    except SystemExit as error:
        raise RtlError(f"the simulation of {module} ended with {error.code}, see {folder / (module + '.log')}") from None
    return outcomes(results)


def outcomes(path):
    """[(test name, passed)] from a cocotb results file; a missing or unreadable file fails."""
    path = Path(path)
    if not path.is_file():
        raise RtlError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RtlError(f"unreadable results file {path}: {error}") from None
    found = []
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        found.append((case.get("name"), not failed))
    if not found:
        raise RtlError(f"results file {path} holds no test")
    return found


# -----------------------------------------------------------------------------
# Lock time
# -----------------------------------------------------------------------------
def time_to_lock_us(release_ps, lock_rises_ps):
    """Microseconds from reset release to the first rise of lock after it."""
    if release_ps is None:
        raise RtlError("reset was never released")
    later = [when for when in lock_rises_ps if when > release_ps]
    if not later:
        raise RtlError("lock never rose after reset release")
    return (min(later) - release_ps) * 1e-6


def lock_time_us(params, ndiv, folder):
    """Lock time in us of the RTL from reset release at N, band search included, against the model.

    params is a glostrobe.model.Params or the path of a JSON file written by Params.to_json.
    The logic starts at N from the DIV reset value and runs to lock, at most 2,000 reference
    cycles; any failure raises RtlError.
    """
    folder = Path(folder).resolve() / f"lock_n{ndiv}"
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(params, (str, Path)):
        source = Path(params)
        if not source.is_file():
            raise RtlError(f"parameter file {source} is missing")
        path = source.resolve()
    else:
        path = folder / "params.json"
        params.to_json(path)
    result = folder / "lock_time.json"
    if result.exists():
        result.unlink()
    found = simulate(build(folder, ndiv), folder, "test_lock_time",
                     {"GLOSTROBE_PARAMS": str(path), "GLOSTROBE_RESULT": str(result)})
    if not result.is_file():
        raise RtlError(f"the lock-time run wrote no {result}: {found}")
    data = json.loads(result.read_text())
    if not all(passed for _, passed in found):
        raise RtlError(f"the lock-time run failed: {data.get('failure', found)}")
    return time_to_lock_us(data["release_ps"], data["lock_rises_ps"])

