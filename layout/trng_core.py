import os
import sys
from dataclasses import dataclass, field

import gdstk
import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# DEVICE SIZES
# name: (type, w um, l um, parts); a device of several parts is drawn as that many fingers in the stage, as that
# many equal devices in parallel in the rows
SIZES = {
    "starve_n": ("n", 0.8, 1.2, 1),
    "starve_p": ("p", 1.6, 0.5, 1),
    "starve_array_n": ("n", 4.8, 1.2, 6),  # the six NMOS units, one a finger
    "starve_array_p": ("p", 9.6, 0.5, 6),
    "switch_n": ("n", 1.0, 0.13, 2),
    "switch_p": ("p", 2.4, 0.13, 2),
    "run_n": ("n", 3.0, 0.13, 3),
    "hold_p": ("p", 0.3, 0.13, 1),
    "restore_n": ("n", 0.3, 0.13, 1),
    "restore_p": ("p", 0.6, 0.13, 1),
    "tap_n": ("n", 0.3, 0.13, 1),
    "tap_p": ("p", 0.6, 0.13, 1),
    "parity_n": ("n", 0.3, 0.13, 1),
    "parity_p": ("p", 0.6, 0.13, 1),
    "dummy_gate_n": ("n", 1.0, 0.13, 1),
    "dummy_gate_p": ("p", 2.4, 0.13, 2),
    "driver_n": ("n", 0.5, 0.13, 1),
    "driver_p": ("p", 1.0, 0.13, 1),
    "gate_n": ("n", 0.15, 0.13, 1),
    "gate_p": ("p", 0.3, 0.13, 1),
    "enable_n": ("n", 0.15, 0.13, 1),
    "enable_p": ("p", 0.3, 0.13, 1),
    "out_switch_n": ("n", 0.15, 0.13, 1),
    "out_switch_p": ("p", 0.3, 0.13, 1),
    "wbuf_n": ("n", 0.3, 0.13, 1),
    "wbuf_p": ("p", 0.6, 0.13, 1),
    "window_n": ("n", 0.15, 0.13, 1),
    "window_p": ("p", 0.3, 0.13, 1),
    "source_n": ("n", 1.75, 1.2, 2),
    "source_p": ("p", 1.9, 0.5, 2),
    "leg_n": ("n", 0.55, 1.2, 1),
    "leg_p": ("p", 0.6, 0.5, 1),
    "leg_switch_n": ("n", 0.15, 0.13, 1),
    "leg_switch_p": ("p", 0.3, 0.13, 1),
    "trim_switch_n": ("n", 0.15, 0.13, 1),
    "trim_switch_p": ("p", 0.3, 0.13, 1),
    "trim_cap": ("n", 0.3, 0.55, 1),  # gate on the trim node, the rest on vss
}
RAMP_CAP = (1.2, 1.2)  # w, l um

# EXTRA RAMP CAPACITORS
# (ring, stage): (w, l) um of one more cap_cmim on that stage's ramp, drawn left of its own capacitor. Keep it in
# step with the schematic's ring files: the injected stage's longer ramp and ring3's matched share of it.
RAMP_EXTRA = {("r5", 5): (2.0, 2.0), ("r3", 3): (2.05, 2.05)}

