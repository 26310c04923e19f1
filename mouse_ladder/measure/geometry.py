# ----------------------------------------------------------------------------
# geometry.py  matching checks read from a written layout
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import klayout.db as db

LAYERS = {
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "m1":    (68, 20),
    "via":   (68, 44),
    "m2":    (69, 20),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5)}
WIRING = ("poly", "li", "m1", "m2")
CENTROID_LIMIT = 5   # nm
MIRROR_SLIVER = 4    # nm, widest difference taken as rounding


class GeometryError(RuntimeError):
    """A layout that cannot be read or judged."""


@dataclasses.dataclass(frozen=True)
class Gate:
    net: str
    left: int      # nm
    bottom: int
    right: int
    top: int

    @property
    def area(self):
        return (self.right - self.left) * (self.top - self.bottom)


@dataclasses.dataclass
class Extraction:
    gates: list
    sides: list    # (gate, net on its left, net on its right)
    tap: object    # merged tap region
    diff: object   # merged diffusion region
    wiring: dict = dataclasses.field(default_factory=dict)   # net to {layer: region}


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read(path):
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GeometryError(f"{path} is not a readable layout: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise GeometryError(f"{path} has {len(tops)} top cells, not one")
    if layout.dbu != 0.001:
        raise GeometryError(f"{path} has a database unit of {layout.dbu} um, not 1 nm")
    return layout, tops[0]


def extract(path):
    """Gates with their gate nets and the nets of the diffusion on each side."""
    layout, top = read(path)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        layers[name] = l2n.make_layer(layout.layer(number, datatype), name)
    labels = {name: l2n.make_text_layer(layout.layer(*where), f"{name}_label")
              for name, where in LABELS.items()}
    gate = layers["diff"] & layers["poly"]
    l2n.register(gate, "gate")
    source_drain = layers["diff"] - layers["poly"]
    l2n.register(source_drain, "source_drain")
    tap = layers["tap"]

    # Connectivity
    stack = [(source_drain, "licon"), (tap, "licon"), (layers["poly"], "licon"),
             ("licon", "li"), ("li", "mcon"), ("mcon", "m1"), ("m1", "via"), ("via", "m2")]
    for region in [source_drain, tap] + list(layers.values()):
        l2n.connect(region)
    for lower, upper in stack:
        lower = layers[lower] if isinstance(lower, str) else lower
        l2n.connect(lower, layers[upper])
    for name, text in labels.items():
        l2n.connect(layers[name], text)
    l2n.extract_netlist()

    def net_at(region, x, y):
        net = l2n.probe_net(region, db.DPoint(x / 1000, y / 1000))
        if net is None:
            return None
        return net.name or net.expanded_name()

    gates, sides = [], []
    for polygon in gate.merged().each():
        box = polygon.bbox()
        if polygon.num_points() != 4 or not polygon.is_box():
            raise GeometryError(f"{path} has a gate that is not a rectangle at {box}")
        middle_y = (box.bottom + box.top) / 2
        found = Gate(net_at(layers["poly"], (box.left + box.right) / 2, middle_y) or "",
                     box.left, box.bottom, box.right, box.top)
        gates.append(found)
        sides.append((found, net_at(source_drain, box.left - 1, middle_y),
                      net_at(source_drain, box.right + 1, middle_y)))
    if not gates:
        raise GeometryError(f"{path} has no gate")
    drawn = {name: db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
             for name in ("tap", "diff")}

    # Wiring of each named net
    wiring = {}
    for net in l2n.netlist().top_circuit().each_net() if l2n.netlist().top_circuit() else []:
        if not net.name:
            continue
        wiring[net.name] = {name: l2n.shapes_of_net(net, layers[name], True).merged()
                            for name in WIRING}
    return Extraction(gates, sides, drawn["tap"], drawn["diff"], wiring)


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def centroid(gates, net):
    chosen = [gate for gate in gates if gate.net == net]
    if not chosen:
        raise GeometryError(f"no gate on net {net}")
    area = sum(gate.area for gate in chosen)
    x = sum(gate.area * (gate.left + gate.right) / 2 for gate in chosen) / area
    y = sum(gate.area * (gate.bottom + gate.top) / 2 for gate in chosen) / area
    return x, y


def centroid_faults(gates, first, second, limit=CENTROID_LIMIT):
    """Axes on which the two devices' gate centroids lie more than limit nm apart."""
    (x1, y1), (x2, y2) = centroid(gates, first), centroid(gates, second)
    faults = []
    for axis, one, two in (("x", x1, x2), ("y", y1, y2)):
        if abs(one - two) > limit:
            faults.append(f"{first} and {second} centroids differ by {abs(one - two):.1f} nm in {axis}")
    return faults


def rows(gates):
    grouped = {}
    for gate in gates:
        grouped.setdefault((gate.bottom, gate.top), []).append(gate)
    return [sorted(row, key=lambda gate: gate.left) for _, row in sorted(grouped.items())]


def end_dummy_faults(gates, rail):
    faults = []
    for row in rows(gates):
        for end, gate in (("left", row[0]), ("right", row[-1])):
            if gate.net != rail:
                faults.append(f"the {end} end of the row at y = {gate.bottom} nm is a {gate.net or 'unnamed'} gate, not a dummy on {rail}")
    return faults


def dummy_tie_faults(sides, rail):
    """Every dummy on the rail by its gate and by the diffusion at its row end."""
    faults = []
    for row in rows([gate for gate, _, _ in sides]):
        lookup = {gate: (left, right) for gate, left, right in sides}
        for end, gate in (("left", row[0]), ("right", row[-1])):
            left, right = lookup[gate]
            outer = left if end == "left" else right
            if gate.net != rail:
                faults.append(f"{end} dummy gate is on {gate.net or 'no net'}, not {rail}")
            if outer != rail:
                faults.append(f"{end} dummy source is on {outer or 'no net'}, not {rail}")
    return faults


def ring_faults(tap, diff, rings=1, what="diffusion"):
    """The tap must be that many closed loops, with everything it guards inside one and each holding some."""
    polygons = list(tap.each())
    if len(polygons) != rings:
        return [f"the tap is in {len(polygons)} pieces, not {'one ring' if rings == 1 else f'{rings} rings'}"]
    holes = db.Region()
    for ring in polygons:
        if ring.holes() != 1:
            return [f"the tap has {ring.holes()} openings, not one closed hole"]
        hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
        if (diff & hole).is_empty():
            return ["no diffusion inside the ring"]
        holes += hole
    outside = diff - holes
    if not outside.is_empty():
        return [f"{what} lies outside the ring at {outside.bbox()}"]
    return []


def mirror_faults(extraction, nets, sliver=MIRROR_SLIVER):
    """Wiring of each net that does not map onto itself about the row's vertical centre line.

    Drawn edges lie on the 5 nm grid, so a difference of one grid step is a
    fault and only slivers up to 4 nm wide are let through.
    """
    box = extraction.diff.bbox()
    if box.empty():
        raise GeometryError("no diffusion to find the centre line from")
    flip = db.Trans(db.Trans.M90, box.left + box.right, 0)
    faults = []
    for net in nets:
        if net not in extraction.wiring:
            raise GeometryError(f"no net {net} in the layout")
        for layer, region in extraction.wiring[net].items():
            difference = (region ^ region.transformed(flip)).sized(-(sliver // 2))
            if not difference.is_empty():
                faults.append(f"{net} on {layer} is not mirrored about x = {(box.left + box.right) / 2:g} nm "
                              f"near {difference.bbox()}")
    return faults


# ----------------------------------------------------------------------------
# Resistor strips
# ----------------------------------------------------------------------------
# A unit is one piece of the poly resistor marker, which covers the body
# and reaches a little way into both heads. What is left of the poly
# between two marker pieces is the contact head that they share.

POLY_RESISTOR = (66, 13)


@dataclasses.dataclass(frozen=True)
class Head:
    box: object    # klayout Box, nm
    net: str
    metal: bool    # the head's net reaches m1


@dataclasses.dataclass
class Strips:
    units: list    # klayout Box of each unit, bottom to top
    heads: list    # Head of each contact head, bottom to top
    tap: object
    poly: object


def extract_strips(path):
    layout, top = read(path)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*where), name) for name, where in LAYERS.items()}
    marker = l2n.make_layer(layout.layer(*POLY_RESISTOR), "poly_resistor")
    labels = {name: l2n.make_text_layer(layout.layer(*where), f"{name}_label") for name, where in LABELS.items()}
    heads = layers["poly"] - marker
    l2n.register(heads, "heads")

    # Connectivity
    stack = [("tap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "m1"), ("m1", "via"), ("via", "m2")]
    for region in list(layers.values()) + [heads]:
        l2n.connect(region)
    l2n.connect(heads, layers["licon"])
    for lower, upper in stack:
        l2n.connect(layers[lower], layers[upper])
    for name, text in labels.items():
        l2n.connect(layers[name], text)
    l2n.extract_netlist()

    found = []
    for polygon in heads.merged().each():
        box = polygon.bbox()
        centre = box.center()
        net = l2n.probe_net(heads, db.DPoint(centre.x / 1000, centre.y / 1000))
        if net is None:
            raise GeometryError(f"{path} has a contact head at {box} on no net")
        metal = not l2n.shapes_of_net(net, layers["m1"], True).is_empty()
        found.append(Head(box, net.name or net.expanded_name(), metal))
    units = sorted((polygon.bbox() for polygon in marker.merged().each()), key=lambda box: (box.bottom, box.left))
    if not units:
        raise GeometryError(f"{path} has no poly resistor")
    drawn = {name: db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged() for name in ("tap", "poly")}
    return Strips(units, sorted(found, key=lambda head: (head.box.bottom, head.box.left)), drawn["tap"], drawn["poly"])


def unit_heads(strips, unit):
    return [head for head in strips.heads
            if head.box.left < unit.right and unit.left < head.box.right
            and head.box.bottom <= unit.top and unit.bottom <= head.box.top]


def strip_dummy_faults(strips, rail):
    """The lowest and highest units are dummies with both heads on the rail."""
    faults = []
    for end, unit in (("bottom", strips.units[0]), ("top", strips.units[-1])):
        heads = unit_heads(strips, unit)
        if len(heads) != 2:
            faults.append(f"the {end} unit has {len(heads)} contact heads, not two")
        for head in heads:
            if head.net != rail:
                faults.append(f"a head of the {end} dummy at y = {head.box.bottom} nm is on {head.net}, not {rail}")
    return faults


def tap_faults(strips, rail, brought):
    """Taps off the rail, counted from the bottom, each on metal, apart, and named where brought out."""
    taps = [head for head in strips.heads if head.net != rail]
    faults = []
    for index, head in enumerate(taps):
        if not head.metal:
            faults.append(f"tap {index} at y = {head.box.bottom} nm reaches no metal")
    nets = [head.net for head in taps]
    for net in sorted({net for net in nets if nets.count(net) > 1}):
        faults.append(f"{nets.count(net)} taps share the net {net}")
    for index in brought:
        if index >= len(taps):
            faults.append(f"tap {index} is brought out but the segment has {len(taps)} taps")
        elif taps[index].net != f"T{index}":
            faults.append(f"tap {index} is on {taps[index].net}, not T{index}")
    return faults
