import argparse
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wave import MeasureError, Transient, fail  # noqa: E402

MOS_CELLS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
PASSIVE_CELLS = {"cap_cmim", "cap_rfcmim", "rppd", "rsil", "rhigh"}
GROUND = {"0", "gnd"}
TERMINALS = ("d", "g", "s", "b")
PAIRS = {"gs": (1, 2), "gd": (1, 0), "ds": (0, 2)}
JUNCTIONS = ((0, 3), (2, 3))


# ---- NETLIST

@dataclass
class Line:
    origin: str
    words: list


@dataclass
class Subcircuit:
    ports: list
    body: list


@dataclass
class Device:
    name: str
    nodes: tuple
    cell: str
    parents: tuple


class Netlist:
    def __init__(self):
        self.subcircuits = {}
        self.top = []
        self.globals = set()


def logical_lines(path, read, title=False, parents=()):
    """(origin, text) of every card in lower case, with includes followed and comments and control blocks dropped."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    read.add(os.path.normpath(path))
    with open(path, errors="replace") as handle:
        raw = handle.read().splitlines()
    if title and raw:
        raw[0] = "*"

    cards = []
    for number, text in enumerate(raw, start=1):
        if text.startswith("+"):
            if not cards:
                raise MeasureError(f"{path}:{number}: continuation line with no card before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + text[1:])
        else:
            cards.append((f"{path}:{number}", text))

    control = False
    for origin, text in cards:
        text = re.sub(r"(;|\s\$(\s|$)).*", "", text).strip().lower()
        if not text or text.startswith("*"):
            continue
        first = text.split()[0]
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif control or first == ".lib":
            continue
        elif first in (".include", ".inc"):
            name = text.split(None, 1)[1].strip().strip("'\"") if len(text.split()) > 1 else ""
            if not name:
                raise MeasureError(f"{origin}: include names no file")
            # The kit's own model files hold no circuit of the design.
            if "/libs.tech/" in name:
                continue
            other = os.path.normpath(os.path.join(os.path.dirname(path), name))
            if not os.path.isfile(other) and os.path.isfile(name):
                other = os.path.normpath(name)
            if other in parents or other == os.path.normpath(path):
                raise MeasureError(f"{origin}: {name} includes itself")
            if other not in read:
                yield from logical_lines(other, read, parents=(*parents, os.path.normpath(path)))
        elif first == ".end":
            return
        else:
            yield origin, text


def read_netlist(paths, deck=False):
    """Subcircuits, top-level instances and global nodes of the files. A deck comes first and begins with its title."""
    netlist, inside, read = Netlist(), [], set()
    for index, path in enumerate(paths):
        if os.path.normpath(path) in read:
            continue
        for origin, text in logical_lines(path, read, title=deck and index == 0):
            text = re.sub(r"\s*=\s*", "=", text)
            text = re.sub(r"\{[^}]*\}", lambda match: match[0].replace(" ", ""), text)
            words = text.split()
            first = words[0]
            if first == ".subckt":
                if len(words) < 2:
                    raise MeasureError(f"{origin}: .subckt without a name")
                ports = []
                for word in words[2:]:
                    if "=" in word or word == "params:":
                        break
                    ports.append(word)
                inside.append(Subcircuit(ports, []))
                # ngspice keeps the first definition of a subcircuit, so a later one is dropped here as well.
                netlist.subcircuits.setdefault(words[1], inside[-1])
            elif first == ".ends":
                if not inside:
                    raise MeasureError(f"{origin}: .ends without .subckt")
                inside.pop()
            elif first == ".global":
                netlist.globals.update(words[1:])
            elif first[0] in "xm":
                (inside[-1].body if inside else netlist.top).append(Line(origin, words))
        if inside:
            raise MeasureError(f"{path}: .subckt without .ends")
    return netlist


def instance(line):
    """(name, nets, cell) of an X or M card."""
    name = line.words[0]
    head = []
    for word in line.words[1:]:
        if "=" in word or word == "params:":
            break
        head.append(word)
    if name[0] == "m":
        if len(head) < 5:
            raise MeasureError(f"{line.origin}: MOS {name} has fewer than four nodes and a model")
        return name, head[:4], "mos"
    if len(head) < 2:
        raise MeasureError(f"{line.origin}: instance {name} has no nodes or no subcircuit")
    return name, head[:-1], head[-1]


def flatten(netlist, top):
    """Every MOS below the top-level instance, with ngspice's names of its nodes, and the paths of every subcircuit instance."""
    chosen = [line for line in netlist.top if line.words[0] == top]
    if len(chosen) != 1:
        raise MeasureError(f"{len(chosen)} top-level instances named {top}, one needed")
    devices, instances = [], {}

    def node(net, ports, prefix):
        if net in GROUND:
            return "0"
        if net in ports:
            return ports[net]
        if net in netlist.globals or not prefix:
            return net
        return f"{prefix}.{net}"

    def expand(line, ports, prefix, parents):
        name, nets, cell = instance(line)
        path = f"{prefix}.{name}" if prefix else name
        nodes = [node(net, ports, prefix) for net in nets]
        if cell == "mos" or cell in MOS_CELLS:
            if len(nodes) != 4:
                raise MeasureError(f"{line.origin}: MOS {name} has {len(nodes)} nodes, four needed")
            devices.append(Device(path, tuple(nodes), cell, parents))
        elif cell in netlist.subcircuits:
            if len(parents) > 20:
                raise MeasureError(f"{line.origin}: subcircuits nested deeper than 20 levels")
            definition = netlist.subcircuits[cell]
            if len(nodes) != len(definition.ports):
                raise MeasureError(f"{line.origin}: {name} gives {len(nodes)} nodes to {cell}, which has {len(definition.ports)}")
            instances[path] = cell
            inner = dict(zip(definition.ports, nodes))
            for child in definition.body:
                expand(child, inner, path, (*parents, cell))
        elif cell not in PASSIVE_CELLS:
            raise MeasureError(f"{line.origin}: {name} is an instance of {cell}, which is neither defined nor a known kit device")

    expand(chosen[0], {}, "", ())
    if not devices:
        raise MeasureError(f"no MOS below {top}")
    return devices, instances


