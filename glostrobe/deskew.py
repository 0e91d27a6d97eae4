# -----------------------------------------------------------------------------
# deskew.py : the deskew RTL in Icarus against a sample's figures
# -----------------------------------------------------------------------------
import math
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from glostrobe import outputs

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches/cosim/deskew_compose.sv", ROOT / "rtl/deskew.sv"]
TOP = "deskew_compose"

PHASES = 8
LAST_CODE = outputs.TRIM_MAX
CENTRE_CODE = outputs.TRIM_RESET
TABLE_CODES = (0, CENTRE_CODE, LAST_CODE)

# The RTL's sweep limit, the steps from the reset code to code 0
SWEEPS = 1 << (outputs.TRIM_BITS - 1)

# The spacings are measured over one period, so their sum may differ from it by rounding only.
SUM_TOLERANCE = 1e-3


class DeskewError(RuntimeError):
    pass


@dataclass
class Pair:
    sweep: int
    window: int
    first: int            # 1 when the chop-low decision says s_k > T/8
    second: int           # the same for the chop-high decision
    error_ps: float       # s_k - T/8 when the pair was taken


@dataclass
class Result:
    codes: list
    done: bool
    fail: bool
    sweeps: int
    cycles: int           # reference cycles from the start pulse to the end
    pairs: list = field(default_factory=list)
    spacings_ps: list = field(default_factory=list)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def _finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise DeskewError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise DeskewError(f"{what} is not finite: {value!r}")
    return number


def check_spacings(spacings_ps, period_ps):
    """Eight finite spacings that sum to a positive period; returns (spacings, period)."""
    period = _finite(period_ps, "the period")
    if period <= 0:
        raise DeskewError(f"the period must be positive, not {period_ps!r}")
    try:
        values = [_finite(value, "a spacing") for value in spacings_ps]
    except TypeError:
        raise DeskewError(f"the spacings are not a sequence: {spacings_ps!r}") from None
    if len(values) != PHASES:
        raise DeskewError(f"{len(values)} spacings given, {PHASES} expected")
    if any(value <= 0 for value in values):
        raise DeskewError(f"a spacing is not positive: {values}")
    if abs(sum(values) - period) > SUM_TOLERANCE * period:
        raise DeskewError(f"the spacings sum to {sum(values):.3f} ps, not the period {period:.3f} ps")
    return values, period


def trim_table(trim_ps):
    """{code: [delay of ph0 .. ph7]} at codes 0, 32 and 63 from a table per phase or per cell.

    Each entry is one delay in ps (the same cell at every phase) or eight. The delay must rise
    with the code, since code 0 is the shortest and code 63 the longest.
    """
    if not isinstance(trim_ps, dict) or sorted(trim_ps) != list(TABLE_CODES):
        raise DeskewError(f"the trim table must give codes {TABLE_CODES}, not {trim_ps!r}")
    table = {}
    for code in TABLE_CODES:
        entry = trim_ps[code]
        if isinstance(entry, (int, float)):
            entry = [entry] * PHASES
        try:
            values = [_finite(value, f"the trim delay at code {code}") for value in entry]
        except TypeError:
            raise DeskewError(f"the trim delay at code {code} is not a number or a sequence") from None
        if len(values) != PHASES:
            raise DeskewError(f"the trim table gives {len(values)} delays at code {code}, {PHASES} expected")
        table[code] = values
    for phase in range(PHASES):
        delays = [table[code][phase] for code in TABLE_CODES]
        if not delays[0] < delays[1] < delays[2]:
            raise DeskewError(f"the trim delay of ph{phase} does not rise with the code: {delays}")
    return table


def check_codes(codes):
    try:
        values = list(codes)
    except TypeError:
        raise DeskewError(f"the codes are not a sequence: {codes!r}") from None
    if len(values) != PHASES or not all(isinstance(value, int) and not isinstance(value, bool)
                                        and 0 <= value <= LAST_CODE for value in values):
        raise DeskewError(f"eight codes from 0 to {LAST_CODE} expected, not {codes!r}")
    return values


def delay_at(table, phase, code):
    """A phase's trim delay in ps at a code, linear between codes 0, 32 and 63."""
    low, centre, high = (table[point][phase] for point in TABLE_CODES)
    if code <= CENTRE_CODE:
        return low + (centre - low) * code / CENTRE_CODE
    return centre + (high - centre) * (code - CENTRE_CODE) / (LAST_CODE - CENTRE_CODE)


