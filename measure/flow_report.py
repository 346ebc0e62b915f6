import argparse
import math
import re
import sys
from pathlib import Path

DESIGN = "adc_controller"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
RULE = re.compile(r"^(=+|-+)$")


class FlowReportError(ValueError):
    pass


def sections(text):
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if lines[index].startswith("=====") and index + 2 < len(lines) and lines[index + 2].startswith("-----"):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not lines[index].startswith("====="):
                body.append(lines[index])
                index += 1
            if title in found:
                raise FlowReportError(f"section '{title}' appears twice")
            found[title] = body
        else:
            index += 1
    return found


def section(found, title):
    if title not in found:
        raise FlowReportError(f"no section '{title}'")
    return found[title]


def drc_violations(text):
    count = 0
    expect = None
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            if expect is not None:
                raise FlowReportError(f"violation without {expect}: {stripped}")
            count += 1
            expect = "srcs"
        elif stripped.startswith("srcs:") and expect == "srcs":
            expect = "bbox"
        elif re.match(r"bbox = .* on Layer \S+$", stripped) and expect == "bbox":
            expect = None
        else:
            raise FlowReportError(f"unexpected line in the DRC report: {stripped}")
    if expect is not None:
        raise FlowReportError(f"last violation has no {expect}")
    return count


def route_log_violations(text):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowReportError("the route log has no violation count")
    return int(counts[-1])


def group_slacks(body, title):
    slacks = {}
    header = False
    for line in body:
        stripped = line.strip()
        if not stripped or RULE.match(stripped):
            continue
        if re.match(r"^Group\s+Slack$", stripped):
            header = True
            continue
        match = re.match(rf"^(\S+)\s+({NUMBER})$", stripped)
        if not header or not match:
            raise FlowReportError(f"unexpected line in '{title}': {stripped}")
        slacks[match.group(1)] = float(match.group(2))
    if not slacks:
        raise FlowReportError(f"no path group in '{title}'")
    return slacks


def corner_slacks(text, corners=CORNERS):
    found = sections(text)
    slacks = {}
    for corner in corners:
        slacks[corner] = {
            check: min(group_slacks(section(found, f"{corner} {check}"), f"{corner} {check}").values())
            for check in ("setup", "hold")
        }
    return slacks


def unrouted_nets(text):
    body = section(sections(text), "unrouted nets")
    counts = [re.match(r"^unrouted nets (\d+)$", line.strip()) for line in body if line.strip()]
    if len(counts) != 1 or counts[0] is None:
        raise FlowReportError("the unrouted net count can't be read")
    return int(counts[0].group(1))


def power_watts(text, corner):
    body = section(sections(text), "finish report_power")
    current = None
    totals = {}
    for line in body:
        stripped = line.strip()
        match = re.match(r"^Corner: (\S+)$", stripped)
        if match:
            current = match.group(1)
            continue
        if stripped.startswith("Total") and current is not None:
            values = re.findall(NUMBER, stripped)
            if not re.match(rf"^Total(\s+{NUMBER}){{4}}\s+{NUMBER}%$", stripped):
                raise FlowReportError(f"unexpected total row at corner {current}: {stripped}")
            internal, switching, leakage, total = (float(value) for value in values[:4])
            if not math.isclose(internal + switching + leakage, total, rel_tol=0.01, abs_tol=1e-12):
                raise FlowReportError(f"the power parts at corner {current} don't add up to {total}")
            if current in totals:
                raise FlowReportError(f"two power totals at corner {current}")
            totals[current] = total
    if corner not in totals:
        raise FlowReportError(f"no power total at corner {corner}")
    if totals[corner] <= 0:
        raise FlowReportError(f"power at corner {corner} is not positive")
    return totals[corner]


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"can't read {path}: {error.strerror}") from error


def figures(work, corners=CORNERS):
    work = Path(work)
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    drc = drc_violations(read(reports / "5_route_drc.rpt"))
    logged = route_log_violations(read(logs / "5_2_route.log"))
    if drc != logged:
        raise FlowReportError(f"the DRC report holds {drc} violations but the route log counts {logged}")

    closing = read(reports / "6_corners.rpt")
    slacks = corner_slacks(closing, corners)

    return {
        "violations": drc + unrouted_nets(closing),
        "setup_slack_ns": min(slack["setup"] for slack in slacks.values()),
        "hold_slack_ns": min(slack["hold"] for slack in slacks.values()),
        "power_mw": 1e3 * max(power_watts(read(reports / "6_finish.rpt"), corner) for corner in corners),
    }


def format_figures(values):
    return [
        f"violations = {values['violations']:d}",
        f"setup_slack_ns = {values['setup_slack_ns']:.4f}",
        f"hold_slack_ns = {values['hold_slack_ns']:.4f}",
        f"power_mw = {values['power_mw']:.4g}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the controller's OpenROAD flow run")
    parser.add_argument("work", help="the flow's WORK_HOME")
    arguments = parser.parse_args(argv)
    try:
        values = figures(arguments.work)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(format_figures(values)))
    print("flow_report: power_mw is the higher total of the two corners", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
