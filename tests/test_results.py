import importlib.util
import json
import subprocess
import sys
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


def fake_run(tmp_path, seed_duties, hot_duties=None):
    """A run folder with every figure the table reads; duty_pct differs by seed, and the
    ff 85 C seeds take hot_duties (None for a seed whose run printed nothing)."""
    run = tmp_path / "run"
    hot_duties = hot_duties or [52.0] * 10
    wanted = {}
    for _, bench, figure, _, _, seeds, corners in results.ROWS:
        for corner in corners + (results.samples(seeds) if seeds else []):
            wanted.setdefault((bench, corner), set()).add(figure)
    for (bench, corner), names in wanted.items():
        folder = run / "build" / "signoff" / "bunsub" / "spec" / bench / corner
        folder.mkdir(parents=True)
        values = {name: 1.0 + results.CORNERS.index(corner) if corner in results.CORNERS else 1.0
                  for name in names}
        if corner in results.SAMPLES and "duty_pct" in names:
            values["duty_pct"] = seed_duties[results.SAMPLES.index(corner)]
        if corner in results.samples("ff_hot"):
            duty = hot_duties[results.samples("ff_hot").index(corner)]
            values = {} if duty is None else {**values, "duty_pct": duty}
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
    hot = next(line for line in text.splitlines() if "10 seeds at ff 85 C" in line)
    assert [cell.strip() for cell in hot.split("|")[1:-1]][7] == "52.00 to 52.00"
    resistance = next(line for line in text.splitlines() if "(core)" in line)
    assert resistance.split("|")[3:6] == [" 10.5 ", " 11.5 ", " 12.5 "]


@pytest.mark.parametrize("hot", [[51.3, 54.3, None, 52.0, 53.1, 50.9, 54.9, 52.5, 53.0, 51.8],
                                 [54.9, 50.9, 53.0, None, 51.3, 52.0, 52.5, 54.3, 51.8, 53.1]])
def test_hot_seeds_range_names_a_seed_without_a_value(tmp_path, hot):
    run = fake_run(tmp_path, [49.0] * 10, hot)
    text = results.table(run, "abc1234", tmp_path / "ci.log")
    hot_line = next(line for line in text.splitlines() if "10 seeds at ff 85 C" in line)
    cell = [c.strip() for c in hot_line.split("|")[1:-1]][7]
    assert cell == f"50.90 to 54.90; no value at seed {hot.index(None) + 1}"


def test_seed_with_a_garbled_figure_fails(tmp_path):
    run = fake_run(tmp_path, [49.0] * 10)
    log = run / "build" / "signoff" / "bunsub" / "spec" / "calibration" / "ff_hot_sample_3" / "post.log"
    log.write_text(log.read_text().replace("duty_pct = 52.0", "duty_pct = oops"))
    with pytest.raises(SystemExit):
        results.table(run, "abc1234", tmp_path / "ci.log")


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


# the datasheet's tables

LIMITS = """
[[spec]]
name = "gain"
figure = "conversion.cg_db"
min = 3
unit = "dB"
about = "gain at 20 MHz"

[[spec]]
name = "duty_seeds"
figure = "calibration.duty_pct"
min = 46
max = 54
unit = "%"
samples = 3

[[spec]]
name = "leak"
figure = "calibration.lo_leak_dbm"
max = -50
stretch = true
"""


def fake_configuration(tmp_path, gains, seeds, statuses=None, pending=""):
    """A clone with one configuration, bunsub, whose rows hold the given values."""
    run = tmp_path / "clone"
    (run / "signoff").mkdir(parents=True)
    (run / "signoff" / "limits.toml").write_text(LIMITS)
    (run / "signoff" / "bunsub.toml").write_text('include = "signoff/limits.toml"\n')
    (run / "signoff" / "pending").write_text(pending)
    folder = run / "build" / "signoff" / "bunsub"
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"gain,{corner},{value},dB,schematic" for corner, value in zip(results.CORNERS, gains)]
    lines += [f"duty_seeds,tt sample {k + 1},{value},%,schematic" for k, value in enumerate(seeds)]
    lines += ["leak,tt sample 1,-70,dBm,schematic", "leak,tt sample 2,-45,dBm,schematic"]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    statuses = statuses or {"gain": "pass", "duty_seeds": "pass"}
    items = [{"name": name, "status": status} for name, status in statuses.items()]
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}},
                                                    "figures": {"spec.gain": min(gains)}}))
    return run


