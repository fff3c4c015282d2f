#!/usr/bin/env python3
# Wiring lumps for the extracted core
import argparse
import cmath
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from kit import GROUND  # noqa: E402

MU0 = 4e-7 * math.pi
FREQUENCY = 60e9
OMEGA = 2 * math.pi * FREQUENCY

# SG13G2 metals: GDS layer and datatype of the drawing layer, thickness (um), typical DC sheet
# resistance (ohm/sq) and the isolator below the layer (um).
# GDS numbers from the kit's SG13G2 Layout Rules (Rev. 0.4), section 2 (Layer Table). Thickness,
# isolators and the RSMETn, RSTM1 and RSTM2 targets from the kit's SG13G2 Process Specification
# (Rev. 1.2), sections 2.13 (Resistances, Line Width Deltas, Temperature Coefficients) and 2.16
# (Layer Thickness Values).
# The isolator below Metal1 is TILD0, measured from the top of Activ.
LAYERS = {
    "Metal1": (8, 0, 0.42, 0.110, 0.64),
    "Metal2": (10, 0, 0.49, 0.088, 0.54),
    "Metal3": (30, 0, 0.49, 0.088, 0.54),
    "Metal4": (50, 0, 0.49, 0.088, 0.54),
    "Metal5": (67, 0, 0.49, 0.088, 0.54),
    "TopMetal1": (126, 0, 2.0, 0.018, 0.85),
    "TopMetal2": (134, 0, 3.0, 0.011, 2.8),
}

# Terminal moves. Magic numbers its instances afresh with every change of the drawing, so each
# group of devices is found by its model and the nets of its terminals (in order, or either way
# round for a resistor), counted, renamed in order, and its named terminals put onto new nodes.
# Entries: model, nets of the leading terminals (and any size the group must have, as "l=24u"),
# either way round, new name, count, {position: node}
# Each stage's emitters, substrate and array plates go onto its own ground, vss1 to vss3, and the
# extracted ground stays as the VSS pin. The substrate moves because the drawn ring ties it to
# the row's Metal1 ground, where the collector-substrate current returns. The rppd bodies stay.
# The wiring capacitance of each RF node and array pin to ground moves too, because that ground is
# the stage's own metal under it; left on the pin, it would join the stages behind their lumps.
# RFIN and RFOUT sit over their ports' planes, mostly near the pins, so theirs go to VSSIN and VSSOUT.
# CAPACITOR as the model finds a capacitor element (C name, two nodes, value).
CAPACITOR = "C"
MOVES = [
    ("npn13g2", ("C1", "B1", GROUND), False, "xq1", 8, {1: "c1d", 2: "b1d", 3: "e1", 4: "vss1"}),
    ("npn13g2", ("C2", "B2", GROUND), False, "xq2", 2, {1: "c2d", 2: "b2d", 3: "e2", 4: "vss2"}),
    ("npn13g2", ("C3", "B3", GROUND), False, "xq3", 3, {1: "c3d", 2: "b3d", 3: "e3", 4: "vss3"}),
    ("cap_cmim", ("AGB1", GROUND), False, "xagb1", 24, {1: "agb1p", 2: "vss1"}),
    ("cap_cmim", ("AGC1", GROUND), False, "xagc1", 24, {1: "agc1p", 2: "vss1"}),
    ("cap_cmim", ("AGB2", GROUND), False, "xagb2", 28, {1: "agb2p", 2: "vss2"}),
    ("cap_cmim", ("AGB3", GROUND), False, "xagb3", 28, {1: "agb3p", 2: "vss3"}),
    ("cap_cmim", ("VCC", GROUND, "l=24u"), False, "xagc2", 28, {1: "agc2p", 2: "vss2"}),
    ("cap_cmim", ("VCC", GROUND, "l=25u"), False, "xagc3", 28, {1: "agc3p", 2: "vss3"}),
    ("rppd", ("VCC", "AGC1"), True, "xrs", 3, {1: "vrs", 2: "rsb"}),
    ("rppd", ("C1", "AGC1"), True, "xrc1", 1, {2: "agc1p"}),
    ("rppd", ("B2", "AGB2"), True, "xrb2", 1, {2: "agb2p"}),
    ("rppd", ("B3", "AGB3"), True, "xrb3", 1, {2: "agb3p"}),
    ("rppd", ("C2", "VCC"), True, "xrc2", 1, {2: "agc2p"}),
    ("rppd", ("C3", "VCC"), True, "xrc3", 1, {2: "agc3p"}),
] + [
    (CAPACITOR, (net, GROUND), True, f"cw{net.lower()}", 1, {2: node})
    for net, node in [("RFIN", "VSSIN"), ("B1", "vss1"), ("C1", "vss1"), ("AGB1", "vss1"), ("AGC1", "vss1"),
                      ("B2", "vss2"), ("C2", "vss2"), ("AGB2", "vss2"),
                      ("B3", "vss3"), ("C3", "vss3"), ("AGB3", "vss3"), ("RFOUT", "VSSOUT")]
]

