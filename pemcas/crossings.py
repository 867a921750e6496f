# =============================================================================
# crossings.py  Crossing corners and their results table
# =============================================================================

import csv
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from pemcas.waveform import MeasurementError, finite_number

ROOT = Path(__file__).resolve().parent.parent
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
WORST_AGREEMENT = 1e-3


# =============================================================================
# Configuration
# =============================================================================

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None


def configuration(path, root=None):
    """Corners, rows and bench names of a configuration and its includes, included files first."""
    root = ROOT if root is None else root
    data = read_toml(path)
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    merged = {"corner": [], "spec": [], "bench": []}
    for include in includes:
        for key, items in configuration(Path(root) / include, root).items():
            merged[key] += items
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def own_corners(path):
    """Names of the corners that the file itself adds, in its order."""
    corners = read_toml(path).get("corner", [])
    if not corners:
        raise MeasurementError(f"{path} adds no corner")
    return [corner["name"] for corner in corners]


def judged_rows(config, benches):
    """Rows that a run of these benches without samples fills, in the order of the table."""
    return [row for row in config["spec"]
            if row["figure"].split(".")[0] in benches and not row.get("samples")]


def every_corner(row):
    return "corners" not in row and not row.get("stretch")


# =============================================================================
# Run folders
# =============================================================================

def read_table_md(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_HEADER:
        raise MeasurementError(f"{path}: header {header} is not {TABLE_HEADER}")
    entries = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(cells)} cells for {len(header)} columns")
        entries.append(dict(zip(header, cells)))
    return entries


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise MeasurementError(f"{path}: columns {reader.fieldnames} are not row, where, value, unit, netlist")
        values = {}
        for number, entry in enumerate(reader, start=2):
            value = finite_number(entry["value"], f"value at {path}:{number}")
            values.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"], entry["netlist"]))
    return values


