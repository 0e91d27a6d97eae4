#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# datasheet.py : datasheet assembled from the last sign-off run
# -----------------------------------------------------------------------------
import argparse
import csv
import datetime
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from glostrobe import model, startup  # noqa: E402

SIGNOFF = ROOT / "build/signoff"
CONFIG = ROOT / "signoff/glostrobe.toml"
RING_CONFIG = ROOT / "signoff/ring.toml"
PENDING = ROOT / "signoff/pending"
ISF_RUN = ROOT / "build/isf/tt_025C_1v80/isf.json"
OUT = ROOT / "doc/datasheet.rst"
PDF = ROOT / "build/datasheet/datasheet.pdf"

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
DIVIDE_RATIOS = (10, 12, 14, 16)


class DatasheetError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Descriptions held here, checked against the sources
# -----------------------------------------------------------------------------
BLOCKS = {
    "pfd":          "tristate detector of two kit flops with a reset delay, identical input receivers and the window flags",
    "cp":           "cascoded current-steering pump with a dump buffer and its own PTAT reference",
    "lpf":          "second-order passive filter of res_high_po and MIM",
    "vhold":        "buffered mid-rail and window-edge source onto vctrl and vzero during band search",
    "v2i":          "degenerated V-to-I with a temperature-rising offset share and an RC low-pass into the ring tails",
    "ring":         "four differential delay cells with cross-coupled loads and a 4-bit MIM bank on each output",
    "phase_buffer": "differential-to-CMOS buffer, one per phase",
    "phase_bias":   "replica bias that holds the buffers' common mode at their inverters' threshold",
    "div2":         "TSPC divide-by-2 on ph0",
    "div2_dummy":   "the divider's clock load on ph1 to ph7",
    "div58":        "divide-by-5 to 8 of kit cells, M = 5 + 2 m1 + m0",
    "phase_trim":   "6-bit capacitive delay trim after each phase buffer, code 0 the shortest delay",
    "skew_detect":  "eight rising-edge window detectors, ph<k> rise to ph<k+1> rise, gated by skew_en",
    "mon_mux":      "one-hot transmission-gate mux behind the 40 kOhm monitor taps",
    "mon_filter":   "two-section RC averager of the selected phase",
    "comparator":   "preamplifier biased during a reading, StrongARM latch and SR latch",
    "ladder":       "32-tap res_high_po string over 40 to 60 % of VDD, one switch a tap behind a decoder",
    "mon_select":   "kit gates that steer the one-hot selects to the phase or the window mux",
    "mon_window":   "40 kOhm window taps and eight equal resistors into the mean's filter",
    "mon_chop":     "switched 1:1 dividers to VDD, comparator input select and chopper",
}

# Numbered ports are keyed by their stem (b for b0 to b3).
TOP_PORTS = {
    "ref_clk": ("in",     "50 MHz reference"),
    "en":      ("in",     "closes the loop, and low holds the detector reset"),
    "hold":    ("in",     "turns the hold source on"),
    "sel":     ("in",     "hold level, 00 mid-rail, 01 0.30 VDD, 10 0.70 VDD"),
    "isel":    ("in",     "pump current, 00 four units, 01 five, 1x six (63, 79 and 95 uA at tt_025C_1v80)"),
    "b":       ("in",     "band code, 0 fastest"),
    "m":       ("in",     "feedback divide ratio N = 2 (5 + 2 m1 + m0)"),
    "rst_n":   ("in",     "asynchronous divider reset, active low"),
    "fast":    ("in",     "fast start of the v2i's offset low-pass, high in reset and start-up"),
    "ibias":   ("in",     "20 uA reference current, which starts the v2i's offset core"),
    "dq":      ("in",     "data into the eight retiming flops"),
    "wide":    ("out",    "late feedback flag, sampled about 1.5 ns after the reference edge"),
    "wide_fb": ("out",    "early feedback flag, sampled about 1.5 ns after the feedback edge"),
    "fb":      ("out",    "divided feedback clock"),
    "q":       ("out",    "retimed data, one flop per phase"),
    "ph":      ("out",    "eight phases, 45 degrees apart"),
    "msel":    ("in",     "monitor phase select, one-hot"),
    "c":       ("in",     "monitor ladder code, c0 the LSB"),
    "mon_en":  ("in",     "powers the ladder and the comparator's preamplifier"),
    "cmp_clk": ("in",     "comparator decides while high"),
    "cmp":     ("out",    "1 when the filtered duty lies above the ladder tap, or in skew mode the selected window above the mean"),
    "skew_en": ("in",     "skew mode: the window detectors run and the monitor compares a window with the mean of all eight"),
    "chop":    ("in",     "swaps the comparator's inputs in skew mode, for the second decision of a pair"),
    "t":       ("in",     "trim codes, t<k>0 to t<k>5 for ph<k>, t<k>0 the LSB, code 0 the shortest delay"),
    "vdd":     ("supply", "1.8 V"),
    "vss":     ("supply", "ground"),
}

LOGIC_PORTS = {
    "clk":      "ref_clk, 50 MHz",
    "rst_n":    "asynchronous reset, active low, released through a two-flop synchroniser",
    "fb":       "divided feedback clock, counted in its own domain",
    "wide":     "late feedback flag from the detector, asynchronous",
    "wide_fb":  "early feedback flag from the detector, asynchronous",
    "cmp":      "monitor comparator output",
    "addr":     "register address",
    "wdata":    "register write data",
    "we":       "write enable, sampled on the rising edge of clk",
    "rdata":    "register read data",
    "hold":     "hold source on",
    "sel":      "hold level {sel1, sel0}",
    "en":       "detector enable, which closes the loop",
    "fast":     "fast start of the bias, high in reset and until four cycles before band search",
    "band":     "band code {b3, b2, b1, b0}",
    "nsel":     "divide ratio {m1, m0}, 00 for N = 10 to 11 for N = 16",
    "isel":     "pump setting {isel1, isel0}",
    "lock":     "lock",
    "lol":      "sticky loss of lock",
    "cal_fail": "band search or lock failed",
    "mon_en":   "monitor enable",
    "mon_sel":  "one-hot select of the monitor mux, a phase in a duty reading and a window in skew mode",
    "cmp_clk":  "comparator clock",
    "ladder":   "ladder tap code under trial {c4 .. c0}",
    "mon_done": "monitor reading done",
    "skew_en":  "monitor in skew mode, high while deskew runs",
    "chop":     "comparator inputs swapped for the second decision of a pair",
    "t0":       "trim code of ph0, 0 to 63, bit 0 the LSB, 32 at reset",
    "t1":       "trim code of ph1",
    "t2":       "trim code of ph2",
    "t3":       "trim code of ph3",
    "t4":       "trim code of ph4",
    "t5":       "trim code of ph5",
    "t6":       "trim code of ph6",
    "t7":       "trim code of ph7",
}