# Lumps: the two nodes of each, current flowing from the first to the second along the pieces' axes
LUMP_NODES = {
    "wb1": ("b1d", "B1"),
    "wc1": ("c1d", "C1"),
    "wb2": ("b2d", "B2"),
    "wc2": ("c2d", "C2"),
    "wb3": ("b3d", "B3"),
    "wc3": ("c3d", "C3"),
    "e1": ("e1", "vss1"),
    "e2": ("e2", "vss2"),
    "e3": ("e3", "vss3"),
    "gb1": ("AGB1", "agb1p"),
    "gc1": ("AGC1", "agc1p"),
    "gb2": ("AGB2", "agb2p"),
    "gb3": ("AGB3", "agb3p"),
    "gc2": ("AGC2", "agc2p"),
    "gc3": ("AGC3", "agc3p"),
    "sense": ("rsb", "AGC1"),
    "tap": ("rsb", "SENSE"),
    "vsense": ("VCC", "vrs"),
    "feed2": ("VCC", "agc2p"),
    "feed3": ("VCC", "agc3p"),
    "s12": ("vss1", "vss2"),
    "s23": ("vss2", "vss3"),
    "vss": (GROUND, "VSSIN"),
    "vssin": ("VSSIN", "vss1"),
    "vssout": ("VSSOUT", "vss3"),
}

# Ports appended to the extracted subcircuit, in the order of gemshunt_core_est
EXTRA_PORTS = ["AGC2", "AGC3", "SENSE", "VSSIN", "VSSOUT"]

BEGIN = "* lumps begin"
END = "* lumps end"
PREFIXES = ("rlump_", "llump_", "klump_", "lump_")


class LumpError(Exception):
    pass


# Layer stack

def layer_height(name):
    """Height of the layer's mid-plane above Activ (m)."""
    height = 0.0
    for layer, (_, _, thickness, _, below) in LAYERS.items():
        height += below
        if layer == name:
            return (height + thickness / 2) * 1e-6
        height += thickness
    raise LumpError(f"no layer {name}")


def layer_span(name):
    """Bottom and top of the layer above Activ (m)."""
    middle, half = layer_height(name), LAYERS[name][2] * 0.5e-6
    return middle - half, middle + half


def sheet_resistance(name, frequency, layers=None):
    """Sheet resistance (ohm/sq) with current on one face, finite thickness."""
    _, _, thickness, sheet, _ = (layers or LAYERS)[name]
    if frequency == 0:
        return sheet
    t = thickness * 1e-6
    rho = sheet * t
    delta = math.sqrt(rho / (math.pi * frequency * MU0))
    gamma = (1 + 1j) / delta
    return (rho * gamma / cmath.tanh(gamma * t)).real


def skin_depth(name, frequency=FREQUENCY):
    _, _, thickness, sheet, _ = LAYERS[name]
    return math.sqrt(sheet * thickness * 1e-6 / (math.pi * frequency * MU0))


# Straps

@dataclass
class Piece:
    lump: str
    layer: str
    axis: str
    sign: int
    x0: float
    y0: float
    x1: float
    y1: float
    share: float = 1.0
    plane: str = None
    return_line: float = None
    stacked: tuple = ()
    spread: float = None
    return_width: float = None
    return_layer: str = None

    @property
    def length(self):
        return self.x1 - self.x0 if self.axis == "x" else self.y1 - self.y0

    @property
    def width(self):
        return self.y1 - self.y0 if self.axis == "x" else self.x1 - self.x0

    @property
    def thickness(self):
        return LAYERS[self.layer][2] * 1e-6

    @property
    def span(self):
        return (self.x0, self.x1) if self.axis == "x" else (self.y0, self.y1)

    @property
    def across(self):
        return (self.y0 + self.y1) / 2 if self.axis == "x" else (self.x0 + self.x1) / 2

    @property
    def section(self):
        """Cross-section across the axis: (edge, edge, bottom, top) in m."""
        edges = (self.y0, self.y1) if self.axis == "x" else (self.x0, self.x1)
        return (*edges, *layer_span(self.layer))

    @property
    def return_section(self):
        half = self.return_width / 2
        return (self.return_line - half, self.return_line + half, *layer_span(self.return_layer))


