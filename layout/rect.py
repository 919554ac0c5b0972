"""Layout of allur_rect, the four-stage Dickson rectifier (klayout -zz -r layout/rect.py)."""

import os
import sys
from types import SimpleNamespace

import klayout.db as db

# device sizes, as in cells/allur_rect.sp (um)
DIODE = {"w": 20.0, "l": 0.45, "ng": 2}  # two fingers around a shared middle strip, the pump node
REPLICA = {"w": 10.0, "l": 0.45, "ng": 1}
PUMP_CAP = 20.0
STORE_CAP = 28.3
GATE_CAP = 14.14
RES_WIDTH = 0.5
RES_LIMIT = {"l": 21.46, "b": 4}  # 300 kohm: current limits and odd gates
RES_PAIR = {"l": 23.84, "b": 8}  # 600 kohm: even-gate pairs
# An even b puts the two heads at opposite ends, bias below and gate above. The PCell draws
# an even b wrongly only from ps = 0.4u, so the kit's 0.18u is kept.

OUT = os.environ.get("RECT_GDS", "build/layout/allur_rect.gds")
STAGES = 4

# layers
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
TGO = (44, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
TEXT = {level: (number, 25) for level, (number, _) in METAL.items()}

# cuts from metal level to level + 1: layer, size, space, enclosure below, enclosure above
CUTS = {
    1: ((19, 0), 0.19, 0.22, 0.05, 0.05),
    2: ((29, 0), 0.19, 0.22, 0.05, 0.05),
    3: ((49, 0), 0.19, 0.22, 0.05, 0.05),
    4: ((66, 0), 0.19, 0.22, 0.05, 0.05),
    5: ((125, 0), 0.42, 0.42, 0.1, 0.42),
    6: ((133, 0), 0.9, 1.06, 0.5, 0.5),
}
MIN_PAD = {1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4, 5: 0.4, 6: 1.64, 7: 2.0}
WIRE = 0.4

# tile plan, in um from the tile's lower left corner; the rest follows from the devices
TILE_W = 43.0  # set by the gate capacitors
RAIL_TOP = 1.6
STORE_Y = 2.2
GATE_CAP_X = 1.2
RES_X = 8.0
RES_GAP = 1.0
SPINE_W = 10.0


class Sheet:
    """A cell and the few drawing steps this layout needs, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def metal(self, level, x1, y1, x2, y2):
        self.rect(METAL[level], x1, y1, x2, y2)

    def hwire(self, level, x1, x2, y, width=WIRE):
        self.metal(level, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, level, x, y1, y2, width=WIRE):
        self.metal(level, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def label(self, level, name, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[level])).insert(db.DText(name, x, y))

    def contact(self, x, y):
        self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.metal(1, x - 0.18, y - 0.18, x + 0.18, y + 0.18)

    def cut(self, level, x, y, columns=1, rows=1):
        """An array of cuts from metal level to level + 1 centred on (x, y), with a pad on both metals."""
        layer, size, space, below, above = CUTS[level]
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left, bottom = x - width / 2, y - height / 2
        for column in range(columns):
            for row in range(rows):
                x0, y0 = left + column * (size + space), bottom + row * (size + space)
                self.rect(layer, x0, y0, x0 + size, y0 + size)
        for metal, margin in ((level, below), (level + 1, above)):
            half_x = max(width / 2 + margin, MIN_PAD[metal] / 2)
            half_y = max(height / 2 + margin, MIN_PAD[metal] / 2)
            self.metal(metal, x - half_x, y - half_y, x + half_x, y + half_y)

    def stack(self, bottom, top, x, y):
        for level in range(bottom, top):
            self.cut(level, x, y)

    def place(self, child, x, y):
        cell = child.cell if isinstance(child, Sheet) else child
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


class Kit:
    """The kit's PCell variants, made one at a time and kept."""

    def __init__(self, layout):
        self.layout = layout
        self.made = {}

    def get(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.made:
            values = {k: f"{v:g}u" if isinstance(v, float) else str(v) for k, v in params.items()}
            cell = self.layout.create_cell(name, "SG13_dev", values)
            if cell is None:
                sys.exit(f"rect.py: the kit's PCell {name} is not available (is KLAYOUT_PATH set?)")
            self.made[key] = cell
        return self.made[key]

    def boxes(self, cell, layer):
        """Merged shapes of one layer, lowest first, in um."""
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return sorted((p.bbox().to_dtype(self.layout.dbu) for p in region.each()), key=lambda b: (b.bottom, b.left))

    def box(self, cell, layer):
        return db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).bbox().to_dtype(self.layout.dbu)


def strips(kit, device):
    """Centres of a transistor's Metal1 source and drain strips, left to right."""
    return sorted(b.center().x for b in kit.boxes(device, METAL[1]))


def gate_bar(sheet, kit, device, x, y):
    """Join a transistor's fingers under the channel and contact them; returns the contact."""
    fingers = kit.boxes(device, POLY)
    left, right = min(b.left for b in fingers), max(b.right for b in fingers)
    sheet.rect(POLY, x + left, y - 0.62, x + right, y - 0.18)
    centre = x + (left + right) / 2
    sheet.contact(centre, y - 0.40)
    return centre, y - 0.40


def resistor(sheet, kit, cell, x, y):
    """Place a bent rhigh; returns its lower (bias) and upper (gate) head centres."""
    sheet.place(cell, x, y)
    low, high = kit.boxes(cell, METAL[1])
    return (x + low.center().x, y + low.center().y), (x + high.center().x, y + high.center().y)


def make_plan(kit, parts):
    """Rows and columns of a stage tile, from the devices' own shapes."""
    diode, replica = parts["diode"], parts["replica"]
    diode_w = kit.box(diode, ACTIV).width()
    replica_w = kit.box(replica, ACTIV).width()
    p = SimpleNamespace()

    # rows
    p.bias_y = STORE_Y + STORE_CAP + 0.6 + 1.1
    p.res_y = p.bias_y + 1.1
    p.tap_y = p.res_y + max(kit.box(parts[kind], EXTBLOCK).top for kind in ("limit", "pair")) + 0.57
    p.track = {name: p.tap_y + 1.4 + 0.7 * n for n, name in enumerate(("l5", "limit", "odd", "even"))}
    p.device_y = p.tap_y + 4.7
    p.strap_y = p.device_y + kit.box(diode, ACTIV).height() + 0.4
    p.pump_y = p.strap_y + 0.75
    p.cap_y = p.tap_y + 0.7
    p.pump_cap_y = max(p.cap_y + GATE_CAP + 1.8, p.pump_y + 1.65)
    p.landing_y = p.cap_y + GATE_CAP - 1.2
    centre = p.pump_cap_y + PUMP_CAP / 2
    p.spine = (centre - SPINE_W / 2, centre + SPINE_W / 2)

    # columns
    p.cg_landing = GATE_CAP_X + GATE_CAP + 1.6
    p.x_replica = p.cg_landing + 0.8
    p.x_odd = p.x_replica + replica_w + 0.77
    p.x_even = p.x_odd + diode_w + 1.14
    p.pump_via = p.x_odd + diode_w + 0.57
    p.cc_landing = p.x_even + diode_w + 0.64
    p.x_last_replica = p.x_even + diode_w + 2.24
    p.x_pump_cap = p.pump_via - PUMP_CAP / 2 - 0.53
    p.x_cc = TILE_W - GATE_CAP_X - GATE_CAP
    p.res, x = {}, RES_X
    for name, kind in (("limit", "limit"), ("odd", "limit"), ("even_a", "pair"), ("even_b", "pair"), ("limit5", "limit")):
        p.res[name] = x
        x += kit.box(parts[kind], POLYRES).width() + RES_GAP

    # room in the tile
    if p.x_cc - 0.6 < p.cc_landing + 0.95 or x - RES_GAP + 0.2 > TILE_W or STORE_CAP + 3.6 > TILE_W:
        sys.exit("rect.py: the devices no longer fit a tile of TILE_W")
    return p


def draw_stage(layout, kit, parts, p):
    """One stage: D(2k-1) and D(2k), their replica, gate network and pump capacitor."""
    tile = Sheet(layout, "allur_rect_stage")
    diode, replica = parts["diode"], parts["replica"]

    # transistors
    for x, device in ((p.x_replica, replica), (p.x_odd, diode), (p.x_even, diode)):
        tile.place(device, x, p.device_y)
    tgo_top = p.device_y + kit.box(diode, TGO).top
    tile.rect(TGO, p.x_replica - 0.27, p.device_y - 0.9, p.x_even + kit.box(diode, ACTIV).right + 0.27, tgo_top)
    top = p.device_y + kit.box(diode, ACTIV).top
    replica_strips = strips(kit, replica)
    diode_strips = strips(kit, diode)

    # gates
    replica_gate = gate_bar(tile, kit, replica, p.x_replica, p.device_y)
    odd_gate = gate_bar(tile, kit, diode, p.x_odd, p.device_y)
    even_gate = gate_bar(tile, kit, diode, p.x_even, p.device_y)

    # replica: drain strip to its own gate
    drain = p.x_replica + replica_strips[0]
    tile.metal(1, drain - 0.08, replica_gate[1] - 0.2, drain + 0.08, p.device_y + 0.2)
    tile.metal(1, drain - 0.08, replica_gate[1] - 0.2, replica_gate[0], replica_gate[1] + 0.2)

    # DC straps over the outer strips
    for x in (p.x_replica + replica_strips[1], p.x_odd + diode_strips[0], p.x_odd + diode_strips[2],
              p.x_even + diode_strips[0], p.x_even + diode_strips[2]):
        tile.metal(1, x - 0.08, top - 0.2, x + 0.08, p.strap_y + 0.15)
    tile.metal(1, p.x_replica + replica_strips[1] - 0.08, p.strap_y - 0.15, p.x_odd + diode_strips[2] + 0.08, p.strap_y + 0.15)
    tile.metal(1, p.x_even + diode_strips[0] - 0.08, p.strap_y - 0.15, p.x_even + diode_strips[2] + 0.08, p.strap_y + 0.15)
    x_in = p.x_replica + replica_strips[1] + 0.12
    x_out = p.x_even + diode_strips[2] - 0.12
    tile.stack(1, 3, x_in, p.strap_y)
    tile.stack(1, 3, x_out, p.strap_y)
    tile.hwire(3, 0, x_in, p.strap_y, 0.6)
    tile.hwire(3, x_out, TILE_W, p.strap_y, 0.6)

    # pump node: middle strips up to the pump capacitor
    height = kit.box(diode, ACTIV).height()
    rows = int((height - 0.6 + 0.22) / 0.41)
    for x in (p.x_odd + diode_strips[1], p.x_even + diode_strips[1]):
        tile.cut(1, x, p.device_y + height / 2, 1, rows)
        tile.vwire(2, x, p.device_y + height / 2, p.pump_y, 0.29)
    tile.hwire(2, p.x_odd + diode_strips[1], p.x_even + diode_strips[1], p.pump_y)
    tile.stack(2, 5, p.pump_via, p.pump_y)

    # pump capacitor and rf spine
    # rf stays on the top plate. Moving the bottom plate's 4.5 fF from each pump node to rf
    # lowered the rect bench's output by 3 mV at tt, since the match is not retuned.
    pump = parts["pump"]
    tile.place(pump, p.x_pump_cap, p.pump_cap_y)
    plate = kit.box(pump, METAL[5]).moved(p.x_pump_cap, p.pump_cap_y)
    tile.metal(5, p.pump_via - 0.33, p.pump_y - 0.3, p.cc_landing + 0.35, plate.bottom)
    tile.metal(5, p.cc_landing - 0.35, p.landing_y - 0.5, p.cc_landing + 0.35, plate.bottom)
    tile.metal(7, 0, p.spine[0], TILE_W, p.spine[1])
    top_plate = kit.box(pump, METAL[6]).moved(p.x_pump_cap, p.pump_cap_y)
    columns = int((top_plate.width() - 1.0 + 1.06) / 1.96)
    rows = int((p.spine[1] - p.spine[0] - 1.0 + 1.06) / 1.96)
    tile.cut(6, top_plate.center().x, (p.spine[0] + p.spine[1]) / 2, columns, rows)

    # gate capacitor of D(2k-1): top plate to the odd gate, bottom plate to the stage input
    gate_cap = parts["gate_cap"]
    tile.place(gate_cap, GATE_CAP_X, p.cap_y)
    cg_top = kit.box(gate_cap, METAL[6]).moved(GATE_CAP_X, p.cap_y)
    cg_plate = kit.box(gate_cap, METAL[5]).moved(GATE_CAP_X, p.cap_y)
    tile.cut(5, p.cg_landing, p.track["odd"])
    tile.metal(6, cg_top.right - 0.3, p.track["odd"] - 0.82, p.cg_landing, p.track["odd"] + 0.82)
    tile.stack(3, 5, p.cg_landing, p.track["odd"])
    tile.stack(3, 5, cg_plate.right - 0.3, p.strap_y)

    # coupling capacitor of D(2k): top plate to the pump node, bottom plate to the even gate
    tile.place(gate_cap, p.x_cc, p.cap_y)
    cc_top = kit.box(gate_cap, METAL[6]).moved(p.x_cc, p.cap_y)
    cc_plate = kit.box(gate_cap, METAL[5]).moved(p.x_cc, p.cap_y)
    tile.cut(5, p.cc_landing, p.landing_y)
    tile.metal(6, p.cc_landing, p.landing_y - 0.82, cc_top.left + 0.3, p.landing_y + 0.82)
    tile.stack(3, 5, cc_plate.left + 0.3, p.track["even"])

    # resistors
    limit_low, limit_high = resistor(tile, kit, parts["limit"], p.res["limit"], p.res_y)
    odd_low, odd_high = resistor(tile, kit, parts["limit"], p.res["odd"], p.res_y)
    a_low, a_high = resistor(tile, kit, parts["pair"], p.res["even_a"], p.res_y)
    b_low, b_high = resistor(tile, kit, parts["pair"], p.res["even_b"], p.res_y)

    # bias: own node on the left part of the track, the next stage's on the right part
    for head in (limit_low, a_low, b_low):
        tile.cut(1, *head)
        tile.vwire(2, head[0], p.bias_y, head[1])
    tile.hwire(2, 0, a_low[0], p.bias_y)
    tile.hwire(2, b_low[0], TILE_W, p.bias_y)

    # gate tracks
    for (x, y), track in ((limit_high, "limit"), (odd_high, "odd"), (a_high, "even"), (b_high, "even")):
        tile.cut(1, x, y)
        tile.vwire(2, x, y, p.track[track])
        tile.cut(2, x, p.track[track])
    for (x, y), track in ((replica_gate, "limit"), (odd_gate, "odd"), (even_gate, "even")):
        tile.cut(1, x, y)
        tile.vwire(2, x, y, p.track[track])
        tile.cut(2, x, p.track[track])
    tile.hwire(3, min(limit_high[0], odd_low[0]), max(replica_gate[0], odd_low[0]), p.track["limit"])

    # the odd gate's resistor starts at the replica's gate, past the current limit
    tile.cut(1, *odd_low)
    tile.vwire(2, odd_low[0], odd_low[1], p.track["limit"])
    tile.cut(2, odd_low[0], p.track["limit"])
    tile.hwire(3, min(p.cg_landing, odd_high[0]), max(odd_high[0], odd_gate[0]), p.track["odd"])
    tile.hwire(3, min(a_high[0], even_gate[0]), b_high[0], p.track["even"])

    # substrate taps
    tap = parts["tap"]
    tile.place(tap, 1.0, p.tap_y)
    tap_metal = kit.box(tap, METAL[1])
    tile.metal(1, 0, p.tap_y + tap_metal.bottom, TILE_W, p.tap_y + tap_metal.top)
    return tile


def draw_store(layout, kit, parts, p):
    """Storage capacitor on the stage output, with the ground rail under it."""
    sheet = Sheet(layout, "allur_rect_store")
    store = parts["store"]
    x = (TILE_W - STORE_CAP) / 2
    sheet.place(store, x, STORE_Y)
    sheet.metal(5, 0, 0, TILE_W, RAIL_TOP)
    top_plate = kit.box(store, METAL[6]).moved(x, STORE_Y)
    x_riser = TILE_W - 1.2
    y_landing = top_plate.top - 1.0
    sheet.cut(5, x_riser, y_landing)
    sheet.metal(6, top_plate.right - 0.5, y_landing - 0.82, x_riser, y_landing + 0.82)
    sheet.cut(4, x_riser, y_landing)
    sheet.vwire(4, x_riser, y_landing, p.strap_y)
    sheet.cut(3, x_riser, p.strap_y)
    return sheet


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    kit = Kit(layout)
    parts = {
        "diode": kit.get("nmosHV", w=DIODE["w"], l=DIODE["l"], ng=DIODE["ng"]),
        "replica": kit.get("nmosHV", w=REPLICA["w"], l=REPLICA["l"], ng=REPLICA["ng"]),
        "pump": kit.get("cmim", w=PUMP_CAP, l=PUMP_CAP),
        "store": kit.get("cmim", w=STORE_CAP, l=STORE_CAP),
        "gate_cap": kit.get("cmim", w=GATE_CAP, l=GATE_CAP),
        "limit": kit.get("rhigh", w=RES_WIDTH, l=RES_LIMIT["l"], b=RES_LIMIT["b"]),
        "pair": kit.get("rhigh", w=RES_WIDTH, l=RES_PAIR["l"], b=RES_PAIR["b"]),
        "tap": kit.get("ptap1", w=TILE_W - 2.0, l=0.78),
    }
    p = make_plan(kit, parts)
    stage = draw_stage(layout, kit, parts, p)
    store = draw_store(layout, kit, parts, p)
    top = Sheet(layout, "allur_rect")
    for k in range(STAGES):
        top.place(stage, k * TILE_W, 0)
        if k < STAGES - 1:
            top.place(store, k * TILE_W, 0)
    end = (STAGES - 1) * TILE_W
    right = STAGES * TILE_W

    # last replica and its limit, beside D8
    replica, diode = parts["replica"], parts["diode"]
    x_replica = end + p.x_last_replica
    top.place(replica, x_replica, p.device_y)
    tgo_top = p.device_y + kit.box(replica, TGO).top
    top.rect(TGO, x_replica - 0.27, p.device_y - 0.9, x_replica + kit.box(replica, ACTIV).right + 0.27, tgo_top)
    gate = gate_bar(top, kit, replica, x_replica, p.device_y)
    source, drain = (x_replica + x for x in strips(kit, replica))
    top.metal(1, drain - 0.08, gate[1] - 0.2, drain + 0.08, p.device_y + 0.2)
    top.metal(1, gate[0], gate[1] - 0.2, drain + 0.08, gate[1] + 0.2)
    device_top = p.device_y + kit.box(replica, ACTIV).top
    top.metal(1, source - 0.08, device_top - 0.2, source + 0.08, p.strap_y + 0.15)
    top.metal(1, end + p.x_even + strips(kit, diode)[2], p.strap_y - 0.15, source + 0.08, p.strap_y + 0.15)
    low, high = resistor(top, kit, parts["limit"], end + p.res["limit5"], p.res_y)
    top.cut(1, *low)
    top.vwire(2, low[0], p.bias_y, low[1])
    top.cut(1, *high)
    top.vwire(2, high[0], high[1], p.track["l5"])
    top.cut(2, high[0], p.track["l5"])
    top.cut(1, *gate)
    top.vwire(2, gate[0], gate[1], p.track["l5"])
    top.cut(2, gate[0], p.track["l5"])
    top.hwire(3, gate[0], high[0], p.track["l5"])

    # first stage input and the ground rail, tied at the left end
    x_gnd = -0.8
    top.metal(5, x_gnd - 0.6, 0, 0, RAIL_TOP)
    top.cut(4, x_gnd, RAIL_TOP / 2)
    top.vwire(4, x_gnd, RAIL_TOP / 2, p.strap_y)
    tap_y = p.tap_y + kit.box(parts["tap"], METAL[1]).center().y
    top.metal(1, x_gnd - 0.3, tap_y - 0.3, 0, tap_y + 0.3)
    top.stack(1, 4, x_gnd, tap_y)
    top.hwire(3, x_gnd, 0, p.strap_y, 0.6)
    top.cut(3, x_gnd, p.strap_y)

    # ports
    top.label(7, "rf", 1.0, (p.spine[0] + p.spine[1]) / 2)
    top.label(4, "gnd", x_gnd, 20.0)
    top.label(3, "vout", right - 3.0, p.strap_y)
    for k in range(STAGES):
        top.label(2, f"b{k + 1}", k * TILE_W + 0.5, p.bias_y)
    top.label(2, f"b{STAGES + 1}", right - 3.0, p.bias_y)

    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    layout.write(OUT)
    box = top.cell.dbbox()
    print(f"rect.py: wrote {OUT}, {box.width():.2f} x {box.height():.2f} um")


main()
