import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("plots", Path(__file__).parent.parent / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def write_seeds(folder, counts):
    (folder / "seeds" / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist", "duty_mismatch,ss_cold_rclow,54.7,%,schematic"]
    for corner, count in counts.items():
        lines += [f"duty_mismatch,{corner} sample {k + 1},{50 + k / 10},%,schematic" for k in range(count)]
    (folder / "seeds" / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def test_crossed_duties(tmp_path):
    write_seeds(tmp_path, {"ss_cold_rclow": 10, "ff_cold_rchigh": 10})
    found = plots.crossed_duties(tmp_path)
    assert sorted(found) == ["ff_cold_rchigh", "ss_cold_rclow"]
    assert found["ss_cold_rclow"][3] == pytest.approx(50.3) and len(found["ff_cold_rchigh"]) == 10


def test_crossed_duties_short_or_missing(tmp_path):
    with pytest.raises(SystemExit):
        plots.crossed_duties(tmp_path)
    write_seeds(tmp_path, {"ss_cold_rclow": 10, "ff_cold_rchigh": 9})
    with pytest.raises(SystemExit):
        plots.crossed_duties(tmp_path)


def test_duty_and_tones(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code = 15\nduty_pct = 49.05\n")
    assert plots.duty(log) == 49.05
    log.write_text("duty_pct = high\n")
    with pytest.raises(SystemExit):
        plots.duty(log)
    with pytest.raises(SystemExit):
        plots.duty(tmp_path / "absent.log")
    log.write_text("gain_100mhz_db = 3.3\ngain_10mhz_db = 6.1\n")
    assert plots.tone_gains(log) == [(10.0, 6.1), (100.0, 3.3)]
    log.write_text("cg_db = 7\n")
    with pytest.raises(SystemExit):
        plots.tone_gains(log)
