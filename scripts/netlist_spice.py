#!/usr/bin/env python3
# ==============================================================================
# netlist_spice.py  Yosys JSON netlist to a SPICE subcircuit of kit cells
# ==============================================================================
"""Write a mapped Yosys netlist as one SPICE subcircuit of kit standard cells.

Every instance lists its pins in the order of the kit's own .subckt line, which
Yosys's write_spice cannot know. The supply ports are appended to the module's
ports and tied to the cells' VDD and VSS pins.
"""

import argparse
import json
import re
import sys
from pathlib import Path

# Cells with no logic function. They belong to placement, never to this netlist.
PHYSICAL_ONLY = re.compile(r"sg13g2_(fill|decap|tap)")


def read_pin_orders(cells_spice):
    """Map each kit cell name to its pin list."""
    orders = {}
    line_so_far = ""
    for raw in Path(cells_spice).read_text().splitlines():
        if raw.startswith("+") and line_so_far:
            line_so_far += " " + raw[1:]
            continue
        if line_so_far:
            fields = line_so_far.split()
            orders[fields[1]] = [f for f in fields[2:] if "=" not in f]
            line_so_far = ""
        if raw.lower().startswith(".subckt"):
            line_so_far = raw
    if line_so_far:
        fields = line_so_far.split()
        orders[fields[1]] = [f for f in fields[2:] if "=" not in f]
    return orders


def spice_name(name):
    """A net name that SPICE reads as one token."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", "")).strip("_")


def name_nets(module):
    """Give every bit of the module a net name, ports first, then public wires."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            names[bit] = port if len(bits) == 1 else f"{port}_{index}"
    for wire, info in sorted(module["netnames"].items()):
        if info.get("hide_name", 0):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                base = spice_name(wire)
                names[bit] = base if len(bits) == 1 else f"{base}_{index}"
    return names


def net_of(bit, names):
    if isinstance(bit, str):
        raise ValueError(f"constant {bit!r} left on a cell pin; map it to a tie cell")
    return names.get(bit, f"n{bit}")


def build_subckt(module, top, orders, supplies):
    power, ground = supplies
    names = name_nets(module)
    ports = [names[bit] for info in module["ports"].values() for bit in info["bits"]]
    lines = [f".subckt {top} " + " ".join(ports + [power, ground])]
    used = {}
    pins_on = {}

    for index, (cell_name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if PHYSICAL_ONLY.match(kind):
            continue
        if kind not in orders:
            raise ValueError(f"cell {kind} ({cell_name}) is not in the kit's SPICE library")
        nodes = []
        for pin in orders[kind]:
            if pin == "VDD":
                nodes.append(power)
            elif pin == "VSS":
                nodes.append(ground)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise ValueError(f"pin {pin} of {cell_name} is {len(bits)} bits wide")
                nodes.append(net_of(bits[0], names))
                pins_on[nodes[-1]] = pins_on.get(nodes[-1], 0) + 1
            else:
                raise ValueError(f"pin {pin} of {cell_name} ({kind}) is not connected")
        extra = set(cell["connections"]) - set(orders[kind])
        if extra:
            raise ValueError(f"{cell_name} ({kind}) has pins the kit cell lacks: {sorted(extra)}")
        lines.append(f"x{index} " + " ".join(nodes) + f" {kind}")
        used[kind] = used.get(kind, 0) + 1

    # Estimated wiring, 1 fF for every cell pin on the net
    lines.append("")
    for net in sorted(pins_on):
        lines.append(f"cw_{net} {net} {ground} {pins_on[net]}f")

    lines.append(f".ends {top}")
    return lines, used


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--json", required=True, help="Yosys write_json output")
    parser.add_argument("--cells", required=True, help="the kit's standard-cell SPICE file")
    parser.add_argument("--top", required=True, help="module to write")
    parser.add_argument("--supplies", nargs=2, default=["vddd", "vss"], metavar=("POWER", "GROUND"))
    parser.add_argument("--source", default="", help="RTL file named in the header")
    parser.add_argument("--title", default="", help="description for the banner")
    parser.add_argument("--command", default="make spice", help="command named in the header")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    design = json.loads(Path(args.json).read_text())
    if args.top not in design.get("modules", {}):
        parser.error(f"module {args.top} is not in {args.json}")
    orders = read_pin_orders(args.cells)
    if not orders:
        parser.error(f"no .subckt found in {args.cells}")

    try:
        body, used = build_subckt(design["modules"][args.top], args.top, orders, args.supplies)
    except ValueError as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1

    output = Path(args.output)
    rule = "* " + "=" * 78
    source = f" from {args.source}" if args.source else ""
    header = [
        f"* Generated by `{args.command}`{source}. Do not edit.",
        rule,
        f"* {output.name}  {args.title}".rstrip(),
        rule,
        "",
        f"* {sum(used.values())} cells",
        "",
    ]
    output.write_text("\n".join(header + body) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
