# Parallel MOS fingers of an extracted netlist merged into one device each (make extract)
import re
import sys
from collections import OrderedDict

JUNCTION = ("as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(Exception):
    pass


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    suffix = (found.group(2) or "").lower()
    return float(found.group(1)) * (1e6 if suffix == "meg" else SCALE[suffix])


def parse_device(line):
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"short device line: {line!r}")
    name, drain, gate, source, bulk, model = words[:6]
    params = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"parameter without a value in {line!r}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"no {key} in {line!r}")
    if "m" in params or "ng" in params:
        raise NetlistError(f"already multiplied: {line!r}")
    return name, drain, gate, source, bulk, model, params


def merge(text):
    """Fingers that share gate, bulk, model, width, length and both channel nets become one
    instance with m set to their count. Magic writes one device per finger, which made the
    whole-circuit transients about twenty times slower. Junction areas and perimeters are
    summed per net and shared out evenly, so the quasi-static model sees the same device."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")
    groups = OrderedDict()
    slots = []
    for line in lines:
        words = line.split()
        if len(words) >= 6 and line[:1] in "Xx" and words[5].lower() in MOS_MODELS:
            name, drain, gate, source, bulk, model, params = parse_device(line)
            others = tuple((k, v) for k, v in params.items() if k not in JUNCTION)
            key = (model, gate, bulk, frozenset((drain, source)), others)
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0,
                               "area": {}, "perimeter": {}}
                slots.append(key)
            group = groups[key]
            group["fingers"] += 1
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                group["area"][net] = group["area"].get(net, 0.0) + value(params.get(area, "0"))
                group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(params.get(perimeter, "0"))
        else:
            slots.append(line)
    if not groups:
        raise NetlistError("no MOS device found")

    out = []
    for slot in slots:
        if isinstance(slot, str):
            out.append(slot)
            continue
        group = groups[slot]
        model, gate, bulk, _, others = slot
        drain, source, fingers = group["drain"], group["source"], group["fingers"]
        if drain == source:
            # both sides on one net: split the total evenly
            share = {"as": group["area"][drain] / 2, "ad": group["area"][drain] / 2,
                     "ps": group["perimeter"][drain] / 2, "pd": group["perimeter"][drain] / 2}
        else:
            share = {"as": group["area"][source], "ad": group["area"][drain],
                     "ps": group["perimeter"][source], "pd": group["perimeter"][drain]}
        words = [group["name"], drain, gate, source, bulk, model]
        words += [f"{k}={v}" for k, v in others]
        words += [f"{k}={share[k] / fingers:.6g}" for k in ("ad", "pd", "as", "ps")]
        words.append(f"m={fingers}")
        out.append(" ".join(words))
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        raise NetlistError("usage: fingers.py EXTRACTED MERGED")
    with open(argv[1]) as handle:
        text = handle.read()
    merged = merge(text)
    with open(argv[2], "w") as handle:
        handle.write(merged)
    before = sum(1 for line in text.splitlines() if line[:1] in "Xx")
    after = sum(1 for line in merged.splitlines() if line[:1] in "Xx")
    print(f"{argv[1]}: {before} fingers merged into {after} devices")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (NetlistError, OSError) as error:
        print(f"fingers.py: {error}", file=sys.stderr)
        sys.exit(1)
