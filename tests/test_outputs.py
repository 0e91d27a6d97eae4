# -----------------------------------------------------------------------------
# test_outputs.py : phase outputs' instance and trim code sources
# -----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import outputs, spice  # noqa: E402


def levels(text):
    return {name: level for name, level in re.findall(r"^v\S+\s+(\S+)\s+0\s+(\S+)$", text, re.M)}


def test_code_sources_set_each_bit_lsb_first():
    held = levels(outputs.code_sources([32, 0, 63, 1, 2, 16, 32, 32]))
    assert [held[f"t0{bit}"] for bit in range(6)] == ["0", "0", "0", "0", "0", "{vdd}"]
    assert all(held[f"t1{bit}"] == "0" for bit in range(6))
    assert all(held[f"t2{bit}"] == "{vdd}" for bit in range(6))
    assert held["t30"] == "{vdd}" and held["t31"] == "0" and held["t35"] == "0"
    assert held["t40"] == "0" and held["t41"] == "{vdd}"
    assert held["t54"] == "{vdd}" and held["t55"] == "0"
    assert len(held) == 48


def test_reset_code_is_the_middle_of_six_bits():
    assert (outputs.TRIM_BITS, outputs.TRIM_RESET, outputs.TRIM_MAX) == (6, 32, 63)
    assert outputs.code_nodes(7) == ["t70", "t71", "t72", "t73", "t74", "t75"]


@pytest.mark.parametrize("codes", [[32] * 7, [32] * 7 + [64], [32] * 7 + [-1], [32] * 7 + [1.5], [32] * 7 + [True],
                                   [32] * 9])
def test_code_sources_refuse_bad_codes(codes):
    with pytest.raises(ValueError):
        outputs.code_sources(codes)


def test_instance_matches_the_subcircuit_ports():
    text = (spice.SPICE / "glostrobe.sp").read_text()
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt phase_outputs"))
    ports = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    words = " ".join(line.lstrip("+") for line in outputs.instance("vdd_ip", "0").splitlines()).split()
    assert words[-1] == "phase_outputs"
    assert len(words[1:-1]) == len(ports)
    connected = dict(zip(ports, words[1:-1]))
    assert connected["pb0"] == "pb0" and connected["ph7"] == "ph7" and connected["t53"] == "t53"
    assert connected["t05"] == "t05" and connected["t75"] == "t75"
    assert connected["vdd"] == "vdd_ip" and connected["vss"] == "0"