def strap_resistance(piece, frequency, layers=None):
    """Series resistance of a strap; at DC the layers stacked under it carry current beside it, over its spread
    where the ground beside it is joined, and at 60 GHz the tagged layer, which faces the return, carries it alone
    over its own width."""
    sheet = sheet_resistance(piece.layer, frequency, layers)
    width = piece.width
    if frequency == 0:
        if piece.stacked:
            sheet = 1 / sum(1 / sheet_resistance(layer, 0, layers) for layer in (piece.layer, *piece.stacked))
        if piece.spread is not None:
            width = piece.spread
    return sheet * piece.length / width * piece.share


def self_inductance(piece):
    """Partial self inductance of a rectangular bar (Ruehli, Grover), or the loop inductance over a plane. A piece
    with a return strip takes it at the geometric mean distance of its cross-section from itself, like its mutuals."""
    if piece.plane:
        return plane_inductance(piece)
    if piece.return_width is not None:
        return filament_mutual(piece.span, piece.span, geometric_mean_distance(piece.section, piece.section))
    length, side = piece.length, piece.width + piece.thickness
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / side) + 0.5 + 0.2235 * side / length)


def plane_gap(layer, plane):
    """Distance from the top of a ground sheet to the bottom of a layer above it (m)."""
    gap = layer_height(layer) - LAYERS[layer][2] * 0.5e-6 - layer_height(plane) - LAYERS[plane][2] * 0.5e-6
    if gap <= 0:
        raise LumpError(f"{plane} is not below {layer}")
    return gap


def microstrip_inductance_per_length(width, height):
    """Loop inductance per length of a strip over a ground sheet (H/m), from Wheeler's and
    Hammerstad's quasi-static microstrip impedance, L' = Z0 sqrt(eps_eff) / c."""
    u = width / height
    if u <= 1:
        return MU0 / (2 * math.pi) * math.log(8 / u + u / 4)
    return MU0 / (u + 1.393 + 0.667 * math.log(u + 1.444))


def plane_inductance(piece):
    """A piece over a continuous ground sheet: its loop inductance, scaled by its share like its
    resistance, because a strap that feeds a load spread along it carries the whole current over
    only part of its length."""
    height = plane_gap(piece.layer, piece.plane)
    return microstrip_inductance_per_length(piece.width, height) * piece.length * piece.share


def filament_term(u, d):
    if d == 0:
        # Collinear filaments: the log(d) parts cancel over the four terms when the pieces do not overlap
        return abs(u) * math.log(abs(u)) if u else 0.0
    return u * math.asinh(u / d) - math.hypot(u, d)


def filament_mutual(span_a, span_b, d):
    """Mutual inductance of two parallel filaments on spans along one axis, d apart (Grover)."""
    a, b = span_a
    c, e = span_b
    if d == 0 and min(b, e) - max(a, c) > 0:
        raise LumpError("collinear filaments overlap")
    total = filament_term(e - a, d) - filament_term(e - b, d) - filament_term(c - a, d) + filament_term(c - b, d)
    return MU0 / (4 * math.pi) * total


def mutual_inductance(piece_a, piece_b):
    """Signed mutual of two pieces, zero unless they are parallel; a ground sheet under a piece
    carries its return, so such a piece couples to nothing. A piece with a return strip takes its
    mutuals at the geometric mean distance of the cross-sections, as its self inductance does, so
    that a bar cut into pieces end to end keeps its inductance."""
    if piece_a.axis != piece_b.axis or piece_a.plane or piece_b.plane:
        return 0.0
    if piece_a.return_width is not None or piece_b.return_width is not None:
        d = geometric_mean_distance(piece_a.section, piece_b.section)
    else:
        d = math.hypot(piece_a.across - piece_b.across, layer_height(piece_a.layer) - layer_height(piece_b.layer))
    return piece_a.sign * piece_b.sign * filament_mutual(piece_a.span, piece_b.span, d)


def gmd_term(u, v):
    """Fourth integral of ln r over u and v, twice in each."""
    if u == 0 and v == 0:
        return 0.0
    value = (u * u * v * v / 4 - u ** 4 / 24 - v ** 4 / 24) * math.log(math.hypot(u, v)) - 25 / 48 * u * u * v * v
    if u:
        value += u ** 3 * v / 6 * math.atan(v / u)
    if v:
        value += u * v ** 3 / 6 * math.atan(u / v)
    return value


def geometric_mean_distance(first, second):
    """Geometric mean distance of two rectangular cross-sections (u0, u1, v0, v1) with parallel sides,
    from the closed form of the mean of ln r over both areas."""
    scale = max(abs(value) for value in (*first, *second))
    a0, a1, b0, b1 = (value / scale for value in first)
    c0, c1, e0, e1 = (value / scale for value in second)
    total = 0.0
    for u, su in ((a1 - c1, 1), (a1 - c0, -1), (a0 - c1, -1), (a0 - c0, 1)):
        for v, sv in ((b1 - e1, 1), (b1 - e0, -1), (b0 - e1, -1), (b0 - e0, 1)):
            total += su * sv * gmd_term(u, v)
    return scale * math.exp(total / ((a1 - a0) * (b1 - b0) * (c1 - c0) * (e1 - e0)))


