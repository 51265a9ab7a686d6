from pathlib import Path

import pytest

from bunsub import switches

CASES = Path(__file__).parent / "cases"

SCHEMATIC = """
.subckt core DP DN S RX RD RG GLO GLOB VSS
XM1 DP GLO S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=90 nf=18
+ mult=1 m=1
XM2 DP GLOB S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=90 nf=18
XM3 DN GLO S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=90 nf=18
XM4 DN GLOB S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=90 nf=18
XM5 RX GLO S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2
XC1 S VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4
.ends
"""


def test_schematic_switches():
    groups = switches.find_switches(SCHEMATIC)
    assert groups == {("DP", "GLO"): ["XM1"], ("DP", "GLOB"): ["XM2"],
                      ("DN", "GLO"): ["XM3"], ("DN", "GLOB"): ["XM4"]}


def test_extracted_switches_group_fingers_and_skip_dummies():
    groups = switches.find_switches((CASES / "core_renumbered.spice").read_text())
    assert groups[("DP", "GLO")] == ["X0", "X1"]
    assert groups[("DP", "GLOB")] == ["X2"]
    assert groups[("DN", "GLO")] == ["X3"]
    assert groups[("DN", "GLOB")] == ["X4"]
    members = sum(groups.values(), [])
    assert "X5" not in members and "X6" not in members and "X7" not in members


def test_missing_switch_fails():
    text = SCHEMATIC.replace("XM4 DN GLOB", "XM4 DN VSS")
    with pytest.raises(switches.NetlistError):
        switches.find_switches(text)


def test_missing_core_fails():
    with pytest.raises(switches.NetlistError):
        switches.find_switches(".subckt other A B\n.ends\n")


def test_gds_vector_name():
    assert switches.gds_vector("xdut.xcore", "XM1") == \
        "@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gds]"


def test_instance_of():
    top = ".subckt bunsub VDD VSS\nxamp a b if_amp\nxcore DP DN S RX RD RG GLO GLOB VSS core\n.ends\n"
    assert switches.instance_of(top, "core", "bunsub") == "xcore"
    with pytest.raises(switches.NetlistError):
        switches.instance_of(top, "lo_drv", "bunsub")


def test_gds_vectors_of_every_member():
    groups = {("DP", "GLO"): ["X5", "X6"], ("DN", "GLOB"): ["X3"]}
    names = switches.gds_vectors(groups, "xcore")
    assert names == {("DP", "GLO"): ["@m.xcore.x5.msky130_fd_pr__nfet_01v8[gds]",
                                     "@m.xcore.x6.msky130_fd_pr__nfet_01v8[gds]"],
                     ("DN", "GLOB"): ["@m.xcore.x3.msky130_fd_pr__nfet_01v8[gds]"]}
