# ------------------------------------------------------------
# results.py  results tables from a sign-off run
# ------------------------------------------------------------
import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
LOCKED = ROOT / "signoff" / "dip_led_current_sense.limits.toml"
PROJECT = ROOT / "signoff" / "dip_led_current_sense.toml"
README = ROOT / "README.md"
CHARACTERISTICS = ROOT / "doc" / "characteristics.rst"
SUPPLY_MODES = ROOT / "doc" / "supply_modes.rst"
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"

# Where each bench's figure comes from in the models configuration
SOURCES = {
    "loop": "extracted core",
    "trip": "extracted core",
    "testmode": "extracted core",
    "delay": "extracted core",
    "startup": "extracted core",
    "stability": "extracted core",
    "iq": "extracted core",
    "supply": "extracted core",
    "restart": "reference from its schematic",
    "uvlo": "extracted core, lockout from its schematic",
    "brownout": "extracted core, lockout from its schematic",
    "wake": "extracted core",
    "tester": "tester program on the extracted core",
    "model": "model, from block runs on the extracted core",
    "model_vs_loop": "model against the loop, extracted core",
    "logic": "RTL in Icarus",
    "flow": "routed controller, OpenROAD",
}


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str = ""
    low: float = None
    high: float = None
    stretch: bool = False
    project: bool = False
    values: list = field(default_factory=list)

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            text = f"{self.low:g}{unit}" if self.low == self.high else f"{self.low:g} to {self.high:g}{unit}"
        elif self.high is not None:
            text = f"at most {self.high:g}{unit}"
        else:
            text = f"at least {self.low:g}{unit}"
        return text + (" (stretch)" if self.stretch else "")

    def margin(self, value):
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def worst(self):
        """The value nearest its limit, or furthest past it, and where it fell."""
        if not self.values:
            return None
        return min(self.values, key=lambda item: self.margin(item[1]))

    def typical(self):
        typical = [item for item in self.values if item[0].split()[0].rstrip(",") == "tt"]
        nominal = [item for item in typical if "vdd=5.0" in item[0]]
        return (nominal or typical or [None])[0]


def fmt(value):
    return f"{value:.4g}"


def read_rows(locked=LOCKED, project=PROJECT):
    rows = []
    for path, is_project in ((locked, False), (project, True)):
        try:
            specs = tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasurementError(f"{path}: {error}") from None
        for spec in specs:
            rows.append(Row(spec["name"], spec["figure"], spec.get("about", ""), spec.get("unit", ""),
                            spec.get("min"), spec.get("max"), spec.get("stretch", False), is_project))
    return rows


def read_values(path, rows):
    """Attach each (where, value) of the run's values.csv to its row."""
    by_name = {row.name: row for row in rows}
    try:
        with open(path, newline="") as stream:
            records = list(csv.DictReader(stream))
    except OSError as error:
        raise MeasurementError(f"no values file: {error}") from None
    if not records or not {"row", "where", "value"} <= set(records[0]):
        raise MeasurementError(f"{path}: not a values table of a sign-off run")
    for record in records:
        if record["row"] not in by_name:
            raise MeasurementError(f"{path}: row {record['row']} is in no configuration")
        try:
            value = float(record["value"])
        except ValueError:
            raise MeasurementError(f"{path}: unreadable value {record['value']!r} of {record['row']}") from None
        by_name[record["row"]].values.append((record["where"], value))
    return rows


def where_text(where):
    where = re.sub(r"vdd=([0-9.]+)", r"VIN \1 V", where)
    return where.replace(" VIN", ", VIN")


def status(row):
    worst = row.worst()
    if worst is None:
        return "not measured"
    met = row.margin(worst[1]) >= 0
    return ("met" if met else "missed") + (" (stretch)" if row.stretch else "")


# ------------------------------------------------------------
# Tables
# ------------------------------------------------------------
def markdown(rows):
    lines = ["| Row | Figure | Limit | Worst value | At | Range | Status | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row.name + (" (project)" if row.project else "")
        worst = row.worst()
        unit = f" {row.unit}" if row.unit else ""
        if worst is None:
            lines.append(f"| {name} | {row.figure} | {row.limit_text()} | | | | not measured | |")
            continue
        values = [value for _, value in row.values]
        spread = f"{fmt(min(values))} to {fmt(max(values))}{unit}" if len(values) > 1 else ""
        lines.append(f"| {name} | {row.figure} | {row.limit_text()} | {fmt(worst[1])}{unit} | "
                     f"{where_text(worst[0])} | {spread} | {status(row)} | {SOURCES[row.bench]} |")
    return "\n".join(lines)


def restructured(rows, run):
    lines = [".. Generated by python3 -m dip_led_current_sense.results from the values of",
             f"   {run}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Limit", "     - Min", "     - Typ", "     - Max", "     - Unit",
             "     - Worst at", "     - Source"]
    for row in rows:
        worst, typical = row.worst(), row.typical()
        values = [value for _, value in row.values]
        cells = [row.about + (" (project row)" if row.project else ""), row.limit_text(),
                 fmt(min(values)) if values else "not measured",
                 fmt(typical[1]) if typical else "",
                 fmt(max(values)) if values else "",
                 row.unit, where_text(worst[0]) if worst else "", SOURCES[row.bench]]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


# Rows of the lockout, restart and standby given at every corner
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CORNER_ROWS = ["uvlo_rise", "uvlo_hysteresis", "uvlo_stop", "brownout_resume", "restart_from_zero",
               "quiescent_corners", "standby_wake"]


def by_corner(rows, run):
    """Each supply and mode row at each corner of the lock, as a list-table."""
    lines = [".. Generated by python3 -m dip_led_current_sense.results from the values of",
             f"   {run}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Unit"] + [f"     - {corner}" for corner in CORNERS]
    named = {row.name: row for row in rows}
    for name in CORNER_ROWS:
        if name not in named:
            raise MeasurementError(f"row {name} is in no configuration")
        row = named[name]
        at = {}
        for where, value in row.values:
            at.setdefault(where.split()[0].rstrip(","), []).append(value)
        lines += [f"   * - {row.about}", f"     - {row.unit}"]
        for corner in CORNERS:
            values = at.get(corner)
            lines.append(f"     - {fmt(min(values, key=row.margin)) if values else 'not measured'}")
    return "\n".join(lines) + "\n"


def replace_between(text, block):
    if BEGIN not in text or END not in text:
        raise MeasurementError("the README has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return f"{head}{BEGIN}\n{block}\n{END}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dip_led_current_sense.results")
    parser.add_argument("values", type=Path, help="spec/values.csv of a whole sign-off run")
    parser.add_argument("--run", required=True, help="words naming the run, for the generated files")
    arguments = parser.parse_args(argv)
    try:
        rows = read_values(arguments.values, read_rows())
        README.write_text(replace_between(README.read_text(), markdown(rows)))
        CHARACTERISTICS.write_text(restructured(rows, arguments.run))
        SUPPLY_MODES.write_text(by_corner(rows, arguments.run))
    except MeasurementError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
