# =============================================================================
# test_crossings.py  Tests of the crossing corners and their table
# =============================================================================

import re
import shutil

import pytest

from pemcas import crossings
from pemcas.waveform import MeasurementError

BENCHES = ["gain", "settle"]


@pytest.fixture(autouse=True)
def sim_options(monkeypatch):
    monkeypatch.setenv("CROSSINGS_OPTIONS", "-j 3 --samples 0")


@pytest.fixture
def case(cases):
    return cases / "crossings"


@pytest.fixture
def runs(tmp_path, case):
    for corner in ("hot", "cold"):
        spec = tmp_path / corner / "spec"
        spec.mkdir(parents=True)
        shutil.copy(case / f"{corner}_table.md", spec / "table.md")
        shutil.copy(case / f"{corner}_values.csv", spec / "values.csv")
        for fast in (0, 1):
            run = spec / "gain" / f"{corner}_fast_{fast}.0"
            run.mkdir(parents=True)
            shutil.copy(case / f"{corner}_gain_fast_{fast}.log", run / "post.log")
    return tmp_path


def table_lines(text):
    return [line for line in text.splitlines() if re.match(r"\| (hot|cold) \| (gain|settle) \|", line)]


# =============================================================================
# Configuration
# =============================================================================

def test_included_rows_come_first(case):
    config = crossings.configuration(case / "crossings.toml", case)
    assert [corner["name"] for corner in config["corner"]] == ["tt", "hot", "cold"]
    assert crossings.own_corners(case / "crossings.toml") == ["hot", "cold"]


def test_judged_rows_leave_out_samples_and_other_benches(case):
    config = crossings.configuration(case / "crossings.toml", case)
    rows = crossings.judged_rows(config, BENCHES)
    assert [row["name"] for row in rows] == ["function", "saturation_tt", "dc_gain", "gain_typical"]
    assert [crossings.every_corner(row) for row in rows] == [True, False, True, False]


def test_project_crossings_add_only_new_corners():
    path = crossings.ROOT / "crossings" / "pemcas_crossings.toml"
    config = crossings.configuration(path)
    names = [corner["name"] for corner in config["corner"]]
    assert len(names) == len(set(names))
    added = crossings.own_corners(path)
    assert len(added) == 9
    processes = {corner["name"]: corner["process"] for corner in config["corner"]}
    assert sorted(processes[name] for name in added) == ["ff", "ff", "ff", "fs", "fs", "sf", "sf", "ss", "ss"]


def test_makefile_documents_the_options_it_runs():
    text = (crossings.ROOT / "Makefile").read_text()
    assert re.search(r"--corner \$\$corner \$\(CROSSINGS_OPTIONS\)", text)
    assert re.search(r'CROSSINGS_OPTIONS="\$\(CROSSINGS_OPTIONS\)" \$\(PYTHON\) -m pemcas.crossings table', text)


# =============================================================================
# Table
# =============================================================================

def test_document_of_known_runs(case, runs):
    text = crossings.document(case / "crossings.toml", runs, BENCHES, "abc1234", case)
    assert table_lines(text) == [
        "| hot | settle | function | settle.closed_gain | fast=0: 1.986 V/V, fast=1: 1.983 V/V "
        "| at least 1.98, at most 2.01 | pass |",
        "| hot | gain | dc_gain | gain.gain_db | fast=0: 60.79 dB, fast=1: 52.14 dB | at least 60 | miss |",
        "| cold | settle | function | settle.closed_gain | no value | at least 1.98, at most 2.01 | miss |",
        "| cold | gain | dc_gain | gain.gain_db | fast=0: 80.54 dB, fast=1: 70.79 dB | at least 60 | pass |",
    ]
    assert "2 of 4 results pass." in text
    assert "at commit abc1234, on the schematic netlists" in text
    assert f"--corner CORNER -j 3 --samples 0 --out {runs}/CORNER" in text
    assert "| hot | ff | 1.08 V | 85 C | res bcs, cap bcs |" in text
    assert "| cold | sf | 1.08 V | -20 C | typical |" in text


def test_least_margin_of_each_run(case, runs):
    text = crossings.document(case / "crossings.toml", runs, BENCHES, "abc1234", case)
    assert "| hot | fast=0 | 41.2 mV | xbias.xmhs |" in text
    assert "| hot | fast=1 | 57.5 mV | xtail.xmts |" in text
    assert "| cold | fast=0 | 63.0 mV | xcore.xmnc1 |" in text
    assert "| cold | fast=1 | 61.8 mV | xbias.xmrp |" in text


