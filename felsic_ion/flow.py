"""Figures of the controller's run through the kit's stock OpenROAD flow (flow/run.sh).

    python3 -m felsic_ion.flow WORK

WORK is the flow's work folder. Printed, one "name = number" a line:

    route_violations      detailed routing's DRC violations (5_route_drc.rpt, checked against the
                          router's own count in its log)
    setup_slack_ns        worst setup slack over the slow and fast corners (6_corners.rpt, written by
                          flow/corners.tcl after extraction, with the SDC's 5% derates)
    hold_slack_ns         worst hold slack, the same way
    setup_slack_CORNER_ns, hold_slack_CORNER_ns, cells, cell_area_um2, die_area_um2

A missing report, a line that none of the rules reads, or a figure not found is an error.
"""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
_RUN = Path("ihp-sg13g2") / "controller" / "base"

_VIOLATION = re.compile(r"violation type: \S.*")
_DETAIL = re.compile(r"\t\S.*")
_BOUNDS = re.compile(r"\tbbox = \(.*\) - \(.*\) on Layer \S+")
_ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")

_UNIT = re.compile(r" (\w+) 1(\w+)")
_SECTION = re.compile(r"(\w+) (setup|hold)")
_TABLE_HEAD = re.compile(r"Group\s+Slack")
_RULE = re.compile(r"-+")
_GROUP = re.compile(r"(\S+)\s+(-?\d+(?:\.\d+)?)")


def route_violations(report, log):
    """Violations in detailed routing's DRC report, which must equal the router's last count in its log.

    At zero the report is empty, so the log's count is what tells a clean route from a lost report."""
    count = 0
    bounded = True
    for number, line in enumerate(report.splitlines(), 1):
        if _VIOLATION.fullmatch(line):
            if not bounded:
                raise ValueError(f"DRC report line {number}: violation {count} has no bbox")
            count += 1
            bounded = False
        elif count and _BOUNDS.fullmatch(line):
            bounded = True
        elif not (count and _DETAIL.fullmatch(line)):
            raise ValueError(f"DRC report line {number}: unread: {line!r}")
    if not bounded:
        raise ValueError(f"DRC report: violation {count} has no bbox")
    counts = _ROUTER_COUNT.findall(log)
    if not counts:
        raise ValueError("route log: no 'Number of violations' from the detailed router")
    if int(counts[-1]) != count:
        raise ValueError(f"DRC report lists {count} violations, the router counted {counts[-1]}")
    return count


def corner_slacks(text, corners=CORNERS):
    """{(corner, check): worst slack in ns} from 6_corners.rpt: units, then one section a corner and
    check, each a table of path groups (OpenSTA's report_checks -format slack_only)."""
    units = {}
    slacks = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        where = f"corner report line {number}"
        if not line.strip() or _TABLE_HEAD.fullmatch(line) or _RULE.fullmatch(line):
            continue
        unit = _UNIT.fullmatch(line)
        heading = _SECTION.fullmatch(line)
        group = _GROUP.fullmatch(line)
        if unit and section is None:
            units[unit.group(1)] = unit.group(2)
        elif heading:
            section = (heading.group(1), heading.group(2))
            if section in slacks:
                raise ValueError(f"{where}: {line!r} again")
            slacks[section] = []
        elif group and section is not None:
            slacks[section].append(float(group.group(2)))
        else:
            raise ValueError(f"{where}: unread: {line!r}")
    if units.get("time") != "ns":
        raise ValueError(f"corner report: time unit {units.get('time')!r}, not ns")
    worst = {}
    for corner in corners:
        for check in CHECKS:
            values = slacks.get((corner, check))
            if not values:
                raise ValueError(f"corner report: no {check} slack at corner {corner}")
            worst[(corner, check)] = min(values)
    return worst


def worst_slack(slacks, check):
    """The least slack of one check over every corner."""
    values = [value for (_, each), value in slacks.items() if each == check]
    if not values:
        raise ValueError(f"no {check} slack")
    return min(values)


def design_size(metrics):
    """(cells, cell area um2, die area um2) from the final stage's metrics (6_report.json); fillers are
    not cells here."""
    found = json.loads(metrics)
    keys = ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
            "finish__design__die__area")
    missing = [key for key in keys if not isinstance(found.get(key), (int, float))]
    if missing:
        raise ValueError(f"final metrics: no {', '.join(missing)}")
    return tuple(found[key] for key in keys)


def figures(work):
    """[(name, value)] for the flow's run in the work folder."""
    work = Path(work)
    reports = work / "reports" / _RUN
    logs = work / "logs" / _RUN

    def read(path):
        if not path.is_file():
            raise ValueError(f"{path}: missing")
        return path.read_text(errors="replace")

    violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    cells, cell_area, die_area = design_size(read(logs / "6_report.json"))
    found = [("route_violations", violations),
             ("setup_slack_ns", worst_slack(slacks, "setup")),
             ("hold_slack_ns", worst_slack(slacks, "hold"))]
    found += [(f"{check}_slack_{corner}_ns", value) for (corner, check), value in slacks.items()]
    found += [("cells", int(cells)), ("cell_area_um2", cell_area), ("die_area_um2", die_area)]
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python3 -m felsic_ion.flow WORK")
    try:
        found = figures(argv[0])
    except (OSError, ValueError) as error:
        sys.exit(f"flow: {error}")
    for name, value in found:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
