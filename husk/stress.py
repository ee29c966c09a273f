"""Worst terminal-pair voltage of every MOS device over an ngspice transient."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from husk import raw

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")

# kit devices that are not judged
KIT_PRIMITIVES = {
    "rhigh", "rsil", "rppd", "rparasitic", "cap_cmim", "cap_rfcmim", "cparasitic", "sg13_hv_svaricap",
    "bondpad", "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "dantenna", "dpantenna",
    "ddnwpsub", "dpwdnw", "ntap1", "ptap1", "isolbox", "schottky_nbl1", "nmoscl_2", "nmoscl_4",
    "npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "pnpmpa",
}

IGNORED_CARDS = {
    "param", "model", "option", "options", "opt", "temp", "tran", "ac", "dc", "op", "noise", "tf", "pz",
    "disto", "sens", "four", "meas", "measure", "save", "print", "plot", "probe", "ic", "nodeset",
    "func", "csparam", "title", "width", "sp", "pss",
}

# other SPICE elements, not judged
OTHER_ELEMENTS = set("abcdefghijklopqrstuvwyz")

GROUND = {"0", "gnd"}
PAIRS = ("gs", "gd", "gb", "ds")
TOKEN = re.compile(r"""(?:\{[^}]*\}|'[^']*'|"[^"]*"|[^\s{'"])+""")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class DeviceStress:
    device: str
    model: str
    worst_v: float
    pair: str
    time_s: float
    nodes: tuple = ()

    @property
    def kind(self):
        match = MOS.fullmatch(self.model)
        return match[2] if match else self.model


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list


@dataclass
class Netlist:
    top: list
    subcircuits: dict
    globals: set


@dataclass
class Device:
    path: str
    model: str
    nodes: tuple


def extract(raw_path, netlist_path, top=None):
    """Every MOS device of the netlist with its worst |Vgs|, |Vgd|, |Vgb| or |Vds|, worst first.

    top, an instance path such as xdut, keeps only the devices at or below it.
    """
    found = devices(read_netlist(netlist_path))
    if top:
        found = [device for device in found if is_under(device.path, top)]
    if not found:
        raise NetlistError(f"{netlist_path}: no MOS device" + (f" under {top}" if top else ""))

    plot = _transient(raw_path)
    voltages, missing = {}, []
    for node in sorted({node for device in found for node in device.nodes}):
        try:
            voltages[node] = plot.voltage(node)
        except raw.RawError:
            missing.append(node)
    if missing:
        raise raw.RawError(f"{raw_path}: {len(missing)} device terminals not saved, such as {', '.join(missing[:5])}")
    if not all(np.all(np.isfinite(values)) for values in voltages.values()):
        raise raw.RawError(f"{raw_path}: a terminal voltage is not finite")

    records = [_device_stress(device, voltages, plot.scale) for device in found]
    return sorted(records, key=lambda record: (-record.worst_v, record.device))


def is_under(path, top):
    """True for an instance path at or below top, such as xdut.xamp.xmn under xdut."""
    top = top.lower()
    return path == top or path.startswith(top + ".")


def in_block(record, top, block):
    """True for a device of block, an instance under top such as alc under xdut.

    The schematic keeps the block's instance path. The extracted core is flat and renumbers its
    devices, but the block's own nets keep the block's prefix (xdut.xalc_g), so a device with a
    terminal on one of them is the block's. Ports shared with other blocks carry no prefix.
    """
    instance = f"{top.lower()}.x{block.lower()}"
    return is_under(record.device, instance) or any(
        node.startswith(instance + "_") or node.startswith(instance + ".") for node in record.nodes)


def worst(records):
    if not records:
        raise ValueError("no records")
    return min(records, key=lambda record: (-record.worst_v, record.device))


def _transient(raw_path):
    plots = [plot for plot in raw.read(raw_path) if plot.names[0].lower() == "time"]
    if len(plots) != 1:
        raise raw.RawError(f"{raw_path}: {len(plots)} transient plots, where exactly one is judged; write each run to its own file")
    return plots[0]


def _device_stress(device, voltages, time):
    drain, gate, source, bulk = (voltages[node] for node in device.nodes)
    differences = {"gs": gate - source, "gd": gate - drain, "gb": gate - bulk, "ds": drain - source}
    best = None
    for pair in PAIRS:
        magnitude = np.abs(differences[pair])
        index = int(np.argmax(magnitude))
        if best is None or magnitude[index] > best[0]:
            best = (float(magnitude[index]), pair, float(time[index]))
    return DeviceStress(device.path, device.model, *best, nodes=device.nodes)


# netlist reading

def read_netlist(path):
    netlist = Netlist([], {}, set())
    _read_file(Path(path), netlist, [], is_top=True)
    return netlist


