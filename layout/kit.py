"""Kit device cells, straight straps, vias and port labels for the hand-drawn blocks."""

import os
import pathlib

import pya

KIT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
FIXED_CELLS = KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "EXTBlock": (111, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
METALS = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4"]


def new_layout():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def layer(layout, name):
    return layout.layer(*LAYERS[name])


# DEVICE CELLS

def pcell(layout, name, **params):
    """One SG13_dev PCell variant. Sizes go in as strings such as '2u', counts as integers."""
    values = {key: value if isinstance(value, int) else str(value) for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", values)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def fixed(layout, name):
    """A fixed cell of sg13g2_pr.gds (the npn13G2 that the DRC deck accepts), copied in once."""
    existing = layout.cell(name)
    if existing is not None:
        return existing
    source = pya.Layout()
    source.read(str(FIXED_CELLS))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


# GEOMETRY

def place(cell, child, x, y, mirror=False, rotation=0):
    """Instance of child at (x, y) um; mirror is about the x axis, applied before the rotation."""
    return cell.insert(pya.DCellInstArray(child.cell_index(), pya.DCplxTrans(1, rotation, mirror, x, y)))


def rect(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layer(layout, name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """Via stack centred at (x, y) from bottom to top (GatPoly, Activ or a metal), with its landing pads."""
    layout = cell.layout()
    stack = pcell(layout, "via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
    return place(cell, stack, x, y)


def via1(cell, x, y):
    """Via1 with a taller Metal1 pad, since the stack's own pad is under the Metal1 minimum area."""
    via(cell, x, y, "Metal1", "Metal2")
    rect(cell, "Metal1", x - 0.145, y - 0.2, x + 0.145, y + 0.2)


def label(cell, metal, text, x, y):
    """Port label, on the metal's text layer, in the top cell."""
    layout = cell.layout()
    cell.shapes(layout.layer(*LABELS[metal])).insert(pya.DText(text, x, y))
