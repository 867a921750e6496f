# =============================================================================
# test_layout_rules.py  Tests of the LU.b and wide-metal rule script
# =============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "pemcas" / "layout_rules.py"
GENERATOR = Path(__file__).resolve().parent / "cases" / "layout_rule_cases.py"
TIMEOUT_S = 120

RULE_COUNTS = [
    "m1_e", "m1_f", "m2_e", "m2_f", "m3_e", "m3_f",
    "m4_e", "m4_f", "m5_e", "m5_f", "tm2_br",
]

CASES = {
    "clean",
    "lu_b_far", "lu_b_part", "lu_b_diagonal", "lu_b_diagonal_near", "lu_b_nwell_tie",
    "m1_space", "m1_both_wide", "m3_space", "m4_wide10", "tm2_space", "metal_stack",
    "m1_run_0p9", "m1_run_1p0", "m1_narrow", "m3_narrow",
    "m4_wide10_width", "m4_wide10_run", "tm2_width", "tm2_run", "tm2_inductor",
    "no_activ",
}


# =============================================================================
# Tools and cases
# =============================================================================

@pytest.fixture(scope="module")
def kit_tech():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, the script reads the kit's layer tables under it")
    tech = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    if not tech.is_dir():
        pytest.fail(f"kit KLayout tech folder {tech} not found")
    return tech