def return_mutual(piece, other):
    """Signed mutual of a piece with the return of another, over the other's span, carrying its current
    back: a filament in the other's plane along its return line, or a strip of the return's width on the
    return's layer, at the geometric mean distance of the two cross-sections."""
    if other.return_line is None or piece.axis != other.axis or piece.plane:
        return 0.0
    if other.return_width is not None:
        distance = geometric_mean_distance(piece.section, other.return_section)
    else:
        across = piece.across - other.return_line
        distance = math.hypot(across, layer_height(piece.layer) - layer_height(other.layer))
    return piece.sign * other.sign * filament_mutual(piece.span, other.span, distance)


def closed(pieces):
    return any(piece.return_line is not None for piece in pieces)


def loop_mutual(first, second):
    """Mutual of two groups of pieces, each less half its coupling to the other's return, so that
    the share of a loop's inductance that a lump holds is the same for its self and its mutuals."""
    total = sum(mutual_inductance(a, b) for a in first for b in second)
    total -= 0.5 * sum(return_mutual(a, b) for a in first for b in second)
    total -= 0.5 * sum(return_mutual(b, a) for a in first for b in second)
    return total


# Reading the GDS

def parse_return(return_text, name, plane):
    """Property 4, 'return C' or 'return C W LAYER': the line (um across the axis) along which the piece's
    current returns, in the piece's plane, or the centre of a return strip W um wide on LAYER."""
    if return_text is None:
        return None
    words = return_text.split()
    try:
        if len(words) not in (2, 4) or words[0] != "return":
            raise ValueError
        line = float(words[1])
        width = float(words[2]) if len(words) == 4 else None
        layer = words[3] if len(words) == 4 else None
        if width is not None and (width <= 0 or layer not in LAYERS):
            raise ValueError
    except ValueError:
        raise LumpError(f"lump {name}: property 4 is not 'return C' or 'return C W METAL': {return_text!r}") from None
    if plane is not None:
        raise LumpError(f"lump {name}: a piece over a ground sheet returns in the sheet, not along a line")
    return line, width, layer


def parse_stacked(stacked_text, name, layer):
    """Property 5, 'with LAYER ...': metals drawn under the whole piece and joined to it along its length."""
    if stacked_text is None:
        return ()
    words = stacked_text.split()
    others = words[1:]
    if len(words) < 2 or words[0] != "with" or any(other not in LAYERS or other == layer for other in others) \
            or len(set(others)) != len(others):
        raise LumpError(f"lump {name}: property 5 is not 'with LAYER ...' of other metals: {stacked_text!r}")
    return tuple(others)


def keyword_number(text, keyword, name, attribute, form):
    """The number of a property 'KEYWORD N'."""
    words = text.split()
    try:
        if len(words) != 2 or words[0] != keyword:
            raise ValueError
        return float(words[1])
    except ValueError:
        raise LumpError(f"lump {name}: property {attribute} is not '{form}': {text!r}") from None


def parse_spread(spread_text, name):
    """Property 6, 'spread W': the width (um) across the axis over which the strap's current spreads at DC."""
    if spread_text is None:
        return None
    return keyword_number(spread_text, "spread", name, 6, "spread W")


def parse_plane(plane_text, name, layer):
    """Property 3, 'over LAYER': a continuous ground sheet under the piece."""
    if plane_text is None:
        return None
    words = plane_text.split()
    if len(words) != 2 or words[0] != "over" or words[1] not in LAYERS:
        raise LumpError(f"lump {name}: property 3 is not 'over METAL': {plane_text!r}")
    plane_gap(layer, words[1])
    return words[1]


def parse_tag(lump_text, share_text, names):
    words = lump_text.split() if lump_text is not None else []
    if len(words) != 3 or words[0] != "lump":
        raise LumpError(f"property 1 is not 'lump NAME AXIS': {lump_text!r}")
    name, axis = words[1], words[2]
    if name not in names:
        raise LumpError(f"unknown lump name {name!r}")
    if axis not in ("x", "y", "-x", "-y"):
        raise LumpError(f"lump {name}: axis {axis!r} is not x, y, -x or -y")
    share = 1.0
    if share_text is not None:
        share = keyword_number(share_text, "share", name, 2, "share F")
        if not 0 < share <= 1:
            raise LumpError(f"lump {name}: share {share} is not in (0, 1]")
    return name, axis[-1], -1 if axis.startswith("-") else 1, share


