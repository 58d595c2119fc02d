#!/usr/bin/env python3
"""lubiq_seq through the stock flow, then timed on the routed design at slow and at fast."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import flow_report  # noqa: E402

RUN = ROOT / "flow/run.sh"
TIMING = ROOT / "flow/lubiq_seq/timing.tcl"
SDC = ROOT / "flow/lubiq_seq/constraint.sdc"
CORNERS = ("slow", "fast")


def run(command, log, env=None, minutes=25):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, timeout=minutes * 60)
    if result.returncode:
        tail = Path(log).read_text().splitlines()[-15:]
        raise RuntimeError(f"{command[0]} exited {result.returncode}, see {log}:\n" + "\n".join(tail))


def flow_variables(build, names):
    """The flow's own values of some variables, from its print- targets."""
    result = subprocess.run([str(RUN), str(build), *(f"print-{name}" for name in names)],
                            capture_output=True, text=True, timeout=120)
    if result.returncode:
        raise RuntimeError(f"the flow's variables could not be read:\n{result.stderr}")
    found = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise RuntimeError(f"the flow gives no value for {', '.join(missing)}")
    return found


def timing_run(folder, corner, library, results):
    reports = folder / "timing" / corner
    env = dict(os.environ, TIMING_LIB=library, TIMING_ODB=str(results / "6_final.odb"),
               TIMING_SPEF=str(results / "6_final.spef"), TIMING_SDC=str(SDC), TIMING_REPORTS=str(reports))
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING)], folder / f"timing_{corner}.log", env, minutes=5)
    return reports


def read(path):
    if not path.is_file():
        raise flow_report.ReportError(f"{path} is missing")
    return path.read_text()


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("flow.py: SIGNOFF_DIR is not set (run it through signoff, or set it to a build folder)", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    build = folder / "orfs"
    shutil.rmtree(build, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        run([str(RUN), str(build)], folder / "flow.log")
        names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
        variables = flow_variables(build, names)
        results, reports, logs = (Path(variables[name]) for name in names[:3])

        violations = flow_report.drc_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))

        slack = {}
        for corner in CORNERS:
            library = variables[f"{corner.upper()}_LIB_FILES"]
            if len(library.split()) != 1:
                raise RuntimeError(f"the {corner} corner should have one Liberty file, not {library!r}")
            timing = timing_run(folder, corner, library, results)
            scale = flow_report.time_unit_ns(read(timing / "units.rpt"))
            problems = flow_report.setup_problems(read(timing / "check_setup.rpt"))
            if problems:
                raise flow_report.ReportError(f"check_setup at {corner}: " + "; ".join(problems[:5]))
            if corner == CORNERS[0]:
                violations += flow_report.unrouted_nets(read(timing / "routing.rpt"))
            # recovery and removal behind the reset synchroniser count as setup and hold
            late = flow_report.paths(read(timing / "max.rpt"))
            early = flow_report.paths(read(timing / "min.rpt"))
            slack[f"setup_slack_{corner}_ns"] = scale * flow_report.worst_slack(late, "max", ("setup", "recovery"))
            slack[f"hold_slack_{corner}_ns"] = scale * flow_report.worst_slack(early, "min", ("hold", "removal"))
    except (OSError, RuntimeError, subprocess.TimeoutExpired, flow_report.ReportError) as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    for name in ("setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns"):
        print(f"{name} = {slack[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
