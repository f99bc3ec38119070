#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit."""

import argparse
import json
import os
import re
import shlex
import sys

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLY_NETS = ("vdd", "vss")
TIE_CELL = "sky130_fd_sc_hd__conb_1"
TIE_NETS = {"1": "tie_hi", "0": "tie_lo"}
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class ConversionError(Exception):
    pass


def read_kit_ports(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ConversionError(f"cannot read kit library {path}: {error.strerror}")

    # join continuation lines before splitting the .subckt lines
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise ConversionError(f"no .subckt line in kit library {path}")
    return ports


def read_netlist(path):
    try:
        with open(path) as handle:
            netlist = json.load(handle)
    except OSError as error:
        raise ConversionError(f"cannot read netlist {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ConversionError(f"netlist {path} is not valid JSON: {error}")
    if not isinstance(netlist, dict) or not isinstance(netlist.get("modules"), dict):
        raise ConversionError(f"netlist {path} has no 'modules' object")
    return netlist


def pick_top(modules, top):
    if top is not None:
        if top not in modules:
            raise ConversionError(f"module {top} is not in the netlist")
        return top
    marked = [name for name, module in modules.items()
              if int(str(module.get("attributes", {}).get("top", "0")), 2)]
    if len(marked) == 1:
        return marked[0]
    if len(modules) == 1:
        return next(iter(modules))
    raise ConversionError("cannot tell the top module, give --top")


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "net"


def bit_names(module):
    """Map every bit to a net name: ports first, then public wires, else n<bit>."""
    names = {}
    used = {net for net in SUPPLY_NETS} | set(TIE_NETS.values())
    port_order = []

    for port, info in module.get("ports", {}).items():
        bits = info.get("bits")
        if not isinstance(bits, list) or not bits:
            raise ConversionError(f"port {port} has no bits")
        for index, bit in enumerate(bits):
            name = spice_name(port) if len(bits) == 1 else f"{spice_name(port)}_{index}"
            if isinstance(bit, str):
                raise ConversionError(f"port {port} is tied to constant {bit!r}, which needs a buffer cell")
            if bit in names:
                raise ConversionError(f"ports {names[bit]} and {name} share one net, which needs a buffer cell")
            if name.lower() in used:
                raise ConversionError(f"port name {name} clashes with a reserved net name")
            names[bit] = name
            used.add(name.lower())
            port_order.append(name)

    for wire, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name", 1):
            continue
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            name = spice_name(wire) if len(bits) == 1 else f"{spice_name(wire)}_{index}"
            if name.lower() in used:
                continue
            names[bit] = name
            used.add(name.lower())

    return names, port_order, used


def convert(netlist, kit_ports, top=None, command=""):
    modules = netlist["modules"]
    top = pick_top(modules, top)
    module = modules[top]
    names, port_order, used = bit_names(module)
    cells = module.get("cells", {})
    if not cells:
        raise ConversionError(f"module {top} has no cells")

    lines = []
    instances = set()
    constants = set()
    driven = {bit for info in module.get("ports", {}).values()
              if info.get("direction") == "input" for bit in info["bits"]}
    loads = {}
    counter = 0

    for cell_name, cell in cells.items():
        cell_type = cell.get("type")
        if cell_type not in kit_ports:
            raise ConversionError(f"cell {cell_name} has type {cell_type}, which is not in the kit library")
        connections = cell.get("connections")
        if not isinstance(connections, dict):
            raise ConversionError(f"cell {cell_name} has no connections")

        kit_pins = [pin for pin in kit_ports[cell_type] if pin not in POWER_PINS]
        signal_pins = {pin: bits for pin, bits in connections.items() if pin not in POWER_PINS}
        unknown = sorted(set(signal_pins) - set(kit_pins))
        missing = [pin for pin in kit_pins if pin not in signal_pins]
        if unknown:
            raise ConversionError(f"cell {cell_name} ({cell_type}) has pins {', '.join(unknown)} "
                                  f"that its kit .subckt line lacks")
        if missing:
            raise ConversionError(f"cell {cell_name} ({cell_type}) leaves kit pins "
                                  f"{', '.join(missing)} unconnected")

        directions = cell.get("port_directions", {})
        nets = []
        for pin in kit_ports[cell_type]:
            if pin in POWER_PINS:
                nets.append(POWER_PINS[pin])
                continue
            bits = signal_pins[pin]
            if not isinstance(bits, list) or len(bits) != 1:
                raise ConversionError(f"cell {cell_name} pin {pin} must connect exactly one bit")
            bit = bits[0]
            if isinstance(bit, str):
                if bit not in TIE_NETS:
                    raise ConversionError(f"cell {cell_name} pin {pin} is tied to undefined value {bit!r}")
                constants.add(bit)
                nets.append(TIE_NETS[bit])
                continue
            if not isinstance(bit, int):
                raise ConversionError(f"cell {cell_name} pin {pin} has a garbled bit {bit!r}")
            if bit not in names:
                name = f"n{bit}"
                if name in used:
                    raise ConversionError(f"net name {name} is taken twice")
                names[bit] = name
                used.add(name)
            if directions.get(pin) == "output":
                driven.add(bit)
            elif directions.get(pin) == "input":
                loads.setdefault(bit, f"{cell_name} pin {pin}")
            nets.append(names[bit])

        if cell_name.startswith("$"):
            counter += 1
            instance = f"x{counter}"
        else:
            instance = f"x{spice_name(cell_name)}"
        if instance.lower() in instances:
            raise ConversionError(f"instance name {instance} is taken twice")
        instances.add(instance.lower())
        lines.append(" ".join([instance] + nets + [cell_type]))

    undriven = sorted(bit for bit in loads if bit not in driven)
    if undriven and any(cell.get("port_directions") for cell in cells.values()):
        bit = undriven[0]
        raise ConversionError(f"net {names[bit]} has no driver (it feeds {loads[bit]})")

    if constants:
        if TIE_CELL not in kit_ports:
            raise ConversionError(f"constant bits need {TIE_CELL}, which is not in the kit library")
        pins = {"HI": TIE_NETS["1"], "LO": TIE_NETS["0"]}
        pins.update(POWER_PINS)
        lines.append(" ".join(["xtie"] + [pins[pin] for pin in kit_ports[TIE_CELL]] + [TIE_CELL]))

    header = f"* generated by tools/netlist_to_spice.py, command: {command}" if command \
        else "* generated by tools/netlist_to_spice.py"
    subckt = " ".join([".subckt", top] + port_order + list(SUPPLY_NETS))
    return "\n".join([header, subckt] + lines + [f".ends {top}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys JSON netlist (write_json)")
    parser.add_argument("-o", "--output", help="SPICE file to write (default: standard output)")
    parser.add_argument("--top", help="module to convert (default: the one marked top)")
    parser.add_argument("--kit", help="kit SPICE library (default: $PDK_ROOT/" + KIT_LIBRARY + ")")
    args = parser.parse_args(argv)

    command = " ".join(shlex.quote(word) for word in ["tools/netlist_to_spice.py"] + (
        sys.argv[1:] if argv is None else list(argv)))
    try:
        kit = args.kit
        if kit is None:
            if "PDK_ROOT" not in os.environ:
                raise ConversionError("PDK_ROOT is not set and no --kit was given")
            kit = os.path.join(os.environ["PDK_ROOT"], KIT_LIBRARY)
        text = convert(read_netlist(args.netlist), read_kit_ports(kit), args.top, command)
        if args.output:
            folder = os.path.dirname(args.output)
            if folder:
                os.makedirs(folder, exist_ok=True)
            with open(args.output + ".tmp", "w") as handle:
                handle.write(text)
            os.replace(args.output + ".tmp", args.output)
        else:
            sys.stdout.write(text)
    except ConversionError as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