def tagged(shape):
    return any(shape.get_gds_property(attribute) is not None for attribute in (1, 2, 3, 4, 5, 6))


def property_text(shape, attribute):
    # GDS pads odd-length strings with a NUL, which gdstk hands back
    value = shape.get_gds_property(attribute)
    return value.rstrip("\x00") if value is not None else None


def rectangle(points):
    """Corners of an axis-aligned rectangle, or None for any other polygon."""
    if len(points) != 4:
        return None
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        if (x0 == x1) == (y0 == y1):
            return None
    xs = sorted({x for x, _ in points})
    ys = sorted({y for _, y in points})
    if len(xs) != 2 or len(ys) != 2:
        return None
    return xs[0], ys[0], xs[1], ys[1]


def read_pieces(gds_path, names=None, cell=None):
    """Tagged rectangles of the top cell, as pieces in metres."""
    import gdstk

    names = list(names or LUMP_NODES)
    library = gdstk.read_gds(str(gds_path))
    scale = library.unit
    if cell is None:
        tops = library.top_level()
        if len(tops) != 1:
            raise LumpError(f"{gds_path}: {len(tops)} top cells, name one with --cell")
        top = tops[0]
    else:
        found = [c for c in library.cells if c.name == cell]
        if not found:
            raise LumpError(f"{gds_path}: no cell {cell}")
        top = found[0]
    by_number = {(layer, datatype): name for name, (layer, datatype, *_) in LAYERS.items()}

    # refuse tags that would be lost
    for other in library.cells:
        if other is top:
            continue
        if any(tagged(shape) for shape in list(other.polygons) + list(other.paths)):
            raise LumpError(f"cell {other.name} holds a lump tag; lumps are read from the top cell only")
    if any(tagged(path) for path in top.paths):
        raise LumpError(f"cell {top.name}: a path carries a lump tag; draw lumps as rectangles")

    pieces = []
    for polygon in top.polygons:
        if not tagged(polygon):
            continue
        name, axis, sign, share = parse_tag(property_text(polygon, 1), property_text(polygon, 2), names)
        layer = by_number.get((polygon.layer, polygon.datatype))
        if layer is None:
            raise LumpError(f"lump {name}: layer {polygon.layer}/{polygon.datatype} is not a metal drawing layer")
        box = rectangle([tuple(p) for p in polygon.points])
        if box is None:
            raise LumpError(f"lump {name}: a tagged {layer} polygon is not an axis-aligned rectangle")
        x0, y0, x1, y1 = (value * scale for value in box)
        plane = parse_plane(property_text(polygon, 3), name, layer)
        line = parse_return(property_text(polygon, 4), name, plane)
        piece = Piece(name, layer, axis, sign, x0, y0, x1, y1, share, plane)
        piece.stacked = parse_stacked(property_text(polygon, 5), name, layer)
        spread = parse_spread(property_text(polygon, 6), name)
        if spread is not None:
            piece.spread = spread * scale
            if piece.spread < piece.width:
                raise LumpError(f"lump {name}: spread {spread:g} is narrower than its {layer} piece")
        if line is not None:
            centre, width, other = line
            piece.return_line = centre * scale
            offset = abs(piece.across - piece.return_line)
            if width is None:
                overlaps = offset <= piece.width / 2
            else:
                piece.return_width, piece.return_layer = width * scale, other
                overlaps = other == layer and offset <= (piece.width + piece.return_width) / 2
            if overlaps:
                raise LumpError(f"lump {name}: return {centre:g} lies on its own {layer} piece")
        pieces.append(piece)

    missing = [name for name in names if not any(p.lump == name for p in pieces)]
    if missing:
        raise LumpError(f"no pieces for lumps: {' '.join(missing)}")
    check_overlaps(pieces)
    return pieces


def check_overlaps(pieces):
    """Pieces of two lumps must not overlap; a lump's own corner joint may, and is counted twice."""
    for i, a in enumerate(pieces):
        for b in pieces[i + 1:]:
            if a.layer != b.layer or a.lump == b.lump:
                continue
            if min(a.x1, b.x1) - max(a.x0, b.x0) > 1e-12 and min(a.y1, b.y1) - max(a.y0, b.y0) > 1e-12:
                raise LumpError(f"pieces of {a.lump} and {b.lump} overlap on {a.layer}")


# Lump figures

@dataclass
class Lump:
    name: str
    r_dc: float
    r_60: float
    inductance: float


