"""Synthetic responses shared by the measurement tests."""

import math


def write_gain(path, center, q=10.0):
    """A parallel-RLC gain with its peak at `center`, 4.5 to 7.5 GHz in 10 MHz steps."""
    with open(path, "w") as handle:
        for k in range(301):
            f = 4.5e9 + k * 10e6
            h = 1 / complex(1, q * (f / center - center / f))
            handle.write(f"{f:.6e} {h.real:.9e} {h.imag:.9e}\n")


def junction(cjo, volts):
    return cjo / math.sqrt(1 + volts / 0.7)


def vtune_for_6ghz(c_fixed, cjo, bit4):
    """vtune that puts the junction-tuned test tank at 6 GHz, by bisection."""
    needed = 1 / ((2 * math.pi * 6e9) ** 2 * 1e-9)
    low, high = 0.0, 1.2
    for _ in range(60):
        middle = (low + high) / 2
        total = c_fixed + junction(cjo, middle) + junction(0.1e-12, 1.2 * bit4)
        low, high = (middle, high) if total > needed else (low, middle)
    return (low + high) / 2
