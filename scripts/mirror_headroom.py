import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "headroom.sp"
CELL = "spelna_core"
CORE = "xdut.xcore"
OUTPUT = "headroom.txt"

# The deck writes from START to STOP, and each figure must move less than STILL_MV between
# the two, or the bias has not settled.
START = 150e-9
STOP = 200e-9
STILL_MV = 0.1

# The drain-source voltage of a mirror unit from its node voltages and the one that its
# PSP device reports must agree this closely, or the probes name the wrong device.
AGREE_MV = 1.0

SAVES_PER_LINE = 8

# NETS AND DEVICES
SUPPLY = "vcc"
REFERENCE = "iref"
MIRROR_GATE = "xbias_gate"
RELEASE = "xbias_release_b"
PMOS = "sg13_lv_pmos"
RESISTOR = "rsil"
MIRROR_LENGTH = 1e-6
CUT_LENGTH = 0.3e-6

# EXPECTED GROUPS
# Devices and total width of each group in the drawn bias cell (build/lna_bias.spice).
# Magic extracts one device a gate finger, so a mirror unit of two 20 um fingers comes out
# as two devices and a cut switch as 5 um fingers. The collector rsil are found by their
# nets alone, so their size may change with the stages.
EXPECTED = {
    "M0": (4, 80e-6),
    "M1": (12, 240e-6), "M2": (12, 240e-6), "M3": (16, 320e-6), "M4": (16, 320e-6),
    "Mcut1": (48, 240e-6), "Mcut2": (48, 240e-6), "Mcut3": (64, 320e-6), "Mcut4": (64, 320e-6),
    "rsil1": (1, None), "rsil2": (1, None), "rsil3": (1, None), "rsil4": (1, None),
}
MIRRORS = ("M1", "M2", "M3", "M4")
SOURCES = ("M0",) + MIRRORS
CUTS = ("Mcut1", "Mcut2", "Mcut3", "Mcut4")
RESISTORS = ("rsil1", "rsil2", "rsil3", "rsil4")
FIGURES = ("supply_drop_mirror_mv", "supply_drop_rsil_mv", "mirror_headroom_mv", "cut_drop_mv")


class BenchError(Exception):
    pass


def describe(group):
    number = group[-1]
    if group == "M0":
        return f"{PMOS} of l=1u with its gate and drain on {REFERENCE} and its source on {SUPPLY}"
    if group in MIRRORS:
        return f"{PMOS} of l=1u with its gate on {MIRROR_GATE}, drain on xbias_drain{number} and source on {SUPPLY}"
    if group in CUTS:
        return f"{PMOS} of l=0.3u with its gate on {RELEASE}, between xbias_drain{number} and vb{number}"
    return f"{RESISTOR} between vc{number} and {SUPPLY}"


# NETLIST

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def statements(text):
    """(line number, statement) with continuation lines joined, and comments and blank lines left out."""
    found = []
    for line, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise BenchError(f"line {line}: a continuation with no statement before it")
            found[-1][1] += " " + stripped[1:].strip()
        else:
            found.append([line, stripped])
    return found


@dataclasses.dataclass
class Device:
    name: str
    model: str
    nodes: list
    parameters: dict
    line: int


