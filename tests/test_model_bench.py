"""The model bench's own helpers: the settled-wave check and ngspice's cost of a transient."""

import importlib.util
from pathlib import Path

import pytest

from bunsub import deck, spice

SPEC = importlib.util.spec_from_file_location(
    "model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

KEYS = [("DP", "GLO"), ("DP", "GLOB"), ("DN", "GLO"), ("DN", "GLOB")]

RC = """rc: a first-order network, for the cost of a transient
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
{control}"""


def test_settled_folds_pass_and_moving_ones_fail():
    early = dict(zip(KEYS, [46.20, 46.21, 46.19, 46.20]))
    late = dict(zip(KEYS, [46.18, 46.20, 46.19, 46.22]))
    assert bench.settled(early, late) == pytest.approx(0.02)
    # one switch just over the tolerance
    moving = {**early, ("DP", "GLO"): 46.18 + bench.FOLD_TOLERANCE_PCT + 0.01}
    with pytest.raises(SystemExit, match="not settled"):
        bench.settled(moving, late)
    # the ss -40 C wave's folds ending at 54.8 and 63.1 ns (a development run): 46.79 % then 46.52 %
    with pytest.raises(SystemExit, match="not settled"):
        bench.settled(dict.fromkeys(KEYS, 46.79), dict.fromkeys(KEYS, 46.52))
    with pytest.raises(SystemExit):
        bench.settled(early, dict(list(late.items())[:3]))
    with pytest.raises(SystemExit):
        bench.settled({}, {})
    with pytest.raises(SystemExit):
        bench.settled(early, {**late, ("DN", "GLOB"): float("nan")})


def test_the_wave_is_long_enough_for_two_folds():
    # the review asks for at least 120 ns, and the held run's direct duty for a whole IF period
    assert bench.T_WAVE >= 120e-9
    assert bench.T_WAVE - 2 * bench.FOLD_PERIODS * bench.T_LO >= 100e-9
    assert abs(bench.DIRECT_PERIODS * bench.T_LO - 50e-9) < bench.T_LO / 2
    assert bench.T_HELD - bench.DIRECT_PERIODS * bench.T_LO >= bench.WINDOW[0]


def test_cost_of_a_transient_from_ngspice(tmp_path):
    control = bench.with_cost(deck.transient_control("v(b)", 100e-9, "rc.txt"))
    assert control.index("rusage all") > control.index("tran ")
    (tmp_path / "rc.sp").write_text(RC.format(control=control))
    log = spice.run("rc.sp", tmp_path, timeout=60)
    cost = bench.cost(log)
    # the 20 ps step limit over 100 ns: about 5000 accepted points
    assert 4900 <= cost["accepted_points"] <= 5600
    assert cost["rejected_points"] >= 0
    assert cost["iterations"] >= cost["accepted_points"]
    assert 0 <= cost["cpu_s"] < 30


def test_cost_fails_on_a_log_without_it(tmp_path):
    log = tmp_path / "x.log"
    log.write_text("Accepted timepoints = 10\nRejected timepoints = 0\nTransient iterations = 30\n")
    with pytest.raises(SystemExit):
        bench.cost(log)
    log.write_text(log.read_text() + "Transient analysis time = 0.5\n" * 2)
    with pytest.raises(SystemExit):
        bench.cost(log)
    with pytest.raises(SystemExit):
        bench.with_cost(".control\nop\n.endc\n")
