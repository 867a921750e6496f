# =============================================================================
# test_waveform.py  Tests of the wrdata and show readers
# =============================================================================

import numpy as np
import pytest

from pemcas.waveform import MeasurementError, read_show, read_table

TRAN_HEADER = " time            v(outp)         v(outn)\n"


# =============================================================================
# wrdata tables from ngspice 45
# =============================================================================

def test_ac_table_complex_and_real(cases):
    table = read_table(cases / "rc_ac.txt", ["v(a)", "gain_db", "V(B)"])
    frequency = table["frequency"]
    assert frequency.size == 9
    assert frequency[0] == pytest.approx(1e6)
    assert np.iscomplexobj(table["V(B)"])
    assert not np.iscomplexobj(table["gain_db"])

    # RC of 1 k and 1 p
    expected = 1 / (1 + 2j * np.pi * frequency * 1e-9)
    assert np.allclose(table["V(B)"], expected, rtol=1e-6)
    assert np.allclose(table["v(a)"], 1.0)
    assert np.allclose(table["gain_db"], 20 * np.log10(np.abs(expected)), atol=1e-6)


def test_tran_table(cases):
    table = read_table(cases / "rc_tran.txt", ["v(a)", "v(b)"])
    assert set(table) == {"time", "v(a)", "v(b)"}
    assert table["time"][-1] == pytest.approx(8e-9)
    assert table["v(b)"][-1] == pytest.approx(0.995779858)
    assert table["v(a)"].dtype == float


def test_tran_repeated_time_allowed(write_file):
    path = write_file(TRAN_HEADER + "0 0 0\n1e-9 0.1 -0.1\n1e-9 0.1 -0.1\n2e-9 0.2 -0.2\n")
    table = read_table(path, ["v(outp)"])
    assert list(table["time"]) == [0, 1e-9, 1e-9, 2e-9]


# =============================================================================
# Table errors
# =============================================================================

def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_table(tmp_path / "absent.txt", ["v(outp)"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (TRAN_HEADER, "no data rows"),
    ("0 0 0\n1e-9 0 0\n", "header"),
    (TRAN_HEADER + "0 0 0\n1e-9 0.1\n", "2 values for 3"),
    (TRAN_HEADER + "0 0 0\n1e-9 0.1 0.2 0.3\n", "4 values for 3"),
    (TRAN_HEADER + "0 0 0\n1e-9 0.1 abc\n", "non-numeric"),
    (TRAN_HEADER + "0 0 0\n1e-9 nan 0\n", "NaN"),
    (TRAN_HEADER + "0 0 0\n1e-9 inf 0\n", "NaN or infinite"),
    (TRAN_HEADER + "0 0 0\n2e-9 0 0\n1e-9 0 0\n", "non-decreasing"),
    (" time v(outp) time v(outn)\n0 0 0 0\n1 0 1 0\n", "more than once"),
    (" time v(outp) v(outp)\n0 0 0\n1e-9 0 0\n", "no complex"),
    (" frequency v(outp) v(outp) v(outp)\n1 0 0 0\n2 0 0 0\n", "more than once"),
    (" frequency v(outp) v(outp)\n1 0 0\n1 0 0\n", "strictly increasing"),
    (" frequency v(outp) v(outp)\n2 0 0\n1 0 0\n", "strictly increasing"),
])
def test_garbled_table(write_file, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_table(write_file(text), ["v(outp)"])


def test_missing_name(cases):
    with pytest.raises(MeasurementError, match="no column 'v\\(c\\)'"):
        read_table(cases / "rc_ac.txt", ["v(b)", "v(c)"])


# =============================================================================
# show files
# =============================================================================

SHOW_TEXT = """\
n.xc.xmlc2.nsg13_lv_pmos:
    model              = xc.xmlc2:sg13g2_lv_pmos_psp
       vsat             0.0703701
        vds              0.177268
       vdss              0.106898
n.xc.xmlf2b.nsg13_lv_pmos:
    model              = xc.xmlf2b:sg13g2_lv_pmos_psp
       vsat             0.0311405
        vds              0.177268
       vdss              0.146128
"""


def test_show_example(write_file):
    devices = read_show(write_file(SHOW_TEXT))
    assert list(devices) == ["n.xc.xmlc2.nsg13_lv_pmos", "n.xc.xmlf2b.nsg13_lv_pmos"]
    assert devices["n.xc.xmlf2b.nsg13_lv_pmos"] == {
        "vsat": 0.0311405, "vds": 0.177268, "vdss": 0.146128}


def test_show_from_ngspice(cases):
    devices = read_show(cases / "show_devices.txt")
    assert list(devices) == [
        "n.xref.xmp.nsg13_lv_pmos", "n.xref.xmn.nsg13_lv_nmos",
        "n.xdut.xmp.nsg13_lv_pmos", "n.xdut.xmn.nsg13_lv_nmos"]
    assert devices["n.xdut.xmn.nsg13_lv_nmos"]["vsat"] == pytest.approx(0.525965)


def test_show_equals_form(write_file):
    devices = read_show(write_file("n.x1.m1:\n    model = x1:nmos\n    vsat  = -0.05\n"))
    assert devices == {"n.x1.m1": {"vsat": -0.05}}


def test_show_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_show(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("n.x1.m1:\n    vsat 0.1 0.2\n", "cannot parse"),
    ("n.x1.m1\n    vsat 0.1\n", "cannot parse"),
    ("n.x1.m1:\nvsat 0.1\n", "cannot parse"),
    ("    vsat 0.1\n", "before any device"),
    ("n.x1.m1:\n    model = x1:nmos\nn.x1.m2:\n    vsat 0.1\n", "no value line"),
    ("n.x1.m1:\n    vsat 0.1\nn.x1.m2:\n    model = x1:nmos\n", "no value line"),
    ("n.x1.m1:\n    vsat -\n", "not a number"),
    ("n.x1.m1:\n    vsat nan\n", "not finite"),
    ("n.x1.m1:\n    vsat 0.1\nn.x1.m1:\n    vsat 0.2\n", "listed twice"),
    ("n.x1.m1:\n    vsat 0.1\n    vsat 0.2\n", "given twice"),
])
def test_garbled_show(write_file, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_show(write_file(text))


SKIPPED = """n.x1.xr1.nr1:
    model              = x1.xr1:res_rppd
       vsat             ?????????
n.x1.xm1.nsg13_lv_nmos:
    model              = x1.xm1:sg13g2_lv_nmos_psp
       vsat             0.0500000
"""


def test_read_show_passes_over_skipped_blocks(write_file):
    devices = read_show(write_file(SKIPPED), skip=r"\.nr\d*$")
    assert list(devices) == ["n.x1.xm1.nsg13_lv_nmos"]
    with pytest.raises(MeasurementError):
        read_show(write_file(SKIPPED))


def test_read_show_refuses_a_file_of_skipped_blocks_only(write_file):
    with pytest.raises(MeasurementError, match="no device block"):
        read_show(write_file(SKIPPED.split("n.x1.xm1")[0]), skip=r"\.nr\d*$")