def read_device(line, statement):
    words = statement.lower().split()
    kind = words[0][0]
    if kind not in "xrcl" or len(words[0]) < 2:
        raise BenchError(f"line {line}: cannot read '{statement}'")
    positional, parameters = [], {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            try:
                parameters[key] = number(value)
            except ValueError:
                raise BenchError(f"line {line}: parameter '{word}' is not a name and a number "
                                 f"in '{statement}'") from None
        elif parameters:
            raise BenchError(f"line {line}: '{word}' follows the parameters in '{statement}'")
        else:
            positional.append(word)
    if kind == "x":
        if len(positional) < 3:
            raise BenchError(f"line {line}: a subcircuit instance needs two nodes and a model, in '{statement}'")
        return Device(words[0], positional[-1], positional[:-1], parameters, line)
    if len(positional) != 3:
        raise BenchError(f"line {line}: expected two nodes and a value in '{statement}'")
    try:
        value = number(positional[2])
    except ValueError as error:
        raise BenchError(f"line {line}: {error}, in '{statement}'") from None
    return Device(words[0], kind, positional[:2], {"value": value}, line)


def read_subcircuit(text, name=CELL):
    """Ports and devices of one subcircuit of an extracted netlist."""
    ports, devices, inside = None, [], False
    for line, statement in statements(text):
        words = statement.lower().split()
        if words[0] == ".subckt":
            if inside:
                raise BenchError(f"line {line}: a .subckt inside .subckt {name}")
            if len(words) > 1 and words[1] == name:
                if ports is not None:
                    raise BenchError(f"line {line}: a second .subckt {name}")
                ports, inside = words[2:], True
            continue
        if not inside:
            continue
        if words[0] == ".ends":
            inside = False
            continue
        devices.append(read_device(line, statement))
    if ports is None:
        raise BenchError(f"the netlist holds no .subckt {name}")
    if inside:
        raise BenchError(f".subckt {name} has no .ends")
    if not devices:
        raise BenchError(f".subckt {name} holds no devices")
    return ports, devices


def net(node):
    """The net of a wiring piece: vcc__label23xt41 is a piece of vcc."""
    return node.split("__", 1)[0]


# DEVICE GROUPS

@dataclasses.dataclass
class Unit:
    """One extracted device of a group.

    The source of an rsil is its vcc end, and that of a cut switch its mirror end.
    """
    device: str
    group: str
    source: str
    drain: str
    width: float


def close(value, target):
    return abs(value - target) <= 1e-6 * target


def size(device, key):
    if key not in device.parameters:
        raise BenchError(f"line {device.line}: {device.name} ({device.model}) has no {key}")
    return device.parameters[key]


def mirror_unit(device):
    first, gate, second, _ = device.nodes
    width = size(device, "w") * device.parameters.get("m", 1)
    if net(gate) == SUPPLY:
        return Unit(device.name, "dummy", second, first, width)
    supplied = [node for node in (first, second) if net(node) == SUPPLY]
    where = f"line {device.line}: {device.name}, {PMOS} of l=1u with its gate on {net(gate)},"
    if len(supplied) != 1:
        raise BenchError(f"{where} has {len(supplied)} ends on {SUPPLY}, not one")
    source = supplied[0]
    drain = second if first == source else first
    if net(gate) == REFERENCE:
        if net(drain) != REFERENCE:
            raise BenchError(f"{where} has its drain on {net(drain)}, not {REFERENCE}")
        return Unit(device.name, "M0", source, drain, width)
    if net(gate) == MIRROR_GATE:
        match = re.fullmatch(r"xbias_drain([1-4])", net(drain))
        if not match:
            raise BenchError(f"{where} has its drain on {net(drain)}, not xbias_drain1 to 4")
        return Unit(device.name, f"M{match[1]}", source, drain, width)
    raise BenchError(f"{where} is neither a mirror unit, a reference unit nor a dummy")


def cut_unit(device):
    drain, _, source, _ = device.nodes
    width = size(device, "w") * device.parameters.get("m", 1)
    sides = {}
    for node in (drain, source):
        match = re.fullmatch(r"(xbias_drain|vb)([1-4])", net(node))
        if match:
            sides[match[1]] = (match[2], node)
    if set(sides) != {"xbias_drain", "vb"} or sides["xbias_drain"][0] != sides["vb"][0]:
        raise BenchError(f"line {device.line}: {device.name}, {PMOS} of l=0.3u with its gate on {RELEASE}, "
                         f"lies between {net(drain)} and {net(source)}, not between xbias_drainN and vbN")
    stage = sides["vb"][0]
    return Unit(device.name, f"Mcut{stage}", sides["xbias_drain"][1], sides["vb"][1], width)


def resistor_unit(device):
    first, second, _ = device.nodes
    supplied = [node for node in (first, second) if net(node) == SUPPLY]
    other = [node for node in (first, second) if net(node) != SUPPLY]
    match = re.fullmatch(r"vc([1-4])", net(other[0])) if len(other) == 1 else None
    if len(supplied) != 1 or not match:
        raise BenchError(f"line {device.line}: {device.name}, {RESISTOR}, lies between {net(first)} and {net(second)}, "
                         f"not between vcN and {SUPPLY}")
    width = size(device, "w") * device.parameters.get("m", 1)
    return Unit(device.name, f"rsil{match[1]}", supplied[0], other[0], width)


def find_groups(devices):
    """The bias cell's mirror, reference, dummy and cut pMOS, and the four collector rsil, by their nets."""
    groups = {}
    for device in devices:
        unit = None
        if device.model == PMOS:
            if len(device.nodes) != 4:
                raise BenchError(f"line {device.line}: {device.name} has {len(device.nodes)} nodes, {PMOS} has four")
            length = size(device, "l")
            if close(length, MIRROR_LENGTH):
                unit = mirror_unit(device)
            elif close(length, CUT_LENGTH) and net(device.nodes[1]) == RELEASE:
                unit = cut_unit(device)
        elif device.model == RESISTOR:
            if len(device.nodes) != 3:
                raise BenchError(f"line {device.line}: {device.name} has {len(device.nodes)} nodes, "
                                 f"{RESISTOR} has three")
            unit = resistor_unit(device)
        if unit:
            groups.setdefault(unit.group, []).append(unit)
    return groups


def check_groups(groups, expected=EXPECTED):
    for name in expected:
        if not groups.get(name):
            raise BenchError(f"found no {name}, {describe(name)}")
    for name, (count, width) in expected.items():
        units = groups[name]
        total = sum(unit.width for unit in units)
        if width is None and len(units) != count:
            raise BenchError(f"{name}: {len(units)} devices, where the core has {count}")
        if width is not None and (len(units) != count or not close(total, width)):
            raise BenchError(f"{name}: {len(units)} devices of {total * 1e6:.4g} um in all, "
                             f"where the bias cell has {count} of {width * 1e6:.4g} um")


# BENCH NODES

def instance_nodes(text, instance, model):
    found = [statement for _, statement in statements(text) if statement.lower().split()[0] == instance]
    if len(found) != 1:
        raise BenchError(f"found {instance} {len(found)} times, expected once")
    words = [word for word in found[0].lower().split()[1:] if "=" not in word]
    if not words or words[-1] != model:
        raise BenchError(f"{instance} is not an instance of {model}")
    return words[:-1]


def subcircuit_ports(text, name):
    found = [statement.lower().split() for _, statement in statements(text)]
    found = [words[2:] for words in found if words[:2] == [".subckt", name]]
    if len(found) != 1:
        raise BenchError(f"found .subckt {name} {len(found)} times, expected once")
    return found[0]


def port_nodes(core_ports, top_text, deck_text):
    """The bench node at each port of the core: Xdut of the deck holds Xcore of the top level."""
    top_ports = subcircuit_ports(top_text, "spelna")
    core_nodes = instance_nodes(top_text, "xcore", CELL)
    dut_nodes = instance_nodes(deck_text, "xdut", "spelna")
    if len(core_nodes) != len(core_ports):
        raise BenchError(f"Xcore of the top level has {len(core_nodes)} nodes, "
                         f"the extracted core {len(core_ports)} ports")
    if len(dut_nodes) != len(top_ports):
        raise BenchError(f"Xdut of the deck has {len(dut_nodes)} nodes, spelna {len(top_ports)} ports")
    nodes = {}
    for port, node in zip(core_ports, core_nodes):
        nodes[port] = dut_nodes[top_ports.index(node)] if node in top_ports else f"xdut.{node}"
    return nodes


def voltage(node, ports):
    if node in ports:
        return f"v({ports[node]})"
    if node == "0":
        raise BenchError("a device end on the ground node 0 needs no probe")
    return f"v({CORE}.{node})"


def device_value(device, name):
    """The kit's sg13_lv_pmos subcircuit holds the PSP device Nsg13_lv_pmos."""
    return f"@n.{CORE}.{device}.nsg13_lv_pmos[{name}]"


def probes(groups, ports):
    names = [voltage(SUPPLY, ports)]
    for group in SOURCES + RESISTORS:
        names += [voltage(unit.source, ports) for unit in groups[group]]
    for group in MIRRORS + CUTS:
        names += [voltage(unit.drain, ports) for unit in groups[group]]
    for group in CUTS:
        names += [voltage(unit.source, ports) for unit in groups[group]]
    for group in MIRRORS:
        for unit in groups[group]:
            names += [device_value(unit.device, "vds"), device_value(unit.device, "vdss")]
    return list(dict.fromkeys(names))


# RUN FOLDER

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def prepare(folder):
    """Put the corner's header, the extracted core, the top level and the supply beside the deck."""
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = pathlib.Path(setting(variable))
        if not source.is_file():
            raise BenchError(f"{variable} names {source}, which does not exist")
        if source.resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)
    # The cells file holds the extracted core, so the top level must not include the schematic one.
    top = (ROOT / "spice" / "spelna.sp").read_text().splitlines()
    kept = [line for line in top if line.strip() != ".include spelna_core.sp"]
    if len(kept) != len(top) - 1:
        raise BenchError("spice/spelna.sp does not include spelna_core.sp exactly once")
    (folder / "spelna_top.sp").write_text("\n".join(kept) + "\n")
    shutil.copyfile(ROOT / "benches" / "supply.inc", folder / "supply.inc")


