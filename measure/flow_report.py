"""Figures from the stock flow's reports: router DRC, unrouted nets and OpenSTA slack."""

import re
from dataclasses import dataclass


class ReportError(ValueError):
    pass


# Detailed router

_DRC_ENTRY = re.compile(r"^violation type: \S.*$")
_DRC_BOX = re.compile(r"^\s+bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+\s*$")
_DRC_DETAIL = re.compile(r"^\s+\S")
_ROUTER_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$", re.MULTILINE)


def drc_entries(text):
    """Violations listed in the router's DRC report; an empty report lists none."""
    count = 0
    boxed = True
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if _DRC_ENTRY.match(line):
            if not boxed:
                raise ReportError(f"DRC report line {number}: the entry above has no bbox")
            count += 1
            boxed = False
        elif _DRC_BOX.match(line):
            if count == 0 or boxed:
                raise ReportError(f"DRC report line {number}: a bbox outside an entry")
            boxed = True
        elif not (_DRC_DETAIL.match(line) and count):
            raise ReportError(f"DRC report line {number} is not a DRC entry: {line.strip()[:60]!r}")
    if not boxed:
        raise ReportError("DRC report: the last entry has no bbox")
    return count


def router_violations(log):
    """The violation count that the router's log gives last."""
    counts = _ROUTER_COUNT.findall(log)
    if not counts:
        raise ReportError("the route log gives no violation count, so detailed routing did not finish")
    return int(counts[-1])


def drc_violations(report, log):
    """DRC violations after routing, from the report, which must agree with the log."""
    listed = drc_entries(report)
    counted = router_violations(log)
    if listed != counted:
        raise ReportError(f"the DRC report lists {listed} violations and the route log counts {counted}")
    return listed


# Routing completeness

_UNROUTED_NET = re.compile(r"^unrouted net (\S+)$")
_UNROUTED_SUMMARY = re.compile(r"^unrouted nets = (\d+) of (\d+)$")


def unrouted_nets(text):
    """Signal nets without a wire, from the timing run's routing report."""
    listed = []
    summary = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if match := _UNROUTED_NET.match(line):
            listed.append(match.group(1))
        elif match := _UNROUTED_SUMMARY.match(line):
            if summary is not None:
                raise ReportError("the routing report has two summaries")
            summary = int(match.group(1)), int(match.group(2))
        else:
            raise ReportError(f"the routing report has an unknown line: {line[:60]!r}")
    if summary is None:
        raise ReportError("the routing report has no summary")
    unrouted, nets = summary
    if nets == 0:
        raise ReportError("the routing report checked no nets")
    if unrouted != len(listed) or unrouted > nets:
        raise ReportError(f"the routing report lists {len(listed)} nets and counts {unrouted} of {nets}")
    return unrouted


# OpenSTA

@dataclass(frozen=True)
class Path:
    startpoint: str
    endpoint: str
    delay: str
    check: str
    slack: float


_CHECKS = {
    "library setup time": "setup",
    "library hold time": "hold",
    "library recovery time": "recovery",
    "library removal time": "removal",
    "output external delay": "output",
}
_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
_FIELD = re.compile(r"^(Startpoint|Endpoint|Path Type): (\S+)")


def time_unit_ns(text):
    """The session's time unit in ns, from report_units."""
    match = re.search(r"^\s*time\s+1(ns|ps)\s*$", text, re.MULTILINE)
    if not match:
        raise ReportError("report_units gives no time unit")
    return 1.0 if match.group(1) == "ns" else 1e-3


def paths(text):
    """Every path of a report_checks report in full format, with its check and slack."""
    found = []
    fields, checks = {}, set()
    for number, line in enumerate(text.splitlines(), 1):
        if match := _FIELD.match(line):
            key = match.group(1)
            if key == "Startpoint" and fields:
                raise ReportError(f"timing report line {number}: a path without a slack")
            fields[key] = match.group(2)
            continue
        label = " ".join(line.split()[-3:])
        if label in _CHECKS:
            checks.add(_CHECKS[label])
        if "slack (" not in line:
            continue
        match = _SLACK.match(line)
        if not match:
            raise ReportError(f"timing report line {number}: an unreadable slack: {line.strip()[:60]!r}")
        slack, verdict = float(match.group(1)), match.group(2)
        if (verdict == "MET") != (slack >= 0) and slack != 0:
            raise ReportError(f"timing report line {number}: slack {slack} marked {verdict}")
        missing = {"Startpoint", "Endpoint", "Path Type"} - set(fields)
        if missing:
            raise ReportError(f"timing report line {number}: a slack without {', '.join(sorted(missing))}")
        if fields["Path Type"] not in ("max", "min"):
            raise ReportError(f"timing report line {number}: path type {fields['Path Type']!r}")
        if len(checks) != 1:
            raise ReportError(f"timing report line {number}: the path names {len(checks)} checks")
        found.append(Path(fields["Startpoint"], fields["Endpoint"], fields["Path Type"], checks.pop(), slack))
        fields, checks = {}, set()
    if fields:
        raise ReportError("timing report: the last path has no slack")
    if not found:
        raise ReportError("timing report has no path")
    return found


def worst_slack(found, delay, required=()):
    """Least slack over the paths of one delay type (max or min), which must include each required check."""
    chosen = [path for path in found if path.delay == delay]
    if not chosen:
        raise ReportError(f"timing report has no {delay} path")
    missing = set(required) - {path.check for path in chosen}
    if missing:
        raise ReportError(f"timing report has no {', '.join(sorted(missing))} check among its {delay} paths")
    return min(path.slack for path in chosen)


def setup_problems(text):
    """The lines of check_setup -verbose, which a fully constrained design leaves empty."""
    return [line.strip() for line in text.splitlines() if line.strip()]
