import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

from flow_report import ReportError, figures, main, slack_figures  # noqa: E402

RUN = ("ihp-sg13g2", "trim_ctrl", "base")
PLACES = {
    "flow_finish.rpt": ("reports", "6_finish.rpt"),
    "flow_drc_three.rpt": ("reports", "5_route_drc.rpt"),
    "flow_report.json": ("logs", "6_report.json"),
    "flow_route.json": ("logs", "5_2_route.json"),
    "flow_route.log": ("logs", "5_2_route.log"),
    "flow_report.log": ("logs", "6_report.log"),
    "flow_final.sdc": ("results", "6_final.sdc"),
}


def work_tree(tmp_path, leave_out=()):
    for case, (kind, name) in PLACES.items():
        if case in leave_out:
            continue
        folder = tmp_path.joinpath(kind, *RUN)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, folder / name)
    return tmp_path


def place(tmp_path, kind, name):
    return tmp_path.joinpath(kind, *RUN, name)


def test_known_run(tmp_path):
    found = figures(work_tree(tmp_path), *RUN[:2])
    # three DRC entries and two antenna nets
    assert found["violations"] == 5
    assert found["setup_slack_ns"] == pytest.approx(14.5831, abs=1e-6)
    assert found["hold_slack_ns"] == pytest.approx(0.176384, abs=1e-6)


def test_printed_figures(tmp_path, capsys):
    assert main([str(work_tree(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["violations = 5", "setup_slack_ns = 14.5831", "hold_slack_ns = 0.176384"]


def violated_report(first):
    """The finish report with a hold miss of -0.25 ns, placed first or last among the min paths."""
    text = (CASES / "flow_finish.rpt").read_text()
    text = text.replace("0.18   slack (MET)", "-0.25   slack (VIOLATED)")
    head, rest = text.split("Startpoint: done", 1)
    section_start = head.index("Startpoint: rst_n (input port clocked by clk)\nEndpoint: b[3]")
    removal = head[section_start:]
    violated, tail = ("Startpoint: done" + rest).split("\n\n\n\n", 1)
    if first:
        return head[:section_start] + violated + "\n\n\n" + removal + "\n" + tail
    return text


@pytest.mark.parametrize("first", [True, False])
def test_hold_miss_keeps_its_sign_in_either_order(first):
    metrics = {"finish__timing__setup__ws": 14.5831, "finish__timing__hold__ws": -0.2512}
    setup, hold = slack_figures(violated_report(first), metrics, "case")
    assert hold == pytest.approx(-0.2512)
    assert setup == pytest.approx(14.5831)


def test_text_and_metrics_must_agree():
    metrics = json.loads((CASES / "flow_report.json").read_text())
    metrics["finish__timing__hold__ws"] = 0.35
    with pytest.raises(ReportError, match="hold"):
        slack_figures((CASES / "flow_finish.rpt").read_text(), metrics, "case")


@pytest.mark.parametrize("case", sorted(PLACES))
def test_missing_report_fails(tmp_path, case):
    with pytest.raises(ReportError, match="no such report"):
        figures(work_tree(tmp_path, leave_out=[case]), *RUN[:2])


def test_missing_report_exits_non_zero(tmp_path, capsys):
    assert main([str(work_tree(tmp_path, leave_out=["flow_finish.rpt"]))]) == 1
    assert "=" not in capsys.readouterr().out


def test_garbled_metrics_fail(tmp_path):
    work = work_tree(tmp_path)
    place(work, "logs", "6_report.json").write_text('{"finish__timing__setup__ws": 14.58, "finish__')
    with pytest.raises(ReportError):
        figures(work, *RUN[:2])


def test_metric_that_is_not_a_number_fails(tmp_path):
    work = work_tree(tmp_path)
    place(work, "logs", "6_report.json").write_text('{"finish__timing__setup__ws": "14.58", "finish__timing__hold__ws": 0.18}')
    with pytest.raises(ReportError, match="setup"):
        figures(work, *RUN[:2])


def test_drc_count_must_match_metrics(tmp_path):
    work = work_tree(tmp_path)
    report = place(work, "reports", "5_route_drc.rpt")
    report.write_text("\n".join(report.read_text().splitlines()[:6]) + "\n")
    with pytest.raises(ReportError, match="DRC"):
        figures(work, *RUN[:2])


def test_truncated_finish_report_fails(tmp_path):
    work = work_tree(tmp_path)
    report = place(work, "reports", "6_finish.rpt")
    report.write_text(report.read_text().split("finish report_worst_slack")[0])
    with pytest.raises(ReportError, match="worst slack"):
        figures(work, *RUN[:2])


def test_one_corner_only_fails(tmp_path):
    work = work_tree(tmp_path)
    log = place(work, "logs", "6_report.log")
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "-corner fast" not in line))
    with pytest.raises(ReportError, match="fast"):
        figures(work, *RUN[:2])


def test_missing_derate_fails(tmp_path):
    work = work_tree(tmp_path)
    place(work, "results", "6_final.sdc").write_text("set_timing_derate -early 0.9500\n")
    with pytest.raises(ReportError, match="late"):
        figures(work, *RUN[:2])