@pytest.fixture(scope="module")
def case_folder(python_exe, kit_tech, tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_rule_cases")
    run = subprocess.run([python_exe, str(GENERATOR), str(folder)], capture_output=True, text=True,
                         timeout=TIMEOUT_S)
    assert run.returncode == 0, f"case generator failed: {run.stderr}"
    return folder


@pytest.fixture
def rules(python_exe, case_folder):
    def run(case, cell="case", extra=(), path=None):
        gds = path if path is not None else case_folder / f"{case}.gds"
        return subprocess.run([python_exe, str(SCRIPT), str(gds), cell, *extra],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    return run


def results(stdout):
    found = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            assert match.group(1) not in found, f"{match.group(1)} printed twice"
            found[match.group(1)] = match.group(2)
    return found


def violations(stdout):
    return [line for line in stdout.splitlines() if line.startswith("violation ")]


def zero_except(found, names):
    for rule in RULE_COUNTS:
        key = f"{rule}_violations"
        assert key in found, f"no {key} line"
        if key not in names:
            assert found[key] == "0", f"{key} = {found[key]}"


def test_generator_writes_every_case(case_folder):
    assert {path.stem for path in case_folder.glob("*.gds")} == CASES


# =============================================================================
# Clean case
# =============================================================================

def test_clean_case(rules):
    run = rules("clean")
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stderr == ""
    found = results(run.stdout)
    assert found["cell"] == "case"

    # N+ in NWell, under nSD block and under PWell block is not counted
    assert found["nplus_areas"] == "4"
    assert found["substrate_ties"] == "2"
    assert found["lu_b_violations"] == "0"

    assert found["m1_e_wide_parts"] == "1"
    assert found["m3_e_wide_parts"] == "1"
    assert found["m4_f_wide_parts"] == "1"
    assert found["tm2_br_wide_parts"] == "1"
    zero_except(found, set())
    assert found["wide_metal_violations"] == "0"
    assert violations(run.stdout) == []


# =============================================================================
# Violations
# =============================================================================

LU_B_LINE = ("violation LU.b on Activ (1/0): N+ part farther than 20 um from a substrate tie, "
             "within {} um")


@pytest.mark.parametrize("case, where", [
    ("lu_b_far", "(26.000, 0.000) to (28.000, 1.000)"),
    ("lu_b_part", "(21.000, 0.000) to (31.000, 1.000)"),
    ("lu_b_diagonal", "(16.000, 16.000) to (17.000, 17.000)"),
    ("lu_b_diagonal_near", "(15.500, 15.500) to (16.500, 16.500)"),
    ("lu_b_nwell_tie", "(42.000, 0.000) to (43.000, 1.000)"),
])
def test_lu_b_violation(rules, case, where):
    run = rules(case)
    assert run.returncode == 1, run.stdout + run.stderr
    found = results(run.stdout)
    assert found["lu_b_violations"] == "1"
    assert found["wide_metal_violations"] == "0"
    assert violations(run.stdout) == [LU_B_LINE.format(where)]


@pytest.mark.parametrize("case, count, line", [
    ("m1_space", "m1_e",
     "violation M1.e on Metal1 (8/0): space 0.200 um, limit 0.22 um, run 2.000 um beside a line "
     "wider than 0.3 um, at (0.500, 0.000) to (0.700, 2.000) um"),
    ("m1_both_wide", "m1_e",
     "violation M1.e on Metal1 (8/0): space 0.200 um, limit 0.22 um, run 2.000 um beside a line "
     "wider than 0.3 um, at (0.500, 0.000) to (0.700, 2.000) um"),
    ("m3_space", "m3_e",
     "violation M3.e on Metal3 (30/0): space 0.220 um, limit 0.24 um, run 3.000 um beside a line "
     "wider than 0.39 um, at (0.450, 0.000) to (0.670, 3.000) um"),
    ("m4_wide10", "m4_f",
     "violation M4.f on Metal4 (50/0): space 0.500 um, limit 0.6 um, run 15.000 um beside a line "
     "wider than 10 um, at (12.000, 0.000) to (12.500, 15.000) um"),
    ("tm2_space", "tm2_br",
     "violation TM2.bR on TopMetal2 (134/0): space 4.000 um, limit 5 um, run 60.000 um beside a line "
     "wider than 5 um, at (6.000, 0.000) to (10.000, 60.000) um"),
])
def test_wide_metal_violation(rules, case, count, line):
    run = rules(case)
    assert run.returncode == 1, run.stdout + run.stderr
    found = results(run.stdout)
    assert found[f"{count}_violations"] == "1"
    zero_except(found, {f"{count}_violations"})
    assert found["wide_metal_violations"] == "1"
    assert found["lu_b_violations"] == "0"
    assert violations(run.stdout) == [line]


def test_metal_stack_layers(rules):
    run = rules("metal_stack")
    assert run.returncode == 1, run.stdout + run.stderr
    found = results(run.stdout)
    flagged = {"m2_e_violations", "m3_e_violations", "m4_e_violations", "m5_e_violations"}
    for key in flagged:
        assert found[key] == "1", key
    zero_except(found, flagged)
    assert found["wide_metal_violations"] == "4"

    # 0.22 um is enough on Metal1 but not on Metal2 to Metal5
    layers = [re.match(r"violation (\S+) on (\w+ \(\d+/\d+\))", line).groups()
              for line in violations(run.stdout)]
    assert layers == [("M2.e", "Metal2 (10/0)"), ("M3.e", "Metal3 (30/0)"),
                      ("M4.e", "Metal4 (50/0)"), ("M5.e", "Metal5 (67/0)")]


# =============================================================================
# Near misses
# =============================================================================

@pytest.mark.parametrize("case, wide, parts", [
    ("m1_run_0p9", "m1_e", "1"),
    ("m1_run_1p0", "m1_e", "1"),
    ("m1_narrow", "m1_e", "0"),
    ("m3_narrow", "m3_e", "0"),
    ("m4_wide10_width", "m4_f", "0"),
    ("m4_wide10_run", "m4_f", "1"),
    ("tm2_width", "tm2_br", "0"),
    ("tm2_run", "tm2_br", "1"),
    ("tm2_inductor", "tm2_br", "0"),
])
def test_near_miss_passes(rules, case, wide, parts):
    run = rules(case)
    assert run.returncode == 0, run.stdout + run.stderr
    found = results(run.stdout)
    assert found[f"{wide}_wide_parts"] == parts
    zero_except(found, set())
    assert found["wide_metal_violations"] == "0"
    assert found["lu_b_violations"] == "0"
    assert violations(run.stdout) == []


# =============================================================================
# Layouts that cannot be measured
# =============================================================================

def assert_error(run, message):
    assert run.returncode == 2, run.stdout + run.stderr
    assert results(run.stdout) == {}
    assert run.stderr.startswith("error: ")
    assert message in run.stderr


def test_missing_file(rules, tmp_path):
    assert_error(rules(None, path=tmp_path / "absent.gds"), "file not found")


def test_garbled_file(rules, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nBGNLIB\n")
    assert_error(rules(None, path=path), "not a GDSII stream")


def test_truncated_file(rules, case_folder, tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes((case_folder / "clean.gds").read_bytes()[:300])
    assert_error(rules(None, path=path), "cannot read GDS")


def test_missing_top_cell(rules):
    assert_error(rules("clean", cell="pemcas_core"), "no cell 'pemcas_core' (top cells: case)")


def test_no_activ(rules):
    assert_error(rules("no_activ"), "no Activ (1/0) shapes")


@pytest.mark.parametrize("table, drop, message", [
    ("sg13g2.map", "TopMetal2 ", "no drawing layer for TopMetal2"),
    ("sg13g2.lyp", "<name>pSD.drawing</name>", "no layer pSD.drawing"),
])
def test_missing_kit_layer(rules, kit_tech, tmp_path, table, drop, message):
    for name in ("sg13g2.map", "sg13g2.lyp"):
        shutil.copy(kit_tech / name, tmp_path / name)
    path = tmp_path / table
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if drop not in line]
    assert len(kept) < len(lines)
    path.write_text("".join(kept))
    assert_error(rules("clean", extra=("--tech", str(tmp_path))), message)
