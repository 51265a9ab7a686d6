import importlib.util
import subprocess
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("results", Path(__file__).parent.parent / "doc" / "results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)

LOG = """== signoff run signoff/bunsub.toml (exit 0)
SIGNOFF OPEN bunsub
SIGNOFF PASS core
SIGNOFF PASS lo_drv
46 passed in 30.00s
CI time: 1200 s wall, 130 CPU-minutes
"""


def fake_run(tmp_path, seed_duties):
    """A run folder with every figure the table reads; duty_pct differs by seed."""
    run = tmp_path / "run"
    wanted = {}
    for _, bench, figure, _, _, mismatch, corners in results.ROWS:
        for corner in corners + (results.SAMPLES if mismatch else []):
            wanted.setdefault((bench, corner), set()).add(figure)
    for (bench, corner), names in wanted.items():
        folder = run / "build" / "signoff" / "bunsub" / "spec" / bench / corner
        folder.mkdir(parents=True)
        values = {name: 1.0 + results.CORNERS.index(corner) if corner in results.CORNERS else 1.0
                  for name in names}
        if corner in results.SAMPLES and "duty_pct" in names:
            values["duty_pct"] = seed_duties[results.SAMPLES.index(corner)]
        log = "post.log" if bench != "model" else "command.log"
        (folder / log).write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    for _, config, row, _, _ in results.CELL_ROWS:
        folder = run / "build" / "signoff" / config / "spec"
        folder.mkdir(parents=True)
        lines = ["row,where,value,unit,netlist"] + [f"{row},{c},{k + 10.5},ohm,extracted"
                                                    for k, c in enumerate(results.CELL_CORNERS)]
        (folder / "values.csv").write_text("\n".join(lines) + "\n")
    subprocess.run(["git", "init", "-q", str(run)], check=True)
    (tmp_path / "ci.log").write_text(LOG)
    return run


@pytest.mark.parametrize("duties", [[48.0 + 0.1 * k for k in range(10)], [48.9 - 0.1 * k for k in range(10)]])
def test_table_in_both_orders(tmp_path, duties):
    run = fake_run(tmp_path, duties)
    text = results.table(run, "abc1234", tmp_path / "ci.log")
    assert "commit abc1234" in text and "1200 s and 130 CPU-minutes" in text
    duty = next(line for line in text.splitlines() if "duty_pct (calibration)" in line)
    cells = [cell.strip() for cell in duty.split("|")[1:-1]]
    assert cells[2:7] == ["1.00", "2.00", "3.00", "4.00", "5.00"]
    assert cells[7] == "48.00 to 48.90"
    resistance = next(line for line in text.splitlines() if "(core)" in line)
    assert resistance.split("|")[3:6] == [" 10.5 ", " 11.5 ", " 12.5 "]


def test_missing_figure_fails(tmp_path):
    run = fake_run(tmp_path, [49.0] * 10)
    log = run / "build" / "signoff" / "bunsub" / "spec" / "model" / "ff_hot" / "command.log"
    log.write_text(log.read_text().replace("cg_error_db", "cg_err_db"))
    with pytest.raises(SystemExit):
        results.table(run, "abc1234", tmp_path / "ci.log")


def test_garbled_ci_log_fails(tmp_path):
    run = fake_run(tmp_path, [49.0] * 10)
    (tmp_path / "ci.log").write_text(LOG.replace("CI time: 1200 s wall", "CI time: soon"))
    with pytest.raises(SystemExit):
        results.table(run, "abc1234", tmp_path / "ci.log")
    (tmp_path / "ci.log").write_text(LOG.replace("SIGNOFF PASS core\n", ""))
    with pytest.raises(SystemExit):
        results.table(run, "abc1234", tmp_path / "ci.log")
