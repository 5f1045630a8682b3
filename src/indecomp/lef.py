"""The LEF abstract of a block, read from its GDS."""

from __future__ import annotations

import math
from pathlib import Path

import klayout.db as db

from .devices import DesignError
from .netlist import write_atomic

# layer numbers of sg13g2.map in the kit's klayout/tech folder
METALS = {
    "Metal1": 8,
    "Metal2": 10,
    "Metal3": 30,
    "Metal4": 50,
    "Metal5": 67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
DRAWING = 0
BOUNDARY = [(189, 4), (189, 0)]

PINS = {
    "vp": ("INPUT", "SIGNAL"),
    "vm": ("INPUT", "SIGNAL"),
    "out": ("OUTPUT", "SIGNAL"),
    "ibias": ("INPUT", "SIGNAL"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
}


def read_cell(gds: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    gds = Path(gds)
    if not gds.is_file():
        raise DesignError(f"{gds}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DesignError(f"{gds}: can't read the GDS ({str(error).splitlines()[0]})") from None
    found = layout.cell(cell)
    if found is None:
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise DesignError(f"{gds}: there is no cell {cell} (top cells: {tops})")
    return layout, found


def region(cell: db.Cell, number: int, datatype: int) -> db.Region:
    index = cell.layout().find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def outline(cell: db.Cell) -> db.Box:
    """The prBoundary of the cell itself, or its bounding box when it has none."""
    layout = cell.layout()
    for number, datatype in BOUNDARY:
        index = layout.find_layer(number, datatype)
        if index is not None and not cell.shapes(index).is_empty():
            return cell.bbox(index)
    return cell.bbox()


def labels(cell: db.Cell) -> list[tuple[str, str, db.Point]]:
    """(text, metal, place) of every label on a metal's layer number, top cell only."""
    layout, found = cell.layout(), []
    by_number = {number: metal for metal, number in METALS.items()}
    for index in layout.layer_indexes():
        metal = by_number.get(layout.get_info(index).layer)
        if metal is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found.append((shape.text_string, metal, shape.text_trans.disp))
    return sorted(found, key=lambda item: (item[0], item[1], item[2].x, item[2].y))


def rectangles(polygon: db.Polygon) -> list[db.Box]:
    """Horizontal bands of a manhattan polygon, each grown down and up as far as it stays the same width.

    The cut is made here rather than by KLayout's decomposition, whose choice may change between versions
    and would then make the committed view differ from the one just built.
    """
    edges = [edge for edge in polygon.each_edge() if edge.dx() == 0]
    levels = sorted({y for edge in edges for y in (edge.y1, edge.y2)})
    found, open_bands = [], {}
    for bottom, top in zip(levels, levels[1:]):
        middle = (bottom + top) / 2
        crossings = sorted(edge.x1 for edge in edges if min(edge.y1, edge.y2) < middle < max(edge.y1, edge.y2))
        spans = set(zip(crossings[::2], crossings[1::2]))
        for span in set(open_bands) - spans:
            found.append(db.Box(span[0], open_bands.pop(span), span[1], bottom))
        for span in spans - set(open_bands):
            open_bands[span] = bottom
    found += [db.Box(left, start, right, levels[-1]) for (left, right), start in open_bands.items()]
    return found


def pieces(polygon: db.Polygon) -> list[tuple]:
    """Rectangles of a manhattan polygon, else the polygon itself or its convex parts when it has holes."""
    if polygon.is_rectilinear():
        return [("RECT", box) for box in rectangles(polygon)]
    if polygon.holes() == 0:
        return [("POLYGON", polygon)]
    return [("POLYGON", db.Polygon(part)) for part in polygon.decompose_convex()]


class Writer:
    def __init__(self, dbu: float):
        self.dbu = dbu
        self.places = max(3, math.ceil(-math.log10(dbu) - 1e-9))

    def number(self, value: int) -> str:
        return f"{value * self.dbu:.{self.places}f}"

    def shape(self, kind: str, shape) -> str:
        if kind == "RECT":
            corners = (shape.left, shape.bottom, shape.right, shape.top)
        else:
            corners = [coordinate for point in shape.each_point_hull() for coordinate in (point.x, point.y)]
        return f"{kind} {' '.join(self.number(value) for value in corners)} ;"

    def geometry(self, indent: str, shapes: dict[str, list]) -> list[str]:
        lines = []
        for metal in METALS:
            if not shapes.get(metal):
                continue
            lines.append(f"{indent}LAYER {metal} ;")
            texts = sorted({self.shape(kind, shape) for kind, shape in shapes[metal]}, key=self.order)
            lines += [f"{indent}  {text}" for text in texts]
        return lines

    @staticmethod
    def order(text: str):
        kind, *numbers = text.rstrip(" ;").split()
        return (kind, [float(value) for value in numbers])


def abstract(layout: db.Layout, cell: db.Cell, pins: dict[str, tuple[str, str]]) -> str:
    box = outline(cell)
    metal = {name: region(cell, number, DRAWING) for name, number in METALS.items()}

    # metal past the outline
    for name, shapes in metal.items():
        outside = shapes - db.Region(box)
        if not outside.is_empty():
            place = outside.bbox().to_dtype(layout.dbu)
            raise DesignError(f"{cell.name}: {name} at {place} lies outside the cell's outline {box.to_dtype(layout.dbu)}")

    # the labelled piece of each port
    taken: dict[tuple[str, int], str] = {}
    ports: dict[str, dict[str, list]] = {name: {} for name in pins}
    polygons = {name: list(shapes.each()) for name, shapes in metal.items()}
    for text, name, place in labels(cell):
        if text not in pins:
            continue
        under = [index for index, polygon in enumerate(polygons[name]) if polygon.inside(place)]
        if not under:
            raise DesignError(f"{cell.name}: the label {text} at {place.to_dtype(layout.dbu)} lies on no {name}")
        for index in under:
            owner = taken.setdefault((name, index), text)
            if owner != text:
                raise DesignError(f"{cell.name}: the labels {owner} and {text} lie on the same piece of {name}")
            ports[text].setdefault(name, []).extend(pieces(polygons[name][index]))
    missing = [name for name in pins if not ports[name]]
    if missing:
        raise DesignError(f"{cell.name}: no label on metal for the port{'s' if len(missing) > 1 else ''} {', '.join(missing)}")

    # everything else is obstruction
    blocked = {name: [shape for index, polygon in enumerate(shapes) if (name, index) not in taken for shape in pieces(polygon)]
               for name, shapes in polygons.items()}

    writer = Writer(layout.dbu)
    lines = [f"# {cell.name}: written by indecomp lef from the cell's GDS, do not edit", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {writer.number(-box.left)} {writer.number(-box.bottom)} ;",
             f"  FOREIGN {cell.name} ;",
             f"  SIZE {writer.number(box.width())} BY {writer.number(box.height())} ;",
             "  SYMMETRY X Y ;"]
    for name, (direction, use) in pins.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        lines += writer.geometry("      ", ports[name])
        lines += ["    END", f"  END {name}"]
    if any(blocked.values()):
        lines += ["  OBS"] + writer.geometry("    ", blocked) + ["  END"]
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds: Path, out: Path, cell: str, pins: dict[str, tuple[str, str]] = PINS) -> None:
    write_atomic(Path(out), abstract(*read_cell(gds, cell), pins))
