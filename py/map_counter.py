"""Writes the counter as SPICE subcircuits of the kit's standard cells: the Yosys mapping of
rtl/bagrbl_counter.sv, and its idle view for runs in which test mode never starts (outputs tied
low as the reset holds them, inputs loaded with the mapped cells' pin capacitance).

usage: map_counter.py RTL OUT_FOLDER
"""

import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

TOP = "bagrbl_counter"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
TYPICAL_LIB = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_SPICE = KIT / "spice" / "sg13g2_stdcell.spice"
SUPPLIES = ("VDD", "VSS")


class MappingError(Exception):
    pass


def synthesise(rtl, json_path):
    script = "; ".join([
        f"read_slang {rtl}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {TYPICAL_LIB}",
        f"abc -liberty {TYPICAL_LIB}",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        f"write_json {json_path}",
    ])
    environment = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise MappingError(f"yosys failed:\n{result.stdout}{result.stderr}")


def cell_ports(spice_text):
    """Port order of each subcircuit in the kit's SPICE library."""
    ports = {}
    lines = spice_text.replace("\n+", " ").splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    return ports


def pin_capacitance(liberty_text):
    """Input pin capacitance in fF of each cell, from a Liberty file in pF."""
    if not re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)", liberty_text):
        raise MappingError("the Liberty file does not state its load unit as 1 pF")
    capacitance = {}
    cell = pin = None
    for line in liberty_text.splitlines():
        text = line.strip()
        match = re.match(r'cell\s*\(\s*"?([\w]+)"?\s*\)', text)
        if match:
            cell, pin = match.group(1), None
            capacitance[cell] = {}
            continue
        match = re.match(r'pin\s*\(\s*"?([\w]+)"?\s*\)', text)
        if match and cell:
            pin = match.group(1)
            continue
        match = re.match(r"capacitance\s*:\s*([0-9.eE+-]+)\s*;", text)
        if match and cell and pin and pin not in capacitance[cell]:
            capacitance[cell][pin] = float(match.group(1)) * 1e3
    return capacitance


def net_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"


def port_bits(module):
    """(direction, SPICE name, bit) of each port bit, in declaration order."""
    bits = []
    for name, port in module["ports"].items():
        width = len(port["bits"])
        for index, bit in enumerate(port["bits"]):
            spice = name if width == 1 else f"{name}{index}"
            bits.append((port["direction"], spice, bit))
    return bits


def netlists(module, ports, capacitance):
    """The mapped subcircuit and its idle view, as text."""
    bits = port_bits(module)
    names = {}
    for _, spice, bit in bits:
        names[bit] = spice
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if bit in names or isinstance(bit, str):
                continue
            names[bit] = net_name(name if len(net["bits"]) == 1 else f"{name}_{index}")
    header = f".subckt {TOP} " + " ".join(spice for _, spice, _ in bits) + " " + " ".join(SUPPLIES)

    def net(bit):
        if isinstance(bit, str):
            raise MappingError(f"constant {bit} left on a cell pin after hilomap")
        return names.setdefault(bit, f"n{bit}")

    mapped = [header]
    loads = {}
    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise MappingError(f"{kind} is not a cell of the kit's SPICE library")
        connections = cell["connections"]
        nodes = []
        for pin in ports[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            if pin not in connections or len(connections[pin]) != 1:
                raise MappingError(f"{instance} ({kind}) leaves pin {pin} unconnected")
            nodes.append(net(connections[pin][0]))
            # liberty gives a capacitance to input pins alone
            if pin in capacitance.get(kind, {}):
                loads[nodes[-1]] = loads.get(nodes[-1], 0.0) + capacitance[kind][pin]
        mapped.append(f"x{index} " + " ".join(nodes) + f" {kind}")
    mapped.append(f".ends {TOP}")

    idle = [header, "* outputs held low as in reset"]
    for direction, spice, _ in bits:
        if direction == "output":
            idle.append(f"xtie_{spice} {spice} VDD VSS sg13g2_tielo")
        elif loads.get(spice, 0.0) <= 0.0:
            raise MappingError(f"input {spice} drives no cell pin")
        else:
            idle.append(f"c_{spice} {spice} VSS {loads[spice]:.2f}f")
    idle.append(f".ends {TOP}")
    return "\n".join(mapped) + "\n", "\n".join(idle) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    rtl, out = Path(argv[1]), Path(argv[2])
    try:
        with tempfile.TemporaryDirectory() as scratch:
            json_path = Path(scratch) / "counter.json"
            synthesise(rtl, json_path)
            design = json.loads(json_path.read_text())
        module = design["modules"][TOP]
        ports = cell_ports(CELL_SPICE.read_text())
        capacitance = pin_capacitance(TYPICAL_LIB.read_text())
        mapped, idle = netlists(module, ports, capacitance)
    except (MappingError, OSError, KeyError) as error:
        print(f"map_counter: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    note = f"* generated by py/map_counter.py from {rtl}; not to be edited\n"
    (out / f"{TOP}.sp").write_text(note + mapped)
    (out / f"{TOP}_idle.sp").write_text(note + idle)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
