# ----------------------------------------------------------------------------
# flow_reports.py   Figures from the reports of an ORFS run
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path


class ReportError(RuntimeError):
    """A report of the flow is missing, incomplete or unreadable."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"empty report {path}")
    return text


def read_metrics(path):
    text = read_text(path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"garbled metrics {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"garbled metrics {path}: not an object")
    return metrics


def metric(metrics, key, source="metrics"):
    if key not in metrics:
        raise ReportError(f"{source} lack {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{source}: {key} is {value!r}, not a number")
    return value


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def routing_violations(route_metrics, routing_report):
    """Detailed-route DRC violations and unrouted signal nets, after the flow."""
    drc = metric(route_metrics, "detailedroute__route__drc_errors", "route metrics")
    counts = {}
    for line in routing_report.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("signal_nets", "unrouted_nets") and fields[1].isdigit():
            counts[fields[0]] = int(fields[1])
        elif line.strip():
            raise ReportError(f"routing report line unread: {line!r}")
    if set(counts) != {"signal_nets", "unrouted_nets"}:
        raise ReportError(f"routing report gives {sorted(counts)}, not signal_nets and unrouted_nets")
    if not counts["signal_nets"]:
        raise ReportError("routing report counts no signal net")
    if drc < 0:
        raise ReportError(f"negative DRC count {drc}")
    return int(drc), counts["unrouted_nets"]


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

SDC_UNIT_S = 1e-12
CHECKS = ("setup", "hold")


def slack_rows(report_text, corners):
    """Rows (check, corner, clock, slack in ps, endpoint) of the final slack report.

    Every check must appear at every corner, so a corner that the final
    session left out is an error and never a pass.
    """
    rows = []
    for number, line in enumerate(report_text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 5 or fields[0] not in CHECKS:
            raise ReportError(f"slack report line {number} unread: {line!r}")
        check, corner, clock, slack, endpoint = fields
        try:
            value = float(slack)
        except ValueError:
            raise ReportError(f"slack report line {number}: slack {slack!r}") from None
        rows.append((check, corner, clock, value, endpoint))
    for check in CHECKS:
        for corner in corners:
            if not any(row[0] == check and row[1] == corner for row in rows):
                raise ReportError(f"slack report has no {check} row at the {corner} corner")
    stray = {row[1] for row in rows} - set(corners)
    if stray:
        raise ReportError(f"slack report names corners {sorted(stray)} outside {sorted(corners)}")
    return rows


def worst_slacks_ns(rows):
    """Worst setup and hold slack over every row, in ns."""
    worst = {}
    for check in CHECKS:
        worst[check] = min(row[3] for row in rows if row[0] == check) * SDC_UNIT_S * 1e9
    return worst["setup"], worst["hold"]


def clock_misses(rows):
    """Worst negative row of each check and clock: (check, clock, slack in ns, corner, endpoint)."""
    worst = {}
    for check, corner, clock, slack, endpoint in rows:
        key = (check, clock)
        if slack < 0 and (key not in worst or slack < worst[key][0]):
            worst[key] = (slack, corner, endpoint)
    return [(check, clock, slack * SDC_UNIT_S * 1e9, corner, endpoint)
            for (check, clock), (slack, corner, endpoint) in sorted(worst.items())]


def agrees_with_metrics(rows, final_metrics, tolerance_ps=1.0):
    """The flow's own worst slacks must match the report's, or one of them is misread."""
    for check in CHECKS:
        mine = min(row[3] for row in rows if row[0] == check)
        flows = metric(final_metrics, f"finish__timing__{check}__ws", "final metrics")
        if abs(mine - flows) > tolerance_ps:
            raise ReportError(f"worst {check} slack {mine:.3f} ps in the slack report, "
                              f"{flows:.3f} ps in the flow's metrics")


def corners_read(log_text):
    """Corners whose Liberty the final session read."""
    return set(re.findall(r"^read_liberty -corner (\S+) ", log_text, re.MULTILINE))


def derates(sdc_text):
    """The {early, late} timing derates set in an SDC."""
    found = {}
    for side, value in re.findall(r"^set_timing_derate\s+-(early|late)\s+([0-9.]+)\s*$", sdc_text, re.MULTILINE):
        found[side] = float(value)
    return found


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def total_power_mw(report_text):
    """Total power from OpenSTA's report_power, in mW."""
    if not re.search(r"Power \(Watts\)", report_text):
        raise ReportError("power report has no column in Watts")
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", report_text, re.MULTILINE)
    if not match:
        raise ReportError("power report has no Total row")
    try:
        internal, switching, leakage, total = (float(value) for value in match.groups())
    except ValueError:
        raise ReportError(f"garbled Total row: {match.group(0)}") from None
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise ReportError(f"Total row does not add up: {match.group(0)}")
    return total * 1e3
