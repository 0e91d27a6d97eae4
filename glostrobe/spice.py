# -----------------------------------------------------------------------------
# spice.py : corner headers, cell assembly and ngspice runs
# -----------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"


class SimulationError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


CORNERS = {
    "tt": Corner("tt_025C_1v80", "tt", 1.80, 25, "nom", "nom"),
    "ss": Corner("ss_125C_1v71", "ss", 1.71, 125, "high", "high"),
    "ff": Corner("ff_n40C_1v89", "ff", 1.89, -40, "low", "low"),
}


def corner(name):
    """A corner by short or full name; unknown names fail."""
    for short, entry in CORNERS.items():
        if name in (short, entry.name):
            return entry
    raise SimulationError(f"unknown corner {name!r}")


def signoff_corner():
    """The corner that signoff names in the environment."""
    try:
        return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                      float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                      os.environ.get("SIGNOFF_RES", "nom") or "nom", os.environ.get("SIGNOFF_CAP", "nom") or "nom")
    except KeyError as missing:
        raise SimulationError(f"signoff variable {missing} is not set") from None


def header(entry):
    """Model lines for one corner, as signoff writes them from libs.tech/combined."""
    rescap = f"res_{entry.res}__cap_{entry.cap}".replace("nom", "typical")
    lines = [f"* {entry.name}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {COMBINED}/continuous/parameters_fet_{entry.process}.spice",
             f".include {COMBINED}/continuous/parameters_res_{entry.res}.spice",
             f".include {COMBINED}/continuous/parameters_cap_{entry.cap}.spice"]
    lines += [f".include {COMBINED}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {COMBINED}/corners/{entry.process}.spice",
              f".include {COMBINED}/corners/{entry.process}/specialized_cells.spice"]
    lines += [f".include {COMBINED}/rescap/{rescap}.spice", f".include {COMBINED}/rescap/{rescap}__lin.spice"]
    lines += [f".temp {entry.temp:g}", f".param vdd={entry.vdd:g}"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------
SUBCKT = re.compile(r"(?im)^\.subckt\s+(\S+)")
INSTANCE = re.compile(r"(?im)^x\S*\s.*?\s(sky130_fd_sc_hd__\w+)\s*(?:$|\s\w+=)")


def defined(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def kit_cells(names):
    """The kit's standard-cell subcircuits by name; a missing one fails."""
    text = KIT_CELLS.read_text()
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends.*?$", text):
        if match[1].lower() in names:
            found[match[1].lower()] = match[0]
    if missing := set(names) - set(found):
        raise SimulationError(f"kit cells not found: {sorted(missing)}")
    return "\n".join(found[name] for name in sorted(found)) + "\n"


def kit_cells_wanted(text):
    return {name.lower() for name in INSTANCE.findall(text)}


def missing_kit_cells(text):
    wanted = kit_cells_wanted(text) - defined(text)
    return kit_cells(wanted) if wanted else ""


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def child_seconds():
    """CPU seconds of the ngspice runs this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck, folder, name="run", progress=None):
    """Run a deck in batch mode in its own folder; an error or failed measure raises.

    With `progress`, a callable, the run's simulated time is passed to it as the run goes.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    if progress is None:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        log, code = done.stdout + done.stderr, done.returncode
    else:
        log, code = _followed(path.name, folder, progress)
    (folder / f"{name}.log").write_text(log)
    problems = re.findall(r"(?im)^.*(?:error|failed|aborted|timestep too small|singular matrix).*$", log)
    problems = [line for line in problems if not re.search(r"(?i)warning|no error|reltol|cannot find", line)]
    if code or problems:
        raise SimulationError(f"{path}: ngspice exit {code}; {problems[:3]}")
    return log


# -----------------------------------------------------------------------------
# Progress of long runs
# -----------------------------------------------------------------------------
# ngspice prints a reference value at most every quarter second of its CPU clock, so every 60th
# comes about every 15 s of a loaded core.
PROGRESS_EVERY = 60
REFERENCE = re.compile(r"\s*Reference value\s*:\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*", re.IGNORECASE)


def follow(stream, every, report):
    """The text of an ngspice output stream less its reference-value prints.

    `report` gets every `every`-th simulated time as the stream delivers it. The stream is read
    as it arrives (read1), so a quiet run blocks here and does not spin.
    """
    if every < 1:
        raise ValueError(f"progress every {every} reference values: at least 1 expected")
    kept, pending, count = [], "", 0
    while True:
        chunk = stream.read1(4096)
        pending += chunk.decode(errors="replace")
        *segments, pending = re.split(r"(?<=[\r\n])", pending)
        if not chunk:
            segments.append(pending)
        for segment in segments:
            value = REFERENCE.fullmatch(segment)
            if not value:
                kept.append(segment)
                continue
            count += 1
            if count % every == 0:
                report(float(value[1]))
        if not chunk:
            return "".join(kept)


def _followed(deck_name, folder, report, every=PROGRESS_EVERY):
    """(log, exit code) of a batch run whose reference values go to `report` as they come."""
    # A hand run's init turns the reference values off, and only that print changes here.
    init = Path(folder) / ".spiceinit"
    if init.is_file():
        init.write_text(init.read_text().replace("set norefvalue\n", ""))
    with subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE) as process:
        errors = []
        reader = threading.Thread(target=lambda: errors.append(process.stderr.read()))
        reader.start()
        text = follow(process.stdout, every, report)
        reader.join()
        code = process.wait()
    return text + errors[0].decode(errors="replace"), code


def measures(log):
    """Values printed as `name = number` in an ngspice log."""
    values = {}
    for name, number in re.findall(r"(?im)^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\b", log):
        values[name.lower()] = float(number)
    return values


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------
PARENTS = ("pll", "glostrobe")

# signoff starts ngspice with these; hand runs must match, or sky130 reads 2 to 5 % faster
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def leaves():
    return sorted(path.stem for path in SPICE.glob("*.sp") if path.stem not in PARENTS)


# Drawn blocks are simulated from their extraction, which `make layout` writes.
EXTRACTED = ROOT / "build" / "extracted"
DRAWN = ("ring",)


_making = threading.Lock()


def make_extraction(path):
    """Draw and extract a missing drawn block by its make target, as the ring's make targets do."""
    target = os.path.relpath(path, ROOT)
    done = subprocess.run(["make", "--no-print-directory", target], cwd=ROOT, capture_output=True, text=True)
    if done.returncode or not Path(path).is_file():
        log = (done.stdout + done.stderr).strip()[-400:]
        raise SimulationError(f"`make {target}` exit {done.returncode}, no extraction: {log}")


def leaf_netlist(block):
    """A leaf block's netlist for hand runs: the extraction of a drawn block, else its schematic.

    Every run folder holds every leaf, so a missing extraction is made here even for a deck that
    does not instantiate the drawn block.
    """
    if block not in DRAWN:
        return (SPICE / f"{block}.sp").read_text()
    path = EXTRACTED / f"{block}.spice"
    with _making:
        if not path.is_file():
            make_extraction(path)
    return path.read_text()


def mismatch_on(folder):
    """True when a prepared run folder's header draws the kit's mismatch, as a sample's does."""
    text = (Path(folder) / "header.spice").read_text()
    switch = re.findall(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", text)
    if switch not in (["0"], ["1"]):
        raise SimulationError(f"{folder}/header.spice sets the mismatch switch {switch or 'nowhere'}")
    return switch == ["1"]


def seeded_header(folder, seed):
    """Turn the kit's mismatch on in a hand run's header and seed it, as signoff does for a sample."""
    header = Path(folder) / "header.spice"
    text = header.read_text()
    if ".param MC_MM_SWITCH=0" not in text or ".temp" not in text:
        raise SimulationError(f"{header} has no mismatch switch or temperature line to seed")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    header.write_text(text.replace(".temp", f".option seed={seed}\n.temp", 1))


def prepare(folder, corner_name=None, deck="", at=None):
    """Write header.spice, cells.spice and kit.spice into a run folder.

    Under signoff ($SIGNOFF_NETLIST set) the header and cells are signoff's own;
    otherwise they are made here for the named corner from spice/, with drawn blocks extracted.
    A crossing given by hand as `at` (a Corner) replaces the corner's header and is returned;
    under signoff the cells stay signoff's (the crossings bench runs there under the typical name).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_NETLIST"):
        head = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        entry = at or signoff_corner()
        if at is not None:
            head = header(at)
    else:
        entry = at or corner(corner_name or "tt")
        head = header(entry)
        (folder / ".spiceinit").write_text(SPICEINIT)
        cells = "".join(leaf_netlist(block) + "\n" for block in leaves())
    parents = "".join((SPICE / f"{block}.sp").read_text() for block in PARENTS if (SPICE / f"{block}.sp").exists())
    (folder / "header.spice").write_text(head)
    (folder / "cells.spice").write_text(cells)
    (folder / "kit.spice").write_text("* kit cells used outside the listed blocks\n" + missing_kit_cells(cells + parents + deck))
    link = folder / "spice"
    if not link.exists():
        link.symlink_to(SPICE)
    return entry