def spacings_at(spacings_ps, trim_ps, codes):
    """Rising-edge spacings in ps at codes, from the spacings at code 32 and the trim's table."""
    table = trim_table(trim_ps)
    codes = check_codes(codes)
    shift = [delay_at(table, phase, codes[phase]) - table[CENTRE_CODE][phase] for phase in range(PHASES)]
    return [float(spacings_ps[k]) + shift[(k + 1) % PHASES] - shift[k] for k in range(PHASES)]


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
def figures_text(spacings, period, table, gain, offset, codes):
    numbers = [f"{period:.6f} {gain:.9f} {offset:.9f}", " ".join(f"{value:.6f}" for value in spacings)]
    numbers += [" ".join(f"{table[code][phase]:.6f}" for code in TABLE_CODES) for phase in range(PHASES)]
    numbers.append(" ".join(str(code) for code in codes))
    return "\n".join(numbers) + "\n"


def parse(text):
    """Result of the testbench's output; a missing or unknown line fails."""
    pairs, codes, end = [], None, None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "pair" and len(fields) == 6:
                pairs.append(Pair(int(fields[1]), int(fields[2]), int(fields[3]), int(fields[4]),
                                  float(fields[5])))
            elif fields[0] == "codes" and len(fields) == PHASES + 1:
                codes = [int(value) for value in fields[1:]]
            elif fields[0] == "end" and len(fields) == 9:
                end = {fields[i]: int(fields[i + 1]) for i in range(1, 9, 2)}
            elif fields[0] == "error":
                raise DeskewError(f"the deskew testbench stopped: {line.strip()}")
        except ValueError:
            raise DeskewError(f"unreadable testbench line: {line!r}") from None
    if codes is None or end is None or sorted(end) != ["cycles", "done", "fail", "sweeps"]:
        raise DeskewError(f"the deskew testbench gave no end: {text.strip()[-400:]!r}")
    return Result(codes, bool(end["done"]), bool(end["fail"]), end["sweeps"], end["cycles"], pairs)


def compose(spacings_ps, period_ps, trim_ps, gain_mv_per_ps, offset_mv, folder, start_codes=None,
            settle=None, entry_settle=None, chop_settle=None):
    """Run rtl/deskew.sv in Icarus against one sample's figures.

    spacings_ps: the eight rising-edge spacings at code 32, s_k from ph_k to ph_(k+1), ph8 being ph0
    period_ps:   the period they sum to
    trim_ps:     {0: delay, 32: delay, 63: delay} in ps, each one number or eight (one a phase)
    gain_mv_per_ps, offset_mv: the signal at the comparator and its input offset
    start_codes: eight codes written to TRIM0 to TRIM7 before the start, 32 when None
    settle, entry_settle, chop_settle: the RTL's settling counts, its own defaults when None

    Returns a Result with the codes reached, done and fail, the sweeps and every decision pair,
    and the spacings at the codes reached.
    """
    spacings, period = check_spacings(spacings_ps, period_ps)
    table = trim_table(trim_ps)
    gain = _finite(gain_mv_per_ps, "the gain")
    if gain <= 0:
        raise DeskewError(f"the gain must be positive, not {gain_mv_per_ps!r}")
    offset = _finite(offset_mv, "the offset")
    codes = check_codes([CENTRE_CODE] * PHASES if start_codes is None else start_codes)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if missing := [str(path) for path in SOURCES if not path.is_file()]:
        raise DeskewError(f"missing logic sources {missing}")
    (folder / "figures.txt").write_text(figures_text(spacings, period, table, gain, offset, codes))

    command = ["iverilog", "-g2012", "-s", TOP, "-o", "deskew"]
    for name, value in (("SETTLE", settle), ("ENTRY_SETTLE", entry_settle), ("CHOP_SETTLE", chop_settle)):
        if value is not None:
            if not (isinstance(value, int) and 1 <= value <= 100):
                raise DeskewError(f"{name} must be a count of 1 to 100 cycles, not {value!r}")
            command += ["-P", f"{TOP}.{name}={value}"]
    built = subprocess.run(command + [str(path) for path in SOURCES], cwd=folder, capture_output=True, text=True)
    if built.returncode or not (folder / "deskew").exists():
        raise DeskewError(f"iverilog exit {built.returncode}: {(built.stdout + built.stderr).strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", "deskew"], cwd=folder, capture_output=True, text=True)
    (folder / "deskew.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise DeskewError(f"vvp exit {ran.returncode}, see {folder / 'deskew.log'}")

    result = parse(ran.stdout)
    result.spacings_ps = spacings_at(spacings, table, result.codes)
    return result
