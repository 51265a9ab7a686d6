import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from bunsub import measure, spice

CASE = Path(__file__).parent / "cases" / "rc_loop.sp"


def expected_loop(freqs):
    # gain 100 loaded by 1 kohm against 100 ohm, poles at 1 MHz and 50 MHz
    s = 1j * freqs
    return 100 * 1000 / 1100 / ((1 + s / 1e6) * (1 + s / 50e6))


def test_probe_on_rc_loop(tmp_path):
    shutil.copy(CASE, tmp_path)
    spice.run(CASE.name, tmp_path)
    freqs, v_run = spice.read_complex(tmp_path / "probe_v.txt", 3)
    _, i_run = spice.read_complex(tmp_path / "probe_i.txt", 3)
    loop = measure.probe_loop_gain(v_run, i_run)
    assert abs(loop[0]) == pytest.approx(90.909, rel=1e-3)

    margin, crossover = measure.phase_margin(freqs, loop)
    truth, truth_crossover = measure.phase_margin(freqs, expected_loop(freqs))
    assert margin == pytest.approx(truth, abs=0.5)
    assert crossover == pytest.approx(truth_crossover, rel=0.01)

    # the voltage injection alone reads the unloaded gain of 100: the probe must not
    tv = -v_run[1] / v_run[0]
    assert abs(tv[0]) == pytest.approx(100.1, rel=1e-2)


def test_probe_outside_the_loop_fails():
    zeros = [np.zeros(3, complex)] * 3
    with pytest.raises(measure.MeasureError):
        measure.probe_loop_gain(zeros, zeros)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_complex(tmp_path / "none.txt", 3)


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("1.0 2.0 3.0\n2.0 4.0 5.0\n")
    with pytest.raises(spice.SimulationError):
        spice.read_complex(path, 3)
