#----------------------------------------------------------------------
# results.py  figures from a signoff sim run folder
#----------------------------------------------------------------------

import csv
from pathlib import Path


class RunError(Exception):
    pass


def parse_where(where):
    """Split 'typ closed=1.0 pin=-10.0 vdd=1.3' into a corner and values."""
    fields = where.split()
    if not fields:
        raise RunError("empty condition")
    values = {}
    for field in fields[1:]:
        name, sign, value = field.partition("=")
        if not sign:
            raise RunError(f"condition field without a value: {field}")
        values[name] = float(value)
    return fields[0], values


def points(folder, row, parameter):
    """Return {corner: [(parameter, value), ...]} for one row of a run."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"no results in {path}")
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") != row:
                continue
            corner, values = parse_where(record["where"])
            if parameter not in values:
                raise RunError(f"{path}: {record['where']} has no {parameter}")
            try:
                figure = float(record["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}: {row} at {record['where']} is not a number") from None
            found.setdefault(corner, []).append((values[parameter], figure))
    if not found:
        raise RunError(f"{path}: no values of row {row}")
    for corner in found:
        found[corner].sort()
    return found
