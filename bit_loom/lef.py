from pathlib import Path

import klayout.db as db

from .errors import BitLoomError
from .layers import CUTS, GDS_DRAWING, GDS_PIN, GDS_TEXT
from .layers import METALS as METAL_LAYERS
from .site import lef_header as _header, lef_number as _um

METALS = [(layer.kit, layer.gds[0]) for layer in METAL_LAYERS]
VIAS = [(layer.kit, layer.gds[0]) for layer in CUTS]

DIRECTIONS = {"INPUT", "OUTPUT", "INOUT"}
USES = {"SIGNAL", "POWER", "GROUND", "ANALOG"}


class LefError(BitLoomError):
    pass


# READING

def _open(gds_path, cell):
    layout = db.Layout()
    layout.read(str(gds_path))
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise LefError(f"{gds_path}: no cell {cell}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise LefError(f"{gds_path}: expected one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def _region(layout, top, gds_layer, name, gds_path):
    index = layout.layer(gds_layer, GDS_DRAWING)
    region = db.Region(top.begin_shapes_rec(index)).merged()
    for polygon in region.non_rectilinear().each():
        box = polygon.bbox().to_dtype(layout.dbu)
        raise LefError(f"{gds_path}: non-Manhattan shape on {name} at {box}")
    return region


def _labels(layout, top, gds_layer):
    texts = db.Texts()
    for purpose in (GDS_TEXT, GDS_PIN):
        texts += db.Texts(top.begin_shapes_rec(layout.layer(gds_layer, purpose)))
    return texts


# CONNECTIVITY

def _grow(metals, vias, net):
    while True:
        before = sum(region.count() for region in net)
        for index, via in enumerate(vias):
            cuts = via.interacting(net[index]) + via.interacting(net[index + 1])
            net[index] = metals[index].interacting(net[index] + cuts)
            net[index + 1] = metals[index + 1].interacting(net[index + 1] + cuts)
        if sum(region.count() for region in net) == before:
            return net


def _extract(metals, vias, labels, dbu, gds_path):
    for (name, _), metal, texts in zip(METALS, metals, labels):
        # Test each label alone; Texts.not_interacting returns nothing when the metal layer is empty.
        for text in texts.each():
            if not db.Texts(text).interacting(metal).is_empty():
                continue
            point = text.position()
            raise LefError(
                f"{gds_path}: label {text.string} at ({_um(point.x * dbu)}, {_um(point.y * dbu)}) "
                f"touches no {name}"
            )

    pins = {}
    taken = [db.Region() for _ in METALS]
    for level, texts in enumerate(labels):
        for text in texts.each():
            seed = db.Texts(text)
            if not seed.interacting(taken[level]).is_empty():
                continue
            net = [db.Region() for _ in METALS]
            net[level] = metals[level].interacting(seed)
            net = _grow(metals, vias, net)

            names = set()
            for shapes, marks in zip(net, labels):
                names.update(mark.string for mark in marks.interacting(shapes).each())
            if len(names) > 1:
                raise LefError(f"{gds_path}: labels {' and '.join(sorted(names))} are on one net")

            pins.setdefault(names.pop(), []).append(net)
            taken = [old + new for old, new in zip(taken, net)]

    obstructions = [metal - used for metal, used in zip(metals, taken)]
    return pins, obstructions


# WRITING

def _layer_lines(net, dbu, indent):
    lines = []
    for (name, _), region in zip(METALS, net):
        pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_simple)
        boxes = sorted(
            (box.left, box.bottom, box.right, box.top) for box in (piece.bbox() for piece in pieces.each())
        )
        if not boxes:
            continue
        lines.append(f"{indent}LAYER {name} ;")
        for box in boxes:
            corners = " ".join(_um(value * dbu) for value in box)
            lines.append(f"{indent}  RECT {corners} ;")
    return lines


def write_lef(gds_path, out_path, *, width, height, site, directions, uses=None, cell=None, source=None,
              blockages=None, symmetry="X"):
    uses = uses or {}
    layout, top = _open(gds_path, cell)
    dbu = layout.dbu
    metals = [_region(layout, top, gds_layer, name, gds_path) for name, gds_layer in METALS]
    vias = [_region(layout, top, gds_layer, name, gds_path) for name, gds_layer in VIAS]
    labels = [_labels(layout, top, gds_layer) for _, gds_layer in METALS]
    pins, obstructions = _extract(metals, vias, labels, dbu, gds_path)

    # Blockages with no drawn metal, in um per LEF layer
    names = [name for name, _ in METALS]
    for layer, boxes in sorted((blockages or {}).items()):
        if layer not in names:
            raise LefError(f"blockage on unknown layer {layer}")
        for box in boxes:
            corners = [round(value / dbu) for value in box]
            obstructions[names.index(layer)] += db.Region(db.Box(*corners))

    # Pin attributes
    for pin in sorted(pins):
        if pin not in directions:
            raise LefError(f"{gds_path}: pin {pin} has no direction")
        if directions[pin] not in DIRECTIONS:
            raise LefError(f"{gds_path}: pin {pin} has direction {directions[pin]}")
        if uses.get(pin, "SIGNAL") not in USES:
            raise LefError(f"{gds_path}: pin {pin} has use {uses[pin]}")

    # Macro
    name = top.name
    lines = _header(source or Path(gds_path).name)
    lines += [
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_um(width)} BY {_um(height)} ;",
        f"  SYMMETRY {symmetry} ;",
        f"  SITE {site} ;",
    ]
    for pin in sorted(pins):
        lines += [f"  PIN {pin}", f"    DIRECTION {directions[pin]} ;", f"    USE {uses.get(pin, 'SIGNAL')} ;"]
        for port in sorted(_layer_lines(net, dbu, "      ") for net in pins[pin]):
            lines += ["    PORT", *port, "    END"]
        lines.append(f"  END {pin}")
    obstruction_lines = _layer_lines(obstructions, dbu, "    ")
    if obstruction_lines:
        lines += ["  OBS", *obstruction_lines, "  END"]
    lines += [f"END {name}", "", "END LIBRARY"]
    Path(out_path).write_text("\n".join(lines) + "\n")
