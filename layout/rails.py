# Lumped series resistance of the tank rails, from the drawn wires and via arrays
import re


def read_itf(path, metals, vias):
    """Sheet resistance (RPSQ) of each conductor and resistance per cut (RPV) of each via,
    from an ITF interconnect description; every name asked for must be there."""
    sheet, cut = {}, {}
    with open(path) as handle:
        for line in handle:
            conductor = re.match(r"\s*CONDUCTOR\s+(\S+)\s*\{.*\bRPSQ=([0-9.eE+-]+)", line)
            if conductor:
                sheet[conductor.group(1)] = float(conductor.group(2))
            via = re.match(r"\s*VIA\s+(\S+)\s*\{.*\bRPV=([0-9.eE+-]+)", line)
            if via:
                cut[via.group(1)] = float(via.group(2))
    missing = [name for name in metals if name not in sheet] + [name for name in vias if name not in cut]
    if missing:
        raise ValueError(f"{path}: no resistance for {', '.join(missing)}")
    return sheet, cut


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
        taps = sorted(taps, key=lambda tap: abs(tap[0] - start))
        position = start
        for k, (place_at, _) in enumerate(taps):
            beyond = [name for _, names in taps[k:] for name in names]
            self.path(abs(place_at - position) * ohms_per_um, beyond)
            position = place_at

    def resistance(self):
        if not self.loads:
            raise ValueError("no loads on the rail")
        total = sum(self.loads.values())
        return sum(ohms * (sum(self.loads[name] for name in names) / total) ** 2
                   for ohms, names in self.paths)
