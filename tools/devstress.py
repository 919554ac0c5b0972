#!/usr/bin/env python3
"""Worst voltage across each kit MOS over an ngspice transient, read from its raw file."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

THIN = {"sg13_lv_nmos", "sg13_lv_pmos"}
THICK = {"sg13_hv_nmos", "sg13_hv_pmos"}
PINS = ("d", "g", "s", "b")

# The kit's other devices hold no MOS of ours, so they are left as they are.
KIT_OTHER = re.compile(r"sg13_\w+|npn13g2\w*|pnpmpa|rsil|rppd|rhigh|rparasitic|cparasitic|cap_\w*cmim|"
                       r"[np]tap1|dp?antenna|dpwdnw|ddnwpsub|diodev(dd|ss)_\w+|nmoscl_\d|schottky_nbl1|"
                       r"isolbox|bondpad")

# ngspice turns gnd into node 0 everywhere, even where gnd is a subcircuit port.
GROUND = {"0", "gnd"}

WORD = re.compile(r"""(?:\{[^}]*\}|'[^']*'|"[^"]*"|[^\s{'"])+""")
LINE_COMMENT = re.compile(r";.*|(?:^|\s)\$(?:\s.*|$)|//.*")
INCLUDE = re.compile(r"\.inc(l(ude)?)?")
CHUNK_VALUES = 1 << 22


class InputError(Exception):
    """Bad input: the message is the one-line reason shown to the user."""


@dataclass
class Instance:
    name: str
    nodes: list
    subckt: str
    where: str


@dataclass
class Subckt:
    ports: list
    body: list
    where: str


@dataclass
class Device:
    path: str
    thick: bool
    nets: list


@dataclass
class Worst:
    value: float
    device: str
    pair: str
    time: float


class Netlist:
    def __init__(self):
        self.top = []
        self.subckts = {}
        self.globals = set()
        self.read_files = set()


# deck reading

def logical_lines(path, title):
    """(line number, text) of each card, with comments taken out and + lines joined."""
    try:
        text = path.read_text(errors="replace")
    except OSError as err:
        raise InputError(f"{path}: {err.strerror}")

    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        if title and number == 1:
            continue
        line = line.strip()
        if not line or line[0] == "*":
            continue
        line = LINE_COMMENT.sub("", line).strip()
        if line.startswith("+"):
            if cards:
                cards[-1][1] += " " + line[1:]
            continue
        if line:
            cards.append([number, line])
    return cards


def words_of(card):
    card = re.sub(r"\s*=\s*", "=", card)
    return WORD.findall(card)


def connection_words(words):
    """The node and subcircuit names of an instance or .subckt card, before any parameter."""
    names = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        names.append(word.lower())
    return names


def find_include(word, here, root):
    name = os.path.expandvars(word.strip("'\""))
    for folder in (here.parent, root):
        path = folder / name
        if path.is_file():
            return path
    raise InputError(f"{here}: .include {name} is neither beside the deck nor under {root}")


def is_kit_file(path):
    kit = os.environ.get("PDK_ROOT")
    return bool(kit) and Path(kit).resolve() in path.resolve().parents


def read_file(netlist, path, root, title=False):
    path = path.resolve()
    if path in netlist.read_files:
        return
    netlist.read_files.add(path)

    open_subckts, control = [], False
    for number, card in logical_lines(path, title):
        where = f"{path.name}:{number}"
        words = words_of(card)
        if not words:
            continue
        key = words[0].lower()

        if key == ".control":
            control = True
        elif key == ".endc":
            control = False
        elif control:
            continue
        elif INCLUDE.fullmatch(key):
            if len(words) < 2:
                raise InputError(f"{where}: .include without a file")
            included = find_include(words[1], path, root)
            if not is_kit_file(included):
                read_file(netlist, included, root)
        elif key == ".subckt":
            names = connection_words(words[1:])
            if not names:
                raise InputError(f"{where}: .subckt without a name")
            subckt = Subckt(names[1:], [], where)
            # ngspice keeps the first definition of a name
            netlist.subckts.setdefault(names[0], subckt)
            open_subckts.append(subckt)
        elif key == ".ends":
            if not open_subckts:
                raise InputError(f"{where}: .ends without .subckt")
            open_subckts.pop()
        elif key == ".global":
            netlist.globals.update(word.lower() for word in words[1:])
        elif key[0] == "x":
            names = connection_words(words)
            if len(names) < 2:
                raise InputError(f"{where}: instance {words[0]} names no subcircuit")
            instance = Instance(names[0], names[1:-1], names[-1], where)
            (open_subckts[-1].body if open_subckts else netlist.top).append(instance)

    if open_subckts:
        raise InputError(f"{path.name}: .subckt at {open_subckts[-1].where} has no .ends")


