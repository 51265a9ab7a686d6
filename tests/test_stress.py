import shutil
from pathlib import Path

import numpy as np
import pytest

from bunsub import netlist, rawfile, spice, stress
from bunsub.netlist import NetlistError, Transistor
from bunsub.rawfile import RawError
from bunsub.stress import StressError

CASES = Path(__file__).parent / "cases"
DECK_FILES = ("stress_deck.sp", "stress_cells.spice", "stress_models.lib", "stress_devices.spice")


def case_folder(folder):
    for name in DECK_FILES:
        shutil.copy(CASES / name, folder)
    return folder / "stress_deck.sp"


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    deck = case_folder(tmp_path_factory.mktemp("stress"))
    spice.run(deck.name, deck.parent)
    return deck


def write_raw(path, names, columns, points=None, flags="real"):
    values = np.column_stack(columns).astype("<f8")
    header = ["Title: case", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points or values.shape[0]}",
              "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.tobytes())
    return path


# finding the devices

def test_every_device_with_its_nodes(tmp_path):
    devices = netlist.transistors(case_folder(tmp_path))
    found = {device.name: device for device in devices}
    assert sorted(found) == ["xtop.m9", "xtop.x7.mmain", "xtop.xn.x3.mmain", "xtop.xn.x4.mmain"]
    assert found["xtop.xn.x3.mmain"] == Transistor("xtop.xn.x3.mmain", "nch", "da", "ga", "0", "ba")
    assert found["xtop.xn.x4.mmain"].drain == "xtop.xn.inner"
    assert found["xtop.x7.mmain"].cell == "pch"
    assert (found["xtop.m9"].drain, found["xtop.m9"].body) == ("xtop.mid", "bb")


