import importlib.util
import re
import shutil
from pathlib import Path

import pytest

from bunsub import spice, stress
from bunsub.rawfile import RawError
from bunsub.stress import StressError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("startup_bench", ROOT / "benches" / "startup.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

# every terminal of the case's four devices, gate first, in netlist order
TERMINALS = ["ga", "da", "ba", "xtop.xn.inner", "gb", "xtop.mid", "sb", "bb"]


def case_deck(folder, own_nodes):
    for name in ("stress_cells.spice", "stress_models.lib", "stress_devices.spice"):
        shutil.copy(CASES / name, folder)
    circuit = (CASES / "save_list_circuit.sp").read_text()
    return bench.write_deck(folder / "startup.sp", circuit, own_nodes)


def saves_in(deck):
    words = []
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".save"):
            words += line.split()[1:]
    return [re.fullmatch(r"v\((.+)\)", word).group(1) for word in words]


# the save list

def test_save_list_is_the_own_nodes_and_every_terminal(tmp_path):
    devices, saved = case_deck(tmp_path, ["xtop.mid", "ga"])
    assert len(devices) == 4
    assert saved == ["xtop.mid", "ga", "da", "ba", "xtop.xn.inner", "gb", "sb", "bb"]
    assert sorted(saved) == sorted(TERMINALS)
    deck = tmp_path / "startup.sp"
    assert saves_in(deck) == saved
    text = deck.read_text()
    assert "spare" not in saves_in(deck) and "0" not in saves_in(deck)
    assert text.count(".control") == 1 and text.rstrip().endswith(".end")
    assert "tran 20p $&tend 0 20p uic" in text and "write startup.raw" in text


def test_saved_run_holds_exactly_the_list(tmp_path):
    devices, saved = case_deck(tmp_path, ["spare"])
    spice.run("startup.sp", tmp_path, timeout=120)
    raw = bench.rawfile.Raw(tmp_path / "startup.raw")
    assert sorted(name.removeprefix("v(").removesuffix(")") for name in raw.names[1:]) == \
        sorted(["spare"] + TERMINALS)
    t, waves = bench.read_waves(tmp_path / "startup.raw", saved)
    worst = stress.worst(devices, t, waves)
    assert worst.volts == pytest.approx(2.0, abs=1e-6)
    assert (worst.device, worst.terminal) == ("xtop.xn.x3.mmain", "source")
    assert worst.time == pytest.approx(11e-9, abs=0.05e-9)


def test_terminal_left_out_of_the_run_fails(tmp_path):
    devices, saved = case_deck(tmp_path, [])
    deck = tmp_path / "startup.sp"
    deck.write_text(deck.read_text().replace(" v(xtop.xn.inner)", ""))
    assert "xtop.xn.inner" not in saves_in(deck)
    spice.run("startup.sp", tmp_path, timeout=120)
    with pytest.raises(RawError, match="xtop.xn.inner"):
        bench.read_waves(tmp_path / "startup.raw", saved)
    # the stress check on what the run did save names the device
    present = [node for node in saved if node != "xtop.xn.inner"]
    t, waves = bench.read_waves(tmp_path / "startup.raw", present)
    with pytest.raises(StressError, match="xtop.xn.x4.mmain"):
        stress.worst(devices, t, waves)


def test_own_node_that_the_circuit_lacks_fails(tmp_path):
    # ngspice drops a save of a node it does not have without a word, so the raw file must catch it
    _, saved = case_deck(tmp_path, ["xtop.xdrv.xa"])
    assert saved[0] == "xtop.xdrv.xa"
    spice.run("startup.sp", tmp_path, timeout=120)
    with pytest.raises(RawError, match="xtop.xdrv.xa"):
        bench.read_waves(tmp_path / "startup.raw", saved)


def test_circuit_without_a_mosfet_fails(tmp_path):
    with pytest.raises(SystemExit, match="no MOSFET"):
        bench.write_deck(tmp_path / "startup.sp", "rc only\nr1 a 0 1k\nc1 a 0 1p\n", [])


# the deck's settings

def test_reset_release_from_signoff_at(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RST_RISE", raising=False)
    assert bench.reset_time() == "525n"
    for text in ("750n", "7.5e-07"):
        monkeypatch.setenv("SIGNOFF_RST_RISE", text)
        assert bench.reset_time() == text
        assert bench.deck.number(bench.reset_time()) == pytest.approx(750e-9)
    monkeypatch.setenv("SIGNOFF_RST_RISE", "late")
    with pytest.raises(SystemExit, match="late"):
        bench.reset_time()


def test_deck_states_the_ramp_and_reset(tmp_path):
    circuit = bench.CIRCUIT.format(header="h.spice", netlist="cells.spice", top="top.spice",
                                   t_ramp=bench.T_RAMP, rst_rise="750n", drive=bench.drive_lines(tmp_path))
    params = [line for line in circuit.splitlines() if line.startswith(".param t_ramp")]
    assert params == [".param t_ramp=5n rst_rise=750n tend={rst_rise+335n}"]
    assert "vdd vdd 0 pwl(0 0 {t_ramp} 0 {t_ramp+20n} {vdd})" in circuit
    # the logic is linked into the run folder under a lowercase relative path
    assert "$ROOT" not in circuit and 'sim_args=["./sar_cal.vvp"]' in circuit
    assert (tmp_path / "sar_cal.vvp").resolve() == ROOT / "build" / "rtl" / "sar_cal.vvp"


def test_drive_outputs_are_saved():
    assert set(bench.DRIVE_OUTPUTS) <= set(bench.BENCH_NODES)
    assert len(bench.BENCH_NODES) == len(set(bench.BENCH_NODES))


def test_diode_gate_is_read_from_the_netlist():
    from bunsub.netlist import Transistor
    diode = Transistor("xdut.xdac.xmd.msky130_fd_pr__nfet_01v8", "nfet", "xdut.xdac.t0", "xdut.xdac.t[24]",
                       "xdut.s", "xdut.s")
    other = Transistor("xdut.xdac.xmdx.mmain", "nfet", "a", "b", "c", "d")
    assert bench.diode_gate([other, diode]) == "xdut.xdac.t[24]"
    with pytest.raises(SystemExit):
        bench.diode_gate([other])
    with pytest.raises(SystemExit):
        bench.diode_gate([diode, diode])