def _read_file(path, netlist, stack, is_top=False):
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None

    skipping = None
    for number, line in _logical_lines(text, is_top):
        where = f"{path}:{number}"
        words = TOKEN.findall(re.sub(r"\s*=\s*", "=", line))
        card = words[0].lower()

        if skipping:
            if card == skipping:
                skipping = None
            continue
        if card == ".control":
            skipping = ".endc"
        elif card == ".lib" and len(words) == 2:
            skipping = ".endl"
        elif card == ".end":
            break
        elif card in (".include", ".inc"):
            _include(path, words, where, netlist, stack)
        elif card == ".lib":
            continue
        elif card == ".subckt":
            _open_subcircuit([word.lower() for word in words], where, netlist, stack)
        elif card == ".ends":
            if not stack:
                raise NetlistError(f"{where}: .ends without .subckt")
            stack.pop()
        elif card == ".global":
            netlist.globals.update(word.lower() for word in words[1:])
        elif card.startswith("."):
            if card[1:] not in IGNORED_CARDS:
                raise NetlistError(f"{where}: card not understood: {line[:80]}")
        else:
            _element([word.lower() for word in words], where, netlist, stack)

    if skipping:
        raise NetlistError(f"{path}: ends inside a block that wants {skipping}")
    if is_top and stack:
        raise NetlistError(f"{path}: .subckt {stack[-1].name} has no .ends")


def _logical_lines(text, is_top):
    """(line number, text) with comments removed and continuations joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if is_top and number == 1:
            continue
        line = re.split(r";|(?:^|\s)//|\s\$(?=\s|$)", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            joined[-1][1] += " " + line.lstrip()[1:]
        else:
            joined.append([number, line.strip()])
    return joined


def _include(path, words, where, netlist, stack):
    if len(words) != 2:
        raise NetlistError(f"{where}: .include wants one file")
    name = words[1].strip("\"'")
    candidates = [path.parent / name, Path(name)]
    target = next((candidate for candidate in candidates if candidate.is_file()), None)
    if target is None:
        raise NetlistError(f"{where}: included file {name} not found")
    # Kit model libraries are skipped, since their devices are the leaves judged here.
    if "libs.tech" in target.resolve().parts:
        return
    _read_file(target, netlist, stack)


def _open_subcircuit(words, where, netlist, stack):
    if len(words) < 2:
        raise NetlistError(f"{where}: .subckt without a name")
    ports = []
    for word in words[2:]:
        if word == "params:" or "=" in word:
            break
        ports.append(word)
    subcircuit = Subcircuit(words[1], ports, [])
    netlist.subcircuits.setdefault(subcircuit.name, subcircuit)
    stack.append(subcircuit)


def _element(words, where, netlist, stack):
    letter = words[0][0]
    if letter == "x":
        names = [word for word in words[1:] if "=" not in word and word != "params:"]
        if len(names) < 1:
            raise NetlistError(f"{where}: instance without a subcircuit: {' '.join(words)[:80]}")
        element = ("x", words[0], tuple(names[:-1]), names[-1])
    elif letter == "m":
        if len(words) < 6 or any("=" in word for word in words[1:6]):
            raise NetlistError(f"{where}: MOS line wants four nodes and a model: {' '.join(words)[:80]}")
        element = ("m", words[0], tuple(words[1:5]), words[5])
    elif letter in OTHER_ELEMENTS:
        return
    else:
        raise NetlistError(f"{where}: element not understood: {' '.join(words)[:80]}")
    (stack[-1].elements if stack else netlist.top).append(element)


# flattening

def devices(netlist):
    """The MOS devices, each with its flat name and its d, g, s, b nodes as ngspice names them."""
    found = []
    _walk(netlist, netlist.top, "", {}, found, [])
    return found


def _walk(netlist, elements, prefix, ports, found, above):
    def flat(node):
        if node in GROUND:
            return "0"
        if node in ports:
            return ports[node]
        if node in netlist.globals:
            return node
        return prefix + node

    for kind, name, nodes, model in elements:
        path = prefix + name
        if kind == "m" or MOS.fullmatch(model):
            if len(nodes) != 4:
                raise NetlistError(f"{path}: {model} wants d g s b, got {len(nodes)} nodes")
            found.append(Device(path, model, tuple(flat(node) for node in nodes)))
        elif model in netlist.subcircuits:
            subcircuit = netlist.subcircuits[model]
            if len(nodes) != len(subcircuit.ports):
                raise NetlistError(f"{path}: {model} has {len(subcircuit.ports)} ports, got {len(nodes)} nodes")
            if model in above:
                raise NetlistError(f"{path}: {model} instantiates itself")
            mapping = dict(zip(subcircuit.ports, (flat(node) for node in nodes)))
            _walk(netlist, subcircuit.elements, path + ".", mapping, found, above + [model])
        elif model not in KIT_PRIMITIVES:
            raise NetlistError(f"{path}: subcircuit {model} is not defined")


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m husk.stress", description=__doc__)
    parser.add_argument("raw", help="ngspice raw file of one transient run")
    parser.add_argument("netlist", help="the deck that was simulated")
    parser.add_argument("--top", help="instance path to keep, such as xdut")
    arguments = parser.parse_args(argv)

    try:
        records = extract(arguments.raw, arguments.netlist, arguments.top)
    except (raw.RawError, NetlistError) as error:
        print(f"husk.stress: error: {error}", file=sys.stderr)
        return 1

    width = max(len("device"), *(len(record.device) for record in records))
    print(f"{'device':<{width}}  {'model':<12}  pair  {'worst_v':>8}  {'time_s':>11}")
    for record in records:
        print(f"{record.device:<{width}}  {record.model:<12}  {record.pair:<4}  {record.worst_v:8.4f}  {record.time_s:11.4e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
