import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "sar_flow", Path(__file__).parent.parent / "benches" / "sar_flow.py")
sar_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sar_flow)
FlowError = sar_flow.FlowError

CASES = Path(__file__).parent / "cases"


def write_json(tmp_path, name, metrics):
    path = tmp_path / name
    path.write_text(json.dumps(metrics))
    return path


# slacks

def test_slacks_from_the_finish_report():
    # the total negative slacks and fmax beside them must not be taken
    assert sar_flow.read_slacks(CASES / "sar_flow_report.json") == (13.6718, 0.271661)


def test_negative_slacks_pass_through_in_order(tmp_path):
    path = write_json(tmp_path, "6_report.json", {
        "finish__timing__setup__ws": -0.02, "finish__timing__hold__ws": -0.5})
    assert sar_flow.read_slacks(path) == (-0.02, -0.5)


def test_missing_slack_fails(tmp_path):
    metrics = json.loads((CASES / "sar_flow_report.json").read_text())
    del metrics["finish__timing__hold__ws"]
    with pytest.raises(FlowError, match="hold__ws"):
        sar_flow.read_slacks(write_json(tmp_path, "6_report.json", metrics))


@pytest.mark.parametrize("value", ["13.7", None, True, float("inf")])
def test_slack_that_is_not_a_number_fails(tmp_path, value):
    path = write_json(tmp_path, "6_report.json", {
        "finish__timing__setup__ws": value, "finish__timing__hold__ws": 0.1})
    with pytest.raises(FlowError, match="setup__ws"):
        sar_flow.read_slacks(path)


def test_missing_or_garbled_finish_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        sar_flow.read_slacks(tmp_path / "6_report.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text((CASES / "sar_flow_report.json").read_text()[:200])
    with pytest.raises(FlowError, match="not JSON"):
        sar_flow.read_slacks(garbled)


# detailed routing

def test_route_counts_take_the_last_iteration_and_antennas():
    assert sar_flow.read_route_violations(CASES / "sar_flow_route.json") == (3, 1)


def test_route_count_missing_or_not_a_count_fails(tmp_path):
    with pytest.raises(FlowError, match="antenna"):
        sar_flow.read_route_violations(write_json(tmp_path, "a.json", {
            "detailedroute__route__drc_errors": 0}))
    with pytest.raises(FlowError, match="not a count"):
        sar_flow.read_route_violations(write_json(tmp_path, "b.json", {
            "detailedroute__route__drc_errors": 2.5,
            "detailedroute__antenna__violating__nets": 0}))
    with pytest.raises(FlowError, match="missing"):
        sar_flow.read_route_violations(tmp_path / "5_2_route.json")


# kit DRC

def test_drc_report_with_three_markers():
    assert sar_flow.read_drc_violations(CASES / "sar_flow_three.lyrdb") == 3


def test_clean_drc_report_counts_none():
    assert sar_flow.read_drc_violations(CASES / "sar_flow_clean.lyrdb") == 0


def test_missing_or_truncated_drc_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        sar_flow.read_drc_violations(tmp_path / "6_drc.lyrdb")
    text = (CASES / "sar_flow_three.lyrdb").read_text()
    truncated = tmp_path / "truncated.lyrdb"
    truncated.write_text(text[:text.index("</items>")])
    with pytest.raises(FlowError, match="not a report database"):
        sar_flow.read_drc_violations(truncated)
    empty = tmp_path / "empty.lyrdb"
    empty.write_text("")
    with pytest.raises(FlowError):
        sar_flow.read_drc_violations(empty)


def test_drc_report_without_item_list_fails(tmp_path):
    text = (CASES / "sar_flow_clean.lyrdb").read_text()
    path = tmp_path / "no_items.lyrdb"
    path.write_text(text.replace(" <items>\n </items>\n", ""))
    with pytest.raises(FlowError, match="no item list"):
        sar_flow.read_drc_violations(path)


def test_drc_report_with_a_stray_entry_fails(tmp_path):
    text = (CASES / "sar_flow_three.lyrdb").read_text()
    path = tmp_path / "stray.lyrdb"
    path.write_text(text.replace(" </items>", "  <marker/>\n </items>"))
    with pytest.raises(FlowError, match="marker"):
        sar_flow.read_drc_violations(path)


# the whole bench against stand-in flows

def fake_flow(tmp_path, recipe):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(f"all drc:\n\t{recipe}\n")
    return flow_home


@pytest.mark.parametrize("recipe, message", [
    ("exit 3", "flow failed with exit 2"),
    ("true", "6_report.json: missing"),
])
def test_bench_fails_without_figures(tmp_path, monkeypatch, capsys, recipe, message):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow(tmp_path, recipe)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(SystemExit) as failure:
        sar_flow.main()
    assert message in str(failure.value.code)
    assert " = " not in capsys.readouterr().out


def test_bench_fails_without_the_flow(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(SystemExit, match="FLOW_HOME"):
        sar_flow.main()