REGISTERS = {
    "CTRL":     ("rw", "0 start (self-clearing, restarts the sequence), 1 recal, 2 override (band from BAND, "
                       "no search), 3 mon_start (self-clearing), 4 deskew (self-clearing)"),
    "DIV":      ("rw", "1:0 nsel for N = 10, 12, 14, 16, and a write restarts the sequence"),
    "BAND":     ("rw", "3:0 override code, and reads back the band in use"),
    "STATUS":   ("ro, write 1 to bit 1 clears lol", "0 lock, 1 lol, 2 cal_fail, 3 busy, 4 mon_done, "
                                                   "5 deskew_done, 6 deskew_fail"),
    "MON":      ("rw", "2:0 phase to measure"),
    "MON_CODE": ("ro", "4:0 last reading"),
    "PUMP":     ("ro", "1:0 pump setting in use, from the register block's pump table"),
    "TRIM0":    ("rw", "5:0 trim code of ph0, 0 to 63 and 32 at reset, which reads back the code in use. "
                       "A write while deskew runs is ignored"),
    "TRIM1":    ("rw", "5:0 trim code of ph1, 0 to 63 and 32 at reset, which reads back the code in use. "
                       "A write while deskew runs is ignored"),
    "TRIM2":    ("rw", "5:0 trim code of ph2, 0 to 63 and 32 at reset, which reads back the code in use. "
                       "A write while deskew runs is ignored"),
    "TRIM3":    ("rw", "5:0 trim code of ph3, 0 to 63 and 32 at reset, which reads back the code in use. "
                       "A write while deskew runs is ignored"),
    "TRIM4":    ("rw", "5:0 trim code of ph4, 0 to 63 and 32 at reset, which reads back the code in use. "
                       "A write while deskew runs is ignored"),
    "TRIM5":    ("rw", "5:0 trim code of ph5, 0 to 63 and 32 at reset, which reads back the code in use. "
                       "A write while deskew runs is ignored"),
    "TRIM6":    ("rw", "5:0 trim code of ph6, 0 to 63 and 32 at reset, which reads back the code in use. "
                       "A write while deskew runs is ignored"),
    "TRIM7":    ("rw", "5:0 trim code of ph7, 0 to 63 and 32 at reset, which reads back the code in use. "
                       "A write while deskew runs is ignored"),
}

PUMP_CURRENTS = {0: "63 uA", 1: "79 uA", 2: "95 uA", 3: "95 uA"}

# -----------------------------------------------------------------------------
# Benches and their runs
# -----------------------------------------------------------------------------
BENCH_ORDER = ["ring", "phases", "loop", "model", "monitor", "logic", "flow"]

BENCH_TEXT = {
    "crossings": "The crossings bench (``benches/crossings.py``) runs the ring's band overlap and drift margin on "
                 "the extraction at crossings C and D and the phase buffers' duty at crossing A, once under the "
                 "typical corner's name.",
    "model_crossings": "The model crossings bench (``benches/model_crossings.py``) fits the loop model on the "
                       "extracted ring at ss, -40 C, 1.71 and 1.89 V and tt, -40 C, 1.71 V, and judges every N at "
                       "the held pump table's setting, once under the typical corner's name.",
    "startup": "The start-up bench (``benches/startup.py``) ramps the supply and ibias from 0 V, holds the reset "
               "and judges the ring's tail current over band search and the pump's currents against their "
               "operating point, after supply ramps of 1 us, 50 us and 1 ms.",
    "ring": "The ring bench (``benches/ring.py``) tunes all 16 bands over the control window of 0.30 to "
            "0.70 VDD at each corner, on the extracted ring with its v2i and phase buffers.",
    "phases": "The phases bench (``benches/phases.py``) sets the extracted ring, its v2i, the loaded phase "
              "buffers, the dividers and the top's phase loads to 800 MHz and reads the largest deviation of "
              "the eight adjacent rising-edge spacings from an eighth of the period. The nominal run at each "
              "corner selects each phase in turn through the monitor's mux, and each mismatch sample holds "
              "ph0 selected. The same run in skew mode gives the eight window means, the deskew RTL runs in "
              "Icarus against them with the trims' nominal curve and a comparator offset drawn at the "
              "comparator's sigma, and a second transistor run at the codes it reached gives the deskewed "
              "spacing. In sample 1 one decision pair runs on transistors with the RTL co-simulated.",
    "loop": "The loop bench (``benches/loop.py``) takes two runs. Its settling run keeps the detector, pump, "
            "filter and hold source as transistors, co-simulates the logic, and replaces the V-to-I, ring and "
            "dividers by an oscillator fitted at the corner to open-loop runs of the whole transistor deck. "
            "Its transistor run is the whole deck for twenty reference cycles from the secant preset, "
            "ten in lock and ten after a reference step.",
    "model": "The model bench (``benches/model.py``) fits the edge-by-edge loop model from block benches at "
             "each corner, on the extracted ring, and judges N = 10, 12, 14 and 16 at their lock points. "
             "Its random jitter is an estimate from the ring's ISF and .noise, with the reference taken as "
             "noiseless.",
    "logic": "The logic bench (``benches/logic.py``) runs the self-checking cases of the RTL in Icarus "
             "against the loop model, and an Icarus reset test.",
    "flow": "The flow bench takes the logic through the kit's OpenROAD flow.",
    "monitor": "The monitor bench (``benches/monitor.py``) composes each mismatch sample's code transitions "
               "from its own ladder taps, comparator offset and filter error, with the selected phase driven "
               "by the product's phase buffer at 800 MHz, and checks the composition in sample 1 of each corner "
               "by one reading with the SAR co-simulated from the RTL, from a filter precharged to the phase's "
               "mean and 5 settling cycles in place of the field's 32 from empty.",
}

BENCH_SOURCES = {"model": "model", "model_crossings": "model", "logic": "model", "flow": "OpenROAD flow"}

LOOP_SOURCES = {
    "loop.phase_err_ps":  "settling run, oscillator fitted to the extracted deck",
    "loop.model_err_pct": "extracted, both runs",
}

