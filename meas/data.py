"""Reading ngspice wrdata tables."""

import math
import sys
from pathlib import Path


class MeasureError(Exception):
    """A measurement that cannot give a trustworthy figure."""


def run_command(run, *args):
    """A command bench's run, with a failed measurement reported on stderr and exit code 1."""
    try:
        run(*args)
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)


def read_table(path, columns, min_rows=2):
    """Rows of floats from an ngspice wrdata file with exactly `columns` numbers per row."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    return rows


def read_columns(path, columns, min_rows=2):
    """The same table as one list per column."""
    rows = read_table(path, columns, min_rows)
    return [list(column) for column in zip(*rows)]


def read_complex(path, min_rows=2):
    """Frequency and complex value from a wrdata file of one complex vector."""
    freq, real, imag = read_columns(path, 3, min_rows)
    return freq, [complex(re, im) for re, im in zip(real, imag)]


def read_sweep(path, min_rows=2):
    """Several complex vectors written by one wrdata call: frequency and one list per vector."""
    path = Path(path)
    rows = read_table(path, _column_count(path), min_rows)
    width = len(rows[0])
    if width % 3 != 0:
        raise MeasureError(f"{path}: {width} columns do not make frequency and complex pairs")
    freq = [row[0] for row in rows]
    vectors = []
    for start in range(0, width, 3):
        vectors.append([complex(row[start + 1], row[start + 2]) for row in rows])
    return freq, vectors


def _column_count(path):
    for line in path.read_text().splitlines():
        if line.split():
            return len(line.split())
    raise MeasureError(f"{path}: empty data file")


def print_figure(name, value, unit_scale=1.0):
    """One figure in the form the sign-off reads."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name}: no finite value")
    print(f"{name} = {value * unit_scale:.6g}")
