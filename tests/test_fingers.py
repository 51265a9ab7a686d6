from pathlib import Path

import pytest

from bunsub.fingers import FingerError, main, merge

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_fingers_in_either_orientation_merge_with_summed_sizes():
    text, fingers, count = merge(CASE.read_text())
    assert (fingers, count) == (5, 4)
    found = devices(text)
    assert found["X0"].split()[:6] == ["X0", "net1", "bp", "ya", "VDD", "sky130_fd_pr__pfet_01v8"]
    assert "w=10 l=0.15 nf=2" in found["X0"]
    # X1 is drawn the other way round, so its source area joins X0's drain
    assert "ad=1.225 pd=8.23 as=1.65 ps=10.66" in found["X0"]
    assert "X1" not in found


def test_other_gate_body_or_length_stays_apart():
    found = devices(merge(CASE.read_text())[0])
    assert "w=5 l=0.5 nf=1" in found["X3"]
    assert "w=5 l=0.15 nf=1" in found["X4"]
    assert found["X2"].split()[1:5] == ["yb", "NB", "net4", "VSS"]


def test_resistors_capacitors_and_order_are_kept():
    text = merge(CASE.read_text())[0]
    lines = text.splitlines()
    assert "X5 GLO VB VSS sky130_fd_pr__res_high_po_1p41 l=7" in lines
    assert "Cw0 ya VSS 2.5e-15" in lines
    assert lines[1].startswith(".subckt stage") and lines[-1] == ".ends stage"
    assert [line.split()[0] for line in lines if line.startswith("X")] == ["X0", "X2", "X3", "X4", "X5"]


def test_garbled_lines_fail():
    with pytest.raises(FingerError):
        merge("X0 a b sky130_fd_pr__nfet_01v8 w=5 l=0.15\n")
    with pytest.raises(FingerError):
        merge("X0 a b c d sky130_fd_pr__nfet_01v8 w=5\n")
    with pytest.raises(FingerError):
        merge("X0 a b c d sky130_fd_pr__nfet_01v8 w=five l=0.15\n")
    with pytest.raises(FingerError):
        merge("X0 a b c d sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2\n")
    with pytest.raises(FingerError):
        merge("X0 a b c d sky130_fd_pr__nfet_01v8 w=5\n+ l=0.15\n")


def test_missing_input_or_no_mosfet_fails(tmp_path):
    with pytest.raises(SystemExit):
        main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt empty A\nCw0 A 0 1f\n.ends\n")
    with pytest.raises(SystemExit):
        main([str(empty), str(tmp_path / "out.spice")])


def test_written_file_says_how_it_was_made(tmp_path):
    target = tmp_path / "stage.spice"
    main([str(CASE), str(target)])
    assert target.read_text().startswith(f"* stage: {CASE} with parallel fingers merged by bunsub/fingers.py\n")