def read_deck(deck, root):
    netlist = Netlist()
    read_file(netlist, deck, root, title=True)
    return netlist


# flattening

def flatten(netlist):
    devices = []

    def walk(instances, prefix, ports, parents):
        def net(name):
            if name in GROUND:
                return "0"
            if name in netlist.globals:
                return name
            return ports.get(name, prefix + name)

        for instance in instances:
            path = prefix + instance.name
            nets = [net(node) for node in instance.nodes]
            kind = instance.subckt
            if kind in THIN or kind in THICK:
                if len(nets) != len(PINS):
                    raise InputError(f"{instance.where}: {path} has {len(nets)} nodes, "
                                     f"but {kind} has {len(PINS)} pins (d g s b)")
                devices.append(Device(path, kind in THICK, nets))
            elif kind in netlist.subckts:
                subckt = netlist.subckts[kind]
                if len(nets) != len(subckt.ports):
                    raise InputError(f"{instance.where}: {path} has {len(nets)} nodes, "
                                     f"but subcircuit {kind} has {len(subckt.ports)} ports")
                if kind in parents:
                    raise InputError(f"{instance.where}: subcircuit {kind} instantiates itself")
                walk(subckt.body, path + ".", dict(zip(subckt.ports, nets)), parents | {kind})
            elif not KIT_OTHER.fullmatch(kind):
                raise InputError(f"{instance.where}: {path} is an instance of the unknown subcircuit {kind}")

    walk(netlist.top, "", {}, frozenset())
    if not devices:
        raise InputError("the deck holds no kit MOS (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos)")
    return devices


# raw file

def read_raw(path):
    """Return (voltage column of each net name, data array of points by variables)."""
    try:
        handle = open(path, "rb")
    except OSError as err:
        raise InputError(f"{path}: {err.strerror}")

    with handle:
        header, names, kinds, layout = {}, [], [], None
        while layout is None:
            line = handle.readline()
            if not line:
                raise InputError(f"{path}: not an ngspice raw file, or cut off in its header")
            text = line.decode("latin-1").strip()
            key, _, value = text.partition(":")
            key = key.strip().lower()
            if key == "variables":
                count = _header_int(header, "no. variables", path)
                for _ in range(count):
                    fields = handle.readline().decode("latin-1").split()
                    if len(fields) < 3:
                        raise InputError(f"{path}: cut off in its list of variables")
                    names.append(fields[1].lower())
                    kinds.append(fields[2].lower())
            elif key in ("binary", "values"):
                layout = key
            elif key:
                header[key] = value.strip()
        offset = handle.tell()

    if not names:
        raise InputError(f"{path}: the header lists no variables")
    plot = header.get("plotname", "")
    flags = header.get("flags", "").lower().split()
    if not plot.lower().startswith("transient") or "real" not in flags or names[0] != "time":
        raise InputError(f"{path}: not real transient data (plot '{plot}', flags '{' '.join(flags)}')")

    points = _header_int(header, "no. points", path)
    if points < 1:
        raise InputError(f"{path}: the transient holds no points")
    width = len(names)
    if layout == "binary":
        size = path.stat().st_size - offset
        if size < points * width * 8:
            raise InputError(f"{path}: truncated, {size // (8 * width)} of {points} points")
        data = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, width))
    else:
        data = _ascii_values(path, offset, points, width)

    columns = {}
    for index, (name, kind) in enumerate(zip(names, kinds)):
        if kind == "voltage":
            match = re.fullmatch(r"v\((.+)\)", name)
            columns[match[1] if match else name] = index
    return columns, data


def last_window(data, seconds, path):
    """The points of the last `seconds` of the run; the raw file must cover that much."""
    if not np.isfinite(seconds) or seconds <= 0:
        raise InputError(f"--last must be a positive time, not {seconds}")
    time = np.asarray(data[:, 0])
    start = time[-1] - seconds
    # a run kept from exactly that far back may miss it by a rounding of its time steps
    if start < time[0] - 1e-3 * seconds:
        raise InputError(f"{path}: covers {time[-1] - time[0]:.4g} s, less than the last {seconds:.4g} s asked for")
    return data[int(np.searchsorted(time, start * (1 - 1e-12))):]


def _header_int(header, key, path):
    try:
        return int(header[key].split()[0])
    except (KeyError, IndexError, ValueError):
        raise InputError(f"{path}: the header has no '{key}' count")


