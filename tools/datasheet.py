#!/usr/bin/env python3
"""Tables of doc/datasheet.md, from sign-off records (values.csv and table.md)."""
import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tools.lmatch import MatchError, lmatch, pin_share

HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
FREQ = 900e6

SOURCE_DECK = "benches/rf_source.sp"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}

DRIFT_MV = 5.0
PRESET_MV = 20.0
SWITCH_SHARE = 0.5
TARGET_V = 1.0

EXTRACTED = "extracted rectifier"
SCHEMATIC = "schematic"
MODEL = "model"
MODEL_BENCHES = {"model"}

BEGIN = re.compile(r"^<!-- begin (\S+) -->$")
END = "<!-- end -->"


class SheetError(Exception):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    conditions: tuple
    sample: int | None
    value: float
    unit: str

    def at(self, name):
        return dict(self.conditions).get(name)


def parse_where(text):
    """(corner, conditions, sample) of a where field: 'tt iload=1e-05 pin_dbm=-8', 'tt temp=-40 sample 7'."""
    words = text.split()
    if not words or "=" in words[0]:
        raise SheetError(f"where '{text}' names no corner")
    corner, rest = words[0], words[1:]
    conditions = {}
    sample = None
    while rest:
        word = rest.pop(0)
        if word == "sample":
            if not rest or not rest[0].isdigit() or sample is not None:
                raise SheetError(f"where '{text}': bad sample number")
            sample = int(rest.pop(0))
            continue
        name, equals, number = word.partition("=")
        if not equals or not name or name in conditions:
            raise SheetError(f"where '{text}': cannot read '{word}'")
        try:
            conditions[name] = float(number)
        except ValueError:
            raise SheetError(f"where '{text}': '{number}' is not a number")
    return corner, tuple(sorted(conditions.items())), sample