# Figures the tables lack, with the run that gave each.
README_FIGURES = [
    ("whole transistor settling run, phase error over the last 20 reference cycles, tt, N = 16",
     "12.51 ps", "``make loop CORNER=tt NDIV=16``, commit a0a5e09, extracted ring, monitor taps at 10 kOhm"),
    ("reference cycle at which lock rose in that run", "67", "same run"),
    ("model against that run, largest difference of the trajectory", "14.08 % of the step", "same run"),
]
ISF_README = ("9.167 ps at band 2", "``make isf CORNER=tt``, commit 1da8fc5, ring from its flat extraction")

PLOTS = {
    "tuning_curves": ("doc/tuning_curves.png", "Tuning curves of the 16 bands at tt, from a ring bench run on the "
                      "extraction of the first cut's layout, commit 23c74ac."),
    "lock_transient": ("doc/lock_transient.png", "Lock transient at tt, N = 16, from the whole transistor run "
                       "of commit a0a5e09 (``make loop``)."),
    "phase_noise": ("doc/phase_noise.png", "Phase noise by source at tt, an estimate from the ISF and .noise "
                    "(``make isf CORNER=tt``, commit 1da8fc5, ring from its flat extraction)."),
    "isf": ("doc/isf.png", "ISF at the three kicked nodes at tt, from the same run."),
    "ring": ("layout/ring.png", "The drawn ring (``layout/ring.py``)."),
    "monitor_transfer": ("doc/monitor_transfer.png", "Monitor reading against the bench-measured duty."),
    "deskew": ("doc/deskew.png", "Spacing errors of one mismatch sample at tt before and after deskew "
               "(``make deskew CORNER=tt``, seed 1, extracted ring, other blocks from their schematics)."),
}

ISF_SOURCES = {"ring": "ring devices", "tail": "ring tails", "v2i": "v2i and bias filter",
               "pump": "charge pump", "filter": "loop filter resistor", "dividers": "dividers",
               "detector": "detector"}


# -----------------------------------------------------------------------------
# Sign-off tables
# -----------------------------------------------------------------------------
def name(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def table_cells(line, path, number):
    parts = re.split(r"(?<!\\)\|", line.strip())
    if len(parts) < 3 or parts[0].strip() or parts[-1].strip():
        raise DatasheetError(f"{name(path)}, line {number}: not a table line: {line.strip()!r}")
    return [part.strip().replace("\\|", "|") for part in parts[1:-1]]


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{name(path)}: sign-off table missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise DatasheetError(f"{name(path)}: no rows")
    if table_cells(lines[0], path, 1) != TABLE_COLUMNS:
        raise DatasheetError(f"{name(path)}, line 1: columns are not {' | '.join(TABLE_COLUMNS)}")
    if not re.fullmatch(r"\|(\s*:?-+:?\s*\|){8}", lines[1].strip()):
        raise DatasheetError(f"{name(path)}, line 2: no rule under the header")

    rows = []
    for number, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        cells = table_cells(line, path, number)
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{name(path)}, line {number}: {len(cells)} cells, not {len(TABLE_COLUMNS)}")
        if not cells[0] or not cells[-1]:
            raise DatasheetError(f"{name(path)}, line {number}: row or status empty")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    if not rows:
        raise DatasheetError(f"{name(path)}: no rows")
    return rows


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{name(path)}: sign-off values missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_COLUMNS:
            raise DatasheetError(f"{name(path)}, line 1: columns are not {','.join(VALUES_COLUMNS)}")
        values = []
        for number, record in enumerate(reader, 2):
            if not record:
                continue
            if len(record) != len(VALUES_COLUMNS):
                raise DatasheetError(f"{name(path)}, line {number}: {len(record)} fields, not {len(VALUES_COLUMNS)}")
            row, where, value, unit, netlist = record
            try:
                value = float(value)
            except ValueError:
                raise DatasheetError(f"{name(path)}, line {number}: value {value!r} is not a number") from None
            if not row or not where:
                raise DatasheetError(f"{name(path)}, line {number}: row or corner empty")
            values.append({"row": row, "where": where, "value": value, "unit": unit, "netlist": netlist})
    if not values:
        raise DatasheetError(f"{name(path)}: no values")
    return values


# -----------------------------------------------------------------------------
# Sign-off configuration
# -----------------------------------------------------------------------------
def read_config(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{name(path)}: sign-off configuration missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{name(path)}: unreadable ({error})") from None
    merged = {"corner": [], "spec": [], "bench": [], "cell": [], "library": {}}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = read_config(ROOT / include)
        for key in ("corner", "spec", "bench", "cell"):
            merged[key] += part[key]
        merged["library"].update(part["library"])
    for key in ("corner", "spec", "bench", "cell"):
        merged[key] += data.get(key, [])
    merged["library"].update(data.get("library", {}))
    return merged


def extracted_cells(config):
    library = config["library"]
    cells = set(library.get("cells", [])) if "layout" in library else set()
    return cells | {cell["name"] for cell in config["cell"] if "layout" in cell}


def source_of(bench, config):
    for entry in config["bench"]:
        if entry["name"] == bench:
            if bench in BENCH_SOURCES:
                return BENCH_SOURCES[bench]
            cells = entry.get("cell", [])
            cells = [cells] if isinstance(cells, str) else cells
            return "extracted" if extracted_cells(config) & set(cells) else "schematic"
    return "not built"


def match_rows(table, config, path):
    by_text = {spec.get("about", spec["name"]): spec for spec in config["spec"]}
    matched = []
    for row in table:
        spec = by_text.get(row["Row"])
        if spec is None:
            raise DatasheetError(f"{name(path)}: row {row['Row']!r} is not in the sign-off configuration")
        matched.append((spec, row))
    return matched


# -----------------------------------------------------------------------------
# Run record
# -----------------------------------------------------------------------------
def git(*arguments):
    result = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True)
    if result.returncode:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.decode().strip()}")
    return result.stdout


def run_record(folder):
    report = Path(folder) / "report.json"
    if not report.is_file():
        return {"text": f"the sign-off folder {name(folder)}, which holds no report.json", "verdict": None,
                "report": None}
    try:
        data = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{name(report)}: unreadable ({error})") from None
    written = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    text = f"the sign-off run in {name(folder)}, whose report was written at {written:%Y-%m-%d %H:%M} UTC"
    if data.get("commit"):
        text += f" on commit {data['commit']}"
    return {"text": text, "verdict": data.get("verdict"), "report": data}