def lump_figures(pieces, names=None, layers=None):
    """Series R at DC and 60 GHz, self inductance, and the mutual of every lump pair."""
    names = list(names or LUMP_NODES)
    lumps = {}
    for name in names:
        own = [p for p in pieces if p.lump == name]
        r_dc = sum(strap_resistance(p, 0, layers) for p in own)
        r_60 = sum(strap_resistance(p, FREQUENCY, layers) for p in own)
        inductance = sum(self_inductance(p) for p in own)
        inductance += 2 * sum(mutual_inductance(a, b) for i, a in enumerate(own) for b in own[i + 1:])
        inductance -= sum(return_mutual(a, b) for a in own for b in own)
        if inductance <= 0:
            raise LumpError(f"lump {name}: inductance {inductance:.3g} H is not positive; "
                            "the bar formula needs pieces longer than they are wide")
        lumps[name] = Lump(name, r_dc, r_60, inductance)

    # A lump with a return line is a closed loop, and a plain strap's return is not drawn, so the
    # partial mutual of the two, which falls off only as 1/d, would couple the loop to a current that
    # in truth returns beside its own strap. Loops couple to loops only.
    mutuals = {}
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            own = [p for p in pieces if p.lump == first]
            other = [p for p in pieces if p.lump == second]
            if closed(own) != closed(other):
                continue
            total = loop_mutual(own, other)
            if total != 0:
                mutuals[(first, second)] = total
    return lumps, mutuals


# Element networks

def excess_parts(lump):
    """Shunt pair carrying the 60 GHz excess, and the series inductance that remains."""
    excess = lump.r_60 - lump.r_dc
    if excess <= 0:
        raise LumpError(f"lump {lump.name}: 60 GHz resistance not above DC")
    rx = excess * 26 / 25
    lx = 5 * rx / OMEGA
    series = lump.inductance - rx * 5 / 26 / OMEGA
    if series <= 0:
        raise LumpError(f"lump {lump.name}: {lump.inductance:.3g} H is too small to carry the excess network")
    return rx, lx, series


def lump_lines(lump, first, second):
    rx, lx, series = excess_parts(lump)
    inner, outer = f"lump_{lump.name}_1", f"lump_{lump.name}_2"
    return [
        f"rlump_{lump.name}_dc {first} {inner} {lump.r_dc:.12g}",
        f"llump_{lump.name} {inner} {outer} {series:.12g}",
        f"rlump_{lump.name}_ex {outer} {second} {rx:.12g}",
        f"llump_{lump.name}_ex {outer} {second} {lx:.12g}",
    ]


def coupling(lumps, mutuals):
    """Coupling coefficients between the series inductors of each lump pair."""
    result = {}
    for (first, second), mutual in mutuals.items():
        k = mutual / math.sqrt(excess_parts(lumps[first])[2] * excess_parts(lumps[second])[2])
        if abs(k) >= 1:
            raise LumpError(f"lumps {first} and {second}: coupling {k:.3f} is not below 1")
        result[(first, second)] = k
    return result


# Netlist cards

def split_lines(text):
    return text.splitlines(keepends=True)


def cards(lines):
    """Index lists of each card's physical lines (first line and its continuations)."""
    result = []
    for index, line in enumerate(lines):
        stripped = line.lstrip()
        if stripped.startswith("+") and result:
            result[-1].append(index)
        elif stripped and not stripped.startswith("*"):
            result.append([index])
    return result


def card_tokens(lines, card):
    """Tokens of a card as (line index, start, end, text), without '+' marks and comments."""
    tokens = []
    for index in card:
        line = lines[index]
        begin = line.index("+") + 1 if index != card[0] else 0
        for match in re.finditer(r"\S+", line[begin:]):
            if match.group().startswith(("$", ";")):
                break
            tokens.append((index, begin + match.start(), begin + match.end(), match.group()))
    return tokens


def terminals(tokens):
    """Node tokens of a device card: those before its last positional token (model or value)."""
    positional = [t for t in tokens[1:] if "=" not in t[3]]
    return positional[:-1]


def size_matches(wanted, sizes):
    """A size such as l=24u against an instance's parameters, compared as numbers."""
    key, value = wanted.lower().split("=", 1)
    for size in sizes:
        name, given = size.split("=", 1)
        if name == key:
            return math.isclose(spice_value(given), spice_value(value), rel_tol=1e-6)
    return False


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+\d.eE]+)([fpnum]?)", text)
    if not match:
        raise LumpError(f"not a SPICE number: {text}")
    return float(match[1]) * scale.get(match[2], 1.0)


