import argparse
import json
import os
import pathlib
import re
import subprocess
import sys

TOP = "sequencer"
PORTS = ("clk", "tmode", "order3", "en_sig", "en_loop", "rst", "tsel", "mode3", "tlvl", "tdone")
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PREFIX = "sky130_fd_sc_hd__"
SCRIPT = pathlib.Path(__file__).with_name("cellnet.tcl")
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DEFAULT_PDK_ROOT = "/opt/pdk"  # as in the Makefile

# The kit's cell netlists carry no junction areas. Each device gets those of a lone
# device with 0.29 um of diffusion each side, as the project's schematics do, which
# overstates the shared diffusions a little.
DIFFUSION_UM = 0.29
FET = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+")


class CellnetError(Exception):
    pass


# SYNTHESIS
def pdk_root():
    return pathlib.Path(os.environ.get("PDK_ROOT", DEFAULT_PDK_ROOT))


def synthesise(rtl, json_path, log_path):
    environment = {**os.environ, "PDK_ROOT": str(pdk_root()), "KELBIQ_RTL": str(rtl),
                   "KELBIQ_JSON": str(json_path), "TMPDIR": os.environ.get("TMPDIR", "/tmp")}
    try:
        done = subprocess.run(["yosys", "-q", "-c", str(SCRIPT), "-l", str(log_path)],
                              env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise CellnetError("yosys is not on the PATH") from None
    if done.returncode != 0:
        raise CellnetError(f"yosys failed (see {log_path}): {done.stderr.strip()[-400:]}")


# NETLIST
def _node(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise CellnetError(f"net {name} has no usable SPICE name")
    return name


def read_netlist(design):
    """Ports, nets and cell instances of the synthesised sequencer from yosys's JSON."""
    modules = design.get("modules", {})
    if TOP not in modules:
        raise CellnetError(f"the netlist has no module {TOP}")
    module = modules[TOP]

    ports = module.get("ports", {})
    if tuple(ports) != PORTS:
        raise CellnetError(f"{TOP} has ports {', '.join(ports)}, expected {', '.join(PORTS)}")
    names = {}
    for port, entry in ports.items():
        if len(entry["bits"]) != 1:
            raise CellnetError(f"port {port} is {len(entry['bits'])} bits wide")
        bit = entry["bits"][0]
        if isinstance(bit, str):
            raise CellnetError(f"port {port} is tied to the constant {bit}")
        if bit in names:
            raise CellnetError(f"ports {names[bit]} and {port} are the same net")
        names[bit] = port

    # Public names for inner nets, then numbered ones
    for name, entry in sorted(module.get("netnames", {}).items()):
        if entry.get("hide_name"):
            continue
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = _node(name if len(bits) == 1 else f"{name}[{index}]")

    def net(bit, where):
        if isinstance(bit, str):
            raise CellnetError(f"{where} is tied to the constant {bit}; tie cells must drive it")
        return names.setdefault(bit, f"n{bit}")

    cells = []
    for number, (name, entry) in enumerate(sorted(module.get("cells", {}).items(),
                                                  key=lambda item: _order(item[0]))):
        kind = entry["type"]
        if not kind.startswith(PREFIX):
            raise CellnetError(f"cell {name} is {kind}, not a {PREFIX}* cell")
        if kind not in modules or "ports" not in modules[kind]:
            raise CellnetError(f"no pin list for {kind}")
        pins = {}
        for pin, info in modules[kind]["ports"].items():
            bits = entry["connections"].get(pin)
            if bits is None:
                if info["direction"] != "output":
                    raise CellnetError(f"input {pin} of cell {name} ({kind}) is not connected")
                pins[pin] = f"open_{number + 1}_{pin.lower()}"
                continue
            if len(bits) != 1:
                raise CellnetError(f"pin {pin} of cell {name} is {len(bits)} bits wide")
            pins[pin] = net(bits[0], f"pin {pin} of cell {name}")
        cells.append({"name": f"x{number + 1}", "type": kind, "pins": pins})
    if not cells:
        raise CellnetError(f"{TOP} holds no cells")

    drivers = {}
    for cell in cells:
        for pin, info in modules[cell["type"]]["ports"].items():
            if info["direction"] == "output":
                drivers.setdefault(cell["pins"][pin], []).append(cell["name"])
    for node, names in drivers.items():
        if len(names) > 1:
            raise CellnetError(f"net {node} is driven by {', '.join(names)}")
    for port, entry in ports.items():
        if entry["direction"] == "output" and port not in drivers:
            raise CellnetError(f"no cell drives output {port}")
        if entry["direction"] == "input" and port in drivers:
            raise CellnetError(f"a cell drives input {port}")
    return cells


def _order(name):
    """Sort key that puts yosys's numbered cells in number order."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


# KIT CELLS
def kit_cells(text):
    """Subcircuit definitions of the kit's cell SPICE, by name, as (ports, device lines)."""
    cells = {}
    for found in re.finditer(r"(?ms)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text):
        body = [line for line in found[3].splitlines() if line.strip() and not line.startswith("*")]
        cells[found[1]] = (found[2].split(), body)
    return cells


def _micron(word):
    """A kit width such as 420000u, in microns."""
    found = re.fullmatch(r"([0-9.eE+-]+)(u?)", word)
    if not found:
        raise CellnetError(f"width {word} is not a number")
    return float(found[1]) * (1e-6 if found[2] else 1.0)


def with_junctions(line):
    fields = line.split()
    if len(fields) < 6 or not FET.fullmatch(fields[5]):
        return line
    widths = [field[2:] for field in fields if field.lower().startswith("w=")]
    if len(widths) != 1:
        raise CellnetError(f"device line without one width: {line}")
    width = _micron(widths[0])
    area = f"{width * DIFFUSION_UM:.6g}"
    perimeter = f"{2 * (width + DIFFUSION_UM):.6g}"
    return f"{line} ad={area} as={area} pd={perimeter} ps={perimeter}"


# SPICE
def write_spice(cells, library, source):
    used = sorted({cell["type"] for cell in cells})
    missing = [kind for kind in used if kind not in library]
    if missing:
        raise CellnetError(f"the kit's cell SPICE has no {', '.join(missing)}")

    lines = [f"* Generated by python3 -m kelbiq.cellnet from {source}. Do not edit.", "",
             f".subckt {TOP} {' '.join(PORTS)} vdd vss"]
    for cell in cells:
        order, _ = library[cell["type"]]
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["pins"]:
                nodes.append(cell["pins"][pin])
            else:
                raise CellnetError(f"pin {pin} of {cell['type']} is in the kit's SPICE but not in the netlist")
        extra = set(cell["pins"]) - set(order)
        if extra:
            raise CellnetError(f"{cell['type']} has no pin {', '.join(sorted(extra))} in the kit's SPICE")
        lines.append(f"{cell['name']} {' '.join(nodes)} {cell['type']}")
    lines += [f".ends {TOP}", "", f"* KIT CELLS, from $PDK_ROOT/{KIT_SPICE} with junction areas added"]
    for kind in used:
        order, body = library[kind]
        lines += ["", f".subckt {kind} {' '.join(order)}"]
        lines += [with_junctions(line) for line in body]
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def build(rtl, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    json_path = folder / f"{TOP}.json"
    synthesise(rtl, json_path, folder / "yosys.log")
    cells = read_netlist(json.loads(json_path.read_text()))
    kit = pdk_root() / KIT_SPICE
    if not kit.is_file():
        raise CellnetError(f"{kit}: no such file")
    text = write_spice(cells, kit_cells(kit.read_text()), rtl)
    (folder / f"{TOP}.spice").write_text(text)
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kelbiq.cellnet")
    parser.add_argument("rtl", type=pathlib.Path)
    parser.add_argument("folder", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    try:
        cells = build(arguments.rtl, arguments.folder)
    except CellnetError as error:
        print(f"cellnet: {error}", file=sys.stderr)
        return 1
    flops = sum(1 for cell in cells if "__df" in cell["type"])
    print(f"{TOP}: {len(cells)} cells, {flops} flip-flops, {arguments.folder / (TOP + '.spice')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
