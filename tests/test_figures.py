import pytest

from bunsub.figures import FigureError, read_any, read_figures

LOG = """ngspice says hello
code = 17
duty_pct = 49.5
 gate_pp_glo_v = 0.712
other = 3
"""


def test_reads_the_named_figures():
    assert read_figures(LOG, ["code", "duty_pct", "gate_pp_glo_v"]) == {
        "code": 17.0, "duty_pct": 49.5, "gate_pp_glo_v": 0.712}


def test_missing_figure_fails():
    with pytest.raises(FigureError, match="settle_ns"):
        read_figures(LOG, ["code", "settle_ns"])


def test_garbled_or_repeated_figure_fails():
    with pytest.raises(FigureError):
        read_figures("code = 1x7\n", ["code"])
    with pytest.raises(FigureError):
        read_figures("code = nan\n", ["code"])
    with pytest.raises(FigureError):
        read_figures("code = 17\ncode = 18\n", ["code"])


def test_read_any_names_only_printed_figures():
    text = "duty_pct = 52.1\ncode = oops\nTraceback (most recent call last):\n"
    assert read_any(text, ["duty_pct", "code", "settle_ns"]) == ["duty_pct", "code"]
    assert read_any("Traceback\nMeasureError: never settles\n", ["duty_pct"]) == []
