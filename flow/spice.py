"""SPICE subcircuit of drive, written from the stock flow's netlist of kit cells."""

import os
import re
import sys
from pathlib import Path

# the order of the drive instance in spice/sakvel.sp
PORTS = ["vdd", "vss", "en", "band", "q0", "q1", "q2", "q3", "q4",
         "qmode", "search", "kick", "deten",
         "bandsel", "dq0", "dq1", "dq2", "dq3", "dq4", "enb",
         "qres", "baseon", "kickp", "kickn", "deton"]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
KIT_SPICE = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


class NetlistError(Exception):
    """A netlist that cannot be turned into SPICE exactly."""


def read_cells(text):
    """Pin order and device count of every subcircuit in the kit's cell SPICE."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    name = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"subcircuit {name} has no .ends")
            name = words[1]
            pins = [word for word in words[2:] if "=" not in word]
            cells[name] = {"pins": pins, "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name is not None and not keyword.startswith("."):
            cells[name]["devices"] += 1
    if name is not None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


def port_bits(declaration):
    """Bits of one input or output declaration: 'output [4:0] dq;' gives dq[4] to dq[0]."""
    match = re.fullmatch(r"(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?(.+)", declaration)
    if not match:
        raise NetlistError(f"cannot read declaration {declaration!r}")
    direction, high, low, names = match.groups()
    if direction == "inout":
        raise NetlistError(f"inout port in {declaration!r}")
    bits = []
    for name in (word.strip() for word in names.split(",")):
        if high is None:
            bits.append(name)
        else:
            step = -1 if int(high) >= int(low) else 1
            bits.extend(f"{name}[{index}]" for index in range(int(high), int(low) + step, step))
    return bits


def read_verilog(text, module="drive"):
    """Port bits and instances (cell, name, pin connections) of a structural module."""
    text = strip_comments(text)
    match = re.search(rf"\bmodule\s+{module}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.DOTALL)
    if not match:
        raise NetlistError(f"no module {module}")
    body = match.group(2)

    ports = []
    instances = []
    for statement in (part.strip() for part in body.split(";")):
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout"):
            ports.extend(port_bits(" ".join(statement.split())))
        elif keyword == "wire":
            continue
        elif keyword == "assign":
            raise NetlistError(f"assign statements are not supported: {statement!r}")
        else:
            instances.append(read_instance(statement))
    return ports, instances


def read_instance(statement):
    match = re.fullmatch(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)", statement, re.DOTALL)
    if not match:
        raise NetlistError(f"cannot read statement {statement!r}")
    cell, name, body = match.groups()
    connections = {}
    for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", body):
        if pin in connections:
            raise NetlistError(f"{name}: pin {pin} connected twice")
        if not net:
            raise NetlistError(f"{name}: pin {pin} is left open")
        if re.match(r"\d*'[bhd]", net):
            raise NetlistError(f"{name}: pin {pin} is tied to a constant {net}")
        connections[pin] = net.strip()
    rest = re.sub(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", "", body).replace(",", "").strip()
    if rest:
        raise NetlistError(f"{name}: cannot read connections {body!r}")
    return cell, name.lstrip("\\"), connections


def node(net):
    """SPICE node of a Verilog net: q[0] gives q0, other characters become underscores."""
    if net.startswith("\\"):
        return re.sub(r"\W", "_", net[1:])
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    if bit:
        return bit.group(1) + bit.group(2)
    return re.sub(r"\W", "_", net)


def write_spice(ports, instances, cells):
    if sorted(node(bit) for bit in ports) != sorted(PORTS[2:]):
        missing = sorted(set(PORTS[2:]) - {node(bit) for bit in ports})
        extra = sorted({node(bit) for bit in ports} - set(PORTS[2:]))
        raise NetlistError(f"module ports differ from the subcircuit's: missing {missing}, extra {extra}")

    lines = []
    dropped = {}
    names = set()
    nets = {}
    for cell, name, connections in instances:
        if cell not in cells:
            raise NetlistError(f"{name}: cell {cell} is not in the kit's SPICE")
        pins = cells[cell]["pins"]
        if cells[cell]["devices"] == 0:
            if connections:
                raise NetlistError(f"{name}: {cell} has no devices but is connected")
            dropped[cell] = dropped.get(cell, 0) + 1
            continue
        unknown = sorted(set(connections) - set(pins))
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(unknown)}")
        nodes = []
        for pin in pins:
            if pin in connections:
                net = connections[pin]
                spice = node(net)
                if nets.setdefault(spice, net) != net:
                    raise NetlistError(f"nets {nets[spice]} and {net} both become node {spice}")
                if spice in SUPPLIES.values():
                    raise NetlistError(f"net {net} would join the supply {spice}")
                nodes.append(spice)
            elif pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            else:
                raise NetlistError(f"{name}: pin {pin} of {cell} is not connected")
        instance = "x" + node(name)
        if instance in names:
            raise NetlistError(f"two instances become {instance}")
        names.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    if not lines:
        raise NetlistError("no cell with devices in the netlist")
    unconnected = sorted(set(PORTS[2:]) - set(nets))
    if unconnected:
        raise NetlistError(f"ports reach no cell: {', '.join(unconnected)}")
    header = [
        "* drive: generated by flow/spice.py from the stock flow's final netlist of kit cells, do not edit",
        "* cell pin order read from the kit's sg13g2_stdcell.spice",
        f".subckt drive {' '.join(PORTS)}",
    ]
    if dropped:
        listed = ", ".join(f"{count} {cell}" for cell, count in sorted(dropped.items()))
        # fill cells are placed for the layout only and hold no devices
        header.append(f"* dropped, their kit subcircuits hold no devices: {listed}")
    return "\n".join(header + lines + [".ends drive", ""])


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m flow.spice NETLIST OUT", file=sys.stderr)
        return 2
    netlist, out = (Path(arg) for arg in argv)
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise NetlistError("PDK_ROOT is not set")
        kit = Path(pdk_root) / KIT_SPICE
        for path in (netlist, kit):
            if not path.is_file():
                raise NetlistError(f"{path}: no such file")
        cells = read_cells(kit.read_text())
        ports, instances = read_verilog(netlist.read_text())
        text = write_spice(ports, instances, cells)
    except NetlistError as error:
        print(f"flow.spice: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}: {len(instances)} instances read")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
