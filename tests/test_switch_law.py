import numpy as np
import pytest

from bunsub import spice, switch_law
from bunsub.measure import MeasureError

GROUPS = {("DP", "GLO"): ["X5"], ("DP", "GLOB"): ["X10"], ("DN", "GLO"): ["X2"], ("DN", "GLOB"): ["X3"]}


def write_sweep(folder, gate, vgs, dp, dn, gds):
    """A law file as wrdata writes it: V_GS, i(vdp), i(vdn), then the gds of the swept gate's devices."""
    columns = [vgs, dp, dn] + gds
    np.savetxt(folder / f"law_{gate}.txt", np.column_stack(columns))


def law_case(folder, series=1.4):
    vgs = np.arange(-0.4, 1.6001, 0.005)
    gds_dp = 0.1 * np.logaddexp(0.0, (vgs - 0.6) / 0.04) * 0.04
    gds_dn = 0.8 * gds_dp
    g_dp = gds_dp / (1 + gds_dp * series)
    g_dn = gds_dn / (1 + gds_dn * series)
    # the sources drive current out of DP and DN, so ngspice reports it negative
    for gate in ("glo", "glob"):
        write_sweep(folder, gate, vgs, -g_dp * switch_law.V_DS, -g_dn * switch_law.V_DS, [gds_dp, gds_dn])
    return vgs, g_dp, g_dn, gds_dp


def test_read_gives_each_switch_its_own_current_over_one_millivolt(tmp_path):
    vgs, g_dp, g_dn, gds_dp = law_case(tmp_path)
    law = switch_law.read(tmp_path, GROUPS)
    assert np.allclose(law.conductance[("DP", "GLO")], g_dp)
    assert np.allclose(law.conductance[("DN", "GLOB")], g_dn)
    assert np.all(law.conductance[("DP", "GLO")] >= 0)
    assert law.series_ohm(("DP", "GLO"), 1.2) == pytest.approx(1.4, rel=1e-6)


def test_terminal_reading_of_the_law_own_gds_is_the_law(tmp_path):
    vgs, g_dp, _, gds_dp = law_case(tmp_path)
    law = switch_law.read(tmp_path, GROUPS)
    on = vgs > 0.7
    assert np.allclose(law.terminal(("DP", "GLO"), gds_dp[on], vgs[on]), g_dp[on], rtol=1e-9)


def test_sweeps_of_different_points_fail(tmp_path):
    law_case(tmp_path)
    data = np.loadtxt(tmp_path / "law_glob.txt")
    np.savetxt(tmp_path / "law_glob.txt", data[:-1])
    with pytest.raises(spice.SimulationError):
        switch_law.read(tmp_path, GROUPS)


def test_missing_or_garbled_sweep_fails(tmp_path):
    law_case(tmp_path)
    (tmp_path / "law_glo.txt").unlink()
    with pytest.raises(spice.SimulationError):
        switch_law.read(tmp_path, GROUPS)
    law_case(tmp_path)
    (tmp_path / "law_glo.txt").write_text("0.1 2e-6 oops\n")
    with pytest.raises(spice.SimulationError):
        switch_law.read(tmp_path, GROUPS)


def test_law_without_a_gds_for_a_switch_fails():
    vgs = np.linspace(0, 1, 5)
    with pytest.raises(MeasureError):
        switch_law.Law(vgs, {("DP", "GLO"): vgs}, {("DN", "GLO"): vgs})


def test_deck_sweeps_each_gate_at_one_millivolt():
    text = switch_law.deck("law", "header.spice", "cells.spice", GROUPS, 0.9)
    assert "vdp dp s dc 0.001 ac 1" in text and "vdn dn s dc 0.001" in text
    assert "dc vglo -0.4 1.6 0.005" in text and "dc vglob -0.4 1.6 0.005" in text
    glo_line = next(line for line in text.splitlines() if line.startswith("wrdata law_glo.txt"))
    assert "xcore.x5." in glo_line and "xcore.x2." in glo_line and "xcore.x10." not in glo_line
