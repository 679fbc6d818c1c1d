#!/usr/bin/env python3
# ==============================================================================
# netlist_xspice.py  Gate netlist as XSPICE digital models
# ==============================================================================
"""Writes the synthesised phase logic as XSPICE digital models for ngspice.

Every combinational kit cell becomes a d_lut whose table comes from the
cell's Liberty function, every tie cell a pullup or pulldown, and every
sg13g2_dfrbpq flip-flop a d_dff with its active-low reset inverted.  Clock
and reset enter through adc_bridge and the outputs leave through dac_bridge,
so the subcircuit has the ports of the cell netlist and drives its loads
through a resistance like a cell output.
"""

import argparse
import json
import re
import sys

FLOP = "sg13g2_dfrbpq_1"


class NetlistError(Exception):
    pass


# ---- Liberty functions ------------------------------------------------------

def read_functions(liberty_path, cells):
    """Output pin, input pins and function of each combinational cell."""
    text = open(liberty_path).read()
    functions = {}
    for cell in cells:
        start = text.find(f"cell ({cell})")
        if start < 0:
            start = text.find(f'cell ("{cell}")')
        if start < 0:
            raise NetlistError(f"{liberty_path}: no cell {cell}")
        end = text.find("\n  cell (", start + 1)
        body = text[start:end if end > 0 else len(text)]
        pins = re.findall(r'pin \("?(\w+)"?\)\s*\{(.*?)\n    \}', body, re.S)
        inputs, output = [], None
        for name, pin_body in pins:
            direction = re.search(r'direction\s*:\s*"?(\w+)"?', pin_body).group(1)
            if direction == "input":
                inputs.append(name)
            elif direction == "output":
                match = re.search(r'function\s*:\s*"([^"]+)"', pin_body)
                if match is None:
                    raise NetlistError(f"{cell}: output {name} has no function")
                output = (name, match.group(1))
        if output is None:
            raise NetlistError(f"{cell}: no output pin")
        functions[cell] = (output[0], inputs, output[1])
    return functions


