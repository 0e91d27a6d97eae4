# -----------------------------------------------------------------------------
# flow.py : violations, slack and derate from the OpenROAD flow's reports
# -----------------------------------------------------------------------------
import json
import math
import re
from pathlib import Path

ROUTE_METRIC = "detailedroute__route__drc_errors"
DELAY_KINDS  = ("cell_delay", "net_delay")
PATH_KINDS   = ("clock", "data")
TRANSITIONS  = ("rise", "fall")
DERATE_FLAGS = {"-early", "-late", "-rise", "-fall", "-clock", "-data",
                "-cell_delay", "-net_delay", "-cell_check"}

SLACK_LINE  = re.compile(r"^worst slack (max|min) (\S+)[ \t]*$", re.MULTILINE)
CORNER_LINE = re.compile(r"^corner (\S+)[ \t]*$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


# -----------------------------------------------------------------------------
# Route
# -----------------------------------------------------------------------------
def route_violations(text):
    """Violations left by detailed routing, from the metrics file of the flow's route step."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"route metrics hold no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{ROUTE_METRIC} is not a count: {count!r}")
    return count


# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------
def corner_slack(text, corner):
    """(setup, hold) worst slack in ns from one corner's report_worst_slack run."""
    named = CORNER_LINE.findall(text)
    if named != [corner]:
        raise FlowError(f"report names corners {named}, expected [{corner!r}]")
    found = {}
    for side, value in SLACK_LINE.findall(text):
        if side in found:
            raise FlowError(f"{corner}: worst slack {side} given twice")
        found[side] = _number(value, f"{corner} worst slack {side}")
    missing = [side for side in ("max", "min") if side not in found]
    if missing:
        raise FlowError(f"{corner}: no worst slack {' or '.join(missing)}")
    return found["max"], found["min"]


def worst_slack(reports):
    """Worst setup and hold slack over corners, each with its corner.

    reports maps a corner's name to the text of its report.
    Returns ((setup_ns, corner), (hold_ns, corner)).
    """
    if not reports:
        raise FlowError("no corner report")
    slacks = {corner: corner_slack(text, corner) for corner, text in reports.items()}
    setup = min((values[0], corner) for corner, values in slacks.items())
    hold = min((values[1], corner) for corner, values in slacks.items())
    return setup, hold


# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------
def _commands(text):
    """SDC commands, one string each, with continuation lines joined and comments dropped."""
    joined = re.sub(r"\\\n", " ", text)
    return [line.strip() for line in joined.splitlines() if line.strip() and not line.lstrip().startswith("#")]


def _derate_command(words):
    """(side, delay kinds, path kinds, transitions, factor, bound to objects) of one command."""
    flags, rest = set(), list(words)
    while rest and rest[0].startswith("-"):
        flag = rest.pop(0)
        if flag not in DERATE_FLAGS:
            raise FlowError(f"set_timing_derate: unknown option {flag}")
        flags.add(flag)
    if not rest:
        raise FlowError("set_timing_derate without a factor")
    factor = _number(rest[0], "derate factor")
    if factor <= 0:
        raise FlowError(f"derate factor {factor} is not positive")

    sides = [side for side in ("early", "late") if f"-{side}" in flags]
    if len(sides) != 1:
        raise FlowError("set_timing_derate needs one of -early and -late")
    kinds = [kind for kind in DELAY_KINDS if f"-{kind}" in flags]
    if not kinds and "-cell_check" not in flags:
        kinds = list(DELAY_KINDS)
    paths = [path for path in PATH_KINDS if f"-{path}" in flags] or list(PATH_KINDS)
    transitions = [edge for edge in TRANSITIONS if f"-{edge}" in flags] or list(TRANSITIONS)
    return sides[0], kinds, paths, transitions, factor, len(rest) > 1


def derate_pct(text):
    """Smallest on-chip-variation derate of cell and net delays in an SDC, in %.

    An early factor f counts as (1 - f), a late one as (f - 1). Delay kinds, path kinds or
    transitions that no global command sets count as 0 %, and a command bound to objects
    counts where it is weaker than the global one.
    """
    factors = {(side, kind, path, edge): 1.0
               for side in ("early", "late") for kind in DELAY_KINDS
               for path in PATH_KINDS for edge in TRANSITIONS}
    bound = []
    seen = False
    for command in _commands(text):
        words = command.split()
        if words[0] != "set_timing_derate":
            continue
        seen = True
        side, kinds, paths, transitions, factor, on_objects = _derate_command(words[1:])
        for kind in kinds:
            for path in paths:
                for edge in transitions:
                    if on_objects:
                        bound.append((side, factor))
                    else:
                        factors[(side, kind, path, edge)] = factor
    if not seen:
        raise FlowError("the SDC sets no set_timing_derate")

    def margin(side, factor):
        return 1 - factor if side == "early" else factor - 1

    margins = [margin(key[0], factor) for key, factor in factors.items()]
    margins += [margin(side, factor) for side, factor in bound]
    return round(100 * min(margins), 6)


# -----------------------------------------------------------------------------
# Files of one flow run
# -----------------------------------------------------------------------------
def read_route_violations(path):
    return route_violations(_read(path))


def read_worst_slack(paths):
    """paths maps a corner's name to its report file."""
    return worst_slack({corner: _read(path) for corner, path in paths.items()})


def read_derate_pct(path):
    return derate_pct(_read(path))
