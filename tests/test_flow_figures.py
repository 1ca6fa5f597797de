import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_figures  # noqa: E402

STAGES = Path("ihp-sg13g2") / "rajca_ctrl" / "base"

CORNER_LOG = (
    "read_liberty -corner slow /kit/lib/sg13g2_stdcell_slow_1p08V_125C.lib\n"
    "read_liberty -corner fast /kit/lib/sg13g2_stdcell_fast_1p32V_m40C.lib\n"
)
SDC = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"


def run_folder(tmp_path, route=None, final=None, log=CORNER_LOG, sdc=SDC):
    logs = tmp_path / "logs" / STAGES
    results = tmp_path / "results" / STAGES
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    if route is None:
        route = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    if final is None:
        final = {"finish__timing__setup__ws": 63.25, "finish__timing__hold__ws": -0.125}
    for name, table in (("5_2_route.json", route), ("6_report.json", final)):
        text = table if isinstance(table, str) else json.dumps(table)
        (logs / name).write_text(text)
    (logs / "6_report.log").write_text(log)
    (results / "6_final.sdc").write_text(sdc)
    return tmp_path


def test_known_run(tmp_path):
    values = flow_figures.figures(run_folder(tmp_path))
    assert values == {"violations": 5, "setup_slack_ns": 63.25, "hold_slack_ns": -0.125}


def test_printed_as_figures(tmp_path, capsys):
    assert flow_figures.main(["flow_figures.py", str(run_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["violations = 5", "setup_slack_ns = 63.25", "hold_slack_ns = -0.125"]


def test_missing_report_fails(tmp_path, capsys):
    work = run_folder(tmp_path)
    (work / "logs" / STAGES / "6_report.json").unlink()
    assert flow_figures.main(["flow_figures.py", str(work)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("final", [
    "{\"finish__timing__setup__ws\": 1.0, ",
    {"finish__timing__setup__ws": 1.0},
    {"finish__timing__setup__ws": "1.0", "finish__timing__hold__ws": 0.5},
    {"finish__timing__setup__ws": 1e30, "finish__timing__hold__ws": 0.5},
])
def test_garbled_timing_fails(tmp_path, final):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(run_folder(tmp_path, final=final))


@pytest.mark.parametrize("route", [
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 0.5, "detailedroute__antenna__violating__nets": 0},
])
def test_garbled_counts_fail(tmp_path, route):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(run_folder(tmp_path, route=route))


def test_one_corner_fails(tmp_path):
    with pytest.raises(flow_figures.ReportError, match="fast"):
        flow_figures.figures(run_folder(tmp_path, log=CORNER_LOG.splitlines()[0] + "\n"))


@pytest.mark.parametrize("sdc", [
    "",
    "set_timing_derate -early 0.9800\nset_timing_derate -late 1.0200\n",
    "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n",
])
def test_missing_derate_fails(tmp_path, sdc):
    with pytest.raises(flow_figures.ReportError, match="derate"):
        flow_figures.figures(run_folder(tmp_path, sdc=sdc))
