"""Layout shapes and the Magic Tcl writer"""

from dataclasses import dataclass, field

from .tech import snap


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty {self.layer} rectangle {self.x0} {self.y0} {self.x1} {self.y1}")


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    use: str = "signal"


@dataclass(frozen=True)
class Instance:
    """A subcell placed by the lower left corner of its abutment box."""

    cell: str
    x: float
    y: float
    width: float
    height: float
    flip_x: bool = False
    flip_y: bool = False


ORIENTATION = {(False, False): "", (True, False): "h", (False, True): "v", (True, True): "180"}


def getcell(cell, x, y, width, height, flip_x=False, flip_y=False, origin=(0, 0)):
    """Return the Magic command that places a subcell by the lower left corner of its abutment box."""
    parent_x = x + (width if flip_x else 0)
    parent_y = y + (height if flip_y else 0)
    words = ["getcell", cell, ORIENTATION[(flip_x, flip_y)], "child", f"{origin[0]:g}um", f"{origin[1]:g}um",
             "parent", f"{parent_x:.4f}um", f"{parent_y:.4f}um"]
    return " ".join(word for word in words if word)


@dataclass
class Layout:
    """Shapes of one cell in um, written out as a Magic Tcl script."""

    name: str
    width: float
    height: float
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    site: str = ""
    symmetry: str = "X Y"
    lef_class: str = "CORE"
    instances: list = field(default_factory=list)

    def rect(self, layer, x0, y0, x1, y1):
        self.rects.append(Rect(layer, snap(x0), snap(y0), snap(x1), snap(y1)))

    def centred(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, text, layer, x0, y0, x1, y1, use="signal"):
        self.labels.append(Label(text, layer, snap(x0), snap(y0), snap(x1), snap(y1), use))

    def place(self, cell, x, y, width, height, flip_x=False, flip_y=False):
        self.instances.append(Instance(cell, snap(x), snap(y), snap(width), snap(height), flip_x, flip_y))

    def mirrored(self, centre_x):
        """Copy every rectangle mirrored about the vertical line x = centre_x."""
        for item in list(self.rects):
            self.rect(item.layer, 2 * centre_x - item.x1, item.y0, 2 * centre_x - item.x0, item.y1)

    def tcl(self, mag_dir, gds_path, lef_path):
        lines = ["drc off", f"cd {mag_dir}", f"load {self.name} -silent", "select top cell", "erase *"]

        # place subcells, flipped about their own abutment box
        for item in self.instances:
            lines.append(getcell(item.cell, item.x, item.y, item.width, item.height, item.flip_x, item.flip_y))
        for cell in sorted({item.cell for item in self.instances}):
            lines.append(f"if {{[lsearch -exact [cellname list children {self.name}] {cell}] < 0}} "
                         f"{{puts \"Error: cannot read subcell {cell}\"; quit -noprompt}}")

        # set the abutment box, which Magic reads in lambda (0.01 um)
        lines.append(f'property FIXED_BBOX "0 0 {self.width * 100:g} {self.height * 100:g}"')

        # paint wells and diffusion first, contacts last
        order = {layer: rank for rank, layer in enumerate(PAINT_ORDER)}
        for item in sorted(self.rects, key=lambda r: order.get(r.layer, len(order))):
            lines.append(f"box {item.x0}um {item.y0}um {item.x1}um {item.y1}um")
            lines.append(f"paint {item.layer}")

        # label every port; the pieces of a port that the level above joins share its number
        numbers = {}
        for item in self.labels:
            numbers.setdefault(item.text, len(numbers) + 1)
            lines.append(f"box {item.x0}um {item.y0}um {item.x1}um {item.y1}um")
            lines.append(f"label {item.text} FreeSans 0.1um 0 0 0 c {item.layer}")
            lines.append(f"port make {numbers[item.text]}")
            lines.append(f"port use {item.use}")
            lines.append("port class inout")

        # set the LEF properties
        lines.append(f"property LEFclass {self.lef_class}")
        if self.site:
            lines.append(f"property LEFsite {self.site}")
        lines.append(f'property LEFsymmetry "{self.symmetry}"')

        # write the views of the top cell, which Magic would otherwise take
        # from the box's last position where the top cell holds no paint there
        lines += [
            f"save {self.name}",
            "select top cell",
            f"gds write {gds_path}",
            f"lef write {lef_path}",
            "quit -noprompt",
        ]
        return "\n".join(lines) + "\n"


PAINT_ORDER = (
    "nwell", "pwell",
    "ndiff", "pdiff", "psd", "nsd",
    "poly",
    "nmoslvt", "pmoslvt",
    "ndc", "pdc", "psc", "nsc", "pc",
    "li", "mcon", "m1", "via1", "m2", "via2", "m3", "via3", "m4",
)