def read_values(path):
    path = Path(path)
    try:
        with open(path, newline="", encoding="utf-8") as f:
            lines = list(csv.reader(f))
    except (OSError, UnicodeDecodeError) as err:
        raise SheetError(f"{path}: {getattr(err, 'strerror', None) or err}")
    if not lines or lines[0] != HEADER:
        raise SheetError(f"{path}: first line is not {','.join(HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise SheetError(f"{path} line {number}: {len(fields)} fields, expected {len(HEADER)}")
        row, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise SheetError(f"{path} line {number}: value '{text}' is not a number")
        if not math.isfinite(value):
            raise SheetError(f"{path} line {number}: value is {text}")
        try:
            corner, conditions, sample = parse_where(where)
        except SheetError as err:
            raise SheetError(f"{path} line {number}: {err}")
        values.append(Value(row, corner, conditions, sample, value, unit))
    if not values:
        raise SheetError(f"{path}: no values")
    return values


def part_values(folder):
    """Values of one part of runs/datasheet/: its values.csv, or those of its subfolders when the
    part was run in pieces (one per load, say)."""
    folder = Path(folder)
    files = [folder / "values.csv"] if (folder / "values.csv").exists() else sorted(folder.glob("*/values.csv"))
    if not files:
        raise SheetError(f"{folder}: no values.csv")
    return [value for path in files for value in read_values(path)]


@dataclass(frozen=True)
class TableRow:
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    status: str


def read_table(path):
    """Rows of a sign-off table.md. Row texts may hold an escaped bar (\\|VGS\\|), so fields are
    taken from the right."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise SheetError(f"{path}: {getattr(err, 'strerror', None) or err}")
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3 or _cells(lines[0]) != TABLE_HEADER:
        raise SheetError(f"{path}: not a sign-off table")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        if not (line.startswith("| ") and line.endswith(" |")):
            raise SheetError(f"{path} line {number}: not a table line")
        cells = line[2:-2].split(" | ")
        if len(cells) < len(TABLE_HEADER):
            raise SheetError(f"{path} line {number}: {len(cells)} cells, expected {len(TABLE_HEADER)}")
        about = " | ".join(cells[:len(cells) - 7]).replace("\\|", "|")
        limit, worst, unit, where, _, _, status = (cell.strip() for cell in cells[-7:])
        rows.append(TableRow(about.strip(), limit, worst, unit, where, status))
    return rows


def _cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


# configuration

def load_config(path, seen=None):
    """Specs and benches of a sign-off configuration with its includes, in file order."""
    path = Path(path)
    seen = seen or set()
    if path.resolve() in seen:
        raise SheetError(f"{path} includes itself")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise SheetError(f"{path}: {getattr(err, 'strerror', None) or err}")
    specs, benches, cells = [], {}, {}
    if "include" in data:
        specs, benches, cells = load_config(Path(data["include"]), seen)
    specs += data.get("spec", [])
    benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    cells.update({cell["name"]: cell for cell in data.get("cell", [])})
    return specs, benches, cells


def deck_cells(text):
    """Subcircuits that a deck instantiates at its top level."""
    cells = set()
    depth = 0
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and word.startswith("x"):
            words = [w for w in line.split() if "=" not in w]
            if len(words) > 1:
                cells.add(words[-1].lower())
    return cells


def bench_source(bench, cells, root):
    """Where a bench's figures come from: the extracted rectifier when the bench holds allur_rect
    (directly or through the top cell allur) and allur_rect has a layout, else the schematic."""
    if bench["name"] in MODEL_BENCHES:
        return MODEL
    drawn = {name for name, cell in cells.items() if cell.get("layout")}
    if "deck" in bench:
        try:
            text = (root / bench["deck"]).read_text()
        except OSError as err:
            raise SheetError(f"bench {bench['name']}: {err.strerror}")
        held = deck_cells(text)
        if "allur" in held:
            held.add("allur_rect")
    else:
        held = set(bench.get("cell", []))
    return EXTRACTED if held & drawn else SCHEMATIC


# rows table

def status_word(status):
    """signoff's status with its netlist words dropped: 'met on the schematic (stretch)' is 'met (stretch)'."""
    words = status.replace(" on the schematic", "").replace(" on the layout", "")
    return words.strip() or "not measured"


def rows_table(folder, config, root, pending=()):
    folder = Path(folder)
    values = read_values(folder / "values.csv")
    table = read_table(folder / "table.md")
    specs, benches, cells = load_config(config)

    by_about = {}
    for spec in specs:
        by_about.setdefault(spec.get("about", spec["name"]), spec)
    lines = ["| Row | Limit | Value | Corner and condition | From | Status |",
             "|---|---|---|---|---|---|"]
    for row in table:
        spec = by_about.get(row.about)
        if spec is None:
            raise SheetError(f"{folder}: table row '{row.about[:60]}' is in no spec of {config}")
        name = spec["name"]
        unit = f" {row.unit}" if row.unit else ""
        if not row.worst:
            lines.append(f"| {name} | {row.limit}{unit} | not measured | | | "
                         f"{'pending' if name in pending else 'not measured'} |")
            continue
        _check_worst(values, name, row, folder)
        bench = spec["figure"].split(".")[0]
        if bench not in benches:
            raise SheetError(f"row {name}: bench {bench} is not in {config}")
        source = bench_source(benches[bench], cells, root)
        status = status_word(row.status)
        if name in pending and not status.startswith("met"):
            status = "pending"
        lines.append(f"| {name} | {row.limit}{unit} | {row.worst}{unit} | {row.where} | {source} | {status} |")
    return "\n".join(lines) + "\n"


def _check_worst(values, name, row, folder):
    """The table's worst value must be one of the row's values, at the place it names."""
    corner, conditions, sample = parse_where(row.where)
    found = [v for v in values if v.row == name and v.corner == corner
             and v.conditions == conditions and v.sample == sample]
    if not found:
        raise SheetError(f"{folder}: no value of {name} at {row.where}")
    worst = float(row.worst)
    if not any(math.isclose(v.value, worst, rel_tol=1e-3, abs_tol=1e-9) for v in found):
        raise SheetError(f"{folder}: {name} at {row.where} is {found[0].value:g} in values.csv "
                         f"and {row.worst} in table.md")


def read_pending(path):
    """Row names that signoff/pending lists as allur:spec:ROW."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise SheetError(f"{path}: {err.strerror}")
    names = set()
    for line in text.splitlines():
        key = line.split()[0] if line.split() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            names.add(parts[2])
    return names


# sweep of the steady bench

@dataclass(frozen=True)
class Point:
    corner: str
    group: str
    power: float
    figures: dict
    falling: float | None = None

    @property
    def switch_open(self):
        """vload far under vout: pg fell and the switch let go of the load, so vout runs unloaded
        and the point is no steady state, however still vload is."""
        return "vload" in self.figures and self.figures["vload"] < SWITCH_SHARE * self.figures["vout"]

    @property
    def switch_cycled(self):
        """The switch is closed over the window, but vload fell under half of vout earlier in the
        run: pg let go of the load, or the store sagged while the bias chain built up."""
        return ("low" in self.figures and not self.switch_open
                and self.figures["low"] < SWITCH_SHARE * self.figures["vout"])

    @property
    def must_cycle(self):
        """A switch that opened once and holds vout under the highest falling threshold must open
        again, so the window is one turn of an open-close cycle. Without the threshold, every
        switch that opened counts."""
        return self.switch_cycled and (self.falling is None or self.figures["vout"] <= self.falling)

    @property
    def settled(self):
        return (self.figures["drift"] <= DRIFT_MV and self.figures["preset"] <= PRESET_MV
                and not self.switch_open and not self.must_cycle)

    @property
    def state(self):
        if self.switch_open:
            return "no, switch open"
        if self.must_cycle:
            return "no, switch opens and closes"
        if not self.settled:
            return "no"
        return "yes, after vload dipped under half of vout" if self.switch_cycled else "yes"


SHEET_FIGURES = ("vload", "vout", "eff", "drift", "settle", "preset", "low", "rp", "cp")
COMPARE_FIGURES = ("vout", "eff", "drift", "settle", "preset", "rp", "cp")


def sweep_points(values, prefix, figures, groups, falling=None):
    """Points of a sweep whose rows are PREFIX_FIGURE_GROUP, each with every figure once.

    A point's group comes from its own conditions (iload, or plain for the comparison), not
    from the row's name, because --at puts every row of the bench on the same runs. Rows that
    then share a run must agree."""
    grouped = {}
    for value in values:
        match = re.fullmatch(rf"{prefix}_([a-z]+)_([a-z0-9]+)", value.row)
        if not match or match.group(1) not in figures:
            continue
        power = value.at("pin_dbm")
        if power is None:
            raise SheetError(f"{value.row} at {value.corner} has no pin_dbm")
        group = point_group(value)
        if group not in groups:
            continue
        slot = grouped.setdefault((value.corner, group, power), {})
        figure = match.group(1)
        if figure in slot and not math.isclose(slot[figure], value.value, rel_tol=1e-9):
            raise SheetError(f"{figure} twice at {value.corner}, {group}, {power:g} dBm")
        slot[figure] = value.value
    points = []
    for (corner, group, power), found in sorted(grouped.items()):
        missing = [name for name in figures if name not in found]
        if missing:
            raise SheetError(f"{prefix} {group} at {corner}, {power:g} dBm: no {', '.join(missing)}")
        points.append(Point(corner, group, power, found, falling))
    if not points:
        raise SheetError(f"no {prefix} rows")
    return points


def point_group(value):
    plain = value.at("plain")
    if plain is not None:
        return "plain" if plain > 0.5 else "comp"
    iload = value.at("iload")
    if iload is None:
        raise SheetError(f"{value.row} at {value.corner} has no iload")
    return f"{round(iload * 1e6):d}ua"


def sweep_table(points, corner, load):
    chosen = [p for p in points if p.corner == corner and p.group == load]
    if not chosen:
        raise SheetError(f"no points at {corner}, {load}")
    lines = ["| Available power (dBm) | vload (V) | vout (V) | Efficiency (%) | Drift (mV) | Run (us) | Settled |",
             "|---|---|---|---|---|---|---|"]
    for p in chosen:
        f = p.figures
        lines.append(f"| {p.power:g} | {f['vload']:.3f} | {f['vout']:.3f} | {f['eff']:.2f} | {f['drift']:.2f} | "
                     f"{f['settle']:.1f} | {p.state} |")
    return "\n".join(lines) + "\n"


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)", text.strip().lower())
    if not match:
        raise SheetError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def product_match(path):
    """(L, C) of the product's match: the defaults on the rf_source line of the bench's source deck."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise SheetError(f"{path}: {err.strerror}")
    headers = re.findall(r"^\.subckt\s+rf_source\s.*$", text, re.M | re.I)
    if len(headers) != 1:
        raise SheetError(f"{path}: {len(headers)} lines of .subckt rf_source, expected one")
    values = []
    for name in ("lmatch", "cmatch"):
        found = re.findall(rf"\s{name}\s*=\s*(\S+)", headers[0], re.I)
        if len(found) != 1:
            raise SheetError(f"{path}: {name} given {len(found)} times on the rf_source line, expected once")
        values.append(spice_number(found[0]))
    return tuple(values)


def impedance_table(points, corner, load, match):
    """The pin's parallel R and C at each power, the L-match that would fit it, and the share of
    the available power that reaches the pin through the product's fixed match."""
    chosen = [p for p in points if p.corner == corner and p.group == load]
    if not chosen:
        raise SheetError(f"no points at {corner}, {load}")
    lines = ["| Available power (dBm) | Rp (ohm) | Cp (pF) | L for this power (nH) | C for this power (pF) | "
             "Into the pin through the product's match (%) |",
             "|---|---|---|---|---|---|"]
    for p in chosen:
        rp, cp = p.figures["rp"], p.figures["cp"] * 1e-12
        try:
            inductance, capacitance = lmatch(rp, cp, FREQ)
            fits = f"{inductance * 1e9:.1f} | {capacitance * 1e12:.3f}"
        except MatchError:
            fits = "none | none"
        share = pin_share(rp, cp, *match, FREQ)
        mark = "" if p.settled else " (switch open)" if p.switch_open else " (not settled)"
        lines.append(f"| {p.power:g}{mark} | {rp:.0f} | {cp * 1e12:.3f} | {fits} | {100 * share:.1f} |")
    return "\n".join(lines) + "\n"


def crossing(points, target=TARGET_V, figure="vout"):
    """(power, state) where the output first reaches target and holds at every power above.

    state is "inside" with the power interpolated in dB from the point below, "below" when the
    lowest point already holds, or "above" when the highest does not (power is then None).
    Points that did not settle are left out."""
    held = sorted((p for p in points if p.settled), key=lambda p: p.power)
    if not held:
        raise SheetError("no settled point")
    if len({p.power for p in held}) != len(held):
        raise SheetError("a power appears twice")
    failing = [n for n, p in enumerate(held) if p.figures[figure] < target]
    if not failing:
        return None, "below"
    last = failing[-1]
    if last == len(held) - 1:
        return None, "above"
    low, high = held[last], held[last + 1]
    a, b = low.figures[figure], high.figures[figure]
    return low.power + (target - a) / (b - a) * (high.power - low.power), "inside"


def compare_table(points):
    chains = {"comp": "threshold-compensated (allur_rect and allur_aux)",
              "plain": "plain diode-connected transistors"}
    lines = ["| Chain | Sensitivity (dBm) | Output at -8 dBm (V) | Efficiency at -8 dBm (%) | "
             "Pin at -8 dBm | Match that fits this pin |",
             "|---|---|---|---|---|---|"]
    for key, label in chains.items():
        mine = [p for p in points if p.group == key]
        if not mine:
            raise SheetError(f"no {key} points")
        at8 = [p for p in mine if p.power == -8]
        if len(at8) != 1:
            raise SheetError(f"{key}: {len(at8)} points at -8 dBm, expected one")
        p = at8[0]
        if not p.settled:
            raise SheetError(f"{key} at -8 dBm did not settle")
        power, state = crossing(mine)
        sens = f"{power:.1f}" if state == "inside" else f"{state} the sweep"
        f = p.figures
        inductance, capacitance = lmatch(f["rp"], f["cp"] * 1e-12, FREQ)
        lines.append(f"| {label} | {sens} | {f['vout']:.3f} | {f['eff']:.2f} | "
                     f"{f['rp']:.0f} ohm, {f['cp']:.3f} pF | {inductance * 1e9:.1f} nH, "
                     f"{capacitance * 1e12:.3f} pF |")
    return "\n".join(lines) + "\n"


def compare_points(values):
    """Comparison points, with the chain (comp or plain) in place of the load."""
    return sweep_points(values, "compare", COMPARE_FIGURES, ("comp", "plain"))


# power-good

def pg_corner_table(values, corners):
    rise = {(v.corner, v.at("range18")): v.value for v in values if v.row == "pg_rise" and v.sample is None}
    hyst = {(v.corner, v.at("range18")): v.value for v in values if v.row == "pg_hyst" and v.sample is None}
    lines = ["| Corner | Range | Rising (V) | Falling (V) | Hysteresis (mV) |", "|---|---|---|---|---|"]
    for corner in corners:
        for range18, label in ((0.0, "1.2 V"), (1.0, "1.8 V")):
            key = (corner, range18)
            if key not in rise or key not in hyst:
                raise SheetError(f"no pg thresholds at {corner}, range18={range18:g}")
            lines.append(f"| {corner} | {label} | {rise[key]:.3f} | {rise[key] - hyst[key]:.3f} | "
                         f"{1000 * hyst[key]:.0f} |")
    return "\n".join(lines) + "\n"


def highest_falling(values):
    """The highest falling threshold of power-good in a CI record, over its corners and its
    mismatch samples, each the rising threshold less the hysteresis of the same run."""
    falls = []
    for rise_row, hyst_row in (("pg_rise", "pg_hyst"), ("pg_rise_mc", "pg_hyst_mc")):
        rise = {(v.corner, v.conditions, v.sample): v.value for v in values if v.row == rise_row}
        hyst = {(v.corner, v.conditions, v.sample): v.value for v in values if v.row == hyst_row}
        if set(rise) != set(hyst):
            raise SheetError(f"{rise_row} and {hyst_row} are not on the same runs")
        falls += [rise[key] - hyst[key] for key in rise]
    if not falls:
        raise SheetError("no pg_rise values")
    return max(falls)


def mc_thresholds(values):
    """Rising and falling thresholds of each mismatch sample, keyed by (temp, sample)."""
    rise = {(v.at("temp"), v.sample): v.value for v in values if v.row == "pg_rise_mc"}
    hyst = {(v.at("temp"), v.sample): v.value for v in values if v.row == "pg_hyst_mc"}
    if not rise:
        raise SheetError("no pg_rise_mc values")
    if set(rise) != set(hyst):
        raise SheetError("pg_rise_mc and pg_hyst_mc are not on the same samples")
    return {key: (rise[key], rise[key] - hyst[key]) for key in sorted(rise)}


def mc_table(samples):
    columns = {"rising": [rise for rise, _ in samples.values()],
               "falling": [fall for _, fall in samples.values()],
               "hysteresis": [rise - fall for rise, fall in samples.values()]}
    lines = ["| Threshold | Samples | Mean (V) | Sigma (mV) | Lowest (V) | Highest (V) |",
             "|---|---|---|---|---|---|"]
    for name, data in columns.items():
        sigma = statistics.stdev(data) if len(data) > 1 else 0.0
        lines.append(f"| {name} | {len(data)} | {statistics.mean(data):.3f} | {1000 * sigma:.1f} | "
                     f"{min(data):.3f} | {max(data):.3f} |")
    return "\n".join(lines) + "\n"


# clamp level

def clamp_levels(values):
    """{corner: {power: {range18: vout}}} from the clamp rows, by each run's own range18, since
    --at range18 would put both rows on one range."""
    found = {}
    for v in values:
        if v.row not in ("clamp12", "clamp18") or v.sample is not None:
            continue
        power, range18 = v.at("pin_dbm"), v.at("range18")
        if power is None or range18 is None:
            raise SheetError(f"{v.row} at {v.corner} has no pin_dbm or range18")
        slot = found.setdefault(v.corner, {}).setdefault(power, {})
        if range18 in slot and not math.isclose(slot[range18], v.value, rel_tol=1e-9):
            raise SheetError(f"two clamp levels at {v.corner}, {power:g} dBm, range18={range18:g}")
        slot[range18] = v.value
    if not found:
        raise SheetError("no clamp12 or clamp18 values")
    return found


def clamp_table(values):
    lines = ["| Corner | Available power (dBm) | 1.2 V range (V) | 1.8 V range (V) |", "|---|---|---|---|"]
    for corner, powers in clamp_levels(values).items():
        for power in sorted(powers):
            cells = [f"{powers[power][r]:.3f}" if r in powers[power] else "not run" for r in (0.0, 1.0)]
            lines.append(f"| {corner} | {power:g} | {' | '.join(cells)} |")
    return "\n".join(lines) + "\n"


# the document

def fill(document, blocks):
    """Replace the text between each '<!-- begin NAME -->' and the next '<!-- end -->'."""
    out, name = [], None
    used = set()
    for line in document.splitlines():
        if name is None:
            out.append(line)
            match = BEGIN.match(line.strip())
            if match:
                name = match.group(1)
                if name not in blocks:
                    raise SheetError(f"no table for block '{name}'")
                out.extend(blocks[name].rstrip("\n").splitlines())
                used.add(name)
        elif line.strip() == END:
            out.append(line)
            name = None
    if name is not None:
        raise SheetError(f"block '{name}' has no end")
    unused = set(blocks) - used
    if unused:
        raise SheetError(f"no place for {', '.join(sorted(unused))}")
    return "\n".join(out) + "\n"


def build_blocks(ci, runs, root):
    blocks = {}
    pending = read_pending(root / "signoff/pending")
    blocks["rows"] = rows_table(ci, root / "signoff/allur.toml", root, pending)

    ci_values = read_values(ci / "values.csv")
    sheet = sweep_points(part_values(runs / "sheet"), "sheet", SHEET_FIGURES, ("10ua", "20ua"),
                         highest_falling(ci_values))
    match = product_match(root / SOURCE_DECK)
    for corner in sorted({p.corner for p in sheet}):
        for load in ("10ua", "20ua"):
            if any(p.corner == corner and p.group == load for p in sheet):
                blocks[f"sweep-{corner}-{load}"] = sweep_table(sheet, corner, load)
        blocks[f"impedance-{corner}"] = impedance_table(sheet, corner, "10ua", match)

    blocks["pg-mc"] = mc_table(mc_thresholds(ci_values))
    pg = part_values(runs / "pg")
    corners = list(dict.fromkeys(v.corner for v in pg if v.row == "pg_rise"))
    blocks["pg-corners"] = pg_corner_table(pg, corners)

    if (runs / "compare").is_dir():
        blocks["compare"] = compare_table(compare_points(part_values(runs / "compare")))
    if (runs / "clamp").is_dir():
        blocks["clamp"] = clamp_table(part_values(runs / "clamp"))
    return blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ci", type=Path, help="folder of a CI run's values.csv and table.md")
    parser.add_argument("--runs", type=Path, default=Path("runs/datasheet"))
    parser.add_argument("--doc", type=Path, default=Path("doc/datasheet.md"))
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        blocks = build_blocks(args.ci, args.runs, root)
        text = fill(args.doc.read_text(), blocks)
    except (SheetError, MatchError, OSError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    args.doc.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
