import os
import re
import sys
from pathlib import Path

KIT = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PORTS = ["clk", "rst_n", "wake", "pd", "pre", "ready", "vdd", "vss"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO"}  # may be left open by the flow


class NetlistError(Exception):
    pass


def kit_cells(text):
    """{cell: (ports, number of devices)} of the kit's SPICE library."""
    cells = {}
    for name, ports, body in re.findall(r"(?ms)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
        devices = sum(1 for line in body.splitlines() if re.match(r"[xXmMrRcC]", line))
        cells[name] = (ports.split(), devices)
    return cells


def plain(name):
    return name.replace("\\", "").strip()


def node(name):
    return re.sub(r"\W", "_", plain(name))


def read_verilog(text):
    """(ports, [(cell, instance, {pin: net or None})]) of a flat gate-level module."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+(\S+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule", text, re.S)
    if len(modules) != 1 or modules[0][0] != "frostamp_seq":
        raise NetlistError(f"expected the one flat module frostamp_seq, found {[module[0] for module in modules]}")
    _, ports, body = modules[0]
    instances = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement or re.match(r"(input|output|wire)\b", statement):
            continue
        match = re.fullmatch(r"(sky130_fd_sc_hd__\w+) (\\\S+|\w+) ?\((.*)\)", statement)
        if not match:
            raise NetlistError(f"unexpected statement in the netlist: {statement[:80]}")
        cell, instance, connections = match[1], match[2], match[3] + " "
        pins = {}
        for pin, value in re.findall(r"\.(\w+)\(([^()]*)\)", connections):
            value = value.strip()
            if value and not re.fullmatch(r"\\\S+|[A-Za-z_][\w$]*(?:\[\d+\])?", value):
                raise NetlistError(f"pin {pin} of {plain(instance)} is tied to {value}, which is no net")
            pins[pin] = value or None
        if re.sub(r"\.\w+\([^()]*\)|[\s,]", "", connections):
            raise NetlistError(f"unreadable connections of {plain(instance)}")
        instances.append((cell, instance, pins))
    return [port.strip() for port in ports.split(",")], instances


def read_def_components(text):
    """[(instance, cell)] of the placed design."""
    section = re.search(r"(?ms)^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text)
    if not section:
        raise NetlistError("the DEF has no COMPONENTS section")
    return [(plain(name), cell) for name, cell in re.findall(r"(?m)^\s*- (\S+) (\S+)", section[1])]


def subcircuit(verilog, components, cells, source):
    ports, instances = read_verilog(verilog)
    if sorted(ports) != sorted(PORTS[:6]):
        raise NetlistError(f"the module's ports are {ports}, not {PORTS[:6]}")

    # CELLS OF THE NETLIST
    lines, nodes = [], {}
    for cell, instance, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{cell} is not in the kit's SPICE library")
        terminals = []
        for port in cells[cell][0]:
            if port in SUPPLIES:
                terminals.append(SUPPLIES[port])
            elif pins.get(port):
                name = node(pins[port])
                if nodes.setdefault(name, pins[port]) != pins[port]:
                    raise NetlistError(f"nets {nodes[name]} and {pins[port]} map to one node {name}")
                terminals.append(name)
            elif port in OUTPUT_PINS:
                terminals.append(f"open_{node(instance)}_{port}")
            else:
                raise NetlistError(f"input {port} of {plain(instance)} is not connected")
        unknown = set(pins) - set(cells[cell][0])
        if unknown:
            raise NetlistError(f"{plain(instance)} has pins {sorted(unknown)} that {cell} lacks")
        lines.append(f"x{node(instance)} {' '.join(terminals)} {cell}")

    # PHYSICAL CELLS
    # The flow's netlist leaves out physical cells. Those with transistors (decap) sit on the
    # supplies only and are added, and those without (tap, fill) are dropped.
    named = {plain(instance) for _, instance, _ in instances}
    dropped = {}
    for instance, cell in components:
        if instance in named:
            continue
        if cell not in cells:
            raise NetlistError(f"{cell} is not in the kit's SPICE library")
        ports, devices = cells[cell]
        if not devices:
            dropped[cell] = dropped.get(cell, 0) + 1
        elif set(ports) <= set(SUPPLIES):
            lines.append(f"x{node(instance)} {' '.join(SUPPLIES[port] for port in ports)} {cell}")
        else:
            raise NetlistError(f"{instance} ({cell}) has transistors and signal pins but is not in the netlist")
    unplaced = named - {instance for instance, _ in components}
    if unplaced:
        raise NetlistError(f"cells {sorted(unplaced)[:5]} of the netlist are not in the DEF")
    names = [line.split()[0] for line in lines]
    if len(set(names)) != len(names):
        raise NetlistError("two cells map to one instance name")

    header = [
        f"* Generated by flow/seq_spice.py from {source}, the routed frostamp_seq of the OpenROAD flow.",
        "* Every cell is the kit's sky130_fd_sc_hd subcircuit, so a deck must include the kit's SPICE library.",
        "* Cells without transistors are left out: " + (", ".join(f"{count} {cell}" for cell, count in sorted(dropped.items())) or "none") + ".",
    ]
    return "\n".join([*header, f".subckt frostamp_seq {' '.join(PORTS)}", *lines, ".ends frostamp_seq", ""])


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: seq_spice.py RESULTS_DIR OUTPUT")
    results, output = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        text = subcircuit((results / "6_final.v").read_text(), read_def_components((results / "6_final.def").read_text()),
                          kit_cells((Path(os.environ["PDK_ROOT"]) / KIT).read_text()), "6_final.v and 6_final.def")
    except (NetlistError, OSError, KeyError) as error:
        sys.exit(f"seq_spice: {error}")
    output.write_text(text)


if __name__ == "__main__":
    main()
