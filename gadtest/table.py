# =============================================================================
# table.py              reader for ngspice wrdata tables
# =============================================================================

import csv
import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Columns of a `wrdata` file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)

    data = np.array(rows)
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: first column goes backwards")

    # ngspice repeats a time point at some breakpoints
    data = data[np.concatenate(([True], step > 0))]
    table = {name: data[:, header.index(name)] for name in columns}
    return data[:, 0], table


def value_records(path):
    """(line, row, where, value) of each record of a signoff values.csv; value
    is None where the row was not measured."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: not a values table (row, where, value)")
        records = list(enumerate(reader, start=2))

    for number, record in records:
        text = record["value"]
        value = None
        if text not in ("", None):
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number '{text}'") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: value is not finite")
        yield number, record["row"], record["where"] or "", value
