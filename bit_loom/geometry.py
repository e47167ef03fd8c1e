from dataclasses import dataclass, field

from .errors import BitLoomError
from .layers import BY_MAGIC

GRID = 0.005
TOLERANCE = 1e-6          # um, for every comparison of lengths and rule values


class GeometryError(BitLoomError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def overlap(first, second):
    """Two boxes (x1, y1, x2, y2) share area; touching edges do not count."""
    return (first[0] < second[2] - TOLERANCE and second[0] < first[2] - TOLERANCE
            and first[1] < second[3] - TOLERANCE and second[1] < first[3] - TOLERANCE)


@dataclass(frozen=True)
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float

    @staticmethod
    def make(layer, x1, y1, x2, y2):
        if layer not in BY_MAGIC:
            raise GeometryError(f"unknown Magic type {layer}")
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        if x2 <= x1 or y2 <= y1:
            raise GeometryError(f"empty {layer} rectangle ({x1}, {y1}, {x2}, {y2})")
        return Rect(layer, x1, y1, x2, y2)

    @property
    def width(self):
        return round(self.x2 - self.x1, 3)

    @property
    def height(self):
        return round(self.y2 - self.y1, 3)

    def spacing(self, other):
        dx = max(other.x1 - self.x2, self.x1 - other.x2, 0.0)
        dy = max(other.y1 - self.y2, self.y1 - other.y2, 0.0)
        return (dx * dx + dy * dy) ** 0.5

    @property
    def box(self):
        return (self.x1, self.y1, self.x2, self.y2)


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    x: float
    y: float


@dataclass
class Cell:
    name: str
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)      # rect index -> net, for the router's own check
    hints: dict = field(default_factory=dict)     # Magic mask-hint layer -> rectangles
    frame: int = 0                                 # rectangles drawn by the frame come first
    order: object = None                           # gate order of the devices
    wiring: object = None                          # what the router drew
    warnings: list = field(default_factory=list)   # netlist faults that do not stop the build

    def add(self, layer, x1, y1, x2, y2, net=None):
        rect = Rect.make(layer, x1, y1, x2, y2)
        self.rects.append(rect)
        if net is not None:
            self.nets[len(self.rects) - 1] = net
        return rect

    def hint(self, layer, x1, y1, x2, y2):
        box = tuple(snap(v) for v in (x1, y1, x2, y2))
        self.hints.setdefault(layer, []).append(box)

    def label(self, text, layer, x, y):
        self.labels.append(Label(text, layer, snap(x), snap(y)))

    def on(self, layer):
        return [r for r in self.rects if r.layer == layer]

    def net_of(self, index):
        return self.nets.get(index)
