# =============================================================================
# net_pairs.py  Paired-net capacitance of the extracted drawn blocks
# =============================================================================

import sys
from collections import defaultdict
from pathlib import Path

from pemcas.waveform import MeasurementError

# matched nets of each drawn block, and couplings that must match each other
MATCHED = {
    "pemcas_core": [("OUTP", "OUTN"), ("INP", "INN"), ("dinp", "dinn"),
                    ("BOOSTP", "BOOSTN"), ("CASCP", "CASCN")],
    "pemcas_cmfb": [("sa", "sb"), ("OUTP", "OUTN")],
}
CROSSED = {
    "pemcas_core": [(("OUTN", "INP"), ("OUTP", "INN"))],
    "pemcas_cmfb": [(("OUTP", "sa"), ("OUTN", "sb"))],
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def parse_value(text):
    text = text.lower()
    factor = 1.0
    if text[-1] in SCALE:
        factor = SCALE[text[-1]]
        text = text[:-1]
    try:
        value = float(text) * factor
    except ValueError:
        raise MeasurementError(f"capacitor value {text!r} is not a number") from None
    if value < 0:
        raise MeasurementError(f"negative capacitor value {value}")
    return value


def capacitances(lines):
    """Capacitance between each unordered pair of nets, in farads."""
    between = defaultdict(float)
    seen = 0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) != 4:
            raise MeasurementError(f"line {number}: capacitor without two nets and a value: {line!r}")
        _, first, second, value = fields
        between[frozenset((first, second))] += parse_value(value)
        seen += 1
    if not seen:
        raise MeasurementError("the netlist holds no capacitor")
    return between


def total(between, net):
    return sum(value for pair, value in between.items() if net in pair and len(pair) == 2)


def coupling(between, first, second):
    return between.get(frozenset((first, second)), 0.0)


def nets_of(between):
    return set().union(*between.keys())


def pair_table(cell, between):
    """Rows of (first, second, first's figure, second's figure, what) in fF."""
    known = nets_of(between)
    rows = []
    for first, second in MATCHED[cell]:
        for net in (first, second):
            if net not in known:
                raise MeasurementError(f"{cell}: net {net} has no extracted capacitance")
        rows.append((first, second, total(between, first) * 1e15,
                     total(between, second) * 1e15, "total"))
        rows.append((first, second, coupling(between, first, "VSS") * 1e15,
                     coupling(between, second, "VSS") * 1e15, "to VSS"))
        rows.append((first, second, coupling(between, first, second) * 1e15, None, "between"))
    for left, right in CROSSED[cell]:
        for net in left + right:
            if net not in known:
                raise MeasurementError(f"{cell}: net {net} has no extracted capacitance")
        rows.append(("-".join(left), "-".join(right), coupling(between, *left) * 1e15,
                     coupling(between, *right) * 1e15, "coupling"))
    return rows


def format_rows(cell, rows):
    lines = [f"{cell}", f"  {'first':<12}{'second':<12}{'what':<10}{'first fF':>10}{'second fF':>11}{'ratio':>8}"]
    for first, second, a, b, what in rows:
        if b is None:
            lines.append(f"  {first:<12}{second:<12}{what:<10}{a:>10.3f}")
            continue
        ratio = f"{a / b:8.3f}" if b > 0 else "     inf" if a > 0 else "       -"
        lines.append(f"  {first:<12}{second:<12}{what:<10}{a:>10.3f}{b:>11.3f}{ratio}")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2 or len(argv) % 2:
        raise SystemExit("usage: python3 -m pemcas.net_pairs CELL NETLIST [CELL NETLIST ...]")
    for cell, netlist in zip(argv[0::2], argv[1::2]):
        if cell not in MATCHED:
            raise SystemExit(f"net_pairs: no matched nets are listed for {cell}")
        path = Path(netlist)
        if not path.is_file():
            raise SystemExit(f"net_pairs: {path}: file not found")
        try:
            rows = pair_table(cell, capacitances(path.read_text().splitlines()))
        except MeasurementError as error:
            raise SystemExit(f"net_pairs: {path}: {error}")
        print(format_rows(cell, rows))


if __name__ == "__main__":
    main(sys.argv[1:])