def _ascii_values(path, offset, points, width):
    with open(path, "rb") as handle:
        handle.seek(offset)
        words = handle.read().split()
    wanted = points * (width + 1)
    if len(words) < wanted:
        raise InputError(f"{path}: truncated, {len(words) // (width + 1)} of {points} points")
    try:
        values = np.array(words[:wanted], dtype=float)
    except ValueError:
        raise InputError(f"{path}: a value in the data is not a number")
    return values.reshape(points, width + 1)[:, 1:]


# measurement

def pairs(devices):
    """(device index, label, pin a, pin b) for each figure."""
    thin = [index for index, device in enumerate(devices) if not device.thick]
    thick = [index for index, device in enumerate(devices) if device.thick]
    d, g, s, b = range(4)
    return {
        "thin_vgs_max_v": [(index, label, one, two) for index in thin
                           for label, one, two in (("vgs", g, s), ("vgd", g, d))],
        "thin_vds_max_v": [(index, "vds", d, s) for index in thin],
        "thick_max_v": [(index, "v" + PINS[one] + PINS[two], one, two) for index in thick
                        for one in range(4) for two in range(one + 1, 4)],
    }


def measure(devices, columns, data):
    nets = sorted({net for device in devices for net in device.nets if net != "0"})
    missing = [net for net in nets if net not in columns]
    if missing:
        user = next(device.path for device in devices if missing[0] in device.nets)
        raise InputError(f"net {missing[0]} of {user} is not in the raw file"
                         + (f" ({len(missing) - 1} more missing)" if len(missing) > 1 else ""))

    # block columns are the nets in order, then a zero column for ground
    position = {net: index for index, net in enumerate(nets)}
    position["0"] = len(nets)
    raw_columns = [columns[net] for net in nets]

    figures = pairs(devices)
    index_a, index_b, best, best_row = {}, {}, {}, {}
    for name, items in figures.items():
        index_a[name] = np.array([position[devices[item[0]].nets[item[2]]] for item in items], dtype=int)
        index_b[name] = np.array([position[devices[item[0]].nets[item[3]]] for item in items], dtype=int)
        best[name] = np.full(len(items), -1.0)
        best_row[name] = np.zeros(len(items), dtype=int)

    points = data.shape[0]
    widest = max(len(nets) + 1, *(len(items) for items in figures.values()))
    step = max(1, CHUNK_VALUES // widest)
    for start in range(0, points, step):
        stop = min(start + step, points)
        block = np.zeros((stop - start, len(nets) + 1))
        block[:, :-1] = data[start:stop, raw_columns]
        if not np.isfinite(block).all():
            column = np.flatnonzero(~np.isfinite(block).all(axis=0))[0]
            raise InputError(f"net {nets[column]} is NaN or infinite in the raw file")
        for name in figures:
            if not len(index_a[name]):
                continue
            spread = np.abs(block[:, index_a[name]] - block[:, index_b[name]])
            rows = spread.argmax(axis=0)
            peaks = spread[rows, np.arange(spread.shape[1])]
            better = peaks > best[name]
            best[name][better] = peaks[better]
            best_row[name][better] = rows[better] + start

    time = np.asarray(data[:, 0])
    results = {}
    for name, items in figures.items():
        if not items:
            results[name] = None
            continue
        pick = int(best[name].argmax())
        device, label = devices[items[pick][0]].path, items[pick][1]
        results[name] = Worst(float(best[name][pick]), device, label, float(time[best_row[name][pick]]))
    return results


def report(results):
    lines = []
    for name, worst in results.items():
        if worst is None:
            lines += [f"{name} = 0", f"{name} has no device of its oxide in the deck"]
        else:
            lines += [f"{name} = {worst.value:.6f}",
                      f"{name} on {worst.device} ({worst.pair}) at {worst.time:.6e} s"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--deck", required=True, type=Path, help="ngspice deck of the run")
    parser.add_argument("--raw", required=True, type=Path, help="raw file that the run wrote")
    parser.add_argument("--root", default=Path("."), type=Path,
                        help="folder that .include paths may be relative to (default: here)")
    parser.add_argument("--remove", action="store_true", help="delete the raw file after a good read")
    parser.add_argument("--last", type=float, metavar="SECONDS",
                        help="read only the last SECONDS of the raw file (a settled window)")
    args = parser.parse_args(argv)

    try:
        devices = flatten(read_deck(args.deck, args.root))
        columns, data = read_raw(args.raw)
        if args.last is not None:
            data = last_window(data, args.last, args.raw)
        lines = report(measure(devices, columns, data))
    except InputError as err:
        print(f"devstress: {err}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    if args.remove:
        args.raw.unlink()
    return 0


if __name__ == "__main__":
    sys.exit(main())
