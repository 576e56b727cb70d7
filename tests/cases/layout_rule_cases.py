import sys
from pathlib import Path

import klayout.db as db

# Drawing layers of IHP SG13G2, from the kit's sg13g2.lyp (libs.tech/klayout/tech). They are written
# here by number, not looked up, so the cases also catch a checker that resolves the wrong layer.
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("TOP")


def draw(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


# LATCH-UP

def tie(layout, cell, contacted=True):
    draw(layout, cell, "Activ", 0, 0, 2, 2)
    draw(layout, cell, "pSD", -0.2, -0.2, 2.2, 2.2)
    if contacted:
        draw(layout, cell, "Cont", 0.92, 0.92, 1.08, 1.08)
        draw(layout, cell, "Metal1", 0.8, 0.8, 1.2, 1.2)


def nplus_strip(end):
    """Tie at the origin and an N+ strip from 1 um beside it out to the given x."""

    def build(layout, cell):
        tie(layout, cell)
        draw(layout, cell, "Activ", 3, 0, end, 2)

    return build


def nplus_diagonal(layout, cell):
    # The near corner is 17 um from the tie corner and the far one 21.2 um. A square growth of
    # 20 um would cover the whole area.
    tie(layout, cell)
    draw(layout, cell, "Activ", 14, 14, 17, 17)


def bare_tie(layout, cell):
    tie(layout, cell, contacted=False)
    draw(layout, cell, "Activ", 3, 0, 5, 2)


def nplus_in_nwell(layout, cell):
    tie(layout, cell)
    draw(layout, cell, "NWell", 2.6, -1, 34, 3)
    draw(layout, cell, "Activ", 3.5, 0, 33, 2)


# WIDE-LINE SPACING

def pair(layer, wide, narrow, space, length=5.0, run=None):
    """A line of width `wide` and a line of width `narrow` beside it at `space`, facing it over `run`."""
    run = length if run is None else run

    def build(layout, cell):
        draw(layout, cell, layer, 0, 0, wide, length)
        draw(layout, cell, layer, wide + space, 0, wide + space + narrow, run)

    return build


# name: (builder, rules expected to fail)
CASES = {
    "lu_clean_19um": (nplus_strip(21), set()),
    "lu_far_21um": (nplus_strip(23), {"LU.b"}),
    "lu_long_30um": (nplus_strip(33), {"LU.b"}),
    "lu_diagonal": (nplus_diagonal, {"LU.b"}),
    "lu_bare_tie": (bare_tie, {"LU.b"}),
    "lu_nwell": (nplus_in_nwell, set()),
    "m1_clean_0p23": (pair("Metal1", 0.4, 0.16, 0.23), set()),
    "m1_space_0p21": (pair("Metal1", 0.4, 0.16, 0.21), {"M1.e"}),
    "m1_width_0p30": (pair("Metal1", 0.3, 0.3, 0.2), set()),
    "m1_width_0p31": (pair("Metal1", 0.31, 0.3, 0.2), {"M1.e"}),
    "m1_short_run": (pair("Metal1", 0.4, 0.16, 0.21, run=0.5), {"M1.e"}),
    "m2_short_run_0p9": (pair("Metal2", 0.5, 0.2, 0.23, run=0.9), set()),
    "m2_run_1p1": (pair("Metal2", 0.5, 0.2, 0.23, run=1.1), {"M2.e"}),
    "m2_width_0p39": (pair("Metal2", 0.39, 0.39, 0.23), set()),
    "m2_wide_run_9p9": (pair("Metal2", 10.5, 0.2, 0.59, length=20, run=9.9), set()),
    "m2_wide_width_10": (pair("Metal2", 10.0, 0.2, 0.59, length=20, run=12), set()),
    "tm2_clean_5p1": (pair("TopMetal2", 5.5, 2.0, 5.1, length=60), set()),
    "tm2_space_4p9": (pair("TopMetal2", 5.5, 2.0, 4.9, length=60), {"TM2.bR"}),
    "tm2_short_run_49": (pair("TopMetal2", 5.5, 2.0, 4.9, length=60, run=49), set()),
}
for metal in METALS:
    number = metal[-1]
    CASES[f"m{number}_clean_0p25"] = (pair(metal, 0.5, 0.2, 0.25), set())
    CASES[f"m{number}_space_0p23"] = (pair(metal, 0.5, 0.2, 0.23), {f"M{number}.e"})
    CASES[f"m{number}_wide_clean_0p61"] = (pair(metal, 10.5, 0.2, 0.61, length=20, run=12), set())
    CASES[f"m{number}_wide_space_0p59"] = (pair(metal, 10.5, 0.2, 0.59, length=20, run=12), {f"M{number}.f"})


def write_cases(folder):
    """Write every case as NAME.gds into folder and return {name: (path, expected rules)}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    for name, (build, expected) in CASES.items():
        layout, cell = new_layout()
        build(layout, cell)
        path = folder / f"{name}.gds"
        layout.write(str(path))
        written[name] = (path, expected)
    return written


def write_two_tops(folder):
    layout, cell = new_layout()
    draw(layout, cell, "Metal1", 0, 0, 1, 1)
    draw(layout, layout.create_cell("OTHER"), "Metal1", 0, 0, 1, 1)
    path = Path(folder) / "two_tops.gds"
    layout.write(str(path))
    return path


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m tests.cases.layout_rule_cases FOLDER")
    for name, (path, expected) in write_cases(sys.argv[1]).items():
        print(f"{path} {' '.join(sorted(expected)) or 'clean'}")
    print(write_two_tops(sys.argv[1]))