def inputs_note(record):
    report = record["report"]
    sources = {path: digest for path, digest in report.get("inputs", {}).items() if not path.startswith("build/")}
    commit = "" if report.get("commit") else "The run's report records no commit. "
    if not sources:
        return commit + "The report records no source files."
    try:
        head = git("rev-parse", "--short", "HEAD").decode().strip()
        differ = [path for path, digest in sorted(sources.items())
                  if hashlib.sha256(git("show", f"HEAD:{path}")).hexdigest() != digest]
    except DatasheetError as error:
        return commit + f"The run's recorded source files could not be compared with this tree ({error})."
    if differ:
        return (f"{commit}Of the {len(sources)} source files that the run's report records, {len(differ)} differ from "
                f"commit {head} of this tree ({', '.join(differ)}).")
    return (f"{commit}The {len(sources)} circuit and fault files that the report records are those of commit "
            f"{head} of this tree (benches and scripts are not recorded).")


# -----------------------------------------------------------------------------
# Sources of pins and registers
# -----------------------------------------------------------------------------
def subckt_ports(path, subckt):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{subckt}\s+(.*?)\n(?!\+)", text, re.M | re.S)
    if not match:
        raise DatasheetError(f"{name(path)}: no subcircuit {subckt}")
    return match.group(1).replace("\n+", " ").split()


def port_groups(ports):
    groups = []
    for port in ports:
        stem, index = (re.fullmatch(r"(\D+?)(\d+)", port).groups() if re.fullmatch(r"\D+?\d+", port)
                       else (port, None))
        if groups and index is not None and groups[-1][0] == stem and groups[-1][1]:
            groups[-1][1].append(port)
        else:
            groups.append([stem, [port] if index is not None else []])
    labels = []
    for stem, members in groups:
        if not members:
            labels.append((stem, stem))
        elif len(members) <= 2:
            labels.append((stem, ", ".join(members)))
        else:
            labels.append((stem, f"{members[0]} to {members[-1]}"))
    return labels


def module_ports(path, module):
    text = Path(path).read_text()
    match = re.search(rf"module\s+{module}\b.*?\)\s*\((.*?)\);", text, re.S)
    if not match:
        raise DatasheetError(f"{name(path)}: no module {module}")
    ports = []
    for line in match.group(1).splitlines():
        line = line.split("//")[0].strip().rstrip(",")
        if not line:
            continue
        found = re.fullmatch(r"(input|output|inout)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*([\w\s,]+)", line)
        if not found:
            raise DatasheetError(f"{name(path)}: port line not read: {line!r}")
        direction, high, low, names = found.groups()
        width = int(high) - int(low) + 1 if high else 1
        ports += [(port.strip(), direction.replace("put", ""), width) for port in names.split(",")]
    return ports


def module_parameters(path):
    text = Path(path).read_text()
    return {key: int(value, 2 if base == "b" else 10) for key, base, value in
            re.findall(r"parameter\s+logic\s*(?:\[\d+:\d+\])?\s*(\w+)\s*=\s*\d*'([bd])(\w+)", text)}


def registers(path):
    text = Path(path).read_text()
    found = [(register, int(address)) for register, address in
             re.findall(r"localparam\s+logic\s*\[\d+:\d+\]\s*ADDR_(\w+)\s*=\s*\d+'d(\d+)", text)]
    if not found:
        raise DatasheetError(f"{name(path)}: no register addresses read")
    try:
        pump = model.read_table(text)
    except ValueError as error:
        raise DatasheetError(f"{name(path)}: {error}") from None
    return sorted(found, key=lambda item: item[1]), pump


