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
    held = levels(outputs.code_sources([16, 0, 31, 1, 2, 16, 16, 16]))
    assert [held[f"t0{bit}"] for bit in range(5)] == ["0", "0", "0", "0", "{vdd}"]
    assert all(held[f"t1{bit}"] == "0" for bit in range(5))
    assert all(held[f"t2{bit}"] == "{vdd}" for bit in range(5))
    assert held["t30"] == "{vdd}" and held["t31"] == "0"
    assert held["t40"] == "0" and held["t41"] == "{vdd}"
    assert len(held) == 40


@pytest.mark.parametrize("codes", [[16] * 7, [16] * 7 + [32], [16] * 7 + [-1], [16] * 7 + [1.5], [16] * 7 + [True]])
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
    assert connected["vdd"] == "vdd_ip" and connected["vss"] == "0"