# LAYERS
ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)
METAL2, VIA1, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (10, 0), (19, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
LABEL = 25

# ROW GEOMETRY
N_BAND = 1.2  # tallest NMOS
P_BAND = 1.6  # tallest PMOS
TRACKS = 4  # channel tracks in the rows of the rings
PITCH = 0.5  # track pitch
GAP = 0.3  # between device columns
Y_N = 0.9 + N_BAND  # top of the NMOS band
Y_CHANNEL = Y_N + 0.6
HEIGHT = Y_CHANNEL + TRACKS * PITCH + 0.7 + P_BAND + 1.0
WIDE = 0.41  # least centre distance of two metal lines of different nets


def track_y(index):
    return Y_CHANNEL + PITCH / 2 + index * PITCH


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def via(cell, x, y, lower, upper):
    """A via stack from metal lower to metal upper (1 to 5) at one point."""
    for level in range(lower, upper):
        square(cell, (VIA1, VIA2, VIA3, VIA4)[level - 1], x, y, 0.095)
    for level in range(lower, upper + 1):
        square(cell, (METAL1, METAL2, METAL3, METAL4, METAL5)[level - 1], x, y, 0.19 if level > 1 else 0.145)


# KIT DEVICES
KIT_LAYOUT = db.Layout()
KIT_LAYOUT.dbu = 0.001
DEVICES = {}


@dataclass
class Device:
    cell: gdstk.Cell
    width: float  # Activ extent in x
    height: float  # Activ extent in y
    strips: tuple  # x of the left and right contact strips
    poly: tuple  # x range of the gate


def rails(cell, width, height, well_bottom):
    """A row cell's vss rail with its substrate tie (pSD) at the bottom and its vdd rail with the well tie at the
    top, contacts every 0.36 um, and the n-well from well_bottom to just over the top rail."""
    box(cell, METAL1, 0, 0, width, 0.6)
    box(cell, ACTIV, 0, 0.12, width, 0.48)
    box(cell, PSD, -0.03, 0.0, width + 0.03, 0.51)
    box(cell, METAL1, 0, height - 0.6, width, height)
    box(cell, ACTIV, 0, height - 0.48, width, height - 0.12)
    box(cell, NWELL, -0.3, well_bottom, width + 0.3, height + 0.15)
    for tie_y in (0.3, height - 0.3):
        tx = 0.14
        while tx + 0.16 <= width - 0.14:
            box(cell, CONT, tx, tie_y - 0.08, tx + 0.16, tie_y + 0.08)
            tx += 0.36


def kit_device(pcell, params):
    key = (pcell, tuple(sorted(params.items())))
    if key in DEVICES:
        return DEVICES[key]
    source = KIT_LAYOUT.create_cell(pcell, "SG13_dev", params)
    name = pcell + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
    cell = gdstk.Cell(name)
    shapes = {}
    for index in KIT_LAYOUT.layer_indexes():
        info = KIT_LAYOUT.get_info(index)
        if info.datatype != 0:
            continue
        for shape in source.each_shape(index):
            if shape.is_text():
                continue
            polygon = shape.polygon
            points = [(point.x / 1000, point.y / 1000) for point in polygon.each_point_hull()]
            cell.add(gdstk.Polygon(points, layer=info.layer, datatype=0))
            shapes.setdefault((info.layer, 0), []).append(shape.bbox())
    if ACTIV in shapes:
        activ = db.Box()
        for bbox in shapes[ACTIV]:
            activ += bbox
        metal = sorted({(bbox.left + bbox.right) / 2000 for bbox in shapes[METAL1]})
        poly = shapes[GATPOLY][0]
        device = Device(cell, activ.width() / 1000, activ.height() / 1000, (metal[0], metal[-1]),
                        (poly.left / 1000, poly.right / 1000))
    else:
        device = Device(cell, 0.0, 0.0, (), ())
    DEVICES[key] = device
    return device


def mos(size):
    kind, w, l, parts = SIZES[size]
    width = snap(w / parts)
    # The kit's PCell leaves a finger under 0.3 um that is no multiple of 10 nm without contacts.
    if width < 0.3 and abs(width * 100 - round(width * 100)) > 1e-6:
        raise ValueError(f"{size}: a finger of {width:g} um gets no contacts; take a multiple of 10 nm")
    device = kit_device("nmos" if kind == "n" else "pmos", {"w": f"{width:g}u", "l": f"{l:g}u", "ng": "1"})
    if device.height > (N_BAND if kind == "n" else P_BAND) + 1e-6:
        raise ValueError(f"{size}: {width:g} um is taller than its band; draw it in more parts or widen the band")
    return device


CAPS = {}


def cap_cell():
    """One MIM unit on its Metal5 plate, the top plate led on TopMetal1 to a via island beside it."""
    if not CAPS:
        w, l = RAMP_CAP
        cell = gdstk.Cell("ramp_cap")
        cell.add(gdstk.Reference(kit_device("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}).cell, (0, 0)))
        box(cell, METAL5, -0.6, -0.6, w + 0.6, l + 0.6)
        island = w + 0.6 + 0.5 + 0.31
        box(cell, TOPMETAL1, -0.03, l / 2 - 0.82, island + 0.63, l / 2 + 0.82)
        square(cell, TOPVIA1, island, l / 2, 0.21)
        square(cell, METAL5, island, l / 2, 0.31)
        CAPS["unit"] = cell, island, l / 2
    return CAPS["unit"]


# ROW CELLS
# A row holds a vss rail and NMOS band below, a channel of Metal3 tracks, and a PMOS band and vdd rail above.
# Every terminal that is not tied on Metal1 rises on Metal2 to its net's track.


@dataclass
class Part:
    size: str
    left: str
    gate: str
    right: str


@dataclass
class Row:
    cell: gdstk.Cell
    width: float
    exits: dict = field(default_factory=dict)  # net: y where its track leaves the row
    tracks: dict = field(default_factory=dict)
    height: float = 0.0
    caps: list = field(default_factory=list)  # (x, y) of each capacitor's origin
    risers: dict = field(default_factory=dict)  # net: x of its Metal2 risers


def expand(devices):
    """Split a device of several parts into that many parts."""
    out = []
    for part in devices:
        if part is None:
            continue
        out.extend([part] * SIZES[part.size][3])
    return out


def row_cell(name, columns, full, exits, assigned=(), track_count=TRACKS):
    """columns: [(NMOS parts, PMOS parts)]; full: nets on tracks across the whole row, {net: track};
    exits: {net: "left" or "right"}, nets whose tracks run out of that edge; assigned: {net: track}."""
    cell = gdstk.Cell(name)
    y_p = Y_CHANNEL + track_count * PITCH + 0.7  # bottom of the PMOS band
    height = y_p + P_BAND + 1.0
    verticals = []  # (net, x, y0, y1)
    terminals = []  # (net, x, tier, y)
    placed = []  # (part, device, x, tier)

    # COLUMN PLACEMENT
    # Rows start and end 0.2 um clear of the column gap, which keeps pSD of abutting cells 0.31 um apart.
    x = GAP + 0.2
    origins = []
    for nparts, pparts in columns:
        origins.append(x)
        tiers = [(expand(nparts), "n"), (expand(pparts), "p")]
        lows = [_extent(parts[0])[0] for parts, _ in tiers if parts]
        right = 0.0
        for parts, tier in tiers:
            origin, edge = -min(lows), None
            for part in parts:
                low, high = _extent(part)
                if edge is not None:
                    origin = edge + GAP - low
                placed.append((part, mos(part.size), x + origin, tier))
                edge = origin + high
            right = max(right, edge or 0.0)
        x += right + GAP
    origins.append(x)
    width = x + 0.2

    # DEVICES AND THEIR TERMINALS
    for part, device, x0, tier in placed:
        rail = "vss" if tier == "n" else "vdd"
        y0 = Y_N - device.height if tier == "n" else y_p
        cell.add(gdstk.Reference(device.cell, (snap(x0), snap(y0))))
        gate_x = x0 + _gate_x(device, part)
        gate_y = Y_N + 0.25 if tier == "n" else y_p - 0.25
        strip_y = Y_N - 0.25 if tier == "n" else y_p + 0.25
        poly0, poly1 = x0 + device.poly[0], x0 + device.poly[1]
        sign = 1 if tier == "n" else -1
        edge = Y_N if tier == "n" else y_p

        # gate contact
        box(cell, GATPOLY, poly0, edge, poly1, edge + sign * 0.40)
        box(cell, GATPOLY, min(poly0, gate_x - 0.15), edge + sign * 0.10, max(poly1, gate_x + 0.15), edge + sign * 0.40)
        square(cell, CONT, gate_x, gate_y, 0.08)
        square(cell, METAL1, gate_x, gate_y, 0.155)

        strips = [(x0 + device.strips[0], part.left), (x0 + device.strips[1], part.right)]
        for strip_x, net in strips:
            if net == rail:
                far = Y_N - device.height + 0.1 if tier == "n" else y_p + device.height - 0.1
                end = 0.5 if tier == "n" else height - 0.5
                box(cell, METAL1, strip_x - 0.08, min(far, end), strip_x + 0.08, max(far, end))
            else:
                box(cell, METAL1, strip_x - 0.125, strip_y - 0.185, strip_x + 0.125, strip_y + 0.185)
                square(cell, VIA1, strip_x, strip_y, 0.095)
                terminals.append((net, strip_x, tier, strip_y))

        tied = [strip_x for strip_x, net in strips if net == part.gate == rail]
        if tied:
            strip_x = min(tied, key=lambda s: abs(s - gate_x))
            box(cell, METAL1, min(gate_x - 0.155, strip_x - 0.08), gate_y - 0.155,
                max(gate_x + 0.155, strip_x + 0.08), gate_y + 0.155)
            box(cell, METAL1, strip_x - 0.08, min(edge - sign * 0.1, gate_y), strip_x + 0.08, max(edge - sign * 0.1, gate_y))
        else:
            square(cell, VIA1, gate_x, gate_y, 0.095)
            terminals.append((part.gate, gate_x, tier, gate_y))

    # TRACKS
    spans = {}
    tiers = {}
    for net, tx, tier, _ in terminals:
        spans.setdefault(net, []).append(tx)
        tiers.setdefault(net, set()).add(tier)
    for net, side in exits.items():
        spans.setdefault(net, []).append(0.0 if side == "left" else width)
    fixed = dict(full)
    order = _track_order(terminals, tiers, fixed)
    tracks = _pack(order, spans, fixed, track_count, (0.0, width), dict(assigned))
    for net, index in tracks.items():
        y = track_y(index)
        if net in fixed:
            x0, x1 = 0.0, width
        else:
            x0, x1 = max(0.0, min(spans[net]) - 0.15), min(width, max(spans[net]) + 0.15)
        box(cell, METAL3, x0, y - 0.1, x1, y + 0.1)

    landed = []
    for net, tx, tier, ty in terminals:
        y = track_y(tracks[net])
        verticals.append((net, tx, min(ty, y) - 0.145, max(ty, y) + 0.145))
        # Risers of one net a few tens of nm apart share one via, as two would merge into a shape of no legal size.
        if not any(n == net and abs(x - tx) < WIDE for n, x in landed):
            square(cell, VIA2, tx, y, 0.095)
            landed.append((net, tx))
    _check_verticals(name, verticals)
    for net, vx, y0, y1 in verticals:
        box(cell, METAL2, vx - 0.1, y0, vx + 0.1, y1)

    # RAILS AND TIES
    rails(cell, width, height, y_p - 0.7)

    risers = {}
    for net, tx, _, _ in terminals:
        risers.setdefault(net, []).append(tx)
    return Row(cell, width, {net: track_y(tracks[net]) for net in [*exits, *fixed]}, tracks, height, risers=risers)


def _extent(part):
    device = mos(part.size)
    gate_x = _gate_x(device, part)
    return min(0.0, gate_x - 0.15), max(device.width, gate_x + 0.15)


def _gate_x(device, part):
    if device.poly[1] - device.poly[0] >= 0.4:
        return (device.poly[0] + device.poly[1]) / 2
    return device.strips[0] - 0.6


def _track_order(terminals, tiers, fixed):
    """Nets of NMOS terminals only go lowest, of PMOS only highest; a mixed net whose NMOS riser shares a column
    with another's PMOS riser goes below it."""
    mixed = sorted(net for net, kinds in tiers.items() if len(kinds) == 2 and net not in fixed)
    below = {net: set() for net in mixed}
    for net_n, xn, tier_n, _ in terminals:
        for net_p, xp, tier_p, _ in terminals:
            if tier_n == "n" and tier_p == "p" and net_n != net_p and abs(xn - xp) < WIDE:
                if net_n in below and net_p in below:
                    below[net_p].add(net_n)
    order = []
    while below:
        ready = sorted(net for net, before in below.items() if not before - set(order))
        if not ready:
            raise RuntimeError(f"no track order for {sorted(below)}")
        order.append(ready[0])
        del below[ready[0]]
    low = sorted(net for net, kinds in tiers.items() if kinds == {"n"} and net not in fixed)
    high = sorted(net for net, kinds in tiers.items() if kinds == {"p"} and net not in fixed)
    return low + order + high


def _pack(order, spans, fixed, count, fixed_span, assigned):
    """Lowest free track for each net in order, not below the track of the net before it."""
    used = {index: [fixed_span] for index in fixed.values()}
    for net, index in assigned.items():
        x0, x1 = min(spans[net]) - 0.6, max(spans[net]) + 0.6
        if any(not (x1 <= a or b <= x0) for a, b in used.get(index, [])):
            raise RuntimeError(f"track {index} of {net} is taken")
        used.setdefault(index, []).append((x0, x1))
    tracks = {**fixed, **assigned}
    floor = 0
    for net in order:
        if net in tracks:
            continue
        x0, x1 = min(spans[net]) - 0.6, max(spans[net]) + 0.6
        index = floor
        while any(not (x1 <= a or b <= x0) for a, b in used.get(index, [])):
            index += 1
        if index >= count:
            raise RuntimeError(f"no track left for {net}")
        used.setdefault(index, []).append((x0, x1))
        tracks[net] = index
        floor = max(floor, index)
    return tracks


def _check_verticals(name, verticals):
    for i, (net_a, xa, a0, a1) in enumerate(verticals):
        for net_b, xb, b0, b1 in verticals[i + 1:]:
            if net_a != net_b and abs(xa - xb) < WIDE and a0 < b1 + 0.209 and b0 < a1 + 0.209:
                raise RuntimeError(f"{name}: Metal2 of {net_a} at x {xa:.3f} meets {net_b} at x {xb:.3f}")


# STAGE CELL
# One drawing for all eight stages, with the transmission gate on its ramp. The ring nets, run and the gate's
# a, on and onb leave on the right, the sixth units' gates on the left; the ties in which the rings differ are
# drawn beside the cell, so that every stage is the same cell in the same orientation.

BIAS = {"vbn": 0, "vbp": TRACKS - 1}
STAGE_EXITS = {"in": "right", "out": "right", "tap": "right", "run": "right", "a": "right", "on": "right",
               "onb": "right", "vbn_add": "left", "vbp_add": "left"}

# onb lies below the ramp and on above it, so that the risers of the transmission gate's contacts on the far
# side of the ramp bar stop short of it.
CORE_LEVELS = ["onb", "ramp", "on", "run"]  # the tracks of the rows


def fingers(size):
    """A kit device drawn as its PCell's fingers, with the x of every contact strip and the left x of every gate."""
    kind, w, l, count = SIZES[size]
    device = kit_device("nmos" if kind == "n" else "pmos", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(count)})
    pitch = (device.strips[1] - device.strips[0]) / count
    offset = (device.poly[0] - device.strips[0]) % pitch
    strips = [device.strips[0] + index * pitch for index in range(count + 1)]
    return device, strips, [strip + offset for strip in strips[:-1]], l


def stage_core(height):
    """Switches, hold, restoring inverter, transmission gate and tap inverter with their own wiring. N and P gates
    of one net are joined in poly across the channel; the ramp joins the switches' shared middle strips, the hold,
    the restoring gate and the transmission gate on one Metal2 bar, with the capacitor above it. The ring nets
    leave from the devices nearest the right edge."""
    cell = gdstk.Cell("trng_stage_core")
    y_p = height - 1.0 - P_BAND
    strap_n, low_n = Y_N - 0.25, Y_N - 0.75  # sink, gate
    strap_p, high_p = y_p + 0.25, y_p + 0.95  # feed, ramp to the hold
    level = {net: track_y(index) for index, net in enumerate(CORE_LEVELS)}
    level |= {"in": Y_N - 0.25, "tap": y_p + 0.3, "out": y_p + 0.8, "a": y_p + 1.45}  # over the bands
    starts = {}  # x where each exit's track begins

    def place(size, x, tier):
        device, strips, polys, l = fingers(size)
        y0 = Y_N - device.height if tier == "n" else y_p
        cell.add(gdstk.Reference(device.cell, (snap(x), snap(y0))))
        return [x + strip for strip in strips], [x + poly for poly in polys], l, y0, device.height

    def to_rail(x, tier, y0, tall):
        if tier == "n":
            box(cell, METAL1, x - 0.08, 0.5, x + 0.08, y0 + 0.1)
        else:
            box(cell, METAL1, x - 0.08, y0 + tall - 0.1, x + 0.08, height - 0.5)

    def strip_pad(x, y):
        box(cell, METAL1, x - 0.125, y - 0.185, x + 0.125, y + 0.185)
        square(cell, VIA1, x, y, 0.095)

    def bar(layer, x0, x1, y):
        box(cell, layer, x0 - 0.145, y - 0.1, x1 + 0.145, y + 0.1)

    def contact(x, y):
        square(cell, CONT, x, y, 0.08)
        square(cell, METAL1, x, y, 0.155)

    def side_gate(poly, l, tier, gate_x):
        """A gate contact beside the device, off the band edge, as the rows draw it."""
        edge, sign = (Y_N, 1) if tier == "n" else (y_p, -1)
        box(cell, GATPOLY, poly, edge, poly + l, edge + sign * 0.40)
        box(cell, GATPOLY, min(poly, gate_x - 0.15), edge + sign * 0.10, max(poly + l, gate_x + 0.15), edge + sign * 0.40)
        contact(gate_x, edge + sign * 0.25)
        return edge + sign * 0.25

    def riser(net, x, y):
        """Metal2 from a gate contact at (x, y) to the net's level, and on to the right edge on Metal3."""
        square(cell, VIA1, x, y, 0.095)
        track = level[net]
        box(cell, METAL2, x - 0.1, min(y, track) - 0.145, x + 0.1, max(y, track) + 0.145)
        square(cell, VIA2, x, track, 0.095)
        starts[net] = min(starts.get(net, x), x)

    def join(polys, l):
        for poly in polys:
            box(cell, GATPOLY, poly, Y_N + 0.1, poly + l, y_p - 0.1)

    def vertical(x, y0, y1):
        box(cell, METAL1, x - 0.08, y0, x + 0.08, y1)

    def poly_contact(poly, l, y, reach=None):
        """A contact on a poly stub left of a gate that crosses the channel; reach extends the stub right."""
        x = poly + l / 2 - 0.45
        box(cell, GATPOLY, x - 0.15, y - 0.15, max(poly + l, reach or 0.0), y + 0.15)
        contact(x, y)
        return x

    # RUN GATE
    x = 0.5
    run, run_polys, l, y0, tall = place("run_n", x, "n")
    box(cell, GATPOLY, run_polys[0], Y_N + 0.1, run_polys[-1] + l, Y_N + 0.52)
    contact(run_polys[1] + l / 2, Y_N + 0.37)
    riser("run", run_polys[1] + l / 2, Y_N + 0.37)
    for strip in run[0::2]:
        strip_pad(strip, strap_n)
    for strip in run[1::2]:
        strip_pad(strip, low_n)
    bar(METAL2, 0.0, run[2], strap_n)

    # REPLICA LOAD
    # The replica's four drains are four devices, mirrored in pairs so that the replica strips of a pair face each
    # other and the tied gates face out. Left of the transmission gate, their straps cross it: on the sink's level
    # in the N band and high in the P band, over the feed strap.
    x = run[-1] + 0.08 + 0.18 + 0.755 - 0.15  # tied gate contact clear of the run gate's last strip
    loads = {}
    for tier, size in (("n", "gate_n"), ("p", "gate_p")):
        left, left_polys, l, y0, tall = place(size, x, tier)
        right, right_polys, _, _, _ = place(size, x + 1.17, tier)
        for strip, poly, gate_x in ((left[0], left_polys[0], left[0] - 0.6), (right[1], right_polys[0], right[1] + 0.6)):
            gate_y = side_gate(poly, l, tier, gate_x)
            box(cell, METAL1, min(gate_x - 0.155, strip - 0.08), gate_y - 0.155, max(gate_x + 0.155, strip + 0.08),
                gate_y + 0.155)
            edge = Y_N - 0.1 if tier == "n" else y_p + 0.1
            box(cell, METAL1, strip - 0.08, min(edge, gate_y), strip + 0.08, max(edge, gate_y))
            to_rail(strip, tier, y0, tall)
        y_join = Y_N - 0.15 if tier == "n" else y_p + 0.15
        box(cell, METAL1, left[1] - 0.08, y_join - 0.08, right[0] + 0.08, y_join + 0.08)
        loads[tier] = left[1], right[1]
    vertical(loads["p"][0], y_p + 0.2, high_p + 0.185)

    # TRANSMISSION GATE
    # Each gate contact of on and onb sits beside its device, the P ones further out, so that the risers of the
    # two crossing nets keep apart.
    x = loads["n"][1] + 2.23  # the far P contact clear of the loads' tied gates
    gate_n, gate_n_polys, l_n, y0_n, _ = place("gate_n", x, "n")
    gate_p, gate_p_polys, l_p, y0_p, tall_p = place("gate_p", x, "p")
    x = gate_n[-1] + 0.15 + 0.3
    pass_n, pass_n_polys, _, _, _ = place("gate_n", x, "n")
    pass_p, pass_p_polys, _, _, _ = place("gate_p", x, "p")
    riser("on", gate_n[0] - 0.6, side_gate(gate_n_polys[0], l_n, "n", gate_n[0] - 0.6))
    riser("onb", gate_p[0] - 1.2, side_gate(gate_p_polys[0], l_p, "p", gate_p[0] - 1.2))
    riser("onb", pass_n[1] + 0.6, side_gate(pass_n_polys[0], l_n, "n", pass_n[1] + 0.6))
    riser("on", pass_p[1] + 1.2, side_gate(pass_p_polys[0], l_p, "p", pass_p[1] + 1.2))
    vertical(gate_n[0], Y_N - 0.25, level["a"] + 0.145)
    via(cell, gate_n[0], level["a"], 1, 3)
    starts["a"] = gate_n[0]
    vertical(gate_n[1], Y_N - 0.28, y_p + 0.28)
    box(cell, METAL1, gate_n[1] - 0.08, Y_N - 0.23, pass_n[0] + 0.08, Y_N - 0.07)
    box(cell, METAL1, gate_p[1] - 0.08, y_p + 0.07, pass_p[0] + 0.08, y_p + 0.23)
    ramp_points = [gate_n[1]]
    island = gate_n[1] + 0.8
    vertical(pass_n[1], Y_N - 0.28, high_p + 0.185)
    for start, end, y in ((loads["n"][0], pass_n[1], strap_n), (loads["p"][0], pass_p[1], high_p)):
        strip_pad(start, y)
        strip_pad(end, y)
        bar(METAL2, start, end, y)

    # SWITCHES
    x = pass_n[1] + 1.6  # clear of the P contact of on
    switch_n, switch_polys, l, _, _ = place("switch_n", x, "n")
    switch_p, _, _, _, _ = place("switch_p", x, "p")
    join(switch_polys, l)
    middle = switch_n[1]
    in_x = poly_contact(switch_polys[0], l, Y_N + 0.6, reach=switch_polys[1] + l)
    riser("in", in_x, Y_N + 0.6)
    for strip in (switch_n[0], switch_n[2]):
        vertical(strip, low_n - 0.185, Y_N - 0.3)
        strip_pad(strip, low_n)
    bar(METAL2, run[1], switch_n[2], low_n)
    vertical(middle, Y_N - 0.4, y_p + 0.4)
    for strip in (switch_p[0], switch_p[2]):
        strip_pad(strip, strap_p)
    bar(METAL2, 0.0, switch_p[2], strap_p)
    strip_pad(switch_p[1], high_p)
    ramp_points.append(middle)

    # HOLD
    x = switch_n[-1] + 0.15 + 0.3
    hold, hold_polys, l, y0, tall = place("hold_p", x, "p")
    gate_x = hold_polys[0] + l / 2
    box(cell, GATPOLY, hold_polys[0], y_p - 0.3, hold_polys[0] + l, y_p)
    box(cell, GATPOLY, gate_x - 0.15, y_p - 0.55, gate_x + 0.15, y_p - 0.25)
    contact(gate_x, y_p - 0.40)
    riser("run", gate_x, y_p - 0.40)
    vertical(hold[0], y_p + 0.2, high_p + 0.185)
    strip_pad(hold[0], high_p)
    bar(METAL2, switch_p[1], hold[0], high_p)
    to_rail(hold[1], "p", y0, tall)

    # RESTORING INVERTER
    x = hold[-1] + 0.15 + 0.3
    restore_n, restore_polys, l, y0_n, tall_n = place("restore_n", x, "n")
    restore_p, _, _, y0_p, tall_p = place("restore_p", x, "p")
    join(restore_polys, l)
    to_rail(restore_n[0], "n", y0_n, tall_n)
    to_rail(restore_p[0], "p", y0_p, tall_p)
    vertical(restore_n[1], Y_N - 0.2, level["out"] + 0.145)
    via(cell, restore_n[1], level["out"], 1, 3)
    starts["out"] = restore_n[1]
    ramp_x = poly_contact(restore_polys[0], l, level["ramp"])
    ramp_points.append(ramp_x)

    # TAP INVERTER
    x = restore_n[-1] + 0.15 + 0.7  # clear of the restoring inverter's pSD
    tap_n, tap_polys, l, y0_n, tall_n = place("tap_n", x, "n")
    tap_p, _, _, y0_p, tall_p = place("tap_p", x, "p")
    join(tap_polys, l)
    to_rail(tap_n[0], "n", y0_n, tall_n)
    to_rail(tap_p[0], "p", y0_p, tall_p)
    in_x = poly_contact(tap_polys[0], l, Y_N + 0.6)
    riser("in", in_x, Y_N + 0.6)
    vertical(tap_n[1], Y_N - 0.2, y_p + 0.1)
    via(cell, tap_n[1], level["tap"], 1, 3)
    starts["tap"] = tap_n[1]
    width = tap_n[1] + 0.66

    # RAMP
    for point in ramp_points:
        via(cell, point, level["ramp"], 1, 2)
    bar(METAL2, min(ramp_points), max(ramp_points), level["ramp"])
    cap, island_offset, middle_offset = cap_cell()
    cap_x, cap_y = snap(island - island_offset), snap(level["ramp"] - middle_offset)
    cell.add(gdstk.Reference(cap, (cap_x, cap_y)))
    box(cell, METAL5, cap_x - 0.6, 0.0, cap_x + 0.2, cap_y)
    via(cell, cap_x - 0.2, 0.3, 1, 5)
    via(cell, island, level["ramp"], 2, 5)

    # EXITS
    for net, x in starts.items():
        box(cell, METAL3, x - 0.19, level[net] - 0.1, width, level[net] + 0.1)

    # RAILS AND TIES
    rails(cell, width, height, y_p - 0.7)
    exits = {net: level[net] for net in starts}
    return cell, width, exits, (cap_x, cap_y)


def stage_units(height):
    """The starve units of each side as one PCell of six fingers, sources and drains shared, with a dummy at
    either end. Five fingers share one gate bar; the sixth, on the left, has its own contact."""
    cell = gdstk.Cell("trng_stage_units")
    y_p = height - 1.0 - P_BAND
    tracks = {net: track_y(index) for index, net in enumerate(["vbn", "vbn_add", "vbp_add", "vbp"])}

    def contact(x, y):
        square(cell, CONT, x, y, 0.08)
        square(cell, METAL1, x, y, 0.155)

    reach = {}

    def riser(net, x, y):
        square(cell, VIA1, x, y, 0.095)
        box(cell, METAL2, x - 0.1, min(y, tracks[net]) - 0.145, x + 0.1, max(y, tracks[net]) + 0.145)
        square(cell, VIA2, x, tracks[net], 0.095)
        reach[net] = x + 0.19

    widths = {}
    for tier in ("n", "p"):
        dummy, dummy_strips, dummy_polys, l_dummy = fingers(f"starve_{tier}")
        array, strips, polys, l = fingers(f"starve_array_{tier}")
        widths[tier] = 2 * dummy.width + array.width + 2 * 0.3
    width = widths["n"] + 1.0
    straps = {}
    for tier, rail, strap, gates, y_strap in (("n", "vss", "sink", ("vbn", "vbn_add"), Y_N - 0.25),
                                              ("p", "vdd", "feed", ("vbp", "vbp_add"), y_p + 0.25)):
        dummy, dummy_strips, dummy_polys, l_dummy = fingers(f"starve_{tier}")
        array, strips, polys, l = fingers(f"starve_array_{tier}")
        # The P side is narrower and keeps to the right, next to the switches its strap feeds.
        x = width - 0.5 - widths[tier]
        edge, sign = (Y_N, 1) if tier == "n" else (y_p, -1)
        y0 = Y_N - array.height if tier == "n" else y_p
        for origin, device, device_strips, device_polys, device_l, nets in (
                (x, dummy, dummy_strips, dummy_polys, l_dummy, None),
                (x + dummy.width + 0.3, array, strips, polys, l, True),
                (x + dummy.width + array.width + 0.6, dummy, dummy_strips, dummy_polys, l_dummy, None)):
            cell.add(gdstk.Reference(device.cell, (snap(origin), snap(y0))))
            for index, strip in enumerate(device_strips):
                strip_x = origin + strip
                if nets and index % 2:
                    box(cell, METAL1, strip_x - 0.125, y_strap - 0.185, strip_x + 0.125, y_strap + 0.185)
                    square(cell, VIA1, strip_x, y_strap, 0.095)
                    straps.setdefault(strap, []).append(strip_x)
                elif tier == "n":
                    box(cell, METAL1, strip_x - 0.08, 0.5, strip_x + 0.08, y0 + 0.1)
                else:
                    box(cell, METAL1, strip_x - 0.08, y0 + device.height - 0.1, strip_x + 0.08, height - 0.5)
            if nets:
                first, rest = origin + device_polys[0], [origin + poly for poly in device_polys[1:]]
                box(cell, GATPOLY, first, edge, first + device_l, edge + sign * 0.52)
                box(cell, GATPOLY, rest[0], edge + sign * 0.18, rest[-1] + device_l, edge + sign * 0.52)
                for net, gate_x in ((gates[1], first + device_l / 2), (gates[0], (rest[0] + rest[-1] + device_l) / 2)):
                    contact(gate_x, edge + sign * 0.37)
                    riser(net, gate_x, edge + sign * 0.37)
            else:
                # A dummy's gate is tied to the source strip beside it.
                gate_x = origin + device_polys[0] + device_l / 2
                gate_y = edge + sign * 0.25
                box(cell, GATPOLY, origin + device_polys[0], edge, origin + device_polys[0] + device_l, edge + sign * 0.40)
                contact(gate_x, gate_y)
                strip_x = origin + device_strips[0]
                box(cell, METAL1, strip_x - 0.08, gate_y - 0.155, gate_x, gate_y + 0.155)
                box(cell, METAL1, strip_x - 0.08, min(edge - sign * 0.1, gate_y), strip_x + 0.08,
                    max(edge - sign * 0.1, gate_y))
    for net, xs in straps.items():
        y = Y_N - 0.25 if net == "sink" else y_p + 0.25
        box(cell, METAL2, min(xs) - 0.145, y - 0.1, width, y + 0.1)
    for net, y in tracks.items():
        box(cell, METAL3, 0.0, y - 0.1, width if net in BIAS else reach[net], y + 0.1)

    # RAILS AND TIES
    rails(cell, width, height, y_p - 0.7)
    return cell, width, tracks


def stage_cell():
    height = HEIGHT
    units, units_width, unit_exits = stage_units(height)
    core, core_width, exits, (cap_x, cap_y) = stage_core(height)
    cell = gdstk.Cell("trng_stage")
    cell.add(gdstk.Reference(units, (0, 0)), gdstk.Reference(core, (snap(units_width), 0)))
    return Row(cell, snap(units_width) + core_width, unit_exits | exits, {}, height,
               [(snap(units_width) + cap_x, cap_y)])


# PARITY AND DRIVERS
# Small rows beside the stages, each next to the stages its nets join.

def inverter(size, a, y):
    return ([Part(size + "_n", "vss", a, y)], [Part(size + "_p", "vdd", a, y)])


def dummy_gates(a):
    return ([Part("dummy_gate_n", "vss", a, "vss")], [Part("dummy_gate_p", "vdd", a, "vdd")])


AUX = {
    "r5_x1": [inverter("parity", "r5_edge5", "r5_edge_x1"), dummy_gates("r5_edge5"), inverter("wbuf", "r5_edge5", "win"),
              inverter("wbuf", "win", "winb")],
    "r5_x2": [inverter("parity", "r5_edge_x1", "r5_edge_x2"), dummy_gates("r5_edge_x1")],
    "r5_drivers": [inverter("driver", "r5_tap3", "outp"), inverter("driver", "outp", "outn")],
    "r5_x3": [inverter("parity", "r5_edge_x2", "r5_edge_x3"), dummy_gates("r5_edge_x2")],
    "r3_x1": [inverter("parity", "r3_edge3", "r3_edge_x1"), dummy_gates("r3_edge3")],
    "r3_drivers": [inverter("driver", "r3_tap2", "ext"), inverter("driver", "r3_tap2", "clk")],
}


def aux_cell(name):
    columns = AUX[name]
    nets = {net for column in columns for tier in column for part in tier for net in (part.left, part.gate, part.right)}
    exits = {net: "left" for net in sorted(nets - {"vss", "vdd"})}
    # A parity inverter's input and output take the outer tracks, apart.
    parity = columns[0][0][0]
    tracks = {parity.gate: 0, parity.right: TRACKS - 1} if parity.size == "parity_n" else {}
    return row_cell(f"trng_aux_{name}", columns, {}, exits, assigned=tracks)


# SYNC INVERTER

SYNC_EXITS = {"downw": "left", "upw": "left", "win": "left", "winb": "left", "trim0": "left"}
SYNC_TRACKS = 11


def sync_cell():
    """The sources with the en0 leg and its enable inverter, and the injection window in series with them, above
    the shield; the output pair stands beside ring5's stage 5, inside it."""
    columns = [([Part("window_n", "downw", "win", "down")], [Part("window_p", "upw", "winb", "up")]),
               ([Part("source_n", "down", "vbn", "vss")], [Part("source_p", "up", "vbp", "vdd")]),
               ([Part("leg_switch_n", "down", "trim0", "legn")], [Part("leg_switch_p", "up", "en0b", "legp")]),
               ([Part("leg_n", "legn", "vbn", "vss")], [Part("leg_p", "legp", "vbp", "vdd")]),
               inverter("enable", "trim0", "en0b")]
    return row_cell("trng_sync", columns, {"vbn": 0, "vbp": SYNC_TRACKS - 1}, SYNC_EXITS, track_count=SYNC_TRACKS)


# TRIM ROW
# The chain's N and P rows stand either side of the well edge, 0.31 um off it, so that each trim node is one
# Metal1 bar in the gap between them with its capacitor's gate contact on it. Enables run on Metal3 tracks below
# the N row and their complements above the P row, clear of the nodes. Heights are from the vss rail up; the core
# draws the row flipped.

TRIM_N = 5.38  # bottom of the N row
TRIM_P = 6.3  # bottom of the P row
TRIM_CAP = 5.2  # bottom of the capacitors, low enough that their gate contacts stay off the P row's pSD
TRIM_BAR = 5.745  # bottom of the node bars, clear of the capacitors' vss strips
TRIM_OUT = 15.26  # x of out's strips
TRIM_INVERTERS = {3: 0.065, 1: 2.6, 2: 5.135}  # x of each enable inverter
TRIM_TRACKS = {"en1": 4.4, "en2": 3.9, "en3": 3.4, "en3b": 6.98, "en2b": 7.39, "en1b": 7.8}
TRIM_PORTS = {"en1": 10.79}  # a port column off its inverter, over the chain's track; the others stand on the gates
ACTIV_SPACE = 0.21


@dataclass
class Trim:
    cell: gdstk.Cell
    width: float
    height: float
    out: tuple  # x, y of out's landing on the P row
    ports: dict  # enable: (x, y) where its port column leaves its track


def trim_cell():
    """Enable inverters on the left, the trim chain on the right: from out at the right end, each leg's switch pair
    and then its capacitor, trim3 furthest from out."""
    cell = gdstk.Cell("trng_trim")
    height = HEIGHT
    width = TRIM_OUT + 0.65
    switch_n, switch_p, cap = mos("trim_switch_n"), mos("trim_switch_p"), mos("trim_cap")
    points = {}  # net: x of each riser on its track
    gate_n_y, gate_p_y = TRIM_N - 0.35, TRIM_P + 0.68
    cap_y = TRIM_CAP + cap.height + 0.25

    def place(device, x, y):
        cell.add(gdstk.Reference(device.cell, (snap(x), snap(y))))

    def contact(x, y):
        """Metal1 0.26 um wide and 0.36 um tall: a 0.31 um square pad would be a wide line 0.2 um off the strips, and
        the height gives M1.d's area and Via1's endcaps."""
        square(cell, CONT, x, y, 0.08)
        box(cell, METAL1, x - 0.13, y - 0.18, x + 0.13, y + 0.18)

    def gate(poly0, poly1, edge, x, y):
        """A gate contact at (x, y) on a stub of the gate from the Activ edge."""
        box(cell, GATPOLY, poly0, min(edge, y), poly1, max(edge, y))
        box(cell, GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        contact(x, y)

    def riser(net, x, y):
        """Metal2 from a gate contact at (x, y) to the enable's Metal3 track; the track itself encloses Via2, since a
        full via pad on Metal3 would come within 0.21 um of the next track. The Metal2 strip is 0.2 um wide and at
        least 0.73 um long (M2.d, 0.144 um2), lengthened at the gate end."""
        track = TRIM_TRACKS[net]
        y_far = track + (0.145 if track >= y else -0.145)
        y_near = y - (0.145 if track >= y else -0.145)
        if abs(y_far - y_near) < 0.73:
            y_near = y_far - 0.73 if track >= y else y_far + 0.73
        square(cell, VIA1, x, y, 0.095)
        box(cell, METAL2, x - 0.1, min(y_near, y_far), x + 0.1, max(y_near, y_far))
        square(cell, VIA2, x, track, 0.095)
        points.setdefault(net, []).append(x)

    def column(x0, x1):
        """Metal1 from an N strip at x0 to the P strip at x1 above it."""
        box(cell, METAL1, min(x0, x1) - 0.08, TRIM_N + 0.02, max(x0, x1) + 0.08, TRIM_P + 0.28)

    # ENABLE INVERTERS
    # The P device sits 30 nm right of the N one, so that the two gates line up.
    for leg, x in TRIM_INVERTERS.items():
        inverter_n, inverter_p = mos("enable_n"), mos("enable_p")
        place(inverter_n, x, TRIM_N)
        place(inverter_p, x + 0.03, TRIM_P)
        poly0, poly1 = x + inverter_n.poly[0], x + inverter_n.poly[1]
        box(cell, GATPOLY, poly0, TRIM_N + 0.2, poly1, TRIM_P + 0.1)
        gate_x = (poly0 + poly1) / 2 + 0.15  # clear of the vss strip
        gate(poly0, poly1, TRIM_N, gate_x, gate_n_y)
        riser(f"en{leg}", gate_x, gate_n_y)
        box(cell, METAL1, x + inverter_n.strips[0] - 0.08, 0.5, x + inverter_n.strips[0] + 0.08, TRIM_N + 0.1)
        vdd_x = x + 0.03 + inverter_p.strips[0]
        box(cell, METAL1, vdd_x - 0.08, TRIM_P + 0.2, vdd_x + 0.08, height - 0.5)
        out_n, out_p = x + inverter_n.strips[1], x + 0.03 + inverter_p.strips[1]
        column(out_n, out_p)
        box(cell, METAL1, out_p - 0.125, TRIM_P + 0.15 - 0.185, out_p + 0.125, TRIM_P + 0.15 + 0.185)
        riser(f"en{leg}b", out_p, TRIM_P + 0.15)

    # TRIM CHAIN
    # The P switches' gate contacts stand 0.2 um left of their gates, which keeps en1b's riser off out's.
    right = TRIM_OUT  # x of the right strips of the leg being drawn
    for leg in (1, 2, 3):
        x_n = right - switch_n.strips[1]
        x_p = right - switch_p.strips[1]
        place(switch_n, x_n, TRIM_N)
        place(switch_p, x_p, TRIM_P)
        poly0, poly1 = x_n + switch_n.poly[0], x_n + switch_n.poly[1]
        gate(poly0, poly1, TRIM_N, (poly0 + poly1) / 2, gate_n_y)
        riser(f"en{leg}", (poly0 + poly1) / 2, gate_n_y)
        poly0, poly1 = x_p + switch_p.poly[0], x_p + switch_p.poly[1]
        gate(poly0, poly1, TRIM_P + switch_p.height, (poly0 + poly1) / 2 - 0.2, gate_p_y)
        riser(f"en{leg}b", (poly0 + poly1) / 2 - 0.2, gate_p_y)
        left = x_n + switch_n.strips[0], x_p + switch_p.strips[0]
        column(*left)
        if leg == 1:
            column(right, right)
            box(cell, METAL1, right - 0.125, TRIM_P + 0.15 - 0.185, right + 0.125, TRIM_P + 0.15 + 0.185)
            square(cell, VIA1, right, TRIM_P + 0.15, 0.095)

        # capacitor and node bar
        x_cap = x_n - ACTIV_SPACE - cap.width
        place(cap, x_cap, TRIM_CAP)
        for strip in cap.strips:
            box(cell, METAL1, x_cap + strip - 0.08, 0.5, x_cap + strip + 0.08, TRIM_CAP + 0.1)
        cap_x = x_cap + (cap.poly[0] + cap.poly[1]) / 2
        gate(x_cap + cap.poly[0], x_cap + cap.poly[1], TRIM_CAP + cap.height, cap_x, cap_y)
        right = x_cap - ACTIV_SPACE - (switch_n.width - switch_n.strips[1])
        # trim3 has no switch beyond its capacitor; its node keeps the same Metal1 as the others all the same.
        column(right, right)
        box(cell, METAL1, right - 0.08, TRIM_BAR, max(left) + 0.08, TRIM_BAR + 0.16)

    # TRACKS
    for net, xs in points.items():
        xs = xs + [TRIM_PORTS[net]] if net in TRIM_PORTS else xs
        y = TRIM_TRACKS[net]
        box(cell, METAL3, min(xs) - 0.145, y - 0.1, max(xs) + 0.145, y + 0.1)

    # RAILS AND TIES
    rails(cell, width, height, TRIM_P - 0.31)
    ports = {f"en{leg}": (TRIM_PORTS.get(f"en{leg}", min(points[f"en{leg}"])), TRIM_TRACKS[f"en{leg}"])
             for leg in (1, 2, 3)}
    return Trim(cell, width, height, (TRIM_OUT, TRIM_P + 0.15), ports)


# CORE
# ring5's stages stand in rows 0 to 4 of the left stack and ring3's in rows 2 to 4 of the right one, all in one
# orientation, so that every ring net runs one row up or down the channel right of its stack. Parity inverters
# and drivers sit across each channel beside the rows they join. The sync inverter's sources lie above the
# shield; its output pair stands inside, on the exit of ring5's stage 5 that leads to the real gate, with the
# trim row over both.
ROW_GAP = 1.0
ROW_PITCH = HEIGHT + ROW_GAP
RING5_ROWS = {stage: stage - 1 for stage in range(1, 6)}
RING3_ROWS = {stage: stage + 1 for stage in range(1, 4)}
AUX_LEFT = {0: "r5_drivers", 1: "r5_x3", 2: "r5_x2", 3: "r5_x1", 4: "r3_drivers"}
AUX_RIGHT = {3: "r3_x1"}
TIES = 2.0  # room beside a stage for its ties
TOP_PORTS = ["vbn", "vbp", "en", "clk", "run", "inj_on", "inj_onb", "trim0", "trim1", "trim2", "trim3"]
BOTTOM_PORTS = ["outp", "outn"]
SHIELD = 0.6  # Metal2 shield width
MARGIN = 0.8  # cells to shield
COLUMN = 1.0  # Metal4 column pitch
SYNC_NETS = {f"en{leg}": f"trim{leg}" for leg in range(4)}


def stage_nets(ring, stage):
    """Stage exits as nets of the core; a, on, onb, vbn_add and vbp_add map to what they are tied to."""
    count = 5 if ring == "r5" else 3
    previous = f"{ring}_edge{stage - 1}" if stage > 1 else f"{ring}_edge_x{3 if ring == 'r5' else 1}"
    nets = {"in": previous, "out": f"{ring}_edge{stage}", "tap": f"{ring}_tap{stage}",
            "run": "run" if ring == "r5" else "en", "vbn": "vbn", "vbp": "vbp",
            "a": "vss", "on": "vss", "onb": "vdd"}
    nets |= {"vbn_add": "vss", "vbp_add": "vdd"} if ring == "r5" else {"vbn_add": "vbn", "vbp_add": "vbp"}
    if ring == "r5" and stage == count:
        nets |= {"a": "sync", "on": "inj_on", "onb": "inj_onb"}
    return nets


def channel_columns(exits, ends, reserved):
    """exits: [(net, y, side)] on the channel's left or right edge. A Metal4 column for each net that leaves two
    rows or more, left of the column of any other net whose stub from the right meets it at the same height.
    The first reserved columns are for nets that leave the left edge only."""
    spans = {}
    for net, y, _ in exits:
        spans.setdefault(net, []).append(y)
    routed = [net for net in spans if len(spans[net]) > 1 or net in ends]
    for net in routed:
        if net in ends:
            spans[net].append(ends[net])
    before = {net: set() for net in routed}
    for net_l, y_l, side_l in exits:
        for net_r, y_r, side_r in exits:
            if side_l == "left" and side_r == "right" and net_l != net_r and abs(y_l - y_r) < PITCH - 0.01:
                if net_l in before and net_r in before:
                    before[net_r].add(net_l)
    sides = {}
    for net, _, side in exits:
        sides.setdefault(net, set()).add(side)
    # Nets between stages take the columns nearest the stages and nets between parity rows the ones nearest
    # those; port nets keep to the side they leave from, behind the ring nets.
    rank = {}
    for net in routed:
        side = 0 if sides[net] == {"left"} else 2 if sides[net] == {"right"} else 1
        rank[net] = (side, int(net in ends) if side < 2 else int(net not in ends))
    columns, used = {}, {}
    while before:
        ready = sorted((net for net, needs in before.items() if needs <= set(columns)),
                       key=lambda n: (rank[n], min(spans[n])))
        if not ready:
            raise RuntimeError(f"no column order for {sorted(before)}")
        net = ready[0]
        index = max((columns[other] + 1 for other in before[net]), default=0 if rank[net][0] == 0 else reserved)
        y0, y1 = min(spans[net]) - 0.6, max(spans[net]) + 0.6
        while any(not (y1 <= a or b <= y0) for a, b in used.get(index, [])):
            index += 1
        used.setdefault(index, []).append((y0, y1))
        columns[net] = index
        del before[net]
    return columns, spans


def draw_channel(top, exits, ends, left_x, labels):
    """Columns from the left edge left_x, stubs from it and from the right edge, which is returned. The first two
    columns stand over the ties beside the stages, where only stubs from the left may run."""
    columns, spans = channel_columns(exits, ends, 2)
    column_x = {net: left_x + 0.4 + COLUMN * index for net, index in columns.items()}
    right_x = left_x + 0.4 + COLUMN * max(columns.values()) + 0.8
    for net, y, side in exits:
        if net not in columns:
            continue
        x = column_x[net]
        if side == "left":
            box(top, METAL3, left_x, y - 0.1, x + 0.145, y + 0.1)
        else:
            box(top, METAL3, x - 0.145, y - 0.1, right_x, y + 0.1)
        square(top, VIA3, x, y, 0.095)
    for net, x in column_x.items():
        # A column between stubs at one height is stretched to the least Metal4 area.
        low, high = min(spans[net]) - 0.145, max(spans[net]) + 0.145
        stretch = max(0.0, 0.75 - (high - low)) / 2
        box(top, METAL4, x - 0.1, low - stretch, x + 0.1, high + stretch)
        if net in labels:
            top.add(gdstk.Label(net, (snap(x), snap(ends[net])), layer=METAL4[0], texttype=LABEL))
        elif net in ends:
            square(top, VIA3, x, ends[net], 0.095)
    return column_x, right_x


def tie(top, edge, x, y, target, rail):
    """A tie beside a stage: the exit at height y runs on to x and drops on Metal2 to a rail or a track."""
    box(top, METAL3, min(edge, x), y - 0.1, max(edge, x), y + 0.1)
    via(top, x, y, 2, 3)
    box(top, METAL2, x - 0.1, min(y, target), x + 0.1, max(y, target))
    via(top, x, target, 1 if rail else 2, 2 if rail else 3)
    # Pads on neighbouring tracks leave a notch under the least space, so they are filled.
    if not rail and abs(y - target) < 1.0:
        for layer in (METAL2, METAL3):
            box(top, layer, x - 0.19, min(y, target), x + 0.19, max(y, target))


def core():
    top = gdstk.Cell("trng_core")
    stage = stage_cell()
    aux = {name: aux_cell(name) for name in AUX}
    sync = sync_cell()
    trim = trim_cell()
    width = stage.width
    stack_top = 4 * ROW_PITCH + HEIGHT
    trim_top = stack_top + trim.height  # flipped, its vdd rail against ring5's top one
    shield_top = trim_top + MARGIN + SHIELD
    sync_y = shield_top + 0.6
    port_top = sync_y + sync.height + 1.0
    port_bottom = -MARGIN - SHIELD - 1.0
    cross_y = 4 * ROW_PITCH - ROW_GAP / 2  # ring3's tap2 crosses to its drivers between rows 3 and 4
    ends = {net: port_top for net in TOP_PORTS} | {net: port_bottom for net in BOTTOM_PORTS}

    # LEFT CHANNEL
    exits = []
    for stage_number, index in RING5_ROWS.items():
        nets = stage_nets("r5", stage_number)
        for net, y in stage.exits.items():
            if STAGE_EXITS.get(net, "right") == "right" and net not in BIAS and nets[net] not in ("vss", "vdd", "sync"):
                exits.append((nets[net], index * ROW_PITCH + y, "left"))
    for index, name in AUX_LEFT.items():
        exits += [(net, index * ROW_PITCH + y, "right") for net, y in aux[name].exits.items()]
    exits += [(net, sync_y + y, "right") for net, y in sync.exits.items() if net in SYNC_EXITS]
    pair_base = RING5_ROWS[5] * ROW_PITCH
    exits += [(net, pair_base + y, "left") for net, y in PAIR_EXITS.items()]
    joins = {net: shield_top + 0.5 + 0.5 * rank for rank, net in enumerate(BIAS)}
    left_ends = {net: y for net, y in ends.items() if net not in BIAS} | {"r3_tap2": cross_y} | joins
    columns_a, aux_x = draw_channel(top, exits, left_ends, width,
                                    [net for net in TOP_PORTS + BOTTOM_PORTS if net not in BIAS])
    aux_width = max(aux[name].width for name in AUX_LEFT.values())
    ring3_x = aux_x + aux_width + TIES + 0.8

    # RIGHT CHANNEL
    exits = []
    for stage_number, index in RING3_ROWS.items():
        nets = stage_nets("r3", stage_number)
        for net, y in stage.exits.items():
            if STAGE_EXITS.get(net, "right") == "right" and net not in BIAS and nets[net] not in ("vss", "vdd"):
                exits.append((nets[net], index * ROW_PITCH + y, "left"))
    for index, name in AUX_RIGHT.items():
        exits += [(net, index * ROW_PITCH + y, "right") for net, y in aux[name].exits.items()]
    columns_b, aux_right_x = draw_channel(top, exits, ends | {"r3_tap2": cross_y}, ring3_x + width, ["en"])
    box(top, METAL3, columns_a["r3_tap2"] - 0.145, cross_y - 0.1, columns_b["r3_tap2"] + 0.145, cross_y + 0.1)
    square(top, VIA3, columns_a["r3_tap2"], cross_y, 0.095)
    square(top, VIA3, columns_b["r3_tap2"], cross_y, 0.095)

    # ROWS
    rows = {index: [] for index in range(5)}  # (row, x, stage)
    for stage_number, index in RING5_ROWS.items():
        rows[index].append((stage, 0.0, ("r5", stage_number)))
    for index, name in AUX_LEFT.items():
        rows[index].append((aux[name], aux_x, None))
    for stage_number, index in RING3_ROWS.items():
        rows[index].append((stage, ring3_x, ("r3", stage_number)))
    for index, name in AUX_RIGHT.items():
        rows[index].append((aux[name], aux_right_x, None))
    right_end = max(x + row.width for cells in rows.values() for row, x, _ in cells)
    for index, cells in rows.items():
        base = index * ROW_PITCH
        for row, x, key in cells:
            top.add(gdstk.Reference(row.cell, (snap(x), snap(base))))
            if key is None:
                continue
            nets = stage_nets(*key)
            ties = [("a", x + width + 0.4), ("on", x + width + 1.0), ("onb", x + width + 1.6),
                    ("vbn_add", x - 0.4), ("vbp_add", x - 1.0)]
            for net, tie_x in ties:
                target = nets[net]
                if target in ("sync", "inj_on", "inj_onb"):
                    continue
                edge = x if STAGE_EXITS[net] == "left" else x + width
                if target in ("vss", "vdd"):
                    rail_y = base + (0.3 if target == "vss" else HEIGHT - 0.3)
                    tie(top, edge, tie_x, base + stage.exits[net], rail_y, True)
                else:
                    tie(top, edge, tie_x, base + stage.exits[net], base + stage.exits[target], False)
            if key == ("r5", 5):
                drain_x = sync_pair(top, x + width, base, stage.exits["a"], stage.height)
                drain_y = base + stage.exits["a"]
            if key in RAMP_EXTRA:
                extra_cap(top, x + stage.caps[0][0], base + stage.caps[0][1], *RAMP_EXTRA[key])

    # TRIM ROW
    # Flipped above stage 5, its P row next to the output pair's, with out's strips right over the pair's drains so
    # that out rises straight to them on Metal2. Each enable leaves on Metal4 from its track up to its port.
    trim_x = drain_x - trim.out[0]
    top.add(gdstk.Reference(trim.cell, (snap(trim_x), snap(trim_top)), x_reflection=True))
    box(top, METAL2, drain_x - 0.1, drain_y, drain_x + 0.1, trim_top - trim.out[1] + 0.145)
    for net, (x, y) in trim.ports.items():
        x, y = trim_x + x, trim_top - y
        square(top, VIA3, x, y, 0.095)
        box(top, METAL4, x - 0.1, y - 0.145, x + 0.1, port_top)
        top.add(gdstk.Label(SYNC_NETS[net], (snap(x), snap(port_top)), layer=METAL4[0], texttype=LABEL))

    # BIAS AND SYNC ROW
    # Each stack takes vbn and vbp from columns left of it, joined above the shield. ring3's run on up to the sync
    # row, which stands left of them.
    top.add(gdstk.Reference(sync.cell, (snap(aux_x), snap(sync_y))))
    sync_right = aux_x + sync.width
    for rank, net in enumerate(BIAS):
        y = track_y(BIAS[net])
        exit_y = sync_y + sync.exits[net]
        for stack_x, rows in ((0.0, RING5_ROWS), (ring3_x, RING3_ROWS)):
            x = stack_x - 1.6 - 0.6 * rank
            for index in rows.values():
                box(top, METAL3, x - 0.19, index * ROW_PITCH + y - 0.1, stack_x, index * ROW_PITCH + y + 0.1)
                square(top, VIA3, x, index * ROW_PITCH + y, 0.095)
            low = min(rows.values()) * ROW_PITCH + y - 0.145
            box(top, METAL4, x - 0.1, low, x + 0.1, port_top if stack_x == 0.0 else exit_y + 0.145)
            square(top, VIA3, x, joins[net], 0.095)
        box(top, METAL3, -1.6 - 0.6 * rank - 0.19, joins[net] - 0.1, x + 0.19, joins[net] + 0.1)
        box(top, METAL3, sync_right, exit_y - 0.1, x + 0.19, exit_y + 0.1)
        square(top, VIA3, x, exit_y, 0.095)
        top.add(gdstk.Label(net, (snap(-1.6 - 0.6 * rank), snap(port_top)), layer=METAL4[0], texttype=LABEL))

    # SUPPLIES
    # vss rails run across the whole core to both sides of the shield; vdd rails run right, under the shield, to
    # a Metal3 strap.
    x0 = -TIES - MARGIN - SHIELD
    x1 = right_end + MARGIN + SHIELD
    vdd_x = x1 + 1.0
    for base in [index * ROW_PITCH for index in range(5)] + [trim_top - 0.6]:
        box(top, METAL1, x0, base, x1, base + 0.6)
        for x in (x0 + SHIELD / 2, x1 - SHIELD / 2):
            square(top, VIA1, x, base + 0.3, 0.095)
    for index in range(5):
        base = index * ROW_PITCH
        box(top, METAL1, x0 + SHIELD, base + HEIGHT - 0.6, vdd_x + 0.3, base + HEIGHT)
        via(top, vdd_x, base + HEIGHT - 0.3, 1, 3)
    sync_top = sync_y + sync.height
    box(top, METAL1, aux_x + sync.width, sync_top - 0.6, vdd_x + 0.3, sync_top)
    via(top, vdd_x, sync_top - 0.3, 1, 3)
    box(top, METAL3, vdd_x - 0.3, 0, vdd_x + 0.3, sync_top)
    top.add(gdstk.Label("vdd", (snap(vdd_x), snap(stack_top / 2)), layer=METAL3[0], texttype=LABEL))
    box(top, METAL1, aux_x - 0.7, sync_y, aux_x, sync_y + 0.6)
    box(top, METAL2, aux_x - 0.7, shield_top - SHIELD, aux_x - 0.1, sync_y + 0.6)
    square(top, VIA1, aux_x - 0.4, sync_y + 0.3, 0.095)

    # SHIELD
    # A Metal2 ring on vss around both rings, with the sync inverter above it.
    y0 = -MARGIN - SHIELD
    box(top, METAL2, x0, y0, x1, y0 + SHIELD)
    box(top, METAL2, x0, shield_top - SHIELD, x1, shield_top)
    box(top, METAL2, x0, y0, x0 + SHIELD, shield_top)
    box(top, METAL2, x1 - SHIELD, y0, x1, shield_top)
    top.add(gdstk.Label("vss", (snap(x1 - SHIELD / 2), snap(stack_top / 2)), layer=METAL2[0], texttype=LABEL))
    return top


PAIR_EXITS = {"ext": 0.3, "downw": Y_N - 0.75, "upw": HEIGHT - 0.3}  # heights of the pair's stubs in its row


def sync_pair(top, edge, base, a_y, height):
    """The sync inverter's output pair just right of stage 5, its drains on the stage's a exit. ext, down and up
    leave on Metal3 at heights the stage's exits do not use; the row's n-well takes the PMOS."""
    y_p = height - 1.0 - P_BAND
    x0 = edge + 0.8
    parts = {}
    for size, tier in (("out_switch_n", "n"), ("out_switch_p", "p")):
        device, strips, polys, l = fingers(size)
        y0 = base + (Y_N - device.height if tier == "n" else y_p)
        top.add(gdstk.Reference(device.cell, (snap(x0), snap(y0))))
        parts[tier] = ([x0 + strip for strip in strips], x0 + polys[0], l)
    (n_strips, n_poly, l), (p_strips, p_poly, _) = parts["n"], parts["p"]
    box(top, GATPOLY, n_poly, base + Y_N + 0.1, n_poly + l, base + y_p - 0.5)
    box(top, GATPOLY, min(n_poly, p_poly), base + y_p - 0.6, max(n_poly, p_poly) + l, base + y_p - 0.3)
    box(top, GATPOLY, p_poly, base + y_p - 0.5, p_poly + l, base + y_p - 0.1)

    # ext
    x = n_strips[0] - 0.6
    y = base + Y_N + 0.6
    box(top, GATPOLY, x - 0.15, y - 0.15, n_poly + l, y + 0.15)
    square(top, CONT, x, y, 0.08)
    square(top, METAL1, x, y, 0.155)
    square(top, VIA1, x, y, 0.095)
    box(top, METAL2, x - 0.1, base + PAIR_EXITS["ext"] - 0.145, x + 0.1, y + 0.145)
    via(top, x, base + PAIR_EXITS["ext"], 2, 3)
    box(top, METAL3, x, base + PAIR_EXITS["ext"] - 0.1, x0 + 1.6, base + PAIR_EXITS["ext"] + 0.1)

    # down and up
    for strip, y_pad, y_exit in ((n_strips[0], base + Y_N - 0.25, base + PAIR_EXITS["downw"]),
                                 (p_strips[0], base + y_p + 0.25, base + PAIR_EXITS["upw"])):
        box(top, METAL1, strip - 0.125, y_pad - 0.185, strip + 0.125, y_pad + 0.185)
        square(top, VIA1, strip, y_pad, 0.095)
        # The riser and the exit enclose Via2 without pads: a full pad on up's would come within 0.21 um of the
        # trim row's en1b riser above it.
        box(top, METAL2, strip - 0.1, min(y_pad, y_exit) - 0.145, strip + 0.1, max(y_pad, y_exit) + 0.145)
        square(top, VIA2, strip, y_exit, 0.095)
        box(top, METAL3, strip - 0.145, y_exit - 0.1, x0 + 1.6, y_exit + 0.1)

    # sync
    box(top, METAL1, n_strips[1] - 0.08, base + Y_N - 0.28, n_strips[1] + 0.08, base + a_y + 0.145)
    via(top, n_strips[1], base + a_y, 1, 3)
    box(top, METAL3, edge, base + a_y - 0.1, n_strips[1] + 0.19, base + a_y + 0.1)
    box(top, NWELL, edge, base + y_p - 0.7, x0 + 1.2, base + height + 0.15)
    return n_strips[1]


def extra_cap(top, x, y, w, l):
    """One more MIM capacitor left of a stage's ramp capacitor at (x, y), centred on it and joined on TopMetal1
    above and on its Metal5 plate below."""
    middle = y + RAMP_CAP[1] / 2
    unit = kit_device("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"})
    left = x - w - 0.6
    top.add(gdstk.Reference(unit.cell, (snap(left), snap(middle - l / 2))))
    box(top, METAL5, left - 0.6, min(y, middle - l / 2) - 0.6, x, max(y + RAMP_CAP[1], middle + l / 2) + 0.6)
    box(top, TOPMETAL1, left - 0.03, middle - 0.82, x, middle + 0.82)


def main(path):
    library = gdstk.Library("trng_core", unit=1e-6, precision=1e-9)
    top = core()
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1])