def saved_names(devices, instances, flat_cells):
    """Every terminal node, and where it lies inside a cell that is extracted flat, its name there too."""
    flat = sorted((path for path, cell in instances.items() if cell in flat_cells), key=len)
    names = []
    for node in dict.fromkeys(node for device in devices for node in device.nodes):
        if node == "0":
            continue
        names.append(node)
        for path in flat:
            rest = node[len(path) + 1:]
            if node.startswith(path + ".") and "." in rest:
                names.append(f"{path}.{rest.replace('.', '_')}")
                break
    return list(dict.fromkeys(names))


# ---- WAVEFORMS

def terminal_voltages(wave, devices):
    """{node: waveform}; a terminal on a node that was not saved is an error."""
    columns = {name.lower(): values for name, values in wave.columns.items()}
    voltages, missing = {"0": np.zeros_like(wave.time)}, []
    for device in devices:
        for terminal, node in zip(TERMINALS, device.nodes):
            if node in voltages:
                continue
            column = columns.get(node, columns.get(f"v({node})"))
            if column is None:
                missing.append(f"{device.name} {terminal} on {node}")
            else:
                voltages[node] = column
    if missing:
        raise MeasureError(f"{wave.path}: {len(missing)} device terminals on nodes that were not saved, such as {missing[0]}")
    return voltages


def device_stress(wave, devices):
    """Per device: {kind: (largest magnitude, time)} for gs, gd, ds and the bulk junctions."""
    voltages = terminal_voltages(wave, devices)
    table = []
    for device in devices:
        terminal = [voltages[node] for node in device.nodes]
        entry = {}
        for kind, (first, second) in PAIRS.items():
            across = np.abs(terminal[first] - terminal[second])
            index = int(np.argmax(across))
            entry[kind] = (float(across[index]), float(wave.time[index]))
        junction = np.maximum(*(np.abs(terminal[first] - terminal[second]) for first, second in JUNCTIONS))
        index = int(np.argmax(junction))
        entry["junction"] = (float(junction[index]), float(wave.time[index]))
        table.append((device, entry))
    return table


