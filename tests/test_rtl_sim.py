# -----------------------------------------------------------------------------
# test_rtl_sim.py : lock time, results and interface checks of the logic
# -----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from glostrobe import model, rtl_sim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def bench_module():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# -----------------------------------------------------------------------------
# Lock time
# -----------------------------------------------------------------------------
def test_lock_time_from_release():
    assert rtl_sim.time_to_lock_us(1_000, [7_458_000]) == pytest.approx(7.457)


def test_lock_time_takes_first_rise_after_release():
    rises = [9_001_000, 500, 3_001_000]
    assert rtl_sim.time_to_lock_us(1_000, rises) == pytest.approx(3.0)
    assert rtl_sim.time_to_lock_us(1_000, list(reversed(rises))) == pytest.approx(3.0)


def test_lock_time_without_lock_fails():
    with pytest.raises(rtl_sim.RtlError):
        rtl_sim.time_to_lock_us(1_000, [])
    with pytest.raises(rtl_sim.RtlError):
        rtl_sim.time_to_lock_us(5_000, [4_000])


def test_lock_time_without_release_fails():
    with pytest.raises(rtl_sim.RtlError):
        rtl_sim.time_to_lock_us(None, [4_000])


def test_lock_time_of_typical_loop(tmp_path):
    # Start-up and search take at least 264 cycles and lock detection 64 more, 6.56 us in all.
    lock = rtl_sim.lock_time_us(model.Params.typical(), 16, tmp_path)
    assert 6.56 <= lock <= 8.0


def test_lock_time_without_parameter_file_fails(tmp_path):
    with pytest.raises(rtl_sim.RtlError):
        rtl_sim.lock_time_us(tmp_path / "missing.json", 16, tmp_path)


def test_lock_time_of_unknown_divider_fails(tmp_path):
    with pytest.raises(rtl_sim.RtlError):
        rtl_sim.lock_time_us(model.Params.typical(), 11, tmp_path)


# -----------------------------------------------------------------------------
# Results files
# -----------------------------------------------------------------------------
def test_outcomes_of_results_file():
    assert rtl_sim.outcomes(CASES / "rtl_results.xml") == [("lock_tt_n16", True), ("slip_in_lock", False)]


def test_outcomes_of_missing_file_fail(tmp_path):
    with pytest.raises(rtl_sim.RtlError):
        rtl_sim.outcomes(tmp_path / "results.xml")


def test_outcomes_of_garbled_file_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite><testcase name='lock'")
    with pytest.raises(rtl_sim.RtlError):
        rtl_sim.outcomes(path)
    path.write_text("<testsuites><testsuite/></testsuites>")
    with pytest.raises(rtl_sim.RtlError):
        rtl_sim.outcomes(path)


# -----------------------------------------------------------------------------
# Analog interface
# -----------------------------------------------------------------------------
NETLIST = """* two blocks
.subckt pfd ref fb en up upb dn dnb
+ wide wide_fb vdd vss
.ends
.SUBCKT vhold hold sel0 sel1 vctrl vzero vdd vss w=1
.ends
"""


def test_interface_ports_with_continuation():
    bench = bench_module()
    assert bench.subcircuit_ports(NETLIST, "pfd")[-4:] == ["wide", "wide_fb", "vdd", "vss"]
    assert bench.subcircuit_ports(NETLIST, "vhold") == ["hold", "sel0", "sel1", "vctrl", "vzero", "vdd", "vss"]
    assert bench.subcircuit_ports(NETLIST, "cp") is None


def test_interface_check_passes_and_fails(tmp_path):
    bench = bench_module()
    good = tmp_path / "good.sp"
    good.write_text(NETLIST)
    bench.check_interface([good])

    lacking = tmp_path / "lacking.sp"
    lacking.write_text(NETLIST.replace("+ wide wide_fb vdd vss", "+ wide vdd vss"))
    with pytest.raises(rtl_sim.RtlError):
        bench.check_interface([lacking])

    absent = tmp_path / "absent.sp"
    absent.write_text(NETLIST.split(".SUBCKT")[0])
    with pytest.raises(rtl_sim.RtlError):
        bench.check_interface([absent])
