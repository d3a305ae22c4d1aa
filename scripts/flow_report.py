import argparse
import json
import re
import sys
from pathlib import Path

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)", re.MULTILINE)
WORST_SETUP = re.compile(rf"^worst slack max ({NUMBER})\s*$", re.MULTILINE)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")
# The two-decimal text report and the metrics must agree within its rounding
ROUNDING_NS = 0.006


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def metric(metrics, key, path):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ReportError(f"{path}: no number under {key}")
    return value


def load_metrics(path):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def sections(text):
    """{title: body} of a stage report, whose sections open with a row of '=' and a title line."""
    found = {}
    parts = re.split(r"^={20,}\n", text, flags=re.MULTILINE)
    for part in parts[1:]:
        title, _, body = part.partition("\n")
        body = re.sub(r"^-{20,}\n", "", body, count=1, flags=re.MULTILINE)
        found[title.strip()] = body
    return found


def slack_figures(report_text, metrics, path):
    """Worst setup and hold slack in ns, at whichever of the flow's corners is worse."""
    parts = sections(report_text)
    worst = WORST_SETUP.findall(parts.get("finish report_worst_slack", ""))
    hold_slacks = SLACK_LINE.findall(parts.get("finish report_checks -path_delay min", ""))
    if len(worst) != 1:
        raise ReportError(f"{path}: no single 'worst slack max' line in its report_worst_slack section")
    if not hold_slacks:
        raise ReportError(f"{path}: no slack in its report_checks -path_delay min section")
    setup = metric(metrics, "finish__timing__setup__ws", path)
    hold = metric(metrics, "finish__timing__hold__ws", path)
    if abs(float(worst[0]) - setup) > ROUNDING_NS:
        raise ReportError(f"{path}: worst setup slack {worst[0]} ns against {setup} ns in the metrics")
    if abs(min(map(float, hold_slacks)) - hold) > ROUNDING_NS:
        raise ReportError(f"{path}: worst hold slack {min(map(float, hold_slacks))} ns against {hold} ns in the metrics")
    return setup, hold


def route_violations(drc_text, route_log, metrics, path):
    """DRC entries left by the detailed router plus nets that break the antenna rule after it."""
    drc = len(DRC_ENTRY.findall(drc_text))
    if drc != metric(metrics, "detailedroute__route__drc_errors", path):
        raise ReportError(f"{path}: {drc} DRC entries in the report against "
                          f"{metrics['detailedroute__route__drc_errors']} in the metrics")
    antenna_lines = ANTENNA_NETS.findall(route_log)
    if not antenna_lines:
        raise ReportError(f"{path}: the route log holds no antenna check")
    antenna = metric(metrics, "detailedroute__antenna__violating__nets", path)
    if int(antenna_lines[-1]) != antenna:
        raise ReportError(f"{path}: {antenna_lines[-1]} antenna nets in the log against {antenna} in the metrics")
    return drc + antenna


def check_setup(report_log, final_sdc, path):
    """The figures stand for the slow and fast corners with a 5 % derate only if the flow read both."""
    for corner in ("slow", "fast"):
        if not re.search(rf"read_liberty -corner {corner} ", report_log):
            raise ReportError(f"{path}: the final report read no Liberty for the {corner} corner")
    for edge, factor in (("early", 0.95), ("late", 1.05)):
        found = re.findall(rf"^set_timing_derate -{edge} ({NUMBER})\s*$", final_sdc, re.MULTILINE)
        if not found or abs(float(found[-1]) - factor) > 1e-6:
            raise ReportError(f"{path}: the final SDC holds no {edge} derate of {factor}")


def figures(work, platform, design, variant="base"):
    reports = work / "reports" / platform / design / variant
    logs = work / "logs" / platform / design / variant
    results = work / "results" / platform / design / variant
    check_setup(read(logs / "6_report.log"), read(results / "6_final.sdc"), work)
    violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"),
                                  load_metrics(logs / "5_2_route.json"), reports / "5_route_drc.rpt")
    setup, hold = slack_figures(read(reports / "6_finish.rpt"), load_metrics(logs / "6_report.json"),
                                reports / "6_finish.rpt")
    return {"violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints route violations and worst slacks from an ORFS run's reports.")
    parser.add_argument("work", type=Path, help="the run's WORK_HOME")
    parser.add_argument("--platform", default="ihp-sg13g2")
    parser.add_argument("--design", default="trim_ctrl")
    args = parser.parse_args(argv)
    try:
        found = figures(args.work, args.platform, args.design)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