def corner_results(folder, rows):
    """Each row's values and signoff's own verdict at one corner.

    The table names a row by its about text, which two rows may share, so
    the table is matched to the rows in order and each line is checked
    against its row's about text and values.
    """
    folder = Path(folder)
    table = read_table_md(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    if len(table) != len(rows):
        raise MeasurementError(f"{folder}: the table has {len(table)} rows, the benches fill {len(rows)}")
    unknown = set(values) - {row["name"] for row in rows}
    if unknown:
        raise MeasurementError(f"{folder}: values of rows that the benches do not fill: {', '.join(sorted(unknown))}")

    results = []
    for row, line in zip(rows, table):
        if line["Row"] != row.get("about", row["name"]):
            raise MeasurementError(f"{folder}: table line {line['Row']!r} does not match row {row['name']}")
        row_values = values.get(row["name"], [])
        status = line["Status"]
        if status.startswith("met"):
            passed = True
        elif status.startswith("missed") or status.startswith("not measured"):
            passed = False
        else:
            raise MeasurementError(f"{folder}: row {row['name']} has status {status!r}")
        if passed and not row_values:
            raise MeasurementError(f"{folder}: row {row['name']} is met without a value")
        if row_values:
            worst = finite_number(line["Worst"], f"worst of {row['name']} in {folder}")
            if not any(abs(value - worst) <= WORST_AGREEMENT * max(abs(worst), 1e-12) for _, value, _, _ in row_values):
                raise MeasurementError(f"{folder}: worst {worst} of row {row['name']} is none of its values")
        results.append({"row": row, "limit": line["Limit"], "values": row_values, "passed": passed, "status": status})
    return results


def device_name(text):
    name = text.removeprefix("n.xstage.xota.")
    for suffix in (".nsg13_lv_nmos", ".nsg13_lv_pmos"):
        name = name.removesuffix(suffix)
    return name


def least_margins(folder, corner):
    """Least saturation margin and its device of each gain run at one corner."""
    runs = sorted((Path(folder) / "spec" / "gain").glob(f"{corner}_*/post.log"))
    if not runs:
        raise MeasurementError(f"{folder}: no gain run at {corner}")
    margins = []
    for path in runs:
        margin, device = None, None
        for line in path.read_text().splitlines():
            if line.startswith("sat_margin_mv = "):
                margin = finite_number(line.split("=", 1)[1], f"sat_margin_mv in {path}")
            elif line.startswith("least margin in "):
                device = device_name(line.removeprefix("least margin in ").strip())
        if margin is None or not device:
            raise MeasurementError(f"{path}: no least saturation margin with its device")
        setting = path.parent.name.removeprefix(f"{corner}_")
        name, _, value = setting.rpartition("_")
        where = f"{name}={float(value):g}" if name else setting
        margins.append((where, margin, device))
    return margins


# =============================================================================
# Document
# =============================================================================

def commit_of():
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise MeasurementError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    commit = git("rev-parse", "--short=7", "HEAD")
    changed = git("status", "--porcelain", "--", "circuits", "benches", "pemcas", "signoff", "crossings", "model", "records")
    return commit + (" with uncommitted changes" if changed else "")


def corner_words(corner):
    passives = "typical"
    if "res" in corner or "cap" in corner:
        passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
    return f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {passives} |"


def value_words(values):
    if not values:
        return "no value"
    return ", ".join(f"{where.split(' ', 1)[1] if ' ' in where else where}: {value:.4g} {unit}".strip()
                     for where, value, unit, _ in values)


def document(config_path, runs, benches, commit, root=None):
    config = configuration(config_path, root)
    corners = {corner["name"]: corner for corner in config["corner"]}
    names = own_corners(config_path)
    rows = judged_rows(config, benches)
    if not rows:
        raise MeasurementError(f"benches {', '.join(benches)} fill no row")

    lines, passed, total, netlists = [], 0, 0, set()
    for name in names:
        for result in corner_results(Path(runs) / name, rows):
            netlists.update(netlist for *_, netlist in result["values"])
            if not every_corner(result["row"]):
                continue
            row = result["row"]
            verdict = "pass" if result["passed"] else "miss"
            passed += result["passed"]
            total += 1
            lines.append(f"| {name} | {row['figure'].split('.')[0]} | {row['name']} | {row['figure']} "
                         f"| {value_words(result['values'])} | {result['limit']} | {verdict} |")

    margin_lines = []
    if "gain" in benches:
        for name in names:
            for where, margin, device in least_margins(Path(runs) / name, name):
                margin_lines.append(f"| {name} | {where} | {margin:.1f} mV | {device} |")

    options = os.environ.get("CROSSINGS_OPTIONS")
    if not options:
        raise MeasurementError("CROSSINGS_OPTIONS is not set, so the command of the runs is unknown")
    command = (f"signoff sim {config_path} {' '.join(benches)} --corner CORNER {options} "
               f"--out {runs}/CORNER")
    netlist = ", ".join(sorted(netlists)) or "none"
    text = [
        "# Crossing runs",
        "",
        f"This file is generated by `python3 -m pemcas.crossings` from the runs of `make crossings`. "
        f"Each corner below ran `{command}` at commit {commit}, on the {netlist} netlists.",
        "",
        "Only rows that hold at every corner are listed. Rows that the specification sets at named "
        "corners, stretch rows and rows with mismatch samples are left out.",
        "",
        "## Corners",
        "",
        "| Corner | Process | Supply | Temperature | Passives |",
        "|---|---|---|---|---|",
        *(corner_words(corners[name]) for name in names),
        "",
        "## Results",
        "",
        f"{passed} of {total} results pass.",
        "",
        "| Corner | Bench | Row | Figure | Values | Limit | Result |",
        "|---|---|---|---|---|---|---|",
        *lines,
        "",
    ]
    if margin_lines:
        text += [
            "## Least saturation margin",
            "",
            "The least drain-source voltage above vdss over every OTA device at the gain bench's operating "
            "point, and the device that sets it, are given in the following table.",
            "",
            "| Corner | Setting | Margin | Device |",
            "|---|---|---|---|",
            *margin_lines,
            "",
        ]
    return "\n".join(text)


# =============================================================================
# Command line
# =============================================================================

USAGE = ("usage: python3 -m pemcas.crossings corners CONFIG\n"
         "       python3 -m pemcas.crossings table CONFIG RUNS OUTPUT BENCH...")


def main(arguments):
    try:
        if len(arguments) == 2 and arguments[0] == "corners":
            print(" ".join(own_corners(arguments[1])))
            return 0
        if len(arguments) >= 5 and arguments[0] == "table":
            config_path, runs, output, *benches = arguments[1:]
            text = document(config_path, runs, benches, commit_of())
            Path(output).write_text(text)
            return 0
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
