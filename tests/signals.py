"""Synthetic responses shared by the measurement tests."""


def write_gain(path, center, q=10.0):
    """A parallel-RLC gain with its peak at `center`, 4.5 to 7.5 GHz in 10 MHz steps."""
    with open(path, "w") as handle:
        for k in range(301):
            f = 4.5e9 + k * 10e6
            h = 1 / complex(1, q * (f / center - center / f))
            handle.write(f"{f:.6e} {h.real:.9e} {h.imag:.9e}\n")