# -----------------------------------------------------------------------------
# Bench logs and runs outside sign-off
# -----------------------------------------------------------------------------
def log_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        found = re.fullmatch(r"(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)(\s*#.*)?", line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{name(path)}: pending list missing")
    lines = path.read_text().splitlines()
    rows, title = [], None
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("#"):
            ruled = number >= 2 and number < len(lines) and lines[number - 2].startswith("# ---") \
                and lines[number].startswith("# ---")
            if ruled and not stripped.startswith("# ---") and " : " not in stripped:
                title = stripped.lstrip("# ").strip()
            continue
        found = re.fullmatch(r"(\S+)\s+(\S.*)", stripped)
        if not found:
            raise DatasheetError(f"{name(path)}, line {number}: a row needs a key and a reason")
        rows.append((found.group(1), found.group(2).strip(), title))
    return rows


# -----------------------------------------------------------------------------
# Text
# -----------------------------------------------------------------------------
def plain(text):
    text = re.sub(r"([\\*`|])", r"\\\1", str(text))
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def number(value):
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        return f"{mantissa}e{int(exponent)}"
    return text


def sentence(text):
    text = text.strip()
    text = text[0].upper() + text[1:]
    return text if text.endswith(".") else text + "."


def heading(text, mark="="):
    return [text, mark * len(text), ""]


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            cell = "\\" + cell if re.fullmatch(r"[^\w\s]", cell) else cell
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return lines + [""]


def plot(key, out):
    path, caption = PLOTS[key]
    if not (ROOT / path).is_file():
        return [f"The plot ``{path}`` is not yet made, so it is not shown here.", ""]
    target = os.path.relpath(ROOT / path, Path(out).resolve().parent)
    return [f".. figure:: {target}", "   :width: 90%", "", f"   {caption}", ""]


def measurement(spec):
    if "about" in spec:
        return spec["about"]
    base = re.sub(r"_stretch$", "", spec["name"])
    return f"stretch bound on {base}" if base != spec["name"] else spec["name"]


def status_text(status):
    return re.sub(r" on the (schematic|layout|extraction|model)", "", status)


def split_where(where, corners):
    corner = next((entry for entry in corners if where.startswith(entry)), None)
    if corner is None:
        return None, where
    rest = where[len(corner):].strip(" ,")
    rest = re.sub(r"ndiv=(\d+)", r"N = \1", rest)
    rest = re.sub(r"3sigma of (\d+) samples", r"mean + 3 sigma of \1 samples", rest)
    return corner, rest


def worst(values, spec):
    if "max" in spec and "min" not in spec:
        return max(values)
    if "min" in spec and "max" not in spec:
        return min(values)
    return max(values, key=lambda value: abs(value))


def corner_rows(spec, values, corners):
    found = {}
    for entry in values:
        if entry["row"] != spec["name"]:
            continue
        corner, qualifier = split_where(entry["where"], corners)
        if corner is None:
            raise DatasheetError(f"row {spec['name']}: corner of {entry['where']!r} is not in the configuration")
        found.setdefault(qualifier, {}).setdefault(corner, []).append(entry["value"])
    return {qualifier: {corner: worst(numbers, spec) for corner, numbers in by_corner.items()}
            for qualifier, by_corner in sorted(found.items())}


# -----------------------------------------------------------------------------
# Sections
# -----------------------------------------------------------------------------
def description(config):
    readme = (ROOT / "README.md").read_text()
    diagram = re.search(r"```\n(.*?)```", readme, re.S)
    if not diagram:
        raise DatasheetError("README.md: no block diagram")
    lines = heading("1 Description") + [
        "glostrobe is the clock IP for the PHY of a DDR3 interface at 1000 to 1600 MT/s on SKY130 at 1.8 V. "
        "An integer-N charge-pump PLL multiplies a 50 MHz reference by N = 10, 12, 14 or 16 to 500, 600, 700 "
        "or 800 MHz. A four-stage differential ring with a 4-bit MIM bank on every stage gives eight phases "
        "45 degrees apart, each buffered to CMOS and loaded by a retiming flop.",
        "",
        "The ring's tail bias passes an RC low-pass between the V-to-I converter and the ring, placed where "
        "the ring's impulse sensitivity function shows that bias noise enters, and the pole is part of the loop "
        "model. A temperature-rising share of the tail current holds a band's frequency over -40 to 125 C. "
        "Logic clocked by the reference calibrates the band at start-up, closes the loop and watches lock. A "
        + ("duty-cycle monitor that reads any phase in the field is planned and not yet built."
           if source_of("monitor", config) == "not built" else "duty-cycle monitor reads any phase in the field."),
        "",
        "The block diagram is shown below.",
        "",
        "::",
        "",
    ]
    lines += ["   " + line if line else "" for line in diagram.group(1).rstrip("\n").splitlines()] + [""]

    extracted = extracted_cells(config)
    rows = []
    for cell in config["library"].get("cells", []):
        if cell not in BLOCKS:
            raise DatasheetError(f"block {cell} of the sign-off configuration has no description in doc/datasheet.py")
        rows.append([f"``{cell}``", BLOCKS[cell], "extracted layout" if cell in extracted else "schematic"])
    lines += ["The analog blocks are listed in the table below. The drawn ring is simulated from its "
              "extraction (capacitance only), and every other block from its schematic with estimated wire "
              "loads.", ""]
    return lines + list_table(["Block", "Function", "Simulated as"], rows, [16, 62, 22])


def pins():
    lines = heading("2 Pins")
    rows = []
    for stem, label in port_groups(subckt_ports(ROOT / "spice/glostrobe.sp", "glostrobe")):
        if stem not in TOP_PORTS:
            raise DatasheetError(f"port {label} of glostrobe in spice/glostrobe.sp has no description in "
                                 "doc/datasheet.py")
        direction, text = TOP_PORTS[stem]
        rows.append([plain(label), direction, plain(text)])
    lines += ["The ports of the top subcircuit ``glostrobe`` (``spice/glostrobe.sp``) are given in the table "
              "below. Control inputs are CMOS levels and come from the logic.", ""]
    lines += list_table(["Port", "Direction", "Function"], rows, [20, 12, 68])

    rows = []
    for port, direction, width in module_ports(ROOT / "rtl/glostrobe_ctrl.sv", "glostrobe_ctrl"):
        if port not in LOGIC_PORTS:
            raise DatasheetError(f"port {port} of glostrobe_ctrl in rtl/glostrobe_ctrl.sv has no description in "
                                 "doc/datasheet.py")
        rows.append([port, direction, str(width), plain(LOGIC_PORTS[port])])
    lines += ["The ports of the logic's top, ``glostrobe_ctrl`` (``rtl/glostrobe_ctrl.sv``), are given in the "
              "table below. Every port is in the ref_clk domain except fb, wide, wide_fb and cmp.", ""]
    return lines + list_table(["Port", "Direction", "Width", "Function"], rows, [16, 12, 10, 62])


def register_map():
    found, pump = registers(ROOT / "rtl/regs.sv")
    parameters = module_parameters(ROOT / "rtl/glostrobe_ctrl.sv")
    rows = []
    for register, address in found:
        if register not in REGISTERS:
            raise DatasheetError(f"register {register} in rtl/regs.sv has no description in doc/datasheet.py")
        access, bits = REGISTERS[register]
        rows.append([str(address), register, access, bits])
    lines = heading("3 Registers") + [
        "The registers of ``rtl/regs.sv`` are listed in the table below. The 8-bit bus is written on the "
        "rising edge of ref_clk with we high, and must not be written in the first two cycles after rst_n "
        "rises, while the reset synchroniser still holds the logic.",
        "",
    ]
    lines += list_table(["Address", "Name", "Access", "Bits"], rows, [10, 14, 22, 54])

    parts = []
    for ratio in DIVIDE_RATIOS:
        slow, rest, boundary = pump.slow[ratio], pump.rest[ratio], pump.boundary[ratio]
        if slow == rest:
            parts.append(f"{rest:02b} ({PUMP_CURRENTS[rest]}) at N = {ratio}")
        else:
            parts.append(f"{slow:02b} ({PUMP_CURRENTS[slow]}) at N = {ratio} in bands 0 to {boundary} and "
                         f"{rest:02b} ({PUMP_CURRENTS[rest]}) above")
    table = ", ".join(parts)
    nsel = parameters.get("NSEL_RESET")
    lines += [
        "The pump setting follows N and the band that the search picked, since a faster band at one N "
        f"marks a slower process or a hotter part. The generated table reads {table}, with the currents at "
        "tt_025C_1v80. The pump's reference is proportional to absolute temperature, so each current rises "
        f"with it and the loop's bandwidth holds over temperature. At reset DIV holds {nsel} (N = {DIVIDE_RATIOS[nsel]}), BAND holds "
        f"{parameters.get('BAND_RESET')} and CTRL.override is {parameters.get('OVERRIDE_RESET')}. These reset "
        "values are parameters of glostrobe_ctrl. With override set at reset, the loop closes from the preset "
        "band at the first falling edge after the synchroniser releases.",
        "",
    ]
    return lines


def operating_conditions(config):
    corners = config["corner"]
    supplies = sorted(entry["vdd"] for entry in corners)
    temperatures = sorted(entry["temp"] for entry in corners)
    typical = next(entry for entry in corners if entry["process"] == "tt")
    rows = [
        ["Supply VDD", f"{supplies[0]:.2f}", f"{typical['vdd']:.2f}", f"{supplies[-1]:.2f}", "V"],
        ["Ambient temperature", f"{temperatures[0]:g}", f"{typical['temp']:g}", f"{temperatures[-1]:g}", "C"],
        ["Reference frequency", "", "50", "", "MHz"],
        ["Divide ratio N, 10, 12, 14 or 16", "10", "", "16", ""],
        ["Output frequency, 50 MHz times N", "500", "", "800", "MHz"],
        ["Bias current into ibias", "", "20", "", "uA"],
        ["Supply ramp from 0 V to VDD", f"{min(startup.PUMP_RAMPS) * 1e6:g}", "",
         f"{max(startup.PUMP_RAMPS) * 1e6:g}", "us"],
        ["Reset held low after VDD and ibias are up", "2.5", "", "", "us"],
    ]
    lines = heading("4 Operating conditions") + [
        "The IP is specified over the conditions in the table below. The logic's reset must be held low for "
        "at least 2.5 us after VDD and the 20 uA ibias are up. Through reset and the start-up cycles the "
        "logic's fast output precharges the v2i's offset low-pass, so the tail current lies within 0.2 % of "
        "its final value from the start of band search. The pump's bias starts by itself from any supply ramp "
        "in the range of the table, and its currents lie within 0.2 % of their operating-point values from "
        "reset release.",
        "",
    ]
    lines += list_table(["Parameter", "Min", "Typ", "Max", "Unit"], rows, [46, 12, 12, 12, 18])
    rows = [[entry["name"], entry["process"], f"{entry['vdd']:.2f}", f"{entry['temp']:g}",
             entry.get("res", "nominal"), entry.get("cap", "nominal")] for entry in corners]
    lines += ["Every figure of this datasheet is given at the sign-off corners in the table below. Resistors "
              "and capacitors take the corner's own setting.", ""]
    return lines + list_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"],
                              rows, [24, 12, 12, 18, 17, 17])


