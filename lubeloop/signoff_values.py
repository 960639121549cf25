"""Rows of a sign-off run's spec/values.csv at one point."""

import csv
import math
from pathlib import Path


class ValuesError(Exception):
    pass


def read_values(path, rows, netlist, where, unit=None):
    """{row: value} of each row at where (as 'ss temp=125') on the netlist ('layout' for the
    sign-off's extracted runs, 'schematic' for signoff sim); ValuesError for a missing file, a row
    missing or given twice, a unit other than unit, and a value that is no finite number."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"no {path}")
    found = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            row = line.get("row")
            if row not in rows or line.get("netlist") != netlist or line.get("where") != where:
                continue
            if row in found:
                raise ValuesError(f"{row} appears twice at {where} on the {netlist} netlist")
            if unit is not None and line.get("unit") != unit:
                raise ValuesError(f"{row} at {where} is in {line.get('unit')!r}, not {unit}")
            try:
                found[row] = float(line["value"])
            except (TypeError, ValueError):
                raise ValuesError(f"{row} has the value {line['value']!r}") from None
            if not math.isfinite(found[row]):
                raise ValuesError(f"{row} is {line['value']} at {where}")
    missing = [row for row in rows if row not in found]
    if missing:
        raise ValuesError(f"{path} has no {netlist} value of {', '.join(missing)} at {where}")
    return found
