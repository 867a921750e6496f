# =============================================================================
# test_net_pairs.py  Tests of the paired-net capacitance table
# =============================================================================

import pytest

from pemcas.net_pairs import capacitances, coupling, main, pair_table, total
from pemcas.waveform import MeasurementError

NETLIST = """\
* small extracted block
.subckt pemcas_cmfb VDD VSS OUTP OUTN
X0 sa OUTP VSS VSS sg13_lv_nmos w=1u l=1u
Cw0 sa VSS 2e-15
Cw1 sb VSS 1f
Cw2 sa sb 0.5f
Cw3 VSS sa 1e-15
Cw4 OUTP sa 0.3f
Cw5 OUTN sb 0.1f
Cw6 OUTP VSS 1f
Cw7 OUTN VSS 2f
.ends pemcas_cmfb
"""


def table():
    return pair_table("pemcas_cmfb", capacitances(NETLIST.splitlines()))


# =============================================================================
# Sums
# =============================================================================

def test_both_orders_add_up():
    between = capacitances(NETLIST.splitlines())
    assert coupling(between, "sa", "VSS") == pytest.approx(3e-15)
    assert coupling(between, "VSS", "sa") == pytest.approx(3e-15)
    assert total(between, "sa") == pytest.approx(3.8e-15)
    assert total(between, "sb") == pytest.approx(1.6e-15)


def test_rows_keep_their_sides():
    rows = {(first, what): (a, b) for first, _, a, b, what in table()}
    assert rows[("sa", "to VSS")] == pytest.approx((3.0, 1.0))
    assert rows[("OUTP", "to VSS")] == pytest.approx((1.0, 2.0))
    assert rows[("sa", "between")][0] == pytest.approx(0.5)
    assert rows[("OUTP-sa", "coupling")] == pytest.approx((0.3, 0.1))


def test_swapped_sides_swap_the_figures():
    swapped = NETLIST.replace("Cw4 OUTP sa 0.3f", "Cw4 OUTP sa 0.1f").replace("Cw5 OUTN sb 0.1f", "Cw5 OUTN sb 0.3f")
    rows = {(first, what): (a, b) for first, _, a, b, what in
            pair_table("pemcas_cmfb", capacitances(swapped.splitlines()))}
    assert rows[("OUTP-sa", "coupling")] == pytest.approx((0.1, 0.3))


# =============================================================================
# Bad input
# =============================================================================

def test_missing_net_fails():
    with pytest.raises(MeasurementError, match="sb"):
        pair_table("pemcas_cmfb", capacitances(NETLIST.replace("sb", "sx").splitlines()))


def test_garbled_value_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        capacitances(NETLIST.replace("0.5f", "0.5ff").splitlines())


def test_short_line_fails():
    with pytest.raises(MeasurementError, match="two nets"):
        capacitances(NETLIST.replace("Cw2 sa sb 0.5f", "Cw2 sa 0.5f").splitlines())


def test_no_capacitor_fails():
    with pytest.raises(MeasurementError, match="no capacitor"):
        capacitances([".subckt x a b", ".ends x"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        main(["pemcas_cmfb", str(tmp_path / "none.spice")])