def characteristics(config, matched, values, record, out):
    corners = [entry["name"] for entry in config["corner"]]
    if record["report"] is None:
        run = "Its time, commit and verdict are not known."
    else:
        run = f"{inputs_note(record)} Its verdict was {record['verdict'] or 'not recorded'}."
    lines = heading("5 Electrical characteristics") + [
        f"The figures below come from {plain(record['text'])}. {plain(run)} Every figure is marked by its source, "
        "which is the extracted layout where the bench's cells include the drawn ring (the other blocks are "
        "schematics with estimated wire loads), and the model where the loop model gives it. The sign-off tables "
        "themselves label these rows schematic, since they judge the configuration of kind models.",
        "",
    ]

    benches = {}
    for spec, row in matched:
        benches.setdefault(spec["figure"].split(".")[0], []).append((spec, row))
    order = [bench for bench in BENCH_ORDER if bench in benches] + \
        sorted(bench for bench in benches if bench not in BENCH_ORDER and bench != "monitor")

    for bench in order:
        lines += heading(f"5.{order.index(bench) + 1} {bench.capitalize()} bench", "-")
        source = source_of(bench, config)
        text = BENCH_TEXT.get(bench, f"The {bench} bench gives the rows below.")
        lines += [f"{text} Its rows are given in the table below.", ""]
        rows = []
        for spec, row in benches[bench]:
            by_qualifier = corner_rows(spec, values, corners)
            kind = LOOP_SOURCES.get(spec["figure"], f"{source}, transistor run") if bench == "loop" else source
            if not by_qualifier:
                by_qualifier = {"": {}}
            for qualifier, by_corner in by_qualifier.items():
                label = f"{plain(measurement(spec))} (``{spec['name']}``)" + (f", {plain(qualifier)}" if qualifier else "")
                cells = [label, plain(row["Limit"]) or "none"]
                cells += [number(by_corner[corner]) if corner in by_corner else "" for corner in corners]
                cells += [plain(row["Unit"]), kind, plain(status_text(row["Status"]))]
                rows.append(cells)
        header = ["Row", "Limit"] + corners + ["Unit", "Source", "Status"]
        lines += list_table(header, rows, [30, 10] + [9] * len(corners) + [6, 12, 15])
        lines += restricted_rows(benches[bench])
        if bench == "ring":
            lines += plot("tuning_curves", out)
        if bench == "phases":
            lines += plot("deskew", out)

    absent = [spec["name"] for spec in config["spec"] if spec["name"] not in {spec["name"] for spec, _ in matched}]
    if absent:
        lines += [f"The run's table holds no row for {', '.join(f'``{entry}``' for entry in absent)}, which the "
                  "configuration now lists.", ""]
    return lines


def restricted_rows(entries):
    groups = {}
    for spec, _ in entries:
        if spec.get("corners") and spec.get("reason"):
            groups.setdefault((", ".join(spec["corners"]), spec["reason"]), []).append(f"``{spec['name']}``")
    lines = []
    for (corners, reason), names in groups.items():
        subject = f"The row {names[0]} is" if len(names) == 1 else \
            f"The rows {', '.join(names[:-1])} and {names[-1]} are"
        lines += [f"{subject} judged at {corners} alone, because {plain(reason)}.", ""]
    return lines


