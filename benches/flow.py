#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# flow.py : the logic through the OpenROAD flow, slack and violations
# -----------------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from glostrobe import flow  # noqa: E402

CONFIG     = ROOT / "flow" / "config.mk"
RUN        = ROOT / "flow" / "run.sh"
CORNER_TCL = ROOT / "flow" / "corner_sta.tcl"
CORNERS    = ("slow", "fast")
SETTINGS   = ["OPENROAD_EXE", "RESULTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]


def flow_settings(work):
    """The flow's own values of SETTINGS for this configuration, as make prints them."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise flow.FlowError("FLOW_HOME is not set")
    command = ["make", "-s", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}"] + [f"print-{name}" for name in SETTINGS]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise flow.FlowError(f"make could not print the flow's settings: {result.stderr.strip()}")
    found = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in SETTINGS:
            found[name] = value.strip()
    missing = [name for name in SETTINGS if not found.get(name)]
    if missing:
        raise flow.FlowError(f"the flow gave no value for {missing}")
    return found


def corner_report(settings, corner, work):
    """One corner's worst slack on the final database, by the flow's own OpenROAD."""
    report = work / f"sta_{corner}.rpt"
    environment = dict(os.environ,
                       GLOSTROBE_RESULTS=settings["RESULTS_DIR"],
                       GLOSTROBE_LIBS=settings[f"{corner.upper()}_LIB_FILES"],
                       GLOSTROBE_CORNER=corner)
    with report.open("w") as stream:
        result = subprocess.run([settings["OPENROAD_EXE"], "-exit", "-no_init", "-threads", "1", str(CORNER_TCL)],
                                cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise flow.FlowError(f"OpenROAD failed at the {corner} corner, see {report}")
    return report


def design_size(log_dir):
    """Standard cells and their area in um2 from the final report's metrics, taps included."""
    metrics = json.loads((Path(log_dir) / "6_report.json").read_text())
    return metrics["finish__design__instance__count__stdcell"], metrics["finish__design__instance__area__stdcell"]


def main():
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"
    work.mkdir(parents=True, exist_ok=True)

    try:
        log = work / "run.log"
        with log.open("w") as stream:
            result = subprocess.run([str(RUN), str(work)], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise flow.FlowError(f"the flow failed, see {log}")

        settings = flow_settings(work)
        results = Path(settings["RESULTS_DIR"])
        violations = flow.read_route_violations(Path(settings["LOG_DIR"]) / "5_2_route.json")
        reports = {corner: corner_report(settings, corner, work) for corner in CORNERS}
        (setup, setup_corner), (hold, hold_corner) = flow.read_worst_slack(reports)
        derate = flow.read_derate_pct(results / "6_final.sdc")
    except flow.FlowError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    try:
        cells, area = design_size(settings["LOG_DIR"])
        print(f"# standard cells {cells}, {area:.0f} um2, taps included")
    except (OSError, ValueError, KeyError) as error:
        print(f"# no design size: {error}")
    print(f"# worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"derate_pct = {derate:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
