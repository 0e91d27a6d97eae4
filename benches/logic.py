#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# logic.py : cocotb bench of the logic around the loop model
# -----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glostrobe import rtl_sim  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic_reset  # noqa: E402

# Case modules and the reset values each is built with
CASE_MODULES = {
    "test_logic":          {},
    "test_deskew":         {},
    "test_override_reset": {"override": True, "band": 3},
}

# Ports of the analog blocks that the logic drives or reads
INTERFACE = {
    "pfd":   ("ref", "fb", "en", "wide", "wide_fb"),
    "vhold": ("hold", "sel0", "sel1"),
}


def subcircuit_ports(text, name):
    """Ports of `.subckt name` in a netlist, continuation lines included; None when absent."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            ports = fields[2:]
            for following in lines[number + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port.lower() for port in ports if "=" not in port]
    return None


def check_interface(netlists):
    text = "\n".join(Path(netlist).read_text() for netlist in netlists)
    for cell, needed in INTERFACE.items():
        ports = subcircuit_ports(text, cell)
        if ports is None:
            raise rtl_sim.RtlError(f"no subcircuit {cell} in {', '.join(map(str, netlists))}")
        missing = [port for port in needed if port not in ports]
        if missing:
            raise rtl_sim.RtlError(f"subcircuit {cell} lacks ports {missing}")


def case_names(module):
    """Names of the cocotb tests in a case module, in their order."""
    text = (rtl_sim.TESTS / f"{module}.py").read_text()
    return re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)\(dut\):", text, re.MULTILINE)


def main():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = rtl_sim.ROOT / "build" / "logic" / "bench"
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if netlist:
            check_interface([netlist])
        else:
            check_interface([rtl_sim.ROOT / "spice" / f"{cell}.sp" for cell in INTERFACE])

        cases = folder / "cases"
        record = cases / "cases.txt"
        cases.mkdir(parents=True, exist_ok=True)
        if record.exists():
            record.unlink()
        expected, found = [], {}
        for module, reset_values in CASE_MODULES.items():
            names = case_names(module)
            if not names:
                raise rtl_sim.RtlError(f"no cases found in {module}")
            expected += names
            built = rtl_sim.build(cases, **reset_values)
            found.update(rtl_sim.simulate(built, cases, module, {"GLOSTROBE_CASE_LOG": str(record)}))
        missing = [name for name in expected if name not in found]
        if missing:
            raise rtl_sim.RtlError(f"cases without a result: {missing}")

        unknown, names = logic_reset.unknown_outputs(folder / "reset")
    except (rtl_sim.RtlError, OSError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    if record.is_file():
        for line in record.read_text().splitlines():
            print(f"# {line}")
    failed = [name for name in expected if not found[name]]
    for name in failed:
        print(f"# failed case: {name}")
    for name in names:
        print(f"# unknown after reset: {name}")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(expected)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
