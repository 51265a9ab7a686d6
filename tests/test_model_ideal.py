import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from bunsub import measure, model, spice

CASE = Path(__file__).parent / "cases" / "ideal_mixer.sp"
DATA = "ideal_mixer.txt"

# the deck's network and timing
F_LO = 1.21e9
F_IF = 20e6
F_RF = F_IF + 2 * F_LO
WINDOW = (10e-9, 60e-9)
R_SOURCE = 50.0
R_LOAD = 1e3
C_AC = 5e-12
R_ON = 10.0

# model resolution and the match it meets
HARMONICS = 200
SAMPLES = 4000
TOLERANCE_DB = 0.05


@pytest.fixture(scope="module")
def data(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal_mixer")
    shutil.copy(CASE, folder)
    spice.run(CASE.name, folder, timeout=120)
    return folder / DATA


def measured_db(path):
    t, (pin, node) = spice.read_columns(path, 2)

    # Both tones are taken on a 1 ps grid. The node carries every 2LO sideband,
    # and the default coarse grid folds some of them onto the IF tone.
    if_tone = measure.tone(t, node, F_IF, *WINDOW, points_per_period=50000)
    rf_tone = measure.tone(t, pin, F_RF, *WINDOW, points_per_period=410)
    return measure.gain_db(if_tone, rf_tone)


def environment(c_ac):
    freqs = np.geomspace(1e7, 1e12, 4001)
    if c_ac is None:
        z_c = np.zeros(freqs.size, dtype=complex)
    else:
        z_c = 1 / (2j * np.pi * freqs * c_ac)
    series = R_SOURCE + z_c
    return model.Environment(freqs, 1 / series + 1 / R_LOAD, 1 / series, z_c / series,
                             R_SOURCE / series, np.ones(freqs.size))


def conductance():
    # Each sample takes the share of its own cell that conducts, so the pulse
    # edges (which fall on samples) count half and the width is exactly T_LO/4.
    phase = np.arange(SAMPLES) / SAMPLES
    g = np.zeros(SAMPLES)
    for centre in (0.0, 0.5):
        distance = np.abs((phase - centre + 0.5) % 1.0 - 0.5)
        g += np.clip((0.125 - distance) * SAMPLES + 0.5, 0.0, 1.0) / R_ON
    return g


def modelled_db(c_ac):
    # both nodes alike, so the differential ratio is that of one node
    g = conductance()
    ratio = model.conversion_gain(g, g, environment(c_ac), F_IF, F_LO, HARMONICS)
    return 20 * math.log10(abs(ratio))


# known answer

def test_model_matches_time_domain(data):
    assert modelled_db(C_AC) == pytest.approx(measured_db(data), abs=TOLERANCE_DB)


def test_coupling_capacitor_matters(data):
    assert abs(modelled_db(None) - measured_db(data)) > 1.0


# bad data

def test_missing_data_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        measured_db(tmp_path / DATA)


def test_short_data_fails(data, tmp_path):
    lines = data.read_text().splitlines(keepends=True)
    short = tmp_path / DATA
    short.write_text("".join(lines[:len(lines) // 2]))
    with pytest.raises(measure.MeasureError):
        measured_db(short)
