"""Choice of the Q trim code from a scan of codes upward from 0."""

from .data import MeasureError

Q_TARGET = 31.6
Q_WINDOW = (25.0, 40.0)


def net_conductance_ms(re_z_diff):
    """Per-side net conductance in mS from the real part of the differential impedance."""
    if re_z_diff == 0:
        raise MeasureError("zero real part: the net conductance is undefined")
    return 2.0 / re_z_diff * 1e3


def choose(scan, target=Q_TARGET, window=Q_WINDOW):
    """Pick the stable code whose Q is nearest the target.

    `scan` holds one dict per code (code, q, re_z) in the order scanned. The scan stops
    at the first code whose tank has a negative real part, and only the stable codes
    before it are candidates, because the bandwidth alone reads a plausible Q for an
    oscillating tank as well.
    """
    if not scan:
        raise MeasureError("empty code scan")
    codes = [entry["code"] for entry in scan]
    if codes != sorted(codes) or len(set(codes)) != len(codes):
        raise MeasureError("codes were not scanned upward")
    stable = []
    first_unstable = None
    for entry in scan:
        if entry["re_z"] <= 0:
            first_unstable = entry["code"]
            break
        stable.append(entry)
    if not stable:
        raise MeasureError("no stable code: code 0 already oscillates")
    best = min(stable, key=lambda entry: abs(entry["q"] - target))
    in_window = sum(1 for entry in stable if window[0] <= entry["q"] <= window[1])
    by_code = {entry["code"]: entry for entry in scan}
    step = None
    if best["code"] + 1 in by_code:
        step = abs(net_conductance_ms(by_code[best["code"] + 1]["re_z"])
                   - net_conductance_ms(best["re_z"]))
    return {
        "code": best["code"],
        "q": best["q"],
        "first_unstable": first_unstable,
        "codes_in_window": in_window,
        "step_ms": step,
    }


def spare_gm(scan, full, q_limit=Q_WINDOW[1]):
    """gm of the pair at full scale against the gm needed for Q `q_limit`.

    gm is the code-0 conductance less the code's net conductance. The net conductance for
    Q `q_limit` comes from the stable code whose Q is nearest it, with Q times G held
    constant, since the tank's capacitance barely moves between neighbouring codes.
    """
    if not scan or scan[0]["code"] != 0:
        raise MeasureError("the scan does not start at code 0")
    stable = [entry for entry in scan if entry["re_z"] > 0]
    if not stable or stable[0]["code"] != 0:
        raise MeasureError("code 0 is not stable")
    near = min(stable, key=lambda entry: abs(entry["q"] - q_limit))
    g_zero = net_conductance_ms(scan[0]["re_z"])
    g_needed = net_conductance_ms(near["re_z"]) * near["q"] / q_limit
    gm_full = g_zero - net_conductance_ms(full["re_z"])
    gm_needed = g_zero - g_needed
    if gm_needed <= 0:
        raise MeasureError(f"code 0 already reaches Q {q_limit:.0f}")
    return {"gm_full_ms": gm_full, "gm_needed_ms": gm_needed,
            "spare_ms": gm_full - gm_needed, "ratio": gm_full / gm_needed}
