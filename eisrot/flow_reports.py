import json
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

TIME_SCALE_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
POWER_SCALE_MW = {"watts": 1e3, "w": 1e3, "mw": 1.0, "uw": 1e-3, "nw": 1e-6}


def time_unit_ns(text):
    """Size of one reported time unit in ns, from report_units."""
    found = re.findall(r"^\s*time\s+(\d*)\s*(fs|ps|ns|us)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} time unit lines, expected 1")
    multiplier, unit = found[0]
    return float(multiplier or 1) * TIME_SCALE_NS[unit]


def check_setup_findings(text):
    """Lines that check_setup printed between the report script's marks; none when every path is timed."""
    found = re.findall(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if len(found) != 1:
        raise ValueError(f"{len(found)} check_setup sections, expected 1")
    return [line.strip() for line in found[0].splitlines() if line.strip()]


def path_slacks(text):
    """Every reported path's slack as (corner, 'max' or 'min', slack) in the report's time unit."""
    paths = []
    kind = corner = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("Startpoint:"):
            kind = corner = None
            continue
        match = re.fullmatch(r"Path Type:\s*(\S+)\s*", line)
        if match:
            kind = match.group(1)
            if kind not in ("max", "min"):
                raise ValueError(f"line {number}: path type {kind!r}")
            continue
        match = re.fullmatch(r"Corner:\s*(\S+)\s*", line)
        if match:
            corner = match.group(1)
            continue
        if "slack (" not in line:
            continue
        match = re.fullmatch(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*", line)
        if not match:
            raise ValueError(f"line {number}: unread slack line {line.strip()!r}")
        slack = float(match.group(1))
        if (slack < 0) != (match.group(2) == "VIOLATED"):
            raise ValueError(f"line {number}: slack {slack} marked {match.group(2)}")
        if kind is None or corner is None:
            raise ValueError(f"line {number}: slack with no path type or corner above it")
        paths.append((corner, kind, slack))
        kind = corner = None
    return paths


def worst_slacks(text, corners=("slow", "fast")):
    """Worst setup and hold slack in ns over the corners, and each corner's own."""
    scale = time_unit_ns(text)
    worst = {}
    for corner, kind, slack in path_slacks(text):
        key = (corner, kind)
        worst[key] = min(worst.get(key, slack), slack)
    for corner in corners:
        for kind in ("max", "min"):
            if (corner, kind) not in worst:
                raise ValueError(f"no {kind} path at corner {corner}")
    by_corner = {key: value * scale for key, value in worst.items() if key[0] in corners}
    setup = min(by_corner[(corner, "max")] for corner in corners)
    hold = min(by_corner[(corner, "min")] for corner in corners)
    return setup, hold, by_corner


def total_power_mw(text):
    """Total power from report_power, in mW."""
    headers = re.findall(r"^\s*Power\s+Power\s+Power\s+Power\s+\((\w+)\)\s*$", text, re.MULTILINE)
    if len(headers) != 1:
        raise ValueError(f"{len(headers)} power table headers, expected 1")
    unit = headers[0].lower()
    if unit not in POWER_SCALE_MW:
        raise ValueError(f"power unit {headers[0]!r}")
    totals = [line for line in text.splitlines() if re.match(r"Total\s", line)]
    if len(totals) != 1:
        raise ValueError(f"{len(totals)} Total lines, expected 1")
    match = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*",
                         totals[0])
    if not match:
        raise ValueError(f"unread Total line {totals[0].strip()!r}")
    internal, switching, leakage, total = (float(value) for value in match.groups())
    if total < 0 or abs(internal + switching + leakage - total) > 0.01 * abs(total) + 1e-12:
        raise ValueError(f"power parts {internal}, {switching}, {leakage} do not add up to {total}")
    return total * POWER_SCALE_MW[unit]


def route_violations(drc_report, route_log):
    """Violations left by the detailed router: its marker report, checked against its log."""
    markers = 0
    for number, line in enumerate(drc_report.splitlines(), 1):
        if line.startswith("violation type:"):
            if not re.fullmatch(r"violation type:\s*\S.*", line):
                raise ValueError(f"line {number}: violation with no type")
            markers += 1
    counts = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", route_log, re.MULTILINE)
    if not counts:
        raise ValueError("no violation count in the router's log")
    if not counts[-1].isdigit():
        raise ValueError(f"unread violation count {counts[-1]!r}")
    logged = int(counts[-1])
    if logged != markers:
        raise ValueError(f"router's log ends on {logged} violations, its report has {markers}")
    return markers


def design_area(text):
    """Standard-cell area in um^2 and utilization in percent, from report_design_area."""
    found = re.findall(rf"^Design area\s+({NUMBER})\s+um\^2\s+({NUMBER})% utilization\.\s*$", text,
                       re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} design area lines, expected 1")
    area, utilization = found[0]
    return float(area), float(utilization)


def cell_count(metrics):
    """Standard cells of the finished design, fill cells aside, from the flow's final metrics."""
    value = json.loads(metrics).get("finish__design__instance__count__stdcell")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ValueError(f"standard-cell count {value!r}")
    return value