@pytest.mark.parametrize("title", ["core deck", "* run at tt, 1.8 v, 27 c"])
def test_extracted_core_through_the_hierarchy(tmp_path, title):
    (tmp_path / "kit.spice").write_text(
        "* stand-in for a kit nfet: one M line behind the kit's ports\n"
        ".subckt sky130_fd_pr__nfet_01v8 d g s b\nMmain d g s b nmod\n.ends\n")
    shutil.copy(CASES / "core_renumbered.spice", tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text(f"{title}\nxdut dp dn s rx rd rg glo glob 0 core\n"
                    ".include kit.spice\n.include core_renumbered.spice\n.end\n")
    devices = netlist.transistors(deck)
    assert len(devices) == 8
    first = devices[0]
    assert (first.name, first.drain, first.gate, first.source, first.body) == \
        ("xdut.x0.mmain", "s", "glo", "dp", "0")
    assert {device.gate for device in devices} == {"glo", "glob", "0"}


def test_device_of_an_undefined_cell_fails(tmp_path):
    shutil.copy(CASES / "core_renumbered.spice", tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text("core deck\n.include core_renumbered.spice\n"
                    "xdut dp dn s rx rd rg glo glob 0 core\n.end\n")
    with pytest.raises(NetlistError, match="sky130_fd_pr__nfet_01v8"):
        netlist.transistors(deck)


@pytest.mark.parametrize("text, message", [
    ("deck\n.include none.spice\n.end\n", "missing"),
    ("deck\n.lib stress_models.lib fast\n.end\n", "no .lib section"),
    ("deck\n.lib stress_models.lib typical\nx1 a b c nch\n.end\n", "ports"),
    ("deck\n.subckt cell a\nM1 a a a\n.ends\nx1 n cell\n.end\n", "four nodes"),
    ("deck\n.subckt cell a\nx1 a cell\n.ends\nx1 n cell\n.end\n", "itself"),
    ("deck\n.subckt cell a\nR1 a 0 1k\n.end\n", "no .ends"),
    ("deck\nN1 d g s b compiled\n.end\n", "compiled"),
])
def test_unreadable_deck_fails(tmp_path, text, message):
    case_folder(tmp_path)
    deck = tmp_path / "bad.sp"
    deck.write_text(text)
    with pytest.raises(NetlistError, match=message):
        netlist.transistors(deck)


# the worst stress

def two_devices(order):
    a = Transistor("xa.mmain", "nch", "da", "ga", "sa", "ba")
    b = Transistor("xb.mmain", "pch", "db", "gb", "sb", "vdd")
    return [a, b] if order == "ab" else [b, a]


def waves(gate_over_source, body_over_gate):
    # a's gate pulses up from its source at 20 ns, b's gate down from its body at 60 ns
    time = np.linspace(0, 100e-9, 1001)
    pulse_a = np.where((time >= 20e-9) & (time < 30e-9), 1.0, 0.0)
    pulse_b = np.where((time >= 60e-9) & (time < 70e-9), 1.0, 0.0)
    held = {"sa": 0.3, "ba": 0.6, "da": 0.9, "db": 0.9, "sb": 1.5, "vdd": 1.8}
    nodes = {name: np.full_like(time, value) for name, value in held.items()}
    nodes["ga"] = 0.3 + gate_over_source * pulse_a
    nodes["gb"] = 1.8 - body_over_gate * pulse_b
    return time, nodes


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_gate_over_source_is_the_worst(order):
    time, nodes = waves(2.0, 1.9)
    worst = stress.worst(two_devices(order), time, nodes)
    assert worst.volts == pytest.approx(2.0)
    assert (worst.device, worst.terminal) == ("xa.mmain", "source")
    assert worst.time == pytest.approx(20e-9, abs=0.15e-9)


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_gate_under_its_body_is_the_worst(order):
    time, nodes = waves(1.5, 2.2)
    worst = stress.worst(two_devices(order), time, nodes)
    assert worst.volts == pytest.approx(2.2)
    assert (worst.device, worst.terminal) == ("xb.mmain", "body")
    assert worst.sharing == 1
    assert worst.time == pytest.approx(60e-9, abs=0.15e-9)


def test_gate_stress_of_a_simulated_deck(simulated):
    devices = netlist.transistors(simulated)
    raw = rawfile.Raw(simulated.parent / "stress.raw")
    nodes = stress.needed_nodes(devices)
    assert "0" not in nodes and "xtop.xn.inner" in nodes
    worst = stress.worst(devices, raw.time, dict(zip(nodes, raw.vectors(nodes))))
    assert worst.volts == pytest.approx(2.0, abs=1e-6)
    assert (worst.device, worst.terminal) == ("xtop.xn.x3.mmain", "source")
    assert worst.time == pytest.approx(11e-9, abs=0.05e-9)
    # the pfet's body rises 1.7 V over its gate
    pfets = [device for device in devices if device.cell != "nch"]
    second = stress.worst(pfets, raw.time, dict(zip(nodes, raw.vectors(nodes))))
    assert second.volts == pytest.approx(1.7, abs=1e-6)
    assert second.terminal == "body"
    assert second.time == pytest.approx(31e-9, abs=0.05e-9)


def test_unmapped_device_fails():
    time, nodes = waves(2.0, 1.9)
    del nodes["sa"]
    with pytest.raises(StressError, match="xa.mmain"):
        stress.worst(two_devices("ab"), time, nodes)


def test_garbled_waves_fail():
    time, nodes = waves(2.0, 1.9)
    with pytest.raises(StressError):
        stress.worst([], time, nodes)
    nodes["da"] = nodes["da"][:-1]
    with pytest.raises(StressError):
        stress.worst(two_devices("ab"), time, nodes)
    time, nodes = waves(2.0, 1.9)
    nodes["gb"][500] = np.nan
    with pytest.raises(StressError):
        stress.worst(two_devices("ab"), time, nodes)


# the raw file

def test_raw_file_reads_by_node_name(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = write_raw(tmp_path / "a.raw", ["time", "v(vdd)", "v(xdut.ia)"], [time, time * 2, -time])
    raw = rawfile.Raw(path)
    assert np.allclose(raw.time, time)
    vdd, ia = raw.vectors(["vdd", "XDUT.IA"])
    assert np.allclose(vdd, 2 * time) and np.allclose(ia, -time)
    assert raw.has("v(xdut.ia)") and not raw.has("xdut.ib")
    with pytest.raises(RawError, match="xdut.ib"):
        raw.vector("xdut.ib")


def test_truncated_raw_file_fails(simulated, tmp_path):
    data = (simulated.parent / "stress.raw").read_bytes()
    short = tmp_path / "short.raw"
    short.write_bytes(data[:-8])
    with pytest.raises(RawError, match="bytes"):
        rawfile.Raw(short)
    long = tmp_path / "long.raw"
    long.write_bytes(data + data[-8:])
    with pytest.raises(RawError):
        rawfile.Raw(long)
    header = tmp_path / "header.raw"
    header.write_bytes(data[:data.find(b"Binary:")])
    with pytest.raises(RawError, match="binary"):
        rawfile.Raw(header)


def test_garbled_raw_file_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    columns = [time, time]
    with pytest.raises(RawError):
        rawfile.Raw(tmp_path / "none.raw")
    with pytest.raises(RawError, match="complex"):
        rawfile.Raw(write_raw(tmp_path / "c.raw", ["time", "v(a)"], columns, flags="complex"))
    with pytest.raises(RawError):
        rawfile.Raw(write_raw(tmp_path / "p.raw", ["time", "v(a)"], columns, points=12))
    with pytest.raises(RawError, match="not a transient"):
        rawfile.Raw(write_raw(tmp_path / "f.raw", ["frequency", "v(a)"], columns))
    with pytest.raises(RawError, match="goes back"):
        rawfile.Raw(write_raw(tmp_path / "b.raw", ["time", "v(a)"], [time[::-1], time]))
    bad = time.copy()
    bad[4] = np.nan
    with pytest.raises(RawError, match="NaN"):
        rawfile.Raw(write_raw(tmp_path / "n.raw", ["time", "v(a)"], [time, bad])).vector("a")
    garbled = tmp_path / "g.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: two\nNo. Points: 11\nVariables:\nBinary:\n" + bytes(176))
    with pytest.raises(RawError, match="counts"):
        rawfile.Raw(garbled)
