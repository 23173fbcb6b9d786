"""Trim scan and kick of the core alone, with the inductor model and its rails attached."""

from . import qtrim

CORETRIM = qtrim.Bench(
    "Sakvel core trim",
    ["benches/lib/coretrim.inc"],
    [],
    ("tankp", "tankn"),
    "coretrim",
)

if __name__ == "__main__":
    qtrim.main(CORETRIM)
