import re
import sys
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"-?\d+(?:\.\d+)?"

# lines of a report_checks path that carry nothing to judge
PATH_LINES = [
    re.compile(r"^\s*$"),
    re.compile(r"^Path Group: \S+$"),
    re.compile(r"^\s*Delay\s+Time\s+Description$"),
    re.compile(r"^-+$"),
    re.compile(rf"^\s*(?:{NUMBER}\s+)?{NUMBER}\s+(?:[\^v]\s+)?\S.*$"),
]
SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)$")
POINT_LINE = re.compile(r"^(Startpoint|Endpoint): (\S+)(?: \(.*\))?$")
PATH_TYPE_LINE = re.compile(r"^Path Type: (max|min)$")

DELAYS = {"setup": "max", "hold": "min"}
CORNERS = {"setup": "slow", "hold": "fast"}


class ReportError(Exception):
    pass


@dataclass
class TimingPath:
    slack: float
    startpoint: str
    endpoint: str


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    text = path.read_text()
    if not text.strip():
        raise ReportError(f"{path}: empty report")
    return text.splitlines()


def split_sections(lines, source):
    sections = {None: []}
    name = None
    for number, line in enumerate(lines, 1):
        if line.startswith("section "):
            name = line[len("section "):].strip()
            if name in sections:
                raise ReportError(f"{source}:{number}: section {name} twice")
            sections[name] = []
        elif line == "end":
            if name is None:
                raise ReportError(f"{source}:{number}: end before any section")
            return sections
        else:
            sections[name].append((number, line))
    raise ReportError(f"{source}: no end line, the report was cut short")


def need_section(sections, name, source):
    if name not in sections:
        raise ReportError(f"{source}: no section {name}")
    return sections[name]


def parse_paths(rows, delay, source):
    paths = []
    current = None

    def close(current):
        if current is None:
            return
        for key in ("Startpoint", "Endpoint", "type", "slack"):
            if key not in current:
                raise ReportError(f"{source}:{current['line']}: path without its {key}")
        paths.append(TimingPath(current["slack"], current["Startpoint"], current["Endpoint"]))

    for number, line in rows:
        point = POINT_LINE.match(line)
        if point and point.group(1) == "Startpoint":
            close(current)
            current = {"line": number, "Startpoint": point.group(2)}
            continue
        if current is None:
            raise ReportError(f"{source}:{number}: unparsed line before the first path: {line!r}")
        if point:
            current["Endpoint"] = point.group(2)
            continue
        path_type = PATH_TYPE_LINE.match(line)
        if path_type:
            if path_type.group(1) != delay:
                raise ReportError(f"{source}:{number}: a {path_type.group(1)} path in the {delay} report")
            current["type"] = delay
            continue
        slack = SLACK_LINE.match(line)
        if slack:
            if "slack" in current:
                raise ReportError(f"{source}:{number}: second slack in one path")
            value = float(slack.group(1))
            met = slack.group(2) == "MET"
            # a violation that rounds to -0.0000 must not read as a pass
            if (met and value < 0) or (not met and value >= 0):
                raise ReportError(f"{source}:{number}: slack {slack.group(1)} marked {slack.group(2)}")
            current["slack"] = value
            continue
        if not any(pattern.match(line) for pattern in PATH_LINES):
            raise ReportError(f"{source}:{number}: unparsed line: {line!r}")
    close(current)
    if not paths:
        raise ReportError(f"{source}: no timing paths")
    return paths


def parse_timing(lines, check, source):
    delay = DELAYS[check]
    sections = split_sections(lines, source)
    header = [line for _, line in sections[None]]
    if f"corner {CORNERS[check]}" not in header:
        raise ReportError(f"{source}: not a report of the {CORNERS[check]} corner")
    paths = parse_paths(need_section(sections, check, source), delay, source)
    worst = min(paths, key=lambda path: path.slack)

    # report_worst_slack covers every endpoint, the listed paths only the first ten
    summary = [line for _, line in need_section(sections, f"worst {check}", source) if line.strip()]
    pattern = re.compile(rf"^worst slack {delay} ({NUMBER})$")
    found = [pattern.match(line) for line in summary]
    if len(summary) != 1 or not found[0]:
        raise ReportError(f"{source}: unparsed worst {check} slack: {summary!r}")
    overall = float(found[0].group(1))
    if abs(overall - worst.slack) > 1e-3:
        raise ReportError(f"{source}: worst {check} slack {overall} is not the worst listed path's {worst.slack}")
    return worst


def parse_checks(lines, source):
    sections = split_sections(lines, source)

    listed = 0
    markers = None
    for number, line in need_section(sections, "drc", source):
        if line.startswith("violation type:"):
            listed += 1
        elif re.match(r"^\s+(srcs:|bbox = |comment:)", line) or not line.strip():
            continue
        elif match := re.match(r"^markers (\d+)$", line):
            markers = int(match.group(1))
        else:
            raise ReportError(f"{source}:{number}: unparsed line: {line!r}")
    if markers is None:
        raise ReportError(f"{source}: no marker count")
    if markers != listed:
        raise ReportError(f"{source}: {markers} markers but {listed} violations listed")

    figures = {}
    for number, line in need_section(sections, "logic", source):
        match = re.match(rf"^(cells|area_um2) ({NUMBER})$", line)
        if not match:
            raise ReportError(f"{source}:{number}: unparsed line: {line!r}")
        figures[match.group(1)] = match.group(2)
    for name in ("cells", "area_um2"):
        if name not in figures:
            raise ReportError(f"{source}: no {name}")
    cells = int(figures["cells"])
    area = float(figures["area_um2"])
    if cells <= 0 or area <= 0:
        raise ReportError(f"{source}: {cells} cells in {area} um2")
    return markers, cells, area


def measure(slow_report, fast_report, checks_report):
    setup = parse_timing(read_report(slow_report), "setup", slow_report)
    hold = parse_timing(read_report(fast_report), "hold", fast_report)
    violations, cells, area = parse_checks(read_report(checks_report), checks_report)
    return {
        "violations": violations,
        "setup": setup,
        "hold": hold,
        "cells": cells,
        "area_um2": area,
    }


def main(argv):
    if len(argv) != 4:
        print("usage: report.py SLOW_REPORT FAST_REPORT CHECKS_REPORT", file=sys.stderr)
        return 2
    try:
        figures = measure(*argv[1:])
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1

    setup = figures["setup"]
    hold = figures["hold"]
    print(f"worst setup path, slow corner: {setup.startpoint} to {setup.endpoint}", file=sys.stderr)
    print(f"worst hold path, fast corner: {hold.startpoint} to {hold.endpoint}", file=sys.stderr)
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {setup.slack:.4f}")
    print(f"hold_slack_ns = {hold.slack:.4f}")
    print(f"area_um2 = {figures['area_um2']:.3f}")
    print(f"cells = {figures['cells']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