def worst(table, kinds):
    """(value, device, kind, time) of the largest entry over the devices and kinds given; the first wins a tie."""
    best = None
    for device, entry in table:
        for kind in kinds:
            value, time = entry[kind]
            if best is None or value > best[0]:
                best = (value, device, kind, time)
    return best


def measure(wave, devices, vdd, apart=None, stop=None):
    if stop is not None and wave.time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{wave.path}: ends at {wave.time[-1]:.6g} s, before the end of the run at {stop:.6g} s")
    table = device_stress(wave, devices)
    groups = {"": [row for row in table if apart not in row[0].parents]}
    if apart:
        groups[apart] = [row for row in table if apart in row[0].parents]
        if not groups[apart]:
            raise MeasureError(f"no MOS inside {apart}")
    if not groups[""]:
        raise MeasureError("every MOS lies inside " + str(apart))

    figures = {}
    for group, rows in groups.items():
        prefix = f"{group}_" if group else ""
        for kind in PAIRS:
            figures[f"{prefix}v{kind}_max_v"] = worst(rows, [kind])
        figures[f"{prefix}max_v"] = worst(rows, list(PAIRS))
        figures[f"{prefix}devices"] = len(rows)
    largest = worst(table, list(PAIRS))
    junction = worst(table, ["junction"])

    margins = {f"{group}_margin_mv" if group else "margin_mv": 1e3 * (vdd - figures[f"{group}_max_v" if group else "max_v"][0])
               for group in groups}
    margins["margin_all_mv"] = 1e3 * (vdd - largest[0])
    margins["junction_margin_mv"] = 1e3 * (2 * vdd - junction[0])
    figures["junction_max_v"] = junction
    return figures, margins, table


def report(figures, margins, table, out=sys.stdout):
    """Figures as 'name = number', each worst voltage followed by its device, terminal pair and time."""
    for name, value in figures.items():
        if isinstance(value, tuple):
            volts, device, kind, time = value
            print(f"{name} = {volts:.6g} {device.name} {kind} {1e6 * time:.4f} us", file=out)
        else:
            print(f"{name} = {value}", file=out)
    for name, value in margins.items():
        print(f"{name} = {value:.6g}", file=out)

    # DEVICE TABLE
    print("device gs_v gd_v ds_v junction_v", file=out)
    for device, entry in sorted(table, key=lambda row: -max(row[1][kind][0] for kind in PAIRS)):
        values = " ".join(f"{entry[kind][0]:.4f}" for kind in (*PAIRS, "junction"))
        print(f"{device.name} {values}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="stress.txt", help="wrdata table in the run folder")
    parser.add_argument("--deck", default="run.sp", help="deck as simulated, in the run folder")
    parser.add_argument("--top", default="xdut", help="top-level instance whose MOS are judged")
    parser.add_argument("--apart", default="bootsw", help="subcircuit whose MOS are reported on their own")
    parser.add_argument("--stop", type=float, help="end of the transient, seconds")
    parser.add_argument("--vdd", type=float, help="supply of the corner, volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--saves", nargs="+", metavar="NETLIST", help="print .save cards for the nodes of these files and stop")
    parser.add_argument("--flat", action="append", default=[], help="cell whose extracted netlist joins inner names with _")
    args = parser.parse_args(argv)

    try:
        if args.saves:
            devices, instances = flatten(read_netlist(args.saves), args.top)
            for name in saved_names(devices, instances, set(args.flat)):
                print(f".save v({name})")
            return

        folder = os.environ.get("SIGNOFF_DIR", ".")
        vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
        if vdd is None:
            raise MeasureError("no supply given: set SIGNOFF_VDD or --vdd")
        paths = [os.path.join(folder, args.deck)]
        if os.environ.get("SIGNOFF_NETLIST"):
            paths.append(os.environ["SIGNOFF_NETLIST"])
        devices, _ = flatten(read_netlist(paths, deck=True), args.top)
        wave = Transient(os.path.join(folder, args.file))
        report(*measure(wave, devices, float(vdd), apart=args.apart or None, stop=args.stop))
    except MeasureError as error:
        fail(error)


if __name__ == "__main__":
    main()