def test_missing_gain_run(case, runs):
    shutil.rmtree(runs / "cold" / "spec" / "gain")
    with pytest.raises(MeasurementError, match="no gain run at cold"):
        crossings.document(case / "crossings.toml", runs, BENCHES, "abc1234", case)


def test_gain_run_without_device(case, runs):
    log = runs / "hot" / "spec" / "gain" / "hot_fast_1.0" / "post.log"
    log.write_text(log.read_text().replace("least margin in", "least in"))
    with pytest.raises(MeasurementError, match="no least saturation margin"):
        crossings.document(case / "crossings.toml", runs, BENCHES, "abc1234", case)


def test_garbled_margin(case, runs):
    log = runs / "hot" / "spec" / "gain" / "hot_fast_0.0" / "post.log"
    log.write_text(log.read_text().replace("41.2", "4l.2"))
    with pytest.raises(MeasurementError, match="sat_margin_mv"):
        crossings.document(case / "crossings.toml", runs, BENCHES, "abc1234", case)


def test_main_writes_the_table(case, runs, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", case)
    monkeypatch.setattr(crossings, "commit_of", lambda: "abc1234")
    output = runs / "crossings.md"
    assert crossings.main(["table", str(case / "crossings.toml"), str(runs), str(output), *BENCHES]) == 0
    assert len(table_lines(output.read_text())) == 4


# =============================================================================
# Missing and garbled runs
# =============================================================================

def test_missing_corner_run(case, runs):
    shutil.rmtree(runs / "cold")
    with pytest.raises(MeasurementError, match="not found"):
        crossings.document(case / "crossings.toml", runs, BENCHES, "abc1234", case)


def test_table_out_of_order(case, runs):
    path = runs / "hot" / "spec" / "table.md"
    lines = path.read_text().splitlines()
    lines[2], lines[4] = lines[4], lines[2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="does not match row function"):
        crossings.document(case / "crossings.toml", runs, BENCHES, "abc1234", case)


def test_table_for_other_benches(case, runs):
    with pytest.raises(MeasurementError, match="the table has 4 rows, the benches fill 1"):
        crossings.document(case / "crossings.toml", runs, ["settle"], "abc1234", case)


def test_worst_that_is_no_value(case, runs):
    path = runs / "hot" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("52.1357", "53.1357"))
    with pytest.raises(MeasurementError, match="worst 52.136 of row dc_gain is none of its values"):
        crossings.document(case / "crossings.toml", runs, BENCHES, "abc1234", case)


@pytest.mark.parametrize("old, new, message", [
    ("met on the schematic |\n| least", "unknown |\n| least", "status 'unknown'"),
    ("1.98591", "1.9x591", "not a number"),
    ("| Greatest |", "| Largest |", "header"),
])
def test_garbled_run_files(case, runs, old, new, message):
    for name in ("table.md", "values.csv"):
        path = runs / "hot" / "spec" / name
        path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(MeasurementError, match=message):
        crossings.document(case / "crossings.toml", runs, BENCHES, "abc1234", case)


def test_met_without_a_value(case, runs):
    path = runs / "cold" / "spec" / "table.md"
    path.write_text(path.read_text().replace("not measured", "met on the schematic", 1))
    with pytest.raises(MeasurementError, match="met without a value"):
        crossings.document(case / "crossings.toml", runs, BENCHES, "abc1234", case)


def test_command_line_errors(case, tmp_path, capsys):
    assert crossings.main(["corners"]) == 2
    assert crossings.main(["corners", str(case / "missing.toml")]) == 1
    assert "not found" in capsys.readouterr().err
    bare = tmp_path / "bare.toml"
    bare.write_text('include = "limits.toml"\n')
    assert crossings.main(["corners", str(bare)]) == 1
    assert "adds no corner" in capsys.readouterr().err
    bare.write_text('include = [\n')
    assert crossings.main(["corners", str(bare)]) == 1
    assert "bare.toml" in capsys.readouterr().err


def test_missing_sim_options(case, runs, monkeypatch):
    monkeypatch.delenv("CROSSINGS_OPTIONS")
    with pytest.raises(MeasurementError, match="CROSSINGS_OPTIONS is not set"):
        crossings.document(case / "crossings.toml", runs, BENCHES, "abc1234", case)
