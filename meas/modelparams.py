"""Parameter file of the real-number model, and the tank figures it is built from."""

import math
from pathlib import Path

from .data import MeasureError

LAW = ("law_knee", "law_sat", "law_smooth")
SCALARS = ("temp_c", "l_half", "gm_temp_exp", "idd_off", "idd_code0", "idd_lsb", "wake_s") + LAW
TABLES = ("c_core_low", "c_core_high", "c_gm", "g_gm", "c_follower", "g_follower", "g_core",
          "gm_in", "a_follower", "gm_pair", "c_code")
CODE_TABLES = ("gm_pair", "c_code")
CODES = 32
POSITIVE = ("l_half", "wake_s") + LAW
MAX_NODES = 256


def capacitance(f0, l_half):
    """Capacitance per side that resonates with l_half at f0."""
    if f0 <= 0 or l_half <= 0:
        raise MeasureError("capacitance needs a positive frequency and inductance")
    return 1.0 / ((2 * math.pi * f0) ** 2 * l_half)


def center(c_side, l_half):
    """f0 = 1 / (2 pi sqrt(L C)), per side."""
    if c_side <= 0 or l_half <= 0:
        raise MeasureError("center needs a positive capacitance and inductance")
    return 1.0 / (2 * math.pi * math.sqrt(l_half * c_side))


def side_admittance(z_diff):
    """Admittance of one side to the virtual ground from the differential impedance."""
    if z_diff == 0:
        raise MeasureError("zero differential impedance")
    return 2.0 / z_diff


def interpolate(freq, values, at):
    """Linear interpolation of a sampled quantity at frequency `at`, inside the sweep only."""
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at / 1e9:.3f} GHz lies outside the sweep")
    for index in range(1, len(freq)):
        if at <= freq[index]:
            share = (at - freq[index - 1]) / (freq[index] - freq[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def refinement(nodes, centers, max_step, min_gap):
    """vtune midpoints of the intervals whose centers differ by more than `max_step` (relative).

    Intervals already narrower than `min_gap` are left alone, so the table stops growing.
    """
    if len(nodes) != len(centers) or len(nodes) < 2:
        raise MeasureError("refinement needs matching nodes and centers, two or more")
    if any(b <= a for a, b in zip(nodes, nodes[1:])):
        raise MeasureError("vtune nodes are not rising")
    added = []
    for index in range(len(nodes) - 1):
        low, high = centers[index], centers[index + 1]
        step = abs(high - low) / min(low, high)
        if step > max_step and nodes[index + 1] - nodes[index] > min_gap:
            added.append((nodes[index] + nodes[index + 1]) / 2)
    return added


def validate(scalars, tables):
    missing = [name for name in SCALARS if name not in scalars]
    unknown = [name for name in scalars if name not in SCALARS] + [name for name in tables if name not in TABLES]
    if missing or unknown:
        raise MeasureError(f"parameters missing {missing}, unknown {unknown}")
    for name, value in scalars.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    bad = [name for name in POSITIVE if scalars[name] <= 0]
    if bad:
        raise MeasureError(f"{', '.join(bad)} must be positive")
    for name in TABLES:
        rows = tables.get(name)
        if not rows or len(rows) < 2:
            raise MeasureError(f"table {name} has fewer than two rows")
        if len(rows) > MAX_NODES:
            raise MeasureError(f"table {name} has more than {MAX_NODES} rows")
        if not all(math.isfinite(x) and math.isfinite(y) for x, y in rows):
            raise MeasureError(f"table {name} holds a value that is not finite")
        if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
            raise MeasureError(f"table {name} is not in rising order")
    for name in CODE_TABLES:
        if [x for x, _ in tables[name]] != list(range(CODES)):
            raise MeasureError(f"table {name} must have one row for each code 0 to {CODES - 1}")


def write(path, scalars, tables, notes=()):
    """The file that sakvel_model reads: `name value` and `name x y` lines, # comments."""
    validate(scalars, tables)
    lines = [f"# {note}" for note in notes]
    lines += [f"{name} {scalars[name]:.10g}" for name in SCALARS]
    for name in TABLES:
        lines += [f"{name} {x:.10g} {y:.10g}" for x, y in tables[name]]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Scalars and tables of a parameter file, with the checks that the model makes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameter file")
    scalars, tables = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
        name = fields[0]
        if len(values) == 1 and name in SCALARS and name not in scalars:
            scalars[name] = values[0]
        elif len(values) == 2 and name in TABLES:
            tables.setdefault(name, []).append(tuple(values))
        else:
            raise MeasureError(f"{path}:{number}: garbled line {line!r}")
    validate(scalars, tables)
    return scalars, tables


def read_law(path):
    """The compression law's parameters from the committed law file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no compression law file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or fields[0] not in LAW or fields[0] in found:
            raise MeasureError(f"{path}:{number}: garbled line {line!r}")
        try:
            found[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
    if set(found) != set(LAW):
        raise MeasureError(f"{path}: needs {', '.join(LAW)}")
    if not all(math.isfinite(value) and value > 0 for value in found.values()):
        raise MeasureError(f"{path}: the law's parameters must be positive")
    return found