def evaluate(expression, values):
    """Value of a Liberty boolean expression for a dict of pin values.

    Precedence from low to high: + or |, ^, * or & or a space, ! or a trailing '.
    """
    tokens = re.findall(r"\w+|[()!'+|^*&]", expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise NetlistError(f"cannot read the function {expression}")
        position += 1
        return tokens[position - 1]

    def either():
        value = exclusive()
        while peek() in ("+", "|"):
            take()
            value |= exclusive()
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def both():
        value = negated()
        while peek() in ("*", "&") or (peek() not in (None, ")", "+", "|", "^")):
            if peek() in ("*", "&"):
                take()
            value &= negated()
        return value

    def negated():
        if peek() == "!":
            take()
            value = 1 - negated()
        elif peek() == "(":
            take()
            value = either()
            if take() != ")":
                raise NetlistError(f"unbalanced parentheses in {expression}")
        else:
            name = take()
            if name in ("0", "1"):
                value = int(name)
            elif name in values:
                value = int(values[name])
            else:
                raise NetlistError(f"unknown pin {name} in {expression}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    result = either()
    if position != len(tokens):
        raise NetlistError(f"cannot read the function {expression}")
    return result


def truth_table(inputs, expression):
    """d_lut table: entry k is the output for inputs binary k, first input the LSB."""
    table = ""
    for index in range(2 ** len(inputs)):
        values = {name: (index >> bit) & 1 for bit, name in enumerate(inputs)}
        table += str(evaluate(expression, values))
    return table


# ---- Netlist ----------------------------------------------------------------

def write_netlist(design, top, functions, source, output):
    module = design["modules"][top]
    names = {}
    for name, net in module["netnames"].items():
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and (bit not in names or not net.get("hide_name")):
                names[bit] = name if len(net["bits"]) == 1 else f"{name}_{index}"

    def node(bit):
        if bit == "0":
            return "logic_zero"
        if bit == "1":
            return "logic_one"
        return "d_" + re.sub(r"\W", "_", names.get(bit, f"n{bit}"))

    ports = list(module["ports"].items())
    inputs = [name for name, port in ports if port["direction"] == "input"]
    outputs = [name for name, port in ports if port["direction"] == "output"]

    lines = [
        f"* Generated by scripts/netlist_xspice.py from {source}. Do not edit.",
        "* " + "=" * 78,
        f"* {top}_xspice.spice  Phase logic as XSPICE digital models",
        "* " + "=" * 78,
        "",
        f".subckt {top}_xspice {' '.join(inputs + outputs)} vddd vss",
        "",
        "* ---- Input bridges " + "-" * 59,
    ]
    for name in inputs:
        lines.append(f"ain_{name} [%vd({name} vss)] [d_{name}] xspice_in")
    lines.append(".model xspice_in adc_bridge in_low={vddd/2} in_high={vddd/2}"
                 " rise_delay=1p fall_delay=1p")

    lines += ["", "* ---- Constants " + "-" * 63,
              "aone logic_one xspice_one", ".model xspice_one d_pullup",
              "azero logic_zero xspice_zero", ".model xspice_zero d_pulldown",
              "", "* ---- Cells " + "-" * 67]
    tables = {}
    for index, (name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        pins = cell["connections"]
        if kind == FLOP:
            lines.append(f"ainv{index} {node(pins['RESET_B'][0])} reset{index} xspice_not")
            lines.append(f"aff{index} {node(pins['D'][0])} {node(pins['CLK'][0])} logic_zero"
                         f" reset{index} {node(pins['Q'][0])} nq{index} xspice_flop")
        elif kind in functions:
            out_pin, in_pins, expression = functions[kind]
            table = truth_table(in_pins, expression)
            # A tie cell has no inputs, which d_lut cannot take, so it becomes
            # a pullup or pulldown.
            if not in_pins:
                constant = "xspice_one" if table == "1" else "xspice_zero"
                lines.append(f"atie{index} {node(pins[out_pin][0])} {constant}")
                continue
            model = f"xspice_{kind}"
            tables[model] = table
            ins = " ".join(node(pins[pin][0]) for pin in in_pins)
            lines.append(f"alut{index} [{ins}] {node(pins[out_pin][0])} {model}")
        else:
            raise NetlistError(f"no XSPICE model for {kind}")
    lines.append(".model xspice_not d_inverter rise_delay=1p fall_delay=1p")
    lines.append(".model xspice_flop d_dff clk_delay=0.1n set_delay=0.1n reset_delay=0.1n"
                 " rise_delay=1p fall_delay=1p")
    for model, table in sorted(tables.items()):
        lines.append(f'.model {model} d_lut table_values="{table}" input_load=1f')

    lines += ["", "* ---- Output drivers " + "-" * 58,
              "* The resistors stand for a kit cell's output resistance. The 1 ns edges",
              "* are the slow end of a cell driving the route to the level shifters. With",
              "* 0.2 ns edges and the wire loads, the whole-IP transient stopped with",
              "* \"timestep too small\" at a clock edge."]
    bridged = " ".join(f"d_{name}" for name in outputs)
    analog = " ".join(f"%vd({name}_src vss)" for name in outputs)
    lines.append(f"aout [{bridged}] [{analog}] xspice_out")
    lines.append(".model xspice_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}"
                 " t_rise=1n t_fall=1n input_load=1f")
    for name in outputs:
        lines.append(f"r_{name} {name}_src {name} 1k")
    lines += ["", f".ends {top}_xspice", ""]

    # Outputs are driven from their own nets, so a port net must be a cell output.
    text = "\n".join(lines)
    for name in outputs:
        if f" d_{name} " not in text and f" d_{name}\n" not in text:
            raise NetlistError(f"output {name} is driven by no cell")
    with open(output, "w") as handle:
        handle.write(text)


def main(argv):
    parser = argparse.ArgumentParser(description="gate netlist as XSPICE models")
    parser.add_argument("--json", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--source", required=True)
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv[1:])
    try:
        design = json.load(open(arguments.json))
        cells = {cell["type"] for cell in design["modules"][arguments.top]["cells"].values()}
        functions = read_functions(arguments.liberty, sorted(cells - {FLOP}))
        write_netlist(design, arguments.top, functions, arguments.source, arguments.output)
    except (NetlistError, OSError, KeyError, ValueError) as error:
        print(f"netlist_xspice.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
