from pathlib import Path

import pytest

from bunsub.variant import VariantError, move_tap, scale_devices

NETLIST = """* two cells
.subckt lo_drv VDD VSS DA DB VB GLO GLOB
XC1 YA GLO sky130_fd_pr__cap_mim_m3_1 W=20 L=25 MF=1 m=1
XC2 GLOB YB sky130_fd_pr__cap_mim_m3_1
+ W=20 L=25 MF=1 m=1
XC3 DA IA sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XR1 VB GLO VSS sky130_fd_pr__res_high_po W=0.69 L=10 mult=1 m=1
.ends
.subckt other A GLO
XC9 YA GLO sky130_fd_pr__cap_mim_m3_1 W=20 L=25 MF=1 m=1
.ends
"""


def test_scales_only_the_named_pairs_in_either_order():
    text, count = scale_devices(NETLIST, "lo_drv", "sky130_fd_pr__cap_mim_m3_1",
                                [("YA", "GLO"), ("YB", "GLOB")], "W", 0.5)
    assert count == 2
    assert "XC1 YA GLO sky130_fd_pr__cap_mim_m3_1 W=10 L=25" in text
    assert "XC2 GLOB YB sky130_fd_pr__cap_mim_m3_1  W=10 L=25" in text
    # untouched: the input cap, the resistor and the other cell's copy
    assert "XC3 DA IA sky130_fd_pr__cap_mim_m3_1 W=10 L=10" in text
    assert "XC9 YA GLO sky130_fd_pr__cap_mim_m3_1 W=20 L=25" in text
    assert "L=10 mult=1" in text


def test_scales_length_upward():
    text, count = scale_devices(NETLIST, "lo_drv", "sky130_fd_pr__res_high_po", [("GLO", "VB")], "L", 1.15)
    assert count == 1
    assert "W=0.69 L=11.5 " in text


def test_missing_devices_fail():
    with pytest.raises(VariantError):
        scale_devices(NETLIST, "lo_drv", "sky130_fd_pr__res_high_po", [("VDD", "RX")], "L", 1.15)
    with pytest.raises(VariantError):
        scale_devices(NETLIST, "duty_sensor", "sky130_fd_pr__cap_mim_m3_1", [("YA", "GLO")], "W", 2)


def test_bad_scale_fails():
    with pytest.raises(VariantError):
        scale_devices(NETLIST, "lo_drv", "sky130_fd_pr__cap_mim_m3_1", [("YA", "GLO")], "W", 0)
    with pytest.raises(VariantError):
        scale_devices(NETLIST, "lo_drv", "sky130_fd_pr__cap_mim_m3_1", [("YA", "GLO")], "W", -1)


EXTRACTED = """.subckt lo_drv VDD VSS DA DB VB GLO GLOB IA IB FA FB
X12 FA xa VSS sky130_fd_pr__res_high_po_0p35 l=10
X13 ya xa VSS sky130_fd_pr__res_high_po_2p85 l=10
X14 xb yb VSS sky130_fd_pr__res_high_po_2p85 l=10
.ends
"""


def test_scales_extracted_width_named_resistors():
    text, count = scale_devices(EXTRACTED, "lo_drv", "sky130_fd_pr__res_high_po",
                                [("XA", "YA"), ("XB", "YB")], "L", 0.7)
    assert count == 2
    assert "X13 ya xa VSS sky130_fd_pr__res_high_po_2p85 l=7" in text
    assert "X14 xb yb VSS sky130_fd_pr__res_high_po_2p85 l=7" in text
    assert "X12 FA xa VSS sky130_fd_pr__res_high_po_0p35 l=10" in text


DIVIDER = """.subckt swing_ctl VDD VSS GLO GLOB NB CTLO CTLI
XRD1 VDD VREF VSS sky130_fd_pr__res_high_po W=0.69 L=5.27 mult=1 m=1
XRD2 VREF VDET VSS sky130_fd_pr__res_high_po
+ W=0.69 L=2.8 mult=1 m=1
XRD3 VDET VSS VSS sky130_fd_pr__res_high_po W=0.69 L=20.7 mult=1 m=1
.ends
.subckt other VDD VREF VDET
XRD2 VREF VDET VSS sky130_fd_pr__res_high_po W=0.69 L=2.8 mult=1 m=1
.ends
"""


def test_move_tap_keeps_the_total_and_the_lower_tap():
    text = move_tap(DIVIDER, "swing_ctl", "sky130_fd_pr__res_high_po", ("VDET", "VREF"), ("VREF", "VDD"), 1.5)
    assert "XRD2 VREF VDET VSS sky130_fd_pr__res_high_po  W=0.69 L=4.2 " in text
    assert "XRD1 VDD VREF VSS sky130_fd_pr__res_high_po W=0.69 L=3.87 " in text
    assert "XRD3 VDET VSS VSS sky130_fd_pr__res_high_po W=0.69 L=20.7 " in text
    # the other cell's copy stays
    assert text.count("L=2.8 ") == 1


def test_move_tap_downward():
    text = move_tap(DIVIDER, "swing_ctl", "sky130_fd_pr__res_high_po", ("VREF", "VDET"), ("VDD", "VREF"), 0.5)
    assert "L=1.4 " in text
    assert "L=6.67 " in text


def test_move_tap_fails_on_missing_nets_and_bad_scales():
    with pytest.raises(VariantError):
        move_tap(DIVIDER, "swing_ctl", "sky130_fd_pr__res_high_po", ("VREF", "VX"), ("VDD", "VREF"), 1.2)
    with pytest.raises(VariantError):
        move_tap(DIVIDER, "lo_drv", "sky130_fd_pr__res_high_po", ("VREF", "VDET"), ("VDD", "VREF"), 1.2)
    with pytest.raises(VariantError):
        move_tap(DIVIDER, "swing_ctl", "sky130_fd_pr__res_high_po", ("VREF", "VDET"), ("VDD", "VREF"), 0)
    # a step of 2.8 um grown by 2.9x needs more than the top's 5.27 um
    with pytest.raises(VariantError):
        move_tap(DIVIDER, "swing_ctl", "sky130_fd_pr__res_high_po", ("VREF", "VDET"), ("VDD", "VREF"), 2.9)


def test_move_tap_on_the_built_swing_ctl():
    built = Path(__file__).resolve().parent.parent / "build" / "netlist" / "swing_ctl.spice"
    assert built.exists(), "run make netlists first"
    text = move_tap(built.read_text(), "swing_ctl", "sky130_fd_pr__res_high_po", ("VREF", "VDET"),
                    ("VDD", "VREF"), 1.2)
    assert text != built.read_text()