def loop_dynamics(config, matched, values, signoff, isf_run, out):
    corners = [entry["name"] for entry in config["corner"]]
    lines = heading("6 Loop dynamics and random jitter") + [
        "The loop model steps the loop edge by edge, with every parameter fitted from block benches at the "
        "corner, and its bandwidth and peaking come from the sampled loop's transfer. The model bench's fit "
        "at each corner and divide ratio, from the same sign-off run, is given in the table below. All figures "
        "in it are from the model.",
        "",
    ]
    rows, missing = [], []
    for corner in corners:
        log = Path(signoff) / "glostrobe/spec/model" / corner / "command.log"
        figures = log_figures(log) if log.is_file() else {}
        keys = [f"n{ratio}_{key}" for ratio in DIVIDE_RATIOS
                for key in ("band", "vctrl", "kvco_mhz_per_v", "bw_mhz", "peaking_db", "lock_time_us")]
        if not all(key in figures for key in keys):
            missing.append(corner)
            continue
        for ratio in DIVIDE_RATIOS:
            figure = {key: figures[f"n{ratio}_{key}"] for key in
                      ("band", "vctrl", "kvco_mhz_per_v", "bw_mhz", "peaking_db", "lock_time_us")}
            rows.append([corner, str(ratio), f"{figure['band']:.0f}", number(figure["vctrl"]),
                         number(figure["kvco_mhz_per_v"]), number(figure["bw_mhz"]),
                         number(figure["peaking_db"]), number(figure["lock_time_us"])])
    if rows:
        lines += list_table(["Corner", "N", "Band", "vctrl (V)", "Kvco (MHz/V)", "Bandwidth (MHz)",
                             "Peaking (dB)", "Lock time (us)"], rows, [20, 6, 8, 12, 14, 14, 12, 14])
    if missing:
        lines += [f"The model bench's log in the run holds no fit for {', '.join(missing)}, so its figures by N "
                  "are not given there.", ""]

    jitter = corner_rows(next((spec for spec, _ in matched if spec["name"] == "random_jitter"),
                              {"name": "random_jitter", "max": 0}), values, corners)
    if jitter:
        by_corner = next(iter(jitter.values()))
        parts = [f"{number(by_corner[corner])} ps at {corner}" for corner in corners if corner in by_corner]
        text = ", ".join(parts[:-1]) + f" and {parts[-1]}" if len(parts) > 1 else parts[0]
        lines += [f"The random jitter from 10 kHz to 25 MHz at 800 MHz is an estimate from the ring's impulse "
                  f"sensitivity function and .noise, with the reference taken as noiseless. The model bench "
                  f"gives {text} (``random_jitter``, model, estimate).", ""]
    else:
        lines += ["The run's values hold no random-jitter estimate.", ""]

    # shares by source at every corner, from the model bench's logs
    rows, missing = [], []
    for corner in corners:
        log = Path(signoff) / "glostrobe/spec/model" / corner / "command.log"
        figures = log_figures(log) if log.is_file() else {}
        keys = [f"rj_{key}_ps" for key in ISF_SOURCES] + [f"rj_share_{key}_pct" for key in ISF_SOURCES]
        if not all(key in figures for key in keys):
            missing.append(corner)
            continue
        for key, label in ISF_SOURCES.items():
            rows.append([corner, label, number(figures[f"rj_{key}_ps"]), number(figures[f"rj_share_{key}_pct"])])
    if rows:
        lines += ["The model bench's estimate at N = 16 by source, each as its own jitter and its share of the "
                  "variance, from the same sign-off run, is given in the table below. Every figure in it is an "
                  "estimate from the model.", ""]
        lines += list_table(["Corner", "Source", "Random jitter (ps rms)", "Share (%)"], rows, [22, 38, 20, 20])
    if missing:
        lines += [f"The model bench's log in the run gives no shares by source for {', '.join(missing)}.", ""]

    isf_run = Path(isf_run)
    if isf_run.is_file():
        data = json.loads(isf_run.read_text())
        figures = data.get("figures", {})
        written = datetime.datetime.fromtimestamp(isf_run.stat().st_mtime, datetime.timezone.utc)
        form = {"flat": "the ring from its flat extraction", "schematic": "the ring's schematic"}.get(
            data.get("ring_netlist"), "a ring netlist it does not name")
        rows = [[label, number(figures[f"rj_{key}_ps"])] for key, label in ISF_SOURCES.items()
                if f"rj_{key}_ps" in figures]
        rows.append(["total, the root sum of squares", number(data["rj_ps"])])
        lines += [f"The estimate by source comes from the ISF run ``make isf CORNER=tt`` "
                  f"(``{name(isf_run)}``, written at {written:%Y-%m-%d %H:%M} UTC, with {form}, band "
                  f"{figures.get('band', 0):.0f} at {number(figures.get('f_carrier_mhz', 0))} MHz), which takes "
                  "its own lock point and fit and so differs a little from the model bench. It is given in the "
                  "table below, and every figure in it is an estimate.", ""]
        lines += list_table(["Source", "Random jitter (ps rms, estimate)"], rows, [60, 40])
        if "pn_free_1mhz_dbc" in figures and "pn_loop_1mhz_dbc" in figures:
            lines += [f"The same run estimates the phase noise at 1 MHz offset at "
                      f"{number(figures['pn_free_1mhz_dbc'])} dBc/Hz free-running and "
                      f"{number(figures['pn_loop_1mhz_dbc'])} dBc/Hz in the loop.", ""]
    else:
        lines += [f"The ISF run's output (``{name(isf_run)}``) is not in this tree. The README gives "
                  f"{ISF_README[0]} from {ISF_README[1]}, and the estimate by source is shown only in the "
                  "phase-noise plot below.", ""]

    lines += ["The figures in the table below are not in the sign-off tables. They are taken from the README, "
              "with the run that gave each.", ""]
    lines += list_table(["Figure", "Value", "Run"], [list(entry) for entry in README_FIGURES], [44, 16, 40])
    return lines + plot("lock_transient", out) + plot("phase_noise", out) + plot("isf", out)


def monitor(matched, values, config, pending, out):
    corners = [entry["name"] for entry in config["corner"]]
    lines = heading("7 Monitor accuracy") + [
        "The monitor selects one phase through its tap and a transmission-gate mux, averages it in a "
        "two-section RC filter and compares the result with a 5-bit ladder over 40 to 60 % of VDD, one bit "
        "every two reference cycles after 32 cycles of settling. A reading takes 42 reference cycles (0.84 us), "
        "one code is 0.645 % of duty, and the reading is the tap plus half a code.",
        "",
    ]
    spec, row = next(((spec, row) for spec, row in matched if spec["figure"].startswith("monitor.")), (None, None))
    figures = corner_rows(spec, values, corners) if spec else {}
    if figures:
        rows = []
        for qualifier, by_corner in figures.items():
            label = f"``{spec['name']}``" + (f", {plain(qualifier)}" if qualifier else "")
            rows.append([label, plain(row["Limit"])] + [number(by_corner[corner]) if corner in by_corner else ""
                                                         for corner in corners]
                        + [plain(row["Unit"]), plain(status_text(row["Status"]))])
        lines += [f"The monitor bench's row in the same run is given in the table below ({plain(spec['about'])}).",
                  ""]
        lines += list_table(["Row", "Limit"] + corners + ["Unit", "Status"], rows,
                            [24, 12] + [12] * len(corners) + [8, 20])
    else:
        reason = next((reason for key, reason, _ in pending if spec and key.endswith(f":spec:{spec['name']}")),
                      None)
        subject = f"``{spec['name']}``" if spec else "the monitor's"
        why = f" because {plain(reason)}" if reason else ""
        lines += [f"The monitor row {subject} has no figures in this run{why}.", ""]
    return lines + plot("monitor_transfer", out)