def simulate(folder, deck):
    log = folder / (pathlib.Path(deck).stem + ".log")
    (folder / OUTPUT).unlink(missing_ok=True)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|[Tt]imestep too small|aborted", text, re.MULTILINE):
        raise BenchError(f"{deck}: ngspice failed, see {log.name}")
    if not (folder / OUTPUT).is_file():
        raise BenchError(f"{deck}: wrote no {OUTPUT}, see {log.name}")


# DECK

def write_deck(folder, names, template=TEMPLATE):
    lines = template.read_text().splitlines()
    saves = [f"save {' '.join(names[start:start + SAVES_PER_LINE])}" for start in range(0, len(names), SAVES_PER_LINE)]
    for old, new in (("save probes", saves), (f"wrdata {OUTPUT} probes", [f"wrdata {OUTPUT} {' '.join(names)}"])):
        found = [index for index, line in enumerate(lines) if line.strip() == old]
        if len(found) != 1:
            raise BenchError(f"{template.name}: line '{old}' found {len(found)} times, expected once")
        lines[found[0]:found[0] + 1] = new
    (folder / template.name).write_text("\n".join(lines) + "\n")
    return template.name


def read_table(path, names):
    """The first and the last row of the data that the deck wrote, each {name: value}."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path.name}: {error.strerror}") from None
    if not lines:
        raise BenchError(f"{path.name} is empty")
    header = [word.lower() for word in lines[0].split()]
    if header != ["time"] + names:
        missing = [name for name in ["time"] + names if name not in header]
        if missing:
            raise BenchError(f"{path.name} lacks column {missing[0]}")
        raise BenchError(f"{path.name} has other columns than the deck saved")
    rows = []
    for line, text in enumerate(lines[1:], start=2):
        fields = text.split()
        if len(fields) != len(header):
            raise BenchError(f"{path.name} line {line}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path.name} line {line}: not a number") from None
    table = np.array(rows)
    if len(table) < 2:
        raise BenchError(f"{path.name} holds {len(table)} rows, need the start and the end of the window")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name} holds a non-finite value")
    if table[-1, 0] < STOP * (1 - 1e-6) or table[0, 0] > START + (STOP - START) / 10:
        raise BenchError(f"{path.name} runs from {table[0, 0] * 1e9:.4g} to {table[-1, 0] * 1e9:.4g} ns, "
                         f"not {START * 1e9:g} to {STOP * 1e9:g} ns")
    return dict(zip(names, table[0, 1:])), dict(zip(names, table[-1, 1:]))


# FIGURES

def worst(pairs, pick):
    """The value and unit that pick (max or min) finds among (value, unit) pairs."""
    return pick(pairs, key=lambda pair: pair[0])


def measure(groups, values, ports):
    """Figures in mV and report lines from the node voltages and device values at one time."""
    def volts(node):
        return values[voltage(node, ports)]

    pin = volts(SUPPLY)
    figures, report = {}, [f"pin {SUPPLY} at {pin:.5f} V"]

    # SUPPLY DROPS
    drops = []
    for group in SOURCES:
        pairs = [(pin - volts(unit.source), unit) for unit in groups[group]]
        high, unit = worst(pairs, max)
        low, _ = worst(pairs, min)
        drops.append((high, unit))
        report.append(f"{group}: {len(pairs)} devices, sources {low * 1e3:.3f} to {high * 1e3:.3f} mV below the pin, "
                      f"worst {unit.device}")
    figures["supply_drop_mirror_mv"] = worst(drops, max)[0] * 1e3

    drops = []
    for group in RESISTORS:
        for unit in groups[group]:
            drops.append((pin - volts(unit.source), unit))
            report.append(f"{group}: {unit.device}, {SUPPLY} end {drops[-1][0] * 1e3:.3f} mV below the pin")
    figures["supply_drop_rsil_mv"] = worst(drops, max)[0] * 1e3

    # MIRROR HEADROOM
    # The saturation voltage is vdss of the PSP103 device inside the kit's subcircuit,
    # @n.xdut.xcore.X.nsg13_lv_pmos[vdss], which the model gives as a positive magnitude
    # for a pMOS. The same device's vds checks that the probes name the right device.
    margins = []
    for group in MIRRORS:
        pairs = []
        for unit in groups[group]:
            across = abs(volts(unit.drain) - volts(unit.source))
            own = abs(values[device_value(unit.device, "vds")])
            if abs(across - own) > AGREE_MV * 1e-3:
                raise BenchError(f"{unit.device} of {group}: |Vds| is {across:.4f} V between its nodes and "
                                 f"{own:.4f} V in its device, so a probe names another device")
            saturation = abs(values[device_value(unit.device, "vdss")])
            pairs.append((across - saturation, unit, across, saturation))
        least = min(pairs, key=lambda pair: pair[0])
        margins.append(least)
        report.append(f"{group}: {len(pairs)} devices, headroom {least[0] * 1e3:.3f} mV at least, {least[1].device} "
                      f"with |Vds| {least[2]:.4f} V and vdss {least[3]:.4f} V")
    figures["mirror_headroom_mv"] = min(margins, key=lambda pair: pair[0])[0] * 1e3

    # CUT SWITCHES
    drops = []
    for group in CUTS:
        pairs = [(abs(volts(unit.drain) - volts(unit.source)), unit) for unit in groups[group]]
        high, unit = worst(pairs, max)
        drops.append((high, unit))
        report.append(f"{group}: {len(pairs)} devices, |Vds| {high * 1e3:.3f} mV at most, {unit.device}")
    figures["cut_drop_mv"] = worst(drops, max)[0] * 1e3

    if not all(math.isfinite(value) for value in figures.values()):
        raise BenchError("a figure is not finite")
    return figures, report


def check_settled(start, end):
    for name in FIGURES:
        if abs(end[name] - start[name]) > STILL_MV:
            raise BenchError(f"{name} moves {end[name] - start[name]:+.3f} mV from {START * 1e9:g} to "
                             f"{STOP * 1e9:g} ns, so the bias has not settled")


def main(arguments):
    if arguments:
        print("usage: mirror_headroom.py (run by signoff, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST)",
              file=sys.stderr)
        return 2
    try:
        folder = pathlib.Path(setting("SIGNOFF_DIR"))
        corner = setting("SIGNOFF_CORNER")
        netlist = pathlib.Path(setting("SIGNOFF_NETLIST"))
        try:
            text = netlist.read_text()
        except OSError as error:
            raise BenchError(f"cannot read the netlist {netlist}: {error.strerror}") from None
        try:
            core_ports, devices = read_subcircuit(text)
        except BenchError as error:
            raise BenchError(f"{netlist.name}: {error}") from None
        groups = find_groups(devices)
        check_groups(groups)
        prepare(folder)
        ports = port_nodes(core_ports, (folder / "spelna_top.sp").read_text(), TEMPLATE.read_text())
        names = probes(groups, ports)
        deck = write_deck(folder, names)
        simulate(folder, deck)
        first, last = read_table(folder / OUTPUT, names)
        figures, report = measure(groups, last, ports)
        check_settled(measure(groups, first, ports)[0], figures)
    except (BenchError, OSError) as error:
        print(f"mirror_headroom.py: {error}", file=sys.stderr)
        return 1

    dummies = len(groups.get("dummy", []))
    print(f"SPELNA bias cell at {corner}, extracted core, values at {STOP * 1e9:g} ns, "
          f"{dummies} dummy devices left out")
    for line in report:
        print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