def test_limit_text():
    assert results.limit_text({"min": 3, "unit": "dB"}) == ">= 3 dB"
    assert results.limit_text({"max": -50, "unit": "dBm"}) == "<= -50 dBm"
    assert results.limit_text({"min": 46, "max": 54, "unit": "%"}) == "46 to 54 %"


@pytest.mark.parametrize("seeds", [[47.0, 49.0, 52.5], [52.5, 49.0, 47.0]])
def test_rows_and_key_parameters_in_both_orders(tmp_path, seeds):
    gains = [7.0, 6.5, 5.2, 8.1, 6.0]
    run = fake_configuration(tmp_path, gains, seeds)
    config = results.Configuration(run, "bunsub")
    assert [row["name"] for row in config.rows] == ["gain", "duty_seeds", "leak"]
    corners, samples = results.split_samples(config.values["duty_seeds"])
    assert corners == {} and sorted(samples["tt"]) == [47.0, 49.0, 52.5]
    assert results.spread_text(samples["tt"]) == "47 to 52.5 (three seeds)"
    assert results.status_text(config, config.row("gain"), {}) == "met"
    # a stretch row has no status in the report and is judged here: -45 dBm misses -50
    assert results.status_text(config, config.row("leak"), {}) == "missed, stretch"


def test_missed_row_listed_or_not(tmp_path):
    run = fake_configuration(tmp_path, [7.0, 6.5, 2.2, 8.1, 6.0], [49.0] * 3,
                             statuses={"gain": "fail", "duty_seeds": "pass"})
    config = results.Configuration(run, "bunsub")
    assert results.status_text(config, config.row("gain"), {}) == "missed"
    assert results.status_text(config, config.row("gain"), {"bunsub:spec:gain": "why"}) == "missed, listed"
    run = fake_configuration(tmp_path / "other", [7.0] * 5, [49.0] * 3, statuses={"duty_seeds": "pass"})
    config = results.Configuration(run, "bunsub")
    with pytest.raises(SystemExit):
        results.status_text(config, config.row("gain"), {})


def test_pending_list(tmp_path):
    run = fake_configuration(tmp_path, [7.0] * 5, [49.0] * 3,
                             pending="bunsub:spec:gain    three attempts, best 2.2 dB\nnoise    stretch row unmet\n")
    assert results.read_pending(run) == {"bunsub:spec:gain": "three attempts, best 2.2 dB",
                                         "noise": "stretch row unmet"}
    (run / "signoff" / "pending").write_text("bunsub:spec:gain three attempts\n")
    with pytest.raises(SystemExit):
        results.read_pending(run)


def test_missing_report_or_values_fails(tmp_path):
    run = fake_configuration(tmp_path, [7.0] * 5, [49.0] * 3)
    (run / "build" / "signoff" / "bunsub" / "report.json").write_text('{"checks": {}}')
    with pytest.raises(SystemExit):
        results.Configuration(run, "bunsub")
    (run / "build" / "signoff" / "bunsub" / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit):
        results.Configuration(run, "bunsub")


