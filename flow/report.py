import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
STA_FIELDS = {
    "setup_slack_ns": float,
    "hold_slack_ns": float,
    "max_slew_violations": int,
    "max_capacitance_violations": int,
    "max_fanout_violations": int,
    "constraint_warnings": int,
}
ROUTE_METRICS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)
# OpenSTA reports an unconstrained design as a slack of about 1e30
LARGEST_SLACK_NS = 1e6


class ReportError(Exception):
    pass


def parse_sta(text, corner):
    values = {}
    seen_corner = None
    for line in text.splitlines():
        match = re.fullmatch(r"seq_sta (\S+) (\S+)", line.strip())
        if not match:
            continue
        key, value = match.groups()
        if key == "corner":
            seen_corner = value
            continue
        if key not in STA_FIELDS:
            raise ReportError(f"unknown sta field {key}")
        if key in values:
            raise ReportError(f"sta field {key} printed twice")
        try:
            values[key] = STA_FIELDS[key](value)
        except ValueError:
            raise ReportError(f"sta field {key} is not a number: {value}") from None
    if seen_corner != corner:
        raise ReportError(f"sta log is for corner {seen_corner}, expected {corner}")
    missing = set(STA_FIELDS) - set(values)
    if missing:
        raise ReportError(f"sta log lacks {', '.join(sorted(missing))}")
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if not math.isfinite(values[key]) or abs(values[key]) > LARGEST_SLACK_NS:
            raise ReportError(f"{key} at {corner} is {values[key]}: no constrained path")
    for key, kind in STA_FIELDS.items():
        if kind is int and values[key] < 0:
            raise ReportError(f"{key} is negative")
    return values


def parse_route_metrics(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics unreadable: {error}") from None
    counts = {}
    for key in ROUTE_METRICS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"route metric {key} missing or not a count: {value!r}")
        counts[key] = value
    return counts


def count_drc_items(text):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"drc database unreadable: {error}") from None
    if root.tag != "report-database":
        raise ReportError(f"drc database has root {root.tag}")
    items = root.find("items")
    if items is None:
        raise ReportError("drc database has no items list")
    return len(items.findall("item"))


def summarize(sta, route, drc_items):
    violations = sum(route.values()) + drc_items
    for corner in CORNERS:
        violations += sum(value for key, value in sta[corner].items() if isinstance(value, int))
    slack = {corner: min(sta[corner]["setup_slack_ns"], sta[corner]["hold_slack_ns"]) for corner in CORNERS}
    return violations, slack


def main(work):
    work = Path(work)
    logs = work / "logs/sky130hd/seq/base"
    reports = work / "reports/sky130hd/seq/base"
    try:
        sta = {corner: parse_sta(read(work / f"sta_{corner}.log"), corner) for corner in CORNERS}
        route = parse_route_metrics(read(logs / "5_2_route.json"))
        drc_items = count_drc_items(read(reports / "6_drc.lyrdb"))
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    violations, slack = summarize(sta, route, drc_items)

    print(f"flow: routing drc {route[ROUTE_METRICS[0]]}, antenna nets {route[ROUTE_METRICS[1]]}, "
          f"antenna pins {route[ROUTE_METRICS[2]]}, klayout drc {drc_items}")
    for corner in CORNERS:
        values = sta[corner]
        print(f"flow: {corner} setup {values['setup_slack_ns']:.3f} ns, hold {values['hold_slack_ns']:.3f} ns, "
              f"slew {values['max_slew_violations']}, capacitance {values['max_capacitance_violations']}, "
              f"fanout {values['max_fanout_violations']}, constraint warnings {values['constraint_warnings']}")
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    return 0


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: report.py WORK_FOLDER")
    sys.exit(main(sys.argv[1]))
