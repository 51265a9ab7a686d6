import pytest

from bunsub import noise_split
from bunsub.noise_split import NoiseSplitError

NFET = "msky130_fd_pr__nfet_01v8"

GROUPS = {
    "r_in": [("xamp", "xrinp"), ("xamp", "xrinn")],
    "input_nfet": [("xamp", "xmn1p"), ("xamp", "xmn1n")],
    "switches": [("xcore", "x7")],
}

# whole elements and their parts, as ngspice prints them; groups hold
# r_in 3, input_nfet 4, switches 2 and other 1 (units of 1e-16 V^2/Hz)
LISTING = f"""frequency = 2.0000000000e+07
inoise_spectrum = 3.0000000000e-13
onoise.m.xamp.xmn1p.{NFET} = 2.5000000000e-16
onoise.m.xamp.xmn1p.{NFET}.1overf = 0.5000000000e-16
onoise.m.xamp.xmn1p.{NFET}.id = 2.0000000000e-16
onoise.m.xamp.xmn1n.{NFET} = 1.5000000000e-16
onoise.m.xamp.xmn1n.{NFET}.id = 1.5000000000e-16
onoise.m.xcore.x7.{NFET} = 2.0000000000e-16
onoise.m.xcore.x7.{NFET}.id = 2.0000000000e-16
onoise.m.xcore.x70.{NFET} = 0.4000000000e-16
onoise_r.xamp.xrinp.rbody = 1.2000000000e-16
onoise_r.xamp.xrinp.rbody_1overf = 0.0000000000e+00
onoise_r.xamp.xrinp.rbody_thermal = 1.2000000000e-16
onoise_r.xamp.xrinp.rhead = 0.3000000000e-16
onoise_r.xamp.xrinp.rhead_thermal = 0.3000000000e-16
onoise_r.xamp.xrinn.rbody = 1.5000000000e-16
onoise_r.xamp.xrinn.rbody_thermal = 1.5000000000e-16
onoise_r.xsen.xrpx.rbody = 0.6000000000e-16
onoise_r.xsen.xrpx.rbody_thermal = 0.6000000000e-16
onoise_spectrum = {{total}}
"""


def listing(tmp_path, total="1.0000000000e-15", text=None):
    path = tmp_path / "contrib_phasea.txt"
    path.write_text(LISTING.format(total=total) if text is None else text)
    return path


# known answer

def test_groups_count_each_element_once(tmp_path):
    values = noise_split.read_contributions(listing(tmp_path))
    found, error = noise_split.split(values, GROUPS)
    assert found["r_in"] == pytest.approx(3e-16, rel=1e-9)
    assert found["input_nfet"] == pytest.approx(4e-16, rel=1e-9)
    assert found["switches"] == pytest.approx(2e-16, rel=1e-9)
    assert found["other"] == pytest.approx(1e-16, rel=1e-9)
    assert error == pytest.approx(0, abs=1e-9)


def test_unmatched_element_goes_to_other(tmp_path):
    # x70 is not x7, and the sensor has no group
    values = noise_split.read_contributions(listing(tmp_path))
    found, _ = noise_split.split(values, GROUPS)
    assert set(found) == {"r_in", "input_nfet", "switches", "other"}
    assert found["other"] == pytest.approx(0.4e-16 + 0.6e-16, rel=1e-9)


def test_sum_within_tolerance_reports_error(tmp_path):
    values = noise_split.read_contributions(listing(tmp_path, total="1.0150000000e-15"))
    _, error = noise_split.split(values, GROUPS)
    assert error == pytest.approx(1 / 1.015 - 1, rel=1e-6)


# missing or garbled input

def test_absent_file_fails(tmp_path):
    with pytest.raises(NoiseSplitError):
        noise_split.read_contributions(tmp_path / "contrib_phasea.txt")


def test_non_numeric_value_fails(tmp_path):
    text = LISTING.format(total="1e-15").replace("= 1.5000000000e-16", "= nothing", 1)
    with pytest.raises(NoiseSplitError):
        noise_split.read_contributions(listing(tmp_path, text=text))
    with pytest.raises(NoiseSplitError):
        noise_split.read_contributions(listing(tmp_path, total="nan"))


def test_missing_total_fails(tmp_path):
    text = LISTING.format(total="1e-15").replace("onoise_spectrum", "inoise_total")
    with pytest.raises(NoiseSplitError):
        noise_split.read_contributions(listing(tmp_path, text=text))


def test_sum_off_total_fails(tmp_path):
    values = noise_split.read_contributions(listing(tmp_path, total="2.0000000000e-15"))
    with pytest.raises(NoiseSplitError):
        noise_split.split(values, GROUPS)


def test_group_without_element_fails(tmp_path):
    values = noise_split.read_contributions(listing(tmp_path))
    with pytest.raises(NoiseSplitError):
        noise_split.split(values, {**GROUPS, "r_f": [("xamp", "xrfp")]})


def test_listing_without_devices_fails(tmp_path):
    text = "frequency = 2e7\nonoise_spectrum = 1e-15\n"
    values = noise_split.read_contributions(listing(tmp_path, text=text))
    with pytest.raises(NoiseSplitError):
        noise_split.split(values, GROUPS)
