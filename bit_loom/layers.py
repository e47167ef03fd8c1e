from dataclasses import dataclass

from .errors import BitLoomError


@dataclass(frozen=True)
class Layer:
    magic: str             # Magic type as painted
    kit: str               # kit layer name, which is also the LEF name of metals and cuts
    gds: tuple | None      # GDS layer and datatype where the type writes one drawn layer
    kind: str              # well, diffusion, tap, contact, poly, metal or cut
    carries: tuple = ()    # conductors the type is part of, for spacing and keep-outs
    space: str | None = None   # rule for the space between two nets on this conductor
    wide: str | None = None    # rule for the space beside wide metal over a long parallel run;
                               # its _w and _cr entries give the width and the run


# Bottom up. Magic is painted in this order, because a well painted over a
# diffusion changes its type.
LAYERS = (
    Layer("nwell", "NWell", (31, 0), "well"),
    Layer("ndiff", "Activ", None, "diffusion", ("diffusion",)),
    Layer("pdiff", "Activ", None, "diffusion", ("diffusion",)),
    Layer("psd", "Activ", None, "tap"),
    Layer("nsd", "Activ", None, "tap"),
    Layer("ndc", "Cont", None, "contact", ("diffusion", "metal1")),
    Layer("pdc", "Cont", None, "contact", ("diffusion", "metal1")),
    Layer("psc", "Cont", None, "contact", ("metal1",)),
    Layer("nsc", "Cont", None, "contact", ("metal1",)),
    Layer("poly", "GatPoly", (5, 0), "poly", ("poly",), "Gat_b"),
    Layer("pc", "Cont", None, "contact", ("poly", "metal1")),
    Layer("metal1", "Metal1", (8, 0), "metal", ("metal1",), "M1_b", "M1_e"),
    Layer("via1", "Via1", (19, 0), "cut", ("metal1", "metal2")),
    Layer("metal2", "Metal2", (10, 0), "metal", ("metal2",), "Mn_b", "Mn_e"),
    Layer("via2", "Via2", (29, 0), "cut", ("metal2", "metal3")),
    Layer("metal3", "Metal3", (30, 0), "metal", ("metal3",), "Mn_b", "Mn_e"),
    Layer("via3", "Via3", (49, 0), "cut", ("metal3", "metal4")),
    Layer("metal4", "Metal4", (50, 0), "metal", ("metal4",), "Mn_b", "Mn_e"),
    Layer("via4", "Via4", (66, 0), "cut", ("metal4", "metal5")),
    Layer("metal5", "Metal5", (67, 0), "metal", ("metal5",), "Mn_b", "Mn_e"),
    Layer("via5", "TopVia1", (125, 0), "cut", ("metal5", "metal6")),
    Layer("metal6", "TopMetal1", (126, 0), "metal", ("metal6",), "TM1_b"),
)

BY_MAGIC = {layer.magic: layer for layer in LAYERS}

PAINT_ORDER = tuple(layer.magic for layer in LAYERS)
METALS = tuple(layer for layer in LAYERS if layer.kind == "metal")
CUTS = tuple(layer for layer in LAYERS if layer.kind == "cut")

# Text purposes as Magic writes them. A port label may carry its text on either.
GDS_DRAWING = 0
GDS_PIN = 2
GDS_TEXT = 25


class LayerError(BitLoomError):
    pass


def layer(magic):
    if magic not in BY_MAGIC:
        raise LayerError(f"unknown Magic type {magic}")
    return BY_MAGIC[magic]


def carriers(conductor):
    """Magic types that are part of a conductor (metal1 is also every contact and Via1)."""
    return tuple(entry.magic for entry in LAYERS if conductor in entry.carries)


def spacing_rule(conductor):
    entry = BY_MAGIC.get(conductor)
    if entry is None or entry.space is None:
        raise LayerError(f"{conductor} has no spacing rule")
    return entry.space


def wide_rule(conductor):
    entry = BY_MAGIC.get(conductor)
    return entry.wide if entry is not None else None


def lef_name(magic):
    entry = layer(magic)
    if entry.kind not in ("metal", "cut"):
        raise LayerError(f"{magic} is not a routing layer of the LEF")
    return entry.kit


def stack_between(lower, upper):
    """Metal and cut pairs from one metal up to, not including, another."""
    pairs = []
    current = layer(lower)
    target = layer(upper)
    while current != target:
        cut = next((c for c in CUTS if c.carries[0] == current.magic), None)
        if cut is None:
            raise LayerError(f"no cut joins {lower} up to {upper}")
        pairs.append((current.magic, cut.magic))
        current = layer(cut.carries[1])
    return tuple(pairs)
