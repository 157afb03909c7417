# ----------------------------------------------------------------------------
# test_flow.py   known-answer tests of the flow's report reader
# ----------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import flow  # noqa: E402


def write_logs(folder, route="flow_route.json", slow="flow_sta_slow.log", fast="flow_sta_fast.log"):
    folder.mkdir(parents=True, exist_ok=True)
    for case, name in ((route, "5_2_route.json"), (slow, "sta_slow.log"), (fast, "sta_fast.log")):
        if case:
            shutil.copy(CASES / case, folder / name)
    return folder


def test_known_slacks_and_counts(tmp_path):
    result = flow.figures(write_logs(tmp_path))
    assert result["setup_slack_slow_ns"] == 746.3676
    assert result["hold_slack_slow_ns"] == 0.5055
    assert result["setup_slack_fast_ns"] == 748.9199
    assert result["hold_slack_fast_ns"] == -0.125
    assert result["drc_violations"] == 3
    assert result["antenna_violations"] == 2
    assert result["unrouted_nets"] == 1
    assert result["violations"] == 6


@pytest.mark.parametrize("logs", [
    {"route": None},
    {"slow": None},
    {"fast": None},
    {"route": "flow_route_unfinished.json"},
    {"route": "flow_sta_slow.log"},
    {"slow": "flow_sta_cut.log"},
    {"fast": "flow_sta_unconstrained.log"},
])
def test_a_missing_or_garbled_report_fails(tmp_path, logs):
    with pytest.raises(flow.FlowError):
        flow.figures(write_logs(tmp_path, **logs))


def test_a_report_read_twice_fails(tmp_path):
    logs = write_logs(tmp_path)
    text = (logs / "sta_slow.log").read_text()
    (logs / "sta_slow.log").write_text(text + text)
    with pytest.raises(flow.FlowError):
        flow.figures(logs)


def test_a_garbled_report_prints_no_figure(tmp_path, monkeypatch, capsys):
    def fake_flow(work):
        write_logs(work / "logs" / flow.DESIGN, slow="flow_sta_cut.log")
    monkeypatch.setattr(flow, "run_flow", fake_flow)
    assert flow.main(["flow.py", str(tmp_path / "work")]) == 1
    assert " = " not in capsys.readouterr().out


def test_a_failed_flow_exits_non_zero(tmp_path, monkeypatch, capsys):
    def failed_flow(work):
        raise flow.FlowError("finish failed with status 2")
    monkeypatch.setattr(flow, "run_flow", failed_flow)
    assert flow.main(["flow.py", str(tmp_path / "work")]) == 1
    assert capsys.readouterr().out == ""


def test_a_used_work_folder_is_refused(tmp_path):
    (tmp_path / "kept.txt").write_text("not the flow's\n")
    with pytest.raises(flow.FlowError):
        flow.run_flow(tmp_path)
    assert (tmp_path / "kept.txt").exists()
