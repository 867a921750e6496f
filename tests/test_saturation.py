# =============================================================================
# test_saturation.py  Tests of the saturation margin
# =============================================================================

from collections import OrderedDict

import pytest

from pemcas.saturation import mismatch_pass, saturation_margin
from pemcas.waveform import MeasurementError, read_show

PMOS = "n.xdut.xmp.nsg13_lv_pmos"
NMOS = "n.xdut.xmn.nsg13_lv_nmos"


def device(vsat, vds, vdss):
    return {"vsat": vsat, "vds": vds, "vdss": vdss}


# =============================================================================
# Margin
# =============================================================================

def test_margin_from_ngspice(cases):
    devices = read_show(cases / "show_devices.txt")
    margin = saturation_margin(devices, "n.xdut.", {}, 2)
    assert margin.vsat == pytest.approx(0.365995)
    assert margin.device == PMOS

    # Reference cell outside the prefix holds the global least
    everything = saturation_margin(devices, "n.", {}, 4)
    assert everything.device == "n.xref.xmp.nsg13_lv_pmos"


def test_margin_excused(cases):
    devices = read_show(cases / "show_devices.txt")
    margin = saturation_margin(devices, "n.xdut.", {PMOS: "start-up device, off by design"}, 1)
    assert margin == (pytest.approx(0.525965), NMOS)


@pytest.mark.parametrize("order", [1, -1])
def test_margin_both_orders(order):
    items = [
        ("n.xdut.m1", device(0.120, 0.300, 0.180)),
        ("n.xdut.m2", device(0.045, 0.200, 0.155)),
        ("n.xdut.m3", device(0.300, 0.450, 0.150)),
    ][::order]
    margin = saturation_margin(OrderedDict(items), "n.xdut.", {}, 3)
    assert margin == (pytest.approx(0.045), "n.xdut.m2")


def test_margin_negative():
    devices = {"n.xdut.m1": device(-0.020, 0.100, 0.120), "n.xdut.m2": device(0.100, 0.250, 0.150)}
    assert saturation_margin(devices, "n.xdut.", {}, 2).vsat == pytest.approx(-0.020)


# =============================================================================
# Margin errors
# =============================================================================

def test_count_mismatch_names_both_counts(cases):
    devices = read_show(cases / "show_devices.txt")
    with pytest.raises(MeasurementError, match="2 devices.*expected 3"):
        saturation_margin(devices, "n.xdut.", {}, 3)


def test_excused_absent(cases):
    devices = read_show(cases / "show_devices.txt")
    with pytest.raises(MeasurementError, match="not among"):
        saturation_margin(devices, "n.xdut.", {"n.xdut.xms.nsg13_lv_nmos": "switch"}, 2)


def test_excused_without_reason(cases):
    devices = read_show(cases / "show_devices.txt")
    with pytest.raises(MeasurementError, match="no written reason"):
        saturation_margin(devices, "n.xdut.", {PMOS: " "}, 1)


def test_vsat_disagrees_with_vds():
    devices = {"n.xdut.m1": device(0.100, 0.300, 0.150)}
    with pytest.raises(MeasurementError, match="differs from vds - vdss"):
        saturation_margin(devices, "n.xdut.", {}, 1)


def test_missing_vsat():
    devices = {"n.xdut.m1": {"vds": 0.3, "vdss": 0.15}}
    with pytest.raises(MeasurementError, match="no vsat"):
        saturation_margin(devices, "n.xdut.", {}, 1)


def test_garbled_show_file(write_file):
    path = write_file("n.xdut.m1:\n    vsat 0.1\n    vds\n")
    with pytest.raises(MeasurementError):
        saturation_margin(read_show(path), "n.xdut.", {}, 1)


# =============================================================================
# Mismatch sample pass
# =============================================================================

@pytest.mark.parametrize("gain_db, margin_mv, expected", [
    (56.0, 50.0, 1.0),
    (60.0, 80.0, 1.0),
    (55.9, 80.0, 0.0),
    (60.0, 49.9, 0.0),
    (55.0, 40.0, 0.0),
])
def test_mismatch_pass(gain_db, margin_mv, expected):
    assert mismatch_pass(gain_db, margin_mv) == expected


def test_mismatch_pass_nan():
    with pytest.raises(MeasurementError):
        mismatch_pass(float("nan"), 60.0)