def layout(ring_config, ring_matched, ring_values, ring_record, out):
    corners = [entry["name"] for entry in ring_config["corner"]]
    lines = heading("8 Layout") + [
        "The ring is drawn by ``layout/ring.py``, a klayout.db script, and signed off alone in a configuration "
        "of kind analog. The four stages stand in four columns in the order 0, 1, 3, 2, so that no node spans "
        "more than two columns, and the bottom plates of each bank's MIM units form the node, with each unit's "
        "switch and keeper beside it.",
        "",
    ]
    report = ring_record["report"]
    if report:
        figures = report.get("figures", {})
        checks = report.get("checks", {})
        area = figures.get("ring.area_um2")
        wiring = figures.get("ring.wiring_fF")
        drc = "; ".join(item["text"] for item in checks.get("drc", {}).get("items", []))
        lvs = "; ".join(item["text"] for item in checks.get("lvs", {}).get("items", []))
        text = f"In {plain(ring_record['text'])}"
        if area is not None and wiring is not None:
            text += (f", the drawn ring covers {area:,.0f} um2 (``ring.area_um2``) and carries {wiring:.1f} fF "
                     "of wiring capacitance in all (``ring.wiring_fF``, capacitance only)")
        text += f". The DRC check reported {plain(drc or 'nothing')}, and the LVS check {plain(lvs or 'nothing')}."
        lines += [text, ""]
    else:
        lines += [f"The drawn ring's figures come from {plain(ring_record['text'])}, so its area, wiring, DRC "
                  "and LVS results are not given.", ""]

    rows = []
    for spec, row in ring_matched:
        for qualifier, by_corner in corner_rows(spec, ring_values, corners).items():
            label = f"{plain(measurement(spec))} (``{spec['name']}``)" + (f", {plain(qualifier)}" if qualifier else "")
            rows.append([label, plain(row["Limit"])] + [number(by_corner[corner]) if corner in by_corner else ""
                                                         for corner in corners]
                        + [plain(row["Unit"]), source_of(spec["figure"].split(".")[0], ring_config),
                           plain(status_text(row["Status"]))])
    lines += ["The drawn ring's row from the same run is given in the table below.", ""]
    lines += list_table(["Row", "Limit"] + corners + ["Unit", "Source", "Status"], rows,
                        [30, 10] + [9] * len(corners) + [6, 12, 15])
    return lines + plot("ring", out)


def pending_list(pending, config, matched):
    about = {spec["name"]: spec.get("about") for spec in config["spec"]}
    lines = heading("9 Pending") + [
        "What is not yet met or built is listed below, as the project's pending list gives it. Open rows are "
        "still run and printed by every sign-off run.",
        "",
    ]
    lines += stretch_note(matched)
    groups = {}
    for key, reason, title in pending:
        group = "Open sign-off rows" if ":" in key else (title or "Parts not built yet")
        groups.setdefault(group, []).append((key, reason))
    for group, entries in groups.items():
        lines += heading(f"9.{list(groups).index(group) + 1} {group}", "-")
        for key, reason in entries:
            parts = key.split(":")
            if ":" not in key:
                text = sentence(reason)
            elif len(parts) == 3 and parts[1] == "spec":
                described = f" ({about[parts[2]]})" if about.get(parts[2]) else ""
                text = f"The row {parts[2]}{described} is open because {reason.rstrip('.')}."
            else:
                text = f"The check {':'.join(parts[1:])} of {parts[0]} is open because {reason.rstrip('.')}."
            lines += [f"``{key}``", f"   {plain(text)}", ""]
    return lines


def stretch_note(matched):
    missed = [(spec, row) for spec, row in matched if spec.get("stretch") and row["Status"].startswith("missed")]
    if not missed:
        return []
    text = " ".join(f"The stretch row ``{spec['name']}`` is missed, with {plain(row['Worst'])} {plain(row['Unit'])} "
                    f"at {plain(row['Where'])} against {plain(row['Limit'])}." for spec, row in missed)
    return [text + " Stretch rows are printed and gate nothing.", ""]


# -----------------------------------------------------------------------------
# Assembly
# -----------------------------------------------------------------------------
def build(signoff=SIGNOFF, out=OUT, config_path=CONFIG, ring_config_path=RING_CONFIG, pending_path=PENDING,
          isf_run=ISF_RUN):
    signoff, out = Path(signoff), Path(out)
    spec_folder, ring_folder = signoff / "glostrobe/spec", signoff / "ring/spec"

    table = read_table(spec_folder / "table.md")
    values = read_values(spec_folder / "values.csv")
    ring_table = read_table(ring_folder / "table.md")
    ring_values = read_values(ring_folder / "values.csv")

    config = read_config(config_path)
    ring_config = read_config(ring_config_path)
    matched = match_rows(table, config, spec_folder / "table.md")
    ring_matched = match_rows(ring_table, ring_config, ring_folder / "table.md")
    pending = read_pending(pending_path)
    record = run_record(signoff / "glostrobe")
    ring_record = run_record(signoff / "ring")

    lines = [
        ".. " + "-" * 75,
        ".. datasheet.rst : glostrobe datasheet from the last sign-off tables",
        ".. " + "-" * 75,
        ".. Generated by doc/datasheet.py (make datasheet). Edit the generator, not this file.",
        f".. Figures from {record['text']},",
        f".. and the drawn ring's from {ring_record['text']}.",
        "",
        "=" * 19,
        "glostrobe datasheet",
        "=" * 19,
        "",
    ]
    lines += description(config)
    lines += pins()
    lines += register_map()
    lines += operating_conditions(config)
    lines += characteristics(config, matched, values, record, out)
    lines += loop_dynamics(config, matched, values, signoff, isf_run, out)
    lines += monitor(matched, values, config, pending, out)
    lines += layout(ring_config, ring_matched, ring_values, ring_record, out)
    lines += pending_list(pending, config, matched)

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip("\n") + "\n")
    return out


def make_pdf(rst, pdf):
    tool = shutil.which("rst2pdf")
    if tool is None:
        return None
    Path(pdf).parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([tool, str(rst), "-o", str(pdf)], capture_output=True, text=True)
    if result.returncode:
        raise DatasheetError(f"rst2pdf failed on {name(rst)}: {result.stderr.strip()}")
    return pdf


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Assemble the datasheet from the last sign-off run.")
    parser.add_argument("--signoff", default=SIGNOFF, help="folder holding glostrobe/spec and ring/spec")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--pdf", default=PDF)
    parser.add_argument("--isf", default=ISF_RUN, help="isf.json of a make isf run")
    options = parser.parse_args(arguments)

    out = build(options.signoff, options.out, isf_run=options.isf)
    print(f"wrote {name(out)}")
    pdf = make_pdf(out, options.pdf)
    print(f"wrote {name(pdf)}" if pdf else "no PDF made: rst2pdf is not installed")
    return out


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