def test_crossed_table(tmp_path):
    run = fake_configuration(tmp_path, [7.0] * 5, [49.0] * 3)
    results.CONFIGS, saved = ["bunsub"], results.CONFIGS
    try:
        crossed = tmp_path / "crossed"
        (crossed / "seeds" / "spec").mkdir(parents=True)
        (crossed / "seeds" / "spec" / "values.csv").write_text(
            "row,where,value,unit,netlist\nduty_seeds,ss_cold_rclow,54.7,%,schematic\n"
            "duty_seeds,ff_cold_rchigh sample 1,45.3,%,schematic\nduty_seeds,ff_cold_rchigh sample 2,47.0,%,schematic\n")
        with pytest.raises(SystemExit):
            results.crossed_table(crossed, run)
        (crossed / "revision").write_text("abc1234\n")
        text = "\n".join(results.crossed_table(crossed, run))
        line = next(row for row in text.splitlines() if "duty_seeds" in row)
        cells = [cell.strip() for cell in line.split("|")[1:-1]]
        assert cells[2] == "54.7" and cells[7] == "" and cells[8] == "45.3 to 47 (two seeds)" and cells[-1] == "missed (2 of 3), no value in 5 of 7 columns"
        assert "revision abc1234" in text
        # a row within its limits where it has values, but with empty columns, is not met
        (crossed / "seeds" / "spec" / "values.csv").write_text(
            "row,where,value,unit,netlist\nduty_seeds,ss_cold_rclow,50.0,%,schematic\n")
        text = "\n".join(results.crossed_table(crossed, run))
        line = next(row for row in text.splitlines() if "duty_seeds" in row)
        assert line.split("|")[-2].strip() == "incomplete, no value in 6 of 7 columns"
    finally:
        results.CONFIGS = saved


def test_lo_level_table(tmp_path):
    run = fake_run(tmp_path, [49.0] * 10)
    folder = tmp_path / "lo_level"
    with pytest.raises(SystemExit):
        results.lo_level_table(folder, run)
    for level, duty in (("-6.0", 48.2), ("3.0", 49.9)):
        log = folder / "spec" / "calibration" / f"tt_lo_dbm_{level}" / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"code = 15\nduty_pct = {duty}\ngate_pp_glo_v = 0.55\nsettle_ns = 343.2\n")
    with pytest.raises(SystemExit):
        results.lo_level_table(folder, run)
    (folder / "revision").write_text("abc1234\n")
    lines = results.lo_level_table(folder, run)
    rows = [line for line in lines if line.startswith("| -6") or line.startswith("| +0") or line.startswith("| +3")]
    assert [row.split("|")[1].strip() for row in rows] == ["-6", "+0", "+3"]
    assert rows[0].split("|")[3].strip() == "48.20" and rows[2].split("|")[3].strip() == "49.90"
    log.write_text("code = 15\nduty_pct = 49.9\n")
    with pytest.raises(SystemExit):
        results.lo_level_table(folder, run)


def test_open_table_gives_the_worst_figure(tmp_path):
    run = fake_configuration(tmp_path, [7.0, 6.5, 2.2, 8.1, 6.0], [49.0] * 3,
                             statuses={"gain": "fail", "duty_seeds": "pass"})
    lines = results.open_table(run, {"bunsub:spec:gain": "best 2.2 dB", "noise": "stretch row unmet"})
    rows = {line.split("|")[1].strip(): line.split("|")[3].strip() for line in lines[2:]}
    assert rows == {"bunsub:spec:gain": "2.2", "noise": ""}


# the clone that CI ran in

def git(folder, *arguments):
    return subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost",
                           "-c", "commit.gpgsign=false", *arguments], cwd=folder, check=True,
                          capture_output=True, text=True).stdout.strip()


def clean_clone(tmp_path):
    clone = tmp_path / "clone"
    clone.mkdir()
    git(clone, "init", "-q")
    (clone / ".gitignore").write_text("build/\n")
    (clone / "README.md").write_text("# bunsub\n")
    git(clone, "add", ".")
    git(clone, "commit", "-q", "-m", "first")
    (clone / "build" / "signoff").mkdir(parents=True)
    (clone / "build" / "signoff" / "report.json").write_text("{}")
    return clone


def test_clean_clone_gives_its_head(tmp_path):
    clone = clean_clone(tmp_path)
    assert results.clone_revision(clone) == git(clone, "rev-parse", "--short", "HEAD")


