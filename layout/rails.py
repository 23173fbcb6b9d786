# Lumped series resistance and inductance of the tank rails, from the drawn wires and via arrays
import math
import re

MU0_OVER_4PI = 1e-7      # H/m
SELF_GMD_RATIO = 0.2235  # a rectangle's geometric mean distance from itself, over its width plus thickness


def read_itf(path, metals, vias):
    """Sheet resistance (RPSQ) and thickness of each conductor and resistance per cut (RPV)
    of each via, from an ITF interconnect description; every name asked for must be there."""
    sheet, thickness, cut = {}, {}, {}
    with open(path) as handle:
        for line in handle:
            conductor = re.match(r"\s*CONDUCTOR\s+(\S+)\s*\{(.*)\}", line)
            if conductor:
                fields = dict(re.findall(r"\b([A-Z_]+)=([0-9.eE+-]+)", conductor.group(2)))
                if "RPSQ" in fields:
                    sheet[conductor.group(1)] = float(fields["RPSQ"])
                if "THICKNESS" in fields:
                    thickness[conductor.group(1)] = float(fields["THICKNESS"])
            via = re.match(r"\s*VIA\s+(\S+)\s*\{.*\bRPV=([0-9.eE+-]+)", line)
            if via:
                cut[via.group(1)] = float(via.group(2))
    missing = [name for name in metals if name not in sheet] + [name for name in vias if name not in cut]
    if missing:
        raise ValueError(f"{path}: no resistance for {', '.join(missing)}")
    missing = [name for name in metals if name not in thickness]
    if missing:
        raise ValueError(f"{path}: no thickness for {', '.join(missing)}")
    return sheet, thickness, cut


def read_parasitic_tc(path, name="Rparasitic"):
    """First-order temperature coefficient (TC1, 1/K) that the kit's model library gives its
    parasitic wire resistor subcircuit."""
    with open(path) as handle:
        text = handle.read()
    found = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise ValueError(f"{path}: no subcircuit {name}")
    tc = re.search(r"^\.param\b.*\bTC1\s*=\s*([0-9.eE+-]+)", found.group(0), re.MULTILINE | re.IGNORECASE)
    if not tc:
        raise ValueError(f"{path}: {name} has no TC1")
    return float(tc.group(1))


def filament_mutual(first, second, distance):
    """Partial mutual inductance (H) of two parallel filaments that span `first` and `second`
    (um, along their common direction) at `distance` (um) apart. It is Neumann's integral
    mu0/4pi * int int dx dy / sqrt((x - y)^2 + d^2) in closed form, as F. W. Grover gives it
    for parallel straight filaments of any lengths and offset (Inductance Calculations,
    chapter "Mutual inductance of straight filaments"). With a conductor's geometric mean
    distance from itself as the distance, it gives the conductor's partial self-inductance."""
    if distance <= 0:
        raise ValueError("filaments must be apart")

    def g(u):
        return u * math.asinh(u / distance) - math.hypot(u, distance)

    (a1, a2), (b1, b2) = sorted(first), sorted(second)
    return MU0_OVER_4PI * 1e-6 * (g(b2 - a1) - g(b1 - a1) - g(b2 - a2) + g(b1 - a2))


def self_gmd(width, thickness):
    """Geometric mean distance of a rectangular cross-section from itself (Grover, chapter
    "Geometric mean distances": 0.2235 (a + b) for a rectangle of sides a and b)."""
    if width <= 0 or thickness <= 0:
        raise ValueError("a rail needs a width and a thickness")
    return SELF_GMD_RATIO * (width + thickness)


def mutual_gmd(width, thickness, gap, steps=(48, 6)):
    """Geometric mean distance between two equal rectangles side by side, `gap` apart, by
    the midpoint rule over both cross-sections (the integrand is smooth while the gap is
    open)."""
    if gap <= 0:
        raise ValueError("the rails must be apart")
    nx, nz = steps
    xs = [(i + 0.5) * width / nx for i in range(nx)]
    zs = [(k + 0.5) * thickness / nz for k in range(nz)]
    pitch = width + gap
    total = 0.0
    for x1 in xs:
        for x2 in xs:
            dx = pitch + x2 - x1
            for z1 in zs:
                for z2 in zs:
                    total += math.log(math.hypot(dx, z2 - z1))
    return math.exp(total / (nx * nx * nz * nz))


def stretches(start, taps):
    """A wire fed at `start` with (position, loads) tapped along it, cut at the taps: each
    stretch as ((from, to), the names of the loads beyond it), nearest the feed first."""
    taps = sorted(taps, key=lambda tap: abs(tap[0] - start))
    position = start
    for k, (place_at, _) in enumerate(taps):
        yield (position, place_at), [name for _, names in taps[k:] for name in names]
        position = place_at


class Ledger:
    """Wires and via arrays between one rail's port and its loads.

    Every load draws current in proportion to its capacitance, so a conductor carries the
    share of the loads beyond it, and the lumped resistance is the one that dissipates the
    same power: R = sum(R_k I_k^2) / I^2.
    """

    def __init__(self):
        self.loads = {}
        self.paths = []

    def load(self, name, farads):
        if farads <= 0:
            raise ValueError(f"load {name} has no capacitance")
        self.loads[name] = farads

    def path(self, ohms, loads):
        if ohms < 0:
            raise ValueError("negative resistance")
        self.paths.append((ohms, tuple(loads)))

    def cuts(self, cuts, loads, via_ohms):
        """Via arrays by layer (cuts in parallel), carrying the given loads."""
        for via, count in cuts.items():
            if count < 1:
                raise ValueError(f"no {via} cut")
            self.path(via_ohms[via] / count, loads)

    def line(self, start, taps, ohms_per_um):
        """A wire fed at `start`, with (position, loads) tapped along it."""
        for (here, there), beyond in stretches(start, taps):
            self.path(abs(there - here) * ohms_per_um, beyond)

    def resistance(self):
        if not self.loads:
            raise ValueError("no loads on the rail")
        return sum(ohms * self.shares(names) ** 2 for ohms, names in self.paths)

    def shares(self, names):
        total = sum(self.loads.values())
        return sum(self.loads[name] for name in names) / total

    def pair_inductance(self, start, taps, width, thickness, gap):
        """Series inductance of one rail of a pair fed at `start`, with (position, loads)
        tapped along it, while its twin beside it carries the opposite current to the
        mirrored loads. Each stretch between taps carries the share of the loads beyond it,
        and the lumped inductance is the one that stores the same energy:
        L = sum_ij I_i I_j (M_ij - M'_ij) / I^2, with M_ij between stretches of the same
        rail (at the rail's own geometric mean distance) and M'_ij between a stretch and
        one of its twin (at the distance between the rails)."""
        if not self.loads:
            raise ValueError("no loads on the rail")
        carried = [(span, self.shares(beyond)) for span, beyond in stretches(start, taps) if span[0] != span[1]]
        own, twin = self_gmd(width, thickness), mutual_gmd(width, thickness, gap)
        return sum(share_i * share_j * (filament_mutual(span_i, span_j, own) - filament_mutual(span_i, span_j, twin))
                   for span_i, share_i in carried for span_j, share_j in carried)