def natural_key(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def parse_netlist(text):
    lines = split_lines(text)
    all_cards = cards(lines)
    subckt = [c for c in all_cards if lines[c[0]].lstrip().lower().startswith(".subckt")]
    ends = [c for c in all_cards if lines[c[0]].lstrip().lower().startswith(".ends")]
    if len(subckt) != 1 or len(ends) != 1:
        raise LumpError("the extraction must hold exactly one .subckt and one .ends")
    if any("=" in token[3] for token in card_tokens(lines, subckt[0])):
        raise LumpError("the .subckt line has parameters")
    devices = {}
    for card in all_cards:
        if not subckt[0][0] < card[0] < ends[0][0]:
            continue
        tokens = card_tokens(lines, card)
        name = tokens[0][3].lower()
        if name.startswith("."):
            raise LumpError(f"unexpected {tokens[0][3]} inside the subcircuit")
        if name in devices:
            raise LumpError(f"instance {tokens[0][3]} appears twice")
        devices[name] = card
    return lines, subckt[0], ends[0], devices


def netlist_nodes(lines, subckt, devices):
    nodes = {t[3].lower() for t in card_tokens(lines, subckt)[2:] if "=" not in t[3]}
    for card in devices.values():
        nodes.update(t[3].lower() for t in terminals(card_tokens(lines, card)))
    return nodes


def replace_token(lines, card, position, node):
    """Put the terminal at a position of a card onto a node; returns the node it was on."""
    nodes = terminals(card_tokens(lines, card))
    if not 1 <= position <= len(nodes):
        raise LumpError(f"{card_tokens(lines, card)[0][3]} has no terminal {position}")
    index, start, end, old = nodes[position - 1]
    lines[index] = lines[index][:start] + node + lines[index][end:]
    return old


# Inserting and removing the lumps

def insert(text, lumps, couplings, moves=None, lump_nodes=None, ports=None):
    """Extraction with the named terminals moved and the lumps placed between."""
    moves = MOVES if moves is None else moves
    lump_nodes = LUMP_NODES if lump_nodes is None else lump_nodes
    ports = EXTRA_PORTS if ports is None else ports
    if BEGIN in text:
        raise LumpError("the extraction already holds lumps")
    lines, subckt, ends, devices = parse_netlist(text)
    if any(name.startswith(PREFIXES) for name in devices):
        raise LumpError("an extracted instance name starts with a lump prefix")
    existing = netlist_nodes(lines, subckt, devices)

    # check new nodes against the extraction
    new_nodes = {node for move in moves for node in move[5].values()} | set(ports)
    new_nodes |= {f"lump_{name}_{k}" for name in lump_nodes for k in (1, 2)}
    clash = sorted(node for node in new_nodes if node.lower() in existing)
    if clash:
        raise LumpError(f"new nodes already in the extraction: {' '.join(clash)}")
    known = existing | {node.lower() for node in new_nodes}
    for name, pair in lump_nodes.items():
        for node in pair:
            if node.lower() not in known:
                raise LumpError(f"lump {name}: node {node} is neither extracted nor new")
    used = {node.lower() for pair in lump_nodes.values() for node in pair}
    for node in {node for move in moves for node in move[5].values()} | set(ports):
        if node.lower() not in used:
            raise LumpError(f"new node {node} is on no lump")

    # find each group, rename it in order and move its terminals
    records = []
    taken = set()
    for model, nets, either_way, prefix, count, targets in moves:
        matched = []
        for name, card in devices.items():
            tokens = card_tokens(lines, card)
            positional = [t[3] for t in tokens[1:] if "=" not in t[3]]
            if model == CAPACITOR:
                if not name.startswith("c") or len(positional) != 3:
                    continue
            elif not positional or positional[-1].lower() != model.lower():
                continue
            nodes = [node.lower() for node in positional[:-1]]
            sizes = {t[3].lower() for t in tokens[1:] if "=" in t[3]}
            want = [net.lower() for net in nets if "=" not in net]
            if not all(size_matches(size, sizes) for size in nets if "=" in size):
                continue
            units = [int(t[3].split("=", 1)[1]) for t in tokens if t[3].lower().startswith("m=")] or [1]
            if nodes[:len(want)] == want:
                matched.append((name, False, units[0]))
            elif either_way and len(want) == 2 and nodes[:2] == want[::-1]:
                matched.append((name, True, units[0]))
        found = sum(item[2] for item in matched)
        if found != count:
            raise LumpError(f"{prefix}: {found} {model} on {' '.join(nets)}, not {count}")
        for index, (name, turned, _) in enumerate(sorted(matched, key=lambda item: natural_key(item[0])), 1):
            if name in taken:
                raise LumpError(f"{name} is in two groups")
            taken.add(name)
            new_name = prefix if len(matched) == 1 else f"{prefix}_{index}"
            if new_name[0].lower() != name[0]:
                raise LumpError(f"{prefix}: renaming {name} to {new_name} would change its element type")
            first = card_tokens(lines, devices[name])[0]
            original = first[3]
            for position, node in sorted(targets.items()):
                actual = (3 - position) if turned and position <= 2 else position
                old = replace_token(lines, devices[name], actual, node)
                records.append(f"* lumps move {original} {actual} {old} {node}")
            first = card_tokens(lines, devices[name])[0]
            lines[first[0]] = lines[first[0]][:first[1]] + new_name + lines[first[0]][first[2]:]
            records.append(f"* lumps rename {original} {new_name}")

    # append ports
    last = subckt[-1]
    body = lines[last].rstrip("\r\n")
    suffix = "".join(f" {port}" for port in ports)
    lines[last] = body + suffix + lines[last][len(body):]

    # place the lump block before .ends
    block = [BEGIN, f"* lumps ports{suffix}"] + records
    for name, (first, second) in lump_nodes.items():
        block += lump_lines(lumps[name], first, second)
    for (first, second), k in couplings.items():
        block.append(f"klump_{first}_{second} llump_{first} llump_{second} {k:.12g}")
    block.append(END)
    ending = re.search(r"\r?\n$", lines[ends[0]])
    newline = ending.group() if ending else "\n"
    lines[ends[0]:ends[0]] = [line + newline for line in block]
    return "".join(lines)


def strip(text):
    """The extraction back from a lumped netlist."""
    lines = split_lines(text)
    begin = [i for i, line in enumerate(lines) if line.rstrip("\r\n") == BEGIN]
    end = [i for i, line in enumerate(lines) if line.rstrip("\r\n") == END]
    if len(begin) != 1 or len(end) != 1 or end[0] < begin[0]:
        raise LumpError("no single lump block")
    block = [line.rstrip("\r\n") for line in lines[begin[0]:end[0] + 1]]
    del lines[begin[0]:end[0] + 1]
    stripped, subckt, _, devices = parse_netlist("".join(lines))

    # restore names and moved terminals
    renamed = {}
    for record in block:
        words = record.split()
        if words[:3] == ["*", "lumps", "rename"]:
            renamed[words[4].lower()] = words[3]
    for new_name, name in renamed.items():
        if new_name not in devices:
            raise LumpError(f"no instance {new_name} to rename back")
        card = devices.pop(new_name)
        first = card_tokens(stripped, card)[0]
        stripped[first[0]] = stripped[first[0]][:first[1]] + name + stripped[first[0]][first[2]:]
        devices[name.lower()] = card
    for record in block:
        words = record.split()
        if words[:3] == ["*", "lumps", "move"]:
            name, position, old, node = words[3], int(words[4]), words[5], words[6]
            was = replace_token(stripped, devices[name.lower()], position, old)
            if was != node:
                raise LumpError(f"{name} terminal {position} is on {was}, not {node}")

    # remove appended ports
    ports = [r for r in block if r.startswith("* lumps ports")]
    suffix = ports[0][len("* lumps ports"):] if ports else ""
    last = subckt[-1]
    body = stripped[last].rstrip("\r\n")
    if not body.endswith(suffix):
        raise LumpError("the .subckt line does not end with the appended ports")
    stripped[last] = body[:len(body) - len(suffix)] + stripped[last][len(body):]
    return "".join(stripped)


# Command line

def figures(lumps, couplings):
    lines = []
    for lump in lumps.values():
        lines.append(f"{lump.name}_r_dc_mohm = {lump.r_dc * 1e3:.5g}")
        lines.append(f"{lump.name}_r_60g_mohm = {lump.r_60 * 1e3:.5g}")
        lines.append(f"{lump.name}_l_ph = {lump.inductance * 1e12:.5g}")
    for (first, second), k in couplings.items():
        lines.append(f"k_{first}_{second} = {k:.5g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Insert the wiring lumps of the drawn core into its extraction.")
    parser.add_argument("gds")
    parser.add_argument("extracted")
    parser.add_argument("out")
    parser.add_argument("--cell", help="cell holding the lump tags (default: the only top cell)")
    parser.add_argument("--check-strip", action="store_true", help="also check that removing the lumps returns the extraction")
    args = parser.parse_args(argv)

    try:
        print(f"== Reading lump pieces from {args.gds}")
        pieces = read_pieces(args.gds, cell=args.cell)
        print(f"== {len(pieces)} pieces in {len(LUMP_NODES)} lumps")
        lumps, mutuals = lump_figures(pieces)
        couplings = coupling(lumps, mutuals)

        print(f"== Inserting lumps into {args.extracted}")
        extracted = Path(args.extracted).read_text()
        lumped = insert(extracted, lumps, couplings)
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(lumped)
        print(f"== Wrote {args.out}")
        for line in figures(lumps, couplings):
            print(line)

        if args.check_strip:
            if strip(Path(args.out).read_text()) != extracted:
                print("== Strip check failed: removing the lumps does not return the extraction", file=sys.stderr)
                return 1
            print("== Strip check passed")
    except (LumpError, OSError) as error:
        print(f"lumps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