@pytest.mark.parametrize("change", ["modified", "staged", "untracked"])
def test_changed_clone_is_refused(tmp_path, change):
    clone = clean_clone(tmp_path)
    if change == "modified":
        (clone / "README.md").write_text("# bunsub, edited\n")
    else:
        (clone / "notes.md").write_text("not committed\n")
        if change == "staged":
            git(clone, "add", "notes.md")
    with pytest.raises(SystemExit, match="changes in its work tree"):
        results.clone_revision(clone)


def test_folder_without_history_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        results.clone_revision(tmp_path)
    git(tmp_path, "init", "-q")
    with pytest.raises(SystemExit):
        results.clone_revision(tmp_path)


def test_script_exits_on_a_changed_clone(tmp_path):
    clone = clean_clone(tmp_path)
    (clone / "README.md").write_text("# bunsub, edited\n")
    readme = tmp_path / "README.md"
    readme.write_text("unchanged\n")
    script = Path(__file__).parent.parent / "doc" / "results.py"
    result = subprocess.run([sys.executable, str(script), str(clone), str(tmp_path / "ci.log"),
                             "--readme", str(readme), "--datasheet", str(tmp_path / "datasheet.md"),
                             "--crossed", str(tmp_path), "--lo-level", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "changes in its work tree" in result.stderr and "README.md" in result.stderr
    assert readme.read_text() == "unchanged\n"


HOT_DUTIES = [51.29, 52.0, 53.1, 52.4, 53.45, 51.8, 54.31, None, 54.85, 52.9]


def hot_row(tmp_path, duties, status="error", pending="bunsub:spec:duty_hot    seed 8 gave no value\n"):
    """A clone whose row duty_hot (ten seeds at ff 85 C) signoff left without values, with each
    seed's calibration log; None is a seed whose run stopped before printing its figures."""
    run = fake_configuration(tmp_path, [7.0] * 5, [52.5, 47.0, 49.0],
                             statuses={"gain": "pass", "duty_seeds": "pass", "duty_hot": status}, pending=pending)
    limits = run / "signoff" / "limits.toml"
    limits.write_text(limits.read_text() + '\n[[spec]]\nname = "duty_hot"\nfigure = "calibration.duty_pct"\n'
                      'min = 46\nmax = 54\nunit = "%"\nsamples = 10\ncorners = ["ff_hot"]\n'
                      'about = "duty at ff 85 C under mismatch"\n')
    for seed, duty in enumerate(duties, start=1):
        folder = run / "build" / "signoff" / "bunsub" / "spec" / "calibration" / f"ff_hot_sample_{seed}"
        folder.mkdir(parents=True)
        text = "error: VB still falls at the end of the record\n" if duty is None else \
            f"settle_ns = 325.0\nduty_pct = {duty}\ncode = 15\n"
        (folder / "post.log").write_text(text)
    return run


def cells_of(line):
    return [cell.strip() for cell in line.split("|")[1:-1]]


@pytest.mark.parametrize("order", [1, -1])
def test_key_parameter_reads_a_row_without_values_from_its_logs(tmp_path, monkeypatch, order):
    duties = HOT_DUTIES[::order]
    run = hot_row(tmp_path, duties)
    monkeypatch.setattr(results, "KEY_PARAMETERS", [("switch duty", ["duty_seeds", "duty_hot"])])
    monkeypatch.setattr(results, "KEY_FIGURES", [])
    cells = cells_of(results.key_table(run, results.read_pending(run))[2])
    over = "seeds 7 and 9" if order == 1 else "seeds 2 and 4"
    assert cells[1:4] == ["47", "49", "54.85"]
    assert cells[-1] == f"missed under mismatch at ff 85 C ({over}), listed"


def test_key_parameter_is_met_only_when_every_row_is(tmp_path, monkeypatch):
    run = hot_row(tmp_path, [52.0] * 7 + [None, 53.0, 51.0], status="error", pending="")
    monkeypatch.setattr(results, "KEY_PARAMETERS", [("switch duty", ["duty_seeds", "duty_hot"])])
    monkeypatch.setattr(results, "KEY_FIGURES", [])
    assert cells_of(results.key_table(run, {})[2])[-1] == "error"
    run = hot_row(tmp_path / "none", [None] * 10, status="error", pending="")
    assert cells_of(results.key_table(run, {})[2])[-1] == "error, no values of duty_hot"


def test_every_row_and_open_items_read_a_row_without_values_from_its_logs(tmp_path):
    run = hot_row(tmp_path, HOT_DUTIES)
    pending = results.read_pending(run)
    results.CONFIGS, saved = ["bunsub"], results.CONFIGS
    try:
        lines = results.row_tables(run, pending)
    finally:
        results.CONFIGS = saved
    cells = cells_of(next(line for line in lines if "(duty_hot)" in line))
    assert cells[-3:] == ["51.29 to 54.85 (nine seeds, no value at seed 8)", "transistors, core and lo_drv extracted",
                          "missed, listed"]
    rows = {cells_of(line)[0]: cells_of(line)[2] for line in results.open_table(run, pending)[2:]}
    assert rows == {"bunsub:spec:duty_hot": "54.85"}


@pytest.mark.parametrize("log", ["settle_ns = 325.0\nduty_pct = nan\ncode = 15\n",
                                 "settle_ns = 325.0\nduty_pct = high\ncode = 15\n",
                                 "settle_ns = 325.0\ncode = 15\n", None])
def test_garbled_or_missing_seed_log_fails(tmp_path, log):
    run = hot_row(tmp_path, HOT_DUTIES)
    path = run / "build" / "signoff" / "bunsub" / "spec" / "calibration" / "ff_hot_sample_3" / "post.log"
    if log is None:
        path.unlink()
    else:
        path.write_text(log)
    config = results.Configuration(run, "bunsub")
    with pytest.raises(SystemExit):
        config.judged(config.row("duty_hot"))


@pytest.mark.parametrize("values, worst", [([46.5, 54.85], 54.85), ([54.85, 46.5], 54.85),
                                           ([45.0, 54.5], 45.0), ([54.5, 45.0], 45.0),
                                           ([47.0, 53.5], 53.5), ([53.5, 47.0], 53.5)])
def test_worst_value_in_both_orders(values, worst):
    assert results.worst_value({"min": 46, "max": 54}, values) == worst
    assert results.worst_value({"max": 25}, [26.78, 11.5]) == results.worst_value({"max": 25}, [11.5, 26.78]) == 26.78
    assert results.worst_value({"min": 3}, [6.8, 2.2]) == results.worst_value({"min": 3}, [2.2, 6.8]) == 2.2


def test_where_a_row_misses():
    row = {"min": 46, "max": 54}
    assert results.miss_text(row, {"ss_hot": 55.0, "tt": 50.0, "ss_cold": 45.0}) == "missed at ss -40 C and ss 85 C"
    assert results.miss_text(row, {"tt sample 3": 54.2, "tt sample 10": 45.9, "ff_hot sample 1": 55.0}) == \
        "missed under mismatch at tt (seeds 3 and 10) and under mismatch at ff 85 C (seed 1)"
    assert results.miss_text(row, {"tt": 50.0}) == ""
    assert results.count_text(9, "seed") == "nine seeds" and results.count_text(10, "seed") == "10 seeds"
    assert results.count_text(1, "seed") == "one seed"


def test_two_seeds_without_a_value_are_named_in_order(tmp_path):
    hot = [51.3, 54.3, None, 52.0, 53.1, 50.9, 54.9, None, 53.0, 51.8]
    run = fake_run(tmp_path, [49.0] * 10, hot)
    text = results.table(run, "abc1234", tmp_path / "ci.log")
    hot_line = next(line for line in text.splitlines() if "10 seeds at ff 85 C" in line)
    assert hot_line.split("|")[-2].strip() == "50.90 to 54.90; no value at seeds 3 and 8"
