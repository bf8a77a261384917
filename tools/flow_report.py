"""Figures of bench flow: the routed sequencer's violations, its worst slack at
the slow and the fast corner (5% derate, flow/flow_sta.tcl) and its power at
typical (flow/flow_power.tcl), read from the reports that flow/run.sh leaves
in its work folder. A report that is missing, or a line that can't be read,
is an error (FlowReportError), never a zero."""
import json
import math
import pathlib
import re
import sys
import xml.etree.ElementTree as ET

RESULT = "results/ihp-sg13g2/sar_seq/base"
LOGS = "logs/ihp-sg13g2/sar_seq/base"
REPORTS = "reports/ihp-sg13g2/sar_seq/base"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowReportError(Exception):
    """A report is missing or can't be read."""


def _read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def _one(text, pattern, name, where):
    """The number in the single line of text that matches pattern (its group 1)."""
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise FlowReportError(f"{where}: {len(found)} lines of {name}, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowReportError(f"{where}: {name} '{found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{where}: {name} '{found[0]}' is not finite")
    return value


def worst_slack(text, where="sta report"):
    """Worst of the setup and the hold slack (ns) in one corner's report
    (OpenSTA's report_worst_slack -max and -min), with both values."""
    if re.search(r"(?m)^(\[ERROR|Error)", text):
        raise FlowReportError(f"{where}: the timing run printed an error")
    setup = _one(text, r"(?m)^worst slack max (\S+)\s*$", "worst slack max", where)
    hold = _one(text, r"(?m)^worst slack min (\S+)\s*$", "worst slack min", where)
    return min(setup, hold), setup, hold


def design_rule_misses(text, where="sta report"):
    """Pins over a max slew, capacitance or fanout limit at one corner
    (report_check_types -violators): the rows that end in (VIOLATED) and are
    not a path's slack. The section's own title must be there."""
    if not re.search(r"(?m)^max (slew|capacitance|fanout)\s*$", text) and "VIOLATED" in text.replace("slack (VIOLATED)", ""):
        raise FlowReportError(f"{where}: violators without their section")
    return sum(1 for line in text.splitlines()
               if line.rstrip().endswith("(VIOLATED)") and "slack" not in line)


def drc_items(text, where="6_drc.lyrdb"):
    """Items of a KLayout report database: a list of (rule, description), from
    a report of the kit's deck on cell sar_seq."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as exc:
        raise FlowReportError(f"{where}: not a report database ({exc})") from None
    if root.tag != "report-database" or root.findtext("top-cell") != "sar_seq":
        raise FlowReportError(f"{where}: not a report database on cell sar_seq")
    if root.find("items") is None or root.find("categories") is None:
        raise FlowReportError(f"{where}: no items or categories")
    about = {}
    stack = [root.find("categories")]
    while stack:
        for cat in stack.pop().findall("category"):
            about[cat.findtext("name", "")] = cat.findtext("description", "")
            if cat.find("categories") is not None:
                stack.append(cat.find("categories"))
    if not about:
        raise FlowReportError(f"{where}: the deck's rules are missing")
    items = []
    for item in root.find("items").findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in about:
            raise FlowReportError(f"{where}: an item of unknown rule '{rule}'")
        items.append((rule, about[rule]))
    return items


def violations(folder):
    """Routing and DRC violations of the routed design: the detailed router's
    DRC errors and antenna-violating nets (its metrics, 5_2_route.json) and
    the items of KLayout's run of the kit's deck on the final GDS
    (6_drc.lyrdb, which must agree with the flow's 6_drc_count.rpt). Returns
    the total and the parts, with the KLayout items of density and coverage
    rules also counted apart (they are in the total)."""
    folder = pathlib.Path(folder)
    where = folder / LOGS / "5_2_route.json"
    try:
        metrics = json.loads(_read(where))
    except json.JSONDecodeError as exc:
        raise FlowReportError(f"{where}: not JSON ({exc})") from None
    parts = {}
    for key, name in (("detailedroute__route__drc_errors", "route_drc"),
                      ("detailedroute__antenna__violating__nets", "antenna_nets")):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowReportError(f"{where}: {key} is {value!r}, not a count")
        parts[name] = value
    items = drc_items(_read(folder / REPORTS / "6_drc.lyrdb"))
    where = folder / REPORTS / "6_drc_count.rpt"
    text = _read(where).strip()
    if not re.fullmatch(r"\d+", text):
        raise FlowReportError(f"{where}: '{text[:40]}' is not a count")
    if int(text) != len(items):
        raise FlowReportError(f"{where}: {text} against {len(items)} items in 6_drc.lyrdb")
    parts["klayout_drc"] = len(items)
    total = sum(parts.values())
    parts["klayout_density"] = sum(bool(re.search(r"density|coverage", about, re.I)) for _, about in items)
    return total, parts


def power_uw(text, where="power report"):
    """Total power (uW) from OpenSTA's report_power: the Total row, in watts."""
    if re.search(r"(?m)^(\[ERROR|Error)", text):
        raise FlowReportError(f"{where}: the power run printed an error")
    rows = re.findall(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\b", text)
    if len(rows) != 1:
        raise FlowReportError(f"{where}: {len(rows)} Total rows, one expected")
    internal, switching, leakage, total = map(float, rows[0])
    if not math.isclose(internal + switching + leakage, total, rel_tol=0.02, abs_tol=1e-12):
        raise FlowReportError(f"{where}: the Total row's parts don't add up")
    if total <= 0:
        raise FlowReportError(f"{where}: total power {total} W is not positive")
    return total * 1e6


def annotated(text, where="power report"):
    """Pins that the VCD annotated, from report_activity_annotation; every
    pin must be (the netlist's VCD), or the power is partly a guess."""
    vcd = re.findall(r"(?m)^vcd\s+(\d+)\s*$", text)
    left = re.findall(r"(?m)^unannotated\s+(\d+)\s*$", text)
    if len(vcd) != 1 or len(left) != 1:
        raise FlowReportError(f"{where}: no activity annotation summary")
    if int(vcd[0]) == 0 or int(left[0]) != 0:
        raise FlowReportError(f"{where}: {vcd[0]} pins annotated from the VCD, {left[0]} not")
    return int(vcd[0])


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m tools.flow_report WORKDIR")
    folder = pathlib.Path(argv[1])
    try:
        total, parts = violations(folder)
        slow_text = _read(folder / "flow_sta_slow.rpt")
        fast_text = _read(folder / "flow_sta_fast.rpt")
        slow = worst_slack(slow_text, "flow_sta_slow.rpt")
        fast = worst_slack(fast_text, "flow_sta_fast.rpt")
        drv = (design_rule_misses(slow_text, "flow_sta_slow.rpt"), design_rule_misses(fast_text, "flow_sta_fast.rpt"))
        power_text = _read(folder / "flow_power.rpt")
        power = power_uw(power_text, "flow_power.rpt")
        pins = annotated(power_text, "flow_power.rpt")
    except FlowReportError as exc:
        sys.exit(f"flow_report: {exc}")
    print(f"violations = {total}")
    for name, value in parts.items():
        print(f"violations_{name} = {value}")
    print(f"slack_slow_ns = {slow[0]:.4f}")
    print(f"setup_slow_ns = {slow[1]:.4f}")
    print(f"hold_slow_ns = {slow[2]:.4f}")
    print(f"slack_fast_ns = {fast[0]:.4f}")
    print(f"setup_fast_ns = {fast[1]:.4f}")
    print(f"hold_fast_ns = {fast[2]:.4f}")
    # slew, capacitance and fanout limits: printed, not part of violations
    print(f"drv_slow = {drv[0]}")
    print(f"drv_fast = {drv[1]}")
    print(f"power_uw = {power:.3f}")
    print(f"power_pins_annotated = {pins}")


if __name__ == "__main__":
    main(sys.argv)
