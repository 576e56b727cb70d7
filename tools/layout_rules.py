import argparse
import math
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from benches import kit

# Layer numbers are looked up by name in the kit's layer properties file
# ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp, <name>/<source> pairs). At the time of
# writing it gave Activ 1/0, pSD 14/0, nSD 7/0, NWell 31/0, Cont 6/0, Metal1 8/0, Metal2 10/0,
# Metal3 30/0, Metal4 50/0, Metal5 67/0, TopMetal1 126/0, TopMetal2 134/0 and Substrate 40/0, the
# same numbers as the kit's DRC deck (tech/drc/rule_decks/layers_def.drc).
KIT_LAYERS = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# LATCH-UP
TIE_REACH = 20.0  # um, LU.b
DISK_SIDES = 512  # the disk stays within 0.4 nm of a true circle of 20 um

# WIDE-LINE SPACING
# rule, layer, minimum space, line wider than, parallel run longer than (None for any run), all um
SPACING = [
    ("M1.e", "Metal1", 0.22, 0.3, None),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0),
    ("M3.e", "Metal3", 0.24, 0.39, 1.0),
    ("M4.e", "Metal4", 0.24, 0.39, 1.0),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0),
    ("M2.f", "Metal2", 0.6, 10.0, 10.0),
    ("M3.f", "Metal3", 0.6, 10.0, 10.0),
    ("M4.f", "Metal4", 0.6, 10.0, 10.0),
    ("M5.f", "Metal5", 0.6, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

RULES = ["LU.b"] + [rule for rule, *_ in SPACING]
NEEDED = ["Activ", "pSD", "NWell", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    box: tuple  # x1, y1, x2, y2 in um
    detail: str

    def __str__(self):
        x1, y1, x2, y2 = self.box
        return f"{self.rule} {self.layer} ({x1:.3f}, {y1:.3f})-({x2:.3f}, {y2:.3f}) um: {self.detail}"


def kit_layer_file():
    try:
        return kit.pdk_root() / KIT_LAYERS.relative_to("ihp-sg13g2")
    except kit.KitError as error:
        raise RuleError(str(error)) from None


def read_kit_layers(path):
    """Map each drawing layer name of a KLayout .lyp file to (layer, datatype)."""
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit layer table {path}: {error}") from None

    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name") or ""
        source = (entry.findtext("source") or "").split("@")[0]
        if not name.endswith(".drawing") or "/" not in source:
            continue
        layer, datatype = source.split("/", 1)
        if layer.isdigit() and datatype.isdigit():
            layers[name.removesuffix(".drawing")] = (int(layer), int(datatype))
    return layers


def resolve(layers, path):
    missing = [name for name in NEEDED if name not in layers]
    if missing:
        raise RuleError(f"no drawing layer for {', '.join(missing)} in {path}")
    return {name: layers[name] for name in NEEDED}


def load(path, top):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"GDS file not found: {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path} as GDS: {error}") from None

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"no cell named {top} in {path}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"no top cell in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RuleError(f"several top cells in {path} ({names}), choose one with --top")
    return layout, tops[0]


def flat_region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def box_um(box, dbu):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


# LATCH-UP

def disk(radius):
    """Polygon whose edges touch a circle of the given radius from outside."""
    corner = radius / math.cos(math.pi / DISK_SIDES)
    points = []
    for step in range(DISK_SIDES):
        angle = 2 * math.pi * (step + 0.5) / DISK_SIDES
        points.append(db.Point(round(corner * math.cos(angle)), round(corner * math.sin(angle))))
    return db.Polygon(points)


def check_latchup(regions, dbu):
    outside_well = regions["Activ"] - regions["NWell"]
    nplus = outside_well - regions["pSD"]
    pplus = outside_well & regions["pSD"]

    # A p+ area counts as a tie only where a contact lies wholly on it and wholly under Metal1.
    landed = regions["Cont"].inside(pplus).inside(regions["Metal1"])
    ties = pplus.interacting(landed)

    # Grow the ties by a round disk, so corners reach 20 um and no further.
    if ties.is_empty():
        reach = db.Region()
    else:
        reach = ties.minkowski_sum(disk(round(TIE_REACH / dbu))).merged()
    uncovered = (nplus - reach).merged()

    if ties.is_empty():
        detail = "N+ outside NWell with no contacted substrate tie in the cell"
    else:
        detail = f"N+ outside NWell farther than {TIE_REACH:g} um from a contacted substrate tie"
    violations = [Violation("LU.b", "Activ", box_um(part.bbox(), dbu), detail) for part in uncovered.each()]
    counts = {"LU.b": f"{nplus.count()} N+ areas, {ties.count()} contacted ties"}
    return violations, counts


# WIDE-LINE SPACING

def check_spacing(regions, dbu):
    violations = []
    counts = {}
    tagged = {}
    for rule, layer, space, width, run in SPACING:
        if layer not in tagged:
            polygons = db.Region()
            for number, polygon in enumerate(regions[layer].each()):
                polygons.insert(db.PolygonWithProperties(polygon, {1: number}))
            tagged[layer] = polygons
        polygons = tagged[layer]

        # Wide parts by opening with half the width; each keeps the tag of its own polygon, so
        # the check below skips the polygon itself and measures only against other polygons.
        half = round(width / dbu) // 2
        wide = polygons.sized(-half).sized(half).and_(polygons, db.Region.SamePropertiesConstraint)
        least_run = None if run is None else round(run / dbu) + 1
        pairs = wide.separation_check(
            polygons,
            round(space / dbu),
            False,
            db.Region.Projection,
            None,
            least_run,
            None,
            True,
            db.Region.NoOppositeFilter,
            db.Region.NoRectFilter,
            False,
            db.Region.DifferentPropertiesConstraint,
        )

        # A pair of wide lines is found once from each side
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            key = (box.left, box.bottom, box.right, box.top)
            if key in seen:
                continue
            seen.add(key)
            condition = f"line wider than {width:g} um" + ("" if run is None else f", run over {run:g} um")
            detail = f"space {pair.distance() * dbu:.3f} um < {space:g} um ({condition})"
            violations.append(Violation(rule, layer, box_um(box, dbu), detail))
        counts[rule] = f"{wide.count()} wide parts"
    return violations, counts


def measure(path, top=None, layer_file=None):
    """Violations of every rule, and what each rule examined."""
    layer_file = Path(layer_file) if layer_file else kit_layer_file()
    numbers = resolve(read_kit_layers(layer_file), layer_file)
    layout, cell = load(path, top)
    regions = {name: flat_region(layout, cell, number) for name, number in numbers.items()}

    latchup, latchup_counts = check_latchup(regions, layout.dbu)
    spacing, spacing_counts = check_spacing(regions, layout.dbu)
    return latchup + spacing, {**latchup_counts, **spacing_counts}


def check(path, top=None, layer_file=None):
    return measure(path, top, layer_file)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tools.layout_rules",
        description="Measure LU.b and the wide-line spacing rules of IHP SG13G2 on a flat GDS cell.",
    )
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--top", help="cell to check (needed when the file has several top cells)")
    parser.add_argument("--layers", help="KLayout layer properties file (default: the kit's sg13g2.lyp)")
    args = parser.parse_args(argv)

    try:
        violations, counts = measure(args.gds, args.top, args.layers)
    except RuleError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 2

    for violation in violations:
        print(violation)
    for rule in RULES:
        found = sum(violation.rule == rule for violation in violations)
        print(f"{rule}: {found} violations ({counts[rule]})")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
