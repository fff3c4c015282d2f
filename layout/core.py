# gemshunt core layout

import os
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from kit import GROUND  # noqa: E402
from lumps import layer_height  # noqa: E402

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "metal2": (10, 0), "via1": (19, 0), "salblock": (28, 0), "via2": (29, 0), "metal3": (30, 0),
    "mim": (36, 0), "via3": (49, 0), "metal4": (50, 0), "resmark": (52, 0),
    "via4": (66, 0), "metal5": (67, 0), "extblock": (111, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "polyres": (128, 0), "vmim": (129, 0), "topvia2": (133, 0),
    "topmetal2": (134, 0),
    "metal1slit": (8, 24), "metal2slit": (10, 24), "metal3slit": (30, 24), "metal4slit": (50, 24),
    "metal5slit": (67, 24), "topmetal1slit": (126, 24),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
LUMP_LAYERS = dict(zip(METALS, ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]))

# Via rules between adjacent metals: name, size, array space, enclosure
VIAS = [("via1", 0.19, 0.29, 0.06), ("via2", 0.19, 0.29, 0.06), ("via3", 0.19, 0.29, 0.06),
        ("via4", 0.19, 0.29, 0.06), ("topvia1", 0.42, 0.42, 0.42), ("topvia2", 0.9, 1.06, 0.5)]

GRID = 0.005
KIT_GDS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box_rect(layer, box):
    x0, y0, x1, y1 = (snap(v) for v in box)
    return gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer])


def array_rects(layer, box, size, space, enclosure):
    """Cuts of one size filling box, centred, at least enclosure from its edges."""
    x0, y0, x1, y1 = box
    pitch = size + space
    nx = int((x1 - x0 - 2 * enclosure + space) / pitch + 1e-6)
    ny = int((y1 - y0 - 2 * enclosure + space) / pitch + 1e-6)
    if nx < 1 or ny < 1:
        raise ValueError(f"{layer} does not fit in {box}")
    left = snap((x0 + x1 - nx * pitch + space) / 2)
    bottom = snap((y0 + y1 - ny * pitch + space) / 2)
    return [box_rect(layer, (left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size))
            for i in range(nx) for j in range(ny)]


class Kit:
    """Device cells: the kit's fixed npn13G2, and rppd and cap_cmim drawn by layer."""

    def __init__(self, library):
        self.library = library
        kit = gdstk.read_gds(KIT_GDS)
        cells = {cell.name: cell for cell in kit.cells}
        self.npn = cells["npn13G2"]
        for cell in [self.npn, *self.npn.dependencies(True)]:
            library.add(cell)
        self.resistors = {}
        self.cmim = self.make_cmim(25.0)
        self.cmim_short = self.make_cmim(25.0, 24.0)
        self.cmim_in = self.make_cmim(*CIN)
        self.cmim_out = self.make_cmim(*COUT)

    def rppd(self, width, length):
        """rppd body from (0, 0) to (width, length), heads below and above, as the kit's PCell draws it."""
        key = (width, length)
        if key not in self.resistors:
            cell = self.library.new_cell(f"rppd_w{width:g}_l{length:g}".replace(".", "p"))
            shapes = [("poly", (0, -0.43, width, 0)), ("poly", (0, length, width, length + 0.43)),
                      ("cont", (0.07, -0.36, width - 0.07, -0.2)), ("cont", (0.07, length + 0.2, width - 0.07, length + 0.36)),
                      ("metal1", (0.02, -0.43, width - 0.02, -0.13)), ("metal1", (0.02, length + 0.13, width - 0.02, length + 0.43)),
                      ("psd", (-0.18, -0.61, width + 0.18, length + 0.61)), ("salblock", (-0.2, 0, width + 0.2, length)),
                      ("polyres", (0, 0, width, length)), ("resmark", (0, 0, width, length)),
                      ("extblock", (-0.18, -0.61, width + 0.18, 0)), ("extblock", (-0.2, 0, width + 0.2, length)),
                      ("extblock", (-0.18, length, width + 0.18, length + 0.61))]
            cell.add(*[box_rect(layer, box) for layer, box in shapes])
            self.resistors[key] = cell
        return self.resistors[key]

    def make_cmim(self, width, length=None):
        """cap_cmim of width x length um: MIM from (0, 0), Metal5 bottom plate, Vmim field, TopMetal1 top plate."""
        length = width if length is None else length
        name = (f"cmim_{width:g}" if length == width else f"cmim_{width:g}x{length:g}").replace(".", "p")
        for cell in self.library.cells:
            if cell.name == name:
                return cell
        cell = self.library.new_cell(name)
        cell.add(box_rect("mim", (0, 0, width, length)))
        cell.add(box_rect("metal5", (-0.6, -0.6, width + 0.6, length + 0.6)))
        columns, left = self.vmim_row(width)
        rows, bottom = self.vmim_row(length)
        cell.add(box_rect("topmetal1", (left - 0.42, bottom - 0.42, left + (columns - 1) * 1.26 + 0.84, bottom + (rows - 1) * 1.26 + 0.84)))
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * 1.26, bottom + j * 1.26
                cell.add(box_rect("vmim", (x, y, x + 0.42, y + 0.42)))
        return cell

    @staticmethod
    def vmim_row(side):
        count = int((side - 2 * 0.765 + 0.84) / 1.26 + 1e-6)
        offset = snap((side - (count * 1.26 - 0.84 + 2 * 0.765)) / 2)
        return count, 0.765 + offset


class Drawing:
    """The top cell and its wiring helpers."""

    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.kit = Kit(self.library)
        self.top = self.library.new_cell(name)
        self.lumps = []

    def place(self, cell, x, y):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def rect(self, layer, box, lump=None, share=None, over=None, return_line=None, stacked=(), spread=None):
        """One rectangle; lump is (NAME, AXIS) for the lumps script, share the fraction of it that counts, over the ground
        sheet's layer, return_line the coordinate across the axis of the line along which its current returns, or
        (centre, width, metal) of a return strip on another metal, stacked the other metals joined to it that carry
        current beside it at DC, and spread the width across the axis over which the joined ground beside it carries
        its current at DC."""
        shape = box_rect(layer, box)
        if lump:
            shape.set_gds_property(1, f"lump {lump[0]} {lump[1]}")
            if share is not None:
                shape.set_gds_property(2, f"share {share:g}")
            if over is not None:
                shape.set_gds_property(3, f"over {over}")
            if isinstance(return_line, tuple):
                centre, width, metal = return_line
                shape.set_gds_property(4, f"return {centre:g} {width:g} {LUMP_LAYERS[metal]}")
            elif return_line is not None:
                shape.set_gds_property(4, f"return {return_line:g}")
            if stacked:
                shape.set_gds_property(5, "with " + " ".join(LUMP_LAYERS[metal] for metal in stacked))
            if spread is not None:
                shape.set_gds_property(6, f"spread {spread:g}")
            self.lumps.append((lump[0], layer, shape.bounding_box()))
        self.top.add(shape)
        return shape

    def cuts(self, layer, box, size, space, enclosure):
        self.top.add(*array_rects(layer, box, size, space, enclosure))

    def stack(self, box, low, high, metal=True):
        """Metal on every layer from low to high over box, with full via arrays between."""
        first, last = METALS.index(low), METALS.index(high)
        for index in range(first, last + 1):
            if metal:
                self.rect(METALS[index], box)
            if index < last:
                name, size, space, enclosure = VIAS[index]
                self.cuts(name, box, size, space, enclosure)

    def pin(self, layer, box, name):
        """A port: pin shape and label on the metal's pin purpose."""
        number = LAYERS[layer][0]
        shape = box_rect(layer, box)
        shape.layer, shape.datatype = number, 2
        self.top.add(shape)
        x0, y0, x1, y1 = box
        self.top.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=2))

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.library.write_gds(path)


def npn_ring(drawing, x, y):
    """Contacts and Metal1 on the npn13G2 cell's substrate ring, which the kit leaves bare."""
    for box in [(-3.15, -3.13, 3.15, -2.63), (-3.15, 3.08, 3.15, 3.58), (-3.15, -2.63, -2.65, 3.08), (2.65, -2.63, 3.15, 3.08)]:
        shifted = (box[0] + x, box[1] + y, box[2] + x, box[3] + y)
        drawing.rect("metal1", shifted)
        drawing.cuts("cont", shifted, 0.16, 0.2, 0.08)


# Floorplan (um)
# AGB1 and AGC3 hang one tile pitch lower than the other arrays, which leaves a band under stage one's and stage
# three's rows for their emitter returns.
PITCH = 27.0
BAND = PITCH
ROW_Y = 424.0 + BAND
HEIGHT = ROW_Y + 13.0
ARRAY_TOP = ROW_Y - 22.0
STACK = 10.0
RING = 3.15
NECK = 30.0

# Arrays: name, left edge, columns, rows, pin, cell length (um), drop below ARRAY_TOP
# The AGC2 cells are 24 um long only so that the extraction can tell the two arrays on VCC apart.
ARRAYS = [("gb1", 2.0, 3, 8, "AGB1", 25.0, BAND), ("gc1", 84.0, 2, 12, "AGC1", 25.0, 0.0),
          ("gb2", 139.0, 2, 14, "AGB2", 25.0, 0.0), ("gc2", 194.0, 2, 14, "VCC", 24.0, 0.0),
          ("gb3", 249.0, 2, 14, "AGB3", 25.0, 0.0), ("gc3", 304.0, 2, 14, "VCC", 25.0, BAND)]
WIDTH = 358.0
BAND_BOTTOM = ARRAY_TOP - BAND - 1.0

# Height of a neck's root where the neck overhangs the next array's sheet (TopMetal1 space)
ROOT = 1.7

# Interstage room beyond the minimum, under the 60 um path limit
SLACK = 13.1

# Ground pin column on each RF edge, and the 1 um gap in each port plane's Metal1 above the arrays' top strip,
# which keeps every Metal1 region under 30 um one way (Slt.c)
COLUMN = 6.0
PLANE_GAP = (ARRAY_TOP + 3.6, ARRAY_TOP + 4.6)

# Input and output coupling capacitors (w x l um), tall across their paths so that the port grounds stay short;
# each keeps the area of a 25 um cap_cmim
CIN = (23.0, 27.2)
COUT = (19.0, 33.0)

# Stage one's base lead from its stack to the first emitter, which takes the room that the interstage paths leave
LEAD = 6.0

# De-Q rppd loads (width, length um): C1, B2, C2 and B3 to their arrays, C3 to AGC3's plate
RC1 = (2.0, 2.75)
RB2 = (2.0, 1.82)
RC2 = (1.0, 2.13)
RB3 = (1.0, 1.04)
RC3 = (3.0, 1.47)

# Span (y from ROW_Y) of an emitter bar that carries its row's current to a riser: 1 um from the base bus and 2.5 um
# from the collector bus, because each um nearer the collector bus adds 1.4 fF to stage three's collector
BAR = (-2.5, 1.0)

# TopMetal1 and TopMetal2 space (TM1.b, TM2.b)
TM1_SPACE = 1.65
TM2_SPACE = 2.0

# Emitter straps on TopMetal2 over the band's Metal1 (um): stage one's run along the band (y span) and the x where
# it lands beside RFIN's column; stage three's run along the band's bottom (y span), the x of its turn up beside
# RFOUT's column, the width of that up leg and the y where it lands
E1_RUN = (BAND_BOTTOM + 3.0, BAND_BOTTOM + 21.0)
E1_END = 20.0
E3_RUN = (BAND_BOTTOM + 2.0, BAND_BOTTOM + 7.0)
E3_TURN = 350.0
E3_UP = 6.0
E3_LAND = BAND_BOTTOM + 18.0

# Bottom of the input plane, 2 um above AGB1's tiles, so that its Metal1 stays under 30 um tall up to the gap beside
# the input capacitor (Slt.c)
INPUT_PLANE = BAND_BOTTOM + 2.0

# C3's load: its centre from the output capacitor's left edge, and the top of its upper head (um)
C3_LOAD = 4.6
C3_LOAD_TOP = ARRAY_TOP - 6.0

# Stage three's collector stack (width, height um), narrow along the output
C3_STACK = (6.0, 8.0)

# Coupling capacitors: the MIM's side and bottom edge, the width of its Metal5 bottom plate, and the spans (y) of
# the TopMetal2 feed to the top plate and of the Metal5 strap from the bottom plate
CAP = 25.0
CAP_Y = ROW_Y - 14
PLATE = CAP + 1.2
FEED = (ROW_Y + 2, ROW_Y + 10)
STRAP = (ROW_Y - 9.5, ROW_Y - 4)


def resistor(drawing, x, y, width, length, bottom, top):
    """An rppd with its body from (x, y); each head gets a pad stacked from Metal1 to the named metal. Returns both stack boxes."""
    drawing.place(drawing.kit.rppd(width, length), x, y)
    centre = x + width / 2
    boxes = []
    for metal, head, stack in [(bottom, (y - 3.43, y - 0.13), (y - 3.43, y - 1.23)),
                               (top, (y + length + 0.13, y + length + 3.43), (y + length + 1.23, y + length + 3.43))]:
        drawing.rect("metal1", (centre - 1.2, head[0], centre + 1.2, head[1]))
        box = (centre - 1.2, stack[0], centre + 1.2, stack[1])
        drawing.stack(box, "metal1", metal)
        boxes.append(box)
    return boxes


def bridge(drawing, box, vias):
    for metal in METALS[:4]:
        drawing.rect(metal, box)
    drawing.stack(vias, "metal1", "metal5", metal=False)


def cap_array(drawing, name, x, cols, rows, neck, pin, crossings=(), length=25.0, top=ARRAY_TOP):
    """cap_cmim tiles hanging from top on a Metal1 to Metal5 ground, top plates joined by one TopMetal1 sheet and a neck to the top edge.

    neck is the neck's span (x). crossings are the spans (y) where the neck runs over the row's Metal1 ground instead of Metal5."""
    cell = drawing.kit.cmim if length == 25.0 else drawing.kit.cmim_short
    bottom = top - PITCH * rows
    for c in range(cols):
        for r in range(rows):
            tx, ty = x + PITCH * c, top - PITCH * (r + 1)
            drawing.place(cell, tx + 1, ty + 1)
            for metal in METALS[:4]:
                drawing.rect(metal, (tx + 0.5, ty + 0.5, tx + 26.5, ty + 26.5))
            if c < cols - 1:
                bridge(drawing, (tx + 25.5, ty + 11.5, tx + 28.5, ty + 15.5), (tx + 26.05, ty + 11.5, tx + 27.95, ty + 15.5))
            if r < rows - 1:
                bridge(drawing, (tx + 11.5, ty - 1.5, tx + 15.5, ty + 1.5), (tx + 11.5, ty - 0.95, tx + 15.5, ty + 0.95))
    sheet = (x + 0.4, bottom + 0.4, x + PITCH * cols - 0.4, top - 0.4)
    drawing.rect("metal5", sheet)

    # Join the top plates
    drawing.rect("topmetal1", sheet, (name, "-y"), share=round(1 / 3, 3), over="Metal5")

    # Leave the sheet on a root over its own columns where the neck overhangs the next sheet
    left, right = neck
    start = sheet[3]
    if left < sheet[0] or right > sheet[2]:
        drawing.rect("topmetal1", (max(left, sheet[0]), start, min(right, sheet[2]), start + ROOT), (name, "-y"), over="Metal5")
        start += ROOT

    # Rise to the pin
    edges = [start] + [y for span in crossings for y in span] + [HEIGHT - 0.5]
    for index, (low, high) in enumerate(zip(edges, edges[1:])):
        if high > low:
            drawing.rect("topmetal1", (left, low, right, high), (name, "-y"), over="Metal1" if index % 2 else "Metal5")
    drawing.rect("topmetal1", (left, HEIGHT - 0.5, right, HEIGHT))
    centre = (left + right) / 2
    drawing.pin("topmetal1", (centre - 5, HEIGHT - 2, centre + 5, HEIGHT), pin)
    return sheet


def tile_rows(array):
    """Bottom edges (y) of an array's rows of tiles, from its entry in ARRAYS."""
    top = ARRAY_TOP - array[6]
    return {round(top - PITCH * (r + 1), 3) for r in range(array[3])}


def join_arrays(drawing, left, right):
    """Ground bridges across the gap between two neighbouring arrays, on every row they share."""
    gap = right[1]
    for ty in sorted(tile_rows(left) & tile_rows(right)):
        box = (gap - 2.0, ty + 11.5, gap + 1.0, ty + 15.5)
        bridge(drawing, box, (gap - 1.45, ty + 11.5, gap + 0.45, ty + 15.5))
        drawing.rect("metal5", box)


def tag_runs(drawing, name, axis, runs, stacked, spread):
    """Tag the ground plane under each run of a signal path, with the conductor above as its return strip.

    runs are (x0, x1, metal, (centre, width, conductor), (low, high)). Each piece is the band of the plane that the
    return current fills, as wide as the conductor and its height over the plane on each side, and as drawn (low to
    high) where the plane is narrower. stacked are the metals that carry the current beside it at DC, spread the
    width over which they carry it."""
    for x0, x1, metal, strip, (low, high) in runs:
        centre, width, above = strip
        reach = width / 2 + (layer_height(LUMP_LAYERS[above]) - layer_height(LUMP_LAYERS[metal])) * 1e6
        box = (x0, max(low, centre - reach), x1, min(high, centre + reach))
        others = [other for other in stacked if other != metal]
        drawing.rect(metal, box, (name, axis), return_line=strip, stacked=others, spread=spread)


def interstage_ground(drawing, name, rows, collector, cap_x, base, loads, clear, shared):
    """A ground plane under the path from one stage's collector stack to the next stage's base stack, and the lump along it.

    rows are the x where the two rows' Metal1 grounds end and begin, collector and base the (x, bus width) of the two
    node stacks, loads the boxes of the de-Q loads between them, clear the collector's Metal2 off the signal path and
    shared the height of the rows that the arrays below share. Metal1 runs from the arrays' top to the core's edge,
    joined to both rows and to the top tiles. Metal2 to Metal4 join it below the loads and under the TopMetal2 feed,
    but not under the coupling capacitor, where they would load the next base."""
    left, right = rows
    bottom, top = ARRAY_TOP - 1, HEIGHT - 0.5
    holes = [(x0 - 1, y0 - 1, x1 + 1, y1 + 1) for x0, y0, x1, y1 in loads]
    floor = min(hole[1] for hole in holes)

    # Lay Metal1 around the loads
    # Metal wider than 30 um both ways needs slits (Slt.c), so a 1 um gap runs from load to load instead.
    # Metal1 stays off the collector's drop and load strap, which would add to its capacitance and carry no signal.
    cuts = [gdstk.rectangle(hole[:2], hole[2:]) for hole in holes]
    cuts += [gdstk.rectangle((x0 - 0.5, y0 - 0.5), (x1 + 0.5, y1 + 0.5)) for x0, y0, x1, y1 in clear]
    cuts.append(gdstk.rectangle((holes[0][0], floor - 1), (holes[1][2], floor)))
    body = gdstk.rectangle((snap(left), snap(bottom)), (snap(right), snap(top)))
    drawing.top.add(*gdstk.boolean(body, cuts, "not", layer=LAYERS["metal1"][0], datatype=LAYERS["metal1"][1]))

    # Stack Metal1 to Metal4 along the arrays' top and under the feed
    drawing.stack((left, bottom, right, floor - 1), "metal1", "metal4")
    feed = (collector[0] + STACK + 1, max(hole[3] for hole in holes), cap_x - (PLATE - CAP) / 2 - 1, top)
    drawing.stack(feed, "metal1", "metal4", metal=False)
    for metal in METALS[1:3]:
        drawing.rect(metal, feed)

    # Tag the plane under each run of the signal
    spread = top - bottom + shared
    stack_y = ROW_Y + 3.5 + collector[1] / 2
    cap_y = CAP_Y + CAP / 2
    base_y = ROW_Y - 3.5 - base[1] / 2
    runs = [(collector[0], feed[0], "metal1", (stack_y, collector[1], "metal2"), (bottom, top)),
            (feed[0], feed[2], "metal4", (sum(FEED) / 2, FEED[1] - FEED[0], "topmetal2"), (feed[1], top)),
            (feed[2], cap_x + CAP / 2, "metal1", (cap_y, CAP, "topmetal1"), (floor, top)),
            (cap_x + CAP / 2, cap_x + CAP, "metal1", (cap_y, PLATE, "metal5"), (floor, top)),
            (cap_x + CAP, base[0], "metal1", (sum(STRAP) / 2, STRAP[1] - STRAP[0], "metal5"), (holes[1][3], top)),
            (base[0], base[0] + STACK, "metal1", (base_y, base[1], "metal2"), (bottom, top))]
    tag_runs(drawing, name, "x", runs, METALS[:4], spread)


def ground_column(drawing, span, signal, supply=None):
    """Ground pins on the core's edge below and above an RF pin, stacked from TopMetal2 onto a column of Metal1 to
    Metal4 from the band's bottom to the top edge, and the supply's ground pin on TopMetal1 below them. span is the
    column's x, signal the RF pin's y and supply the supply pin's y on TopMetal1."""
    x0, x1 = span
    lower = (x0, signal[0] - 7.0, x1, signal[0] - 2.0)
    upper = (x0, signal[1] + 2.0, x1, signal[1] + 7.0)
    drawing.stack((x0, BAND_BOTTOM, x1, HEIGHT - 0.5), "metal1", "metal4")
    for pin in (lower, upper):
        drawing.stack(pin, "metal4", "topmetal2")
        edge = (x0, pin[1], x0 + 2, pin[3]) if x0 == 0 else (x1 - 2, pin[1], x1, pin[3])
        drawing.pin("topmetal2", edge, GROUND)
    if supply is None:
        return

    # Stack the supply pin from the arrays' top, with every cut that its area holds
    # The supply current crosses this stack, and no TopVia2 is needed on a TopMetal1 pin.
    drawing.stack((x0, BAND_BOTTOM, x1, supply[1]), "metal4", "metal5")
    pin = (x0, supply[0], x1, supply[1])
    drawing.rect("topmetal1", pin)
    drawing.cuts("topvia1", pin, *VIAS[4][1:])
    drawing.pin("topmetal1", (x0, supply[0], x0 + 2, supply[1]) if x0 == 0 else (x1 - 2, supply[0], x1, supply[1]), GROUND)


def port_plane(drawing, span, gaps, strips, holes=(), clear=(), bottom=BAND_BOTTOM):
    """A ground plane under an RF port's path: Metal1 from bottom to the top edge over span (x), with Metal1 to Metal4
    over each box in strips.

    Metal1 is split by PLANE_GAP along each of gaps (x), beside the port's capacitor and never under it, because the
    plane is wider than 30 um both ways (Slt.c). It keeps 1 um from the holes of loads and 0.5 um from the clear boxes
    of the collector's drop."""
    cuts = [gdstk.rectangle((snap(x0 - 1), snap(y0 - 1)), (snap(x1 + 1), snap(y1 + 1))) for x0, y0, x1, y1 in holes]
    cuts += [gdstk.rectangle((snap(x0 - 0.5), snap(y0 - 0.5)), (snap(x1 + 0.5), snap(y1 + 0.5))) for x0, y0, x1, y1 in clear]
    cuts += [gdstk.rectangle((snap(x0), PLANE_GAP[0]), (snap(x1), PLANE_GAP[1])) for x0, x1 in gaps]
    body = gdstk.rectangle((snap(span[0]), snap(bottom)), (snap(span[1]), HEIGHT - 0.5))
    drawing.top.add(*gdstk.boolean(body, cuts, "not", layer=LAYERS["metal1"][0], datatype=LAYERS["metal1"][1]))
    for box in strips:
        drawing.stack(box, "metal1", "metal4")


def port_cap(drawing, cell, x, y, link, strap_to, strap):
    """An RF port's coupling capacitor, its MIM from (x, y): TopMetal2 over the whole top plate, joined to the node's
    TopMetal2 by the link box, and the bottom plate on a Metal5 strap over the span strap (y) to strap_to."""
    drawing.place(cell, x, y)
    polygon = next(p for p in cell.polygons if (p.layer, p.datatype) == LAYERS["topmetal1"])
    (x0, y0), (x1, y1) = polygon.bounding_box()
    plate = (x + x0, y + y0, x + x1, y + y1)
    drawing.rect("topmetal2", plate)
    drawing.cuts("topvia2", plate, *VIAS[5][1:])
    drawing.rect("topmetal2", link)
    (mx0, _), (mx1, _) = next(p for p in cell.polygons if (p.layer, p.datatype) == LAYERS["mim"]).bounding_box()
    edge = x + mx1 if strap_to > x else x + mx0
    drawing.rect("metal5", (min(edge, strap_to), strap[0], max(edge, strap_to), strap[1]))


def stage(drawing, tag, first, pitch, count, base_x, collector_x, base_bus, collector_bus, shielded=True,
          collector_stack=None, drop_to=ROW_Y - 8.5, riser=None):
    """A row of one-emitter npn13G2 at ROW_Y between its base stack (left) and collector stack (right).

    Both buses run on Metal3 over a Metal1 ground, under a Metal5 sheet that grounds the necks above. A row that
    is not shielded keeps Metal5 off its base bus.
    collector_stack is the collector stack's (width, height), by default STACK wide and as high as its bus, and
    drop_to the bottom of the collector's Metal2 drop to its load (None for no drop).
    riser gives the boxes (Metal3, Metal4 and Metal5, TopMetal1 and TopMetal2) of the emitters' own riser beside
    the row, for a row whose emitters return through a strap of their own. Their bar then carries them to the riser
    on Metal2 and Metal3, under the ground but joined to none of it. A row without a riser grounds its bar.
    Returns the row's ends, the span (y) where the necks above cross the opening, and the box of the collector's
    Metal2 drop to its load."""
    xs = [first + pitch * i for i in range(count)]
    last = xs[-1]
    base = (ROW_Y - 3.5 - base_bus, ROW_Y - 3.5)
    collector = (ROW_Y + 3.5, ROW_Y + 3.5 + collector_bus)
    for x in xs:
        drawing.place(drawing.kit.npn, x, ROW_Y)
        npn_ring(drawing, x, ROW_Y)
        if riser is None:
            for side in (-1, 1):
                drawing.cuts("via1", (x + side * 2.9 - 0.25, ROW_Y - 0.785, x + side * 2.9 + 0.25, ROW_Y + 0.77), 0.19, 0.29, 0.06)
        # Put single via rows on the thin base and collector strips, so their Metal2 ends 0.24 um from the emitter's
        # bar: both are wider than 0.39 um and face each other over 1.8 um (Mn.e).
        for dx in (-0.5, 0, 0.5):
            drawing.rect("via1", (x + dx - 0.095, ROW_Y - 1.235, x + dx + 0.095, ROW_Y - 1.045))
            drawing.rect("via1", (x + dx - 0.095, ROW_Y + 1.035, x + dx + 0.095, ROW_Y + 1.225))

        # Drop each strip onto its bus
        drawing.rect("metal2", (x - 0.9, base[1] - 1.9, x + 0.9, ROW_Y - 1.025))
        drawing.rect("metal2", (x - 0.9, ROW_Y + 1.01, x + 0.9, collector[0] + 1.9))
        drawing.cuts("via2", (x - 0.9, base[1] - 1.9, x + 0.9, base[1]), 0.19, 0.29, 0.06)
        drawing.cuts("via2", (x - 0.9, collector[0], x + 0.9, collector[0] + 1.9), 0.19, 0.29, 0.06)
    bar = (first - 3.6, ROW_Y - 0.785, last + 3.6, ROW_Y + 0.77)

    # Lay the Metal1 ground under both buses, clear of the stacks
    if shielded or riser is not None:
        drawing.rect("metal1", (base_x + STACK, ARRAY_TOP - 1, bar[2], ROW_Y - 2.63))
    else:
        drawing.rect("metal1", (base_x + STACK, ARRAY_TOP - 1, bar[0], ROW_Y - 2.63))
        drawing.rect("metal1", (bar[0], ARRAY_TOP - 1, bar[2], ROW_Y - 2.63), ("e" + tag, "-y"))
    drawing.rect("metal1", (first - RING, ROW_Y + 3.08, collector_x, HEIGHT - 0.5))

    # Collect the bases and rise to the pin
    drawing.stack((base_x, base[0], base_x + STACK, base[1]), "metal2", "topmetal2")
    drawing.rect("metal3", (base_x + STACK, base[0], first - 0.9, base[1]), ("wb" + tag, "-x"), over="Metal1")
    drawing.rect("metal3", (first - 0.9, base[0], last + 0.9, base[1]), ("wb" + tag, "-x"), share=0.333, over="Metal1")
    drawing.rect("topmetal2", (base_x, ROW_Y - 3.5, base_x + STACK, ROW_Y - 3.0))
    drawing.rect("topmetal2", (base_x, ROW_Y - 3.0, base_x + STACK, HEIGHT - 0.5), ("wb" + tag, "y"), over="Metal5")
    drawing.rect("topmetal2", (base_x, HEIGHT - 0.5, base_x + STACK, HEIGHT))
    drawing.pin("topmetal2", (base_x, HEIGHT - 2, base_x + STACK, HEIGHT), "B" + tag)

    # Collect the collectors into their stack and rise on TopMetal2 to the pin
    drawing.rect("metal3", (first - 0.9, collector[0], last + 0.9, collector[1]), ("wc" + tag, "x"), share=0.333, over="Metal1")
    drawing.rect("metal3", (last + 0.9, collector[0], collector_x, collector[1]), ("wc" + tag, "x"), over="Metal1")
    width, height = collector_stack or (STACK, collector_bus)
    drawing.stack((collector_x, collector[0], collector_x + width, collector[0] + height), "metal2", "topmetal2")
    middle = collector_x + width / 2
    drop = None
    if drop_to is not None:
        drop = (middle - 2, drop_to, middle + 2, collector[0])
        drawing.rect("metal2", drop)
    drawing.rect("topmetal2", (collector_x, collector[1], collector_x + STACK, HEIGHT))
    drawing.pin("topmetal2", (collector_x, HEIGHT - 2, collector_x + STACK, HEIGHT), "C" + tag)
    if riser is not None:
        crossings = emitter_bar(drawing, tag, xs, bar, base, collector, base_x, shielded, riser)
        return first - RING, last + RING, crossings, drop

    # Tie the emitters to a Metal5 band over the bar
    drawing.rect("metal2", bar)
    drawing.rect("metal3", bar)
    drawing.stack(bar, "metal2", "metal5", metal=False)
    drawing.rect("metal4", bar)
    drawing.rect("metal5", (bar[0], ROW_Y - 2.63, bar[2], bar[3]))

    # Ground the base riser from above on Metal5
    # Keep a gap over the bar, bridged at points, so that no Metal5 region grows past 30 um both ways. The gap is
    # 0.6 um, the space beside a sheet wider than 10 um over a run of more than 10 um (Mn.f).
    over = bar[3] + 0.6
    drawing.rect("metal5", (bar[0], over, bar[2], HEIGHT - 0.5))
    drawing.rect("metal5", (base_x, ROW_Y - 3.0, bar[0] + 0.5, HEIGHT - 0.5))
    for x in range(int(bar[0]) + 2, int(bar[2]) - 3, 20):
        drawing.rect("metal5", (x, bar[3] - 0.2, x + 3, over + 0.2))
    if shielded:
        drawing.rect("metal5", (bar[0], ARRAY_TOP - 1, bar[2], ROW_Y - 2.63), ("e" + tag, "-y"), over="Metal1")
        return first - RING, last + RING, [], drop

    # Keep Metal5 below the base bus for the necks; the emitters return on the Metal1 ground
    # The bar reaches that ground only through the via1 columns on the rings, 6 for each device.
    # Close the gap over the bar: with no sheet under the base bus, this row's Metal5 is under 30 um tall.
    drawing.rect("metal5", (bar[0], ARRAY_TOP - 1, bar[2], base[0] - 1.0))
    drawing.rect("metal5", (bar[0], bar[3], bar[2], over))
    return first - RING, last + RING, [(base[0] - 1.0, ROW_Y - 2.63)], drop


def emitter_bar(drawing, tag, xs, bar, base, collector, base_x, shielded, riser):
    """A row's emitters on a bar of their own from the devices to their riser, and the row's Metal5 ground over it.
    Returns the spans (y) where the necks above run over the row's Metal1 ground."""
    lower, middle, upper = riser
    left = middle[2] < bar[2]
    strip = (ROW_Y + BAR[0], ROW_Y + BAR[1])

    # Widen the emitters' Metal2 between the devices, 0.7 um from the strip drops
    drawing.rect("metal2", bar)
    edges = [bar[0]] + [x for centre in xs for x in (centre - 1.6, centre + 1.6)] + [bar[2]]
    for x0, x1 in zip(edges[::2], edges[1::2]):
        drawing.rect("metal2", (x0, strip[0], x1, strip[1]))
        drawing.cuts("via2", (x0, strip[0], x1, strip[1]), 0.19, 0.29, 0.06)
    for centre in xs:
        drawing.cuts("via2", (centre - 1.05, bar[1], centre + 1.05, bar[3]), 0.19, 0.29, 0.06)

    # Carry the emitter current on Metal3 to the riser
    # The devices feed the bar along its length, so that span counts a third, as the buses do.
    if left:
        drawing.rect("metal3", (lower[0], strip[0], middle[2], strip[1]))
        drawing.rect("metal3", (middle[2], strip[0], bar[2], strip[1]), ("e" + tag, "-x"), share=0.333,
                     over="Metal1", stacked=["metal2"])
    else:
        drawing.rect("metal3", (bar[0], strip[0], bar[2], strip[1]), ("e" + tag, "x"), share=0.333,
                     over="Metal1", stacked=["metal2"])
        drawing.rect("metal3", (bar[2], strip[0], middle[0], strip[1]), ("e" + tag, "x"), over="Metal1",
                     stacked=["metal2"])

    # Rise to TopMetal2 with every cut that the riser holds
    drawing.rect("metal3", lower)
    for metal in ("metal4", "metal5"):
        drawing.rect(metal, middle)
    for metal in ("topmetal1", "topmetal2"):
        drawing.rect(metal, upper)
    overlap = (max(lower[0], middle[0]), max(lower[1], middle[1]), min(lower[2], middle[2]), min(lower[3], middle[3]))
    drawing.cuts("via3", overlap, *VIAS[2][1:])
    drawing.cuts("via4", middle, *VIAS[3][1:])
    overlap = (max(middle[0], upper[0]), max(middle[1], upper[1]), min(middle[2], upper[2]), min(middle[3], upper[3]))
    drawing.cuts("topvia1", overlap, *VIAS[4][1:])
    drawing.cuts("topvia2", upper, *VIAS[5][1:])

    # Ground the necks from Metal5 over the row, clear of the riser
    # A shielded row's Metal5 splits along the gap between its necks, because it is wider than 30 um both ways.
    start = middle[2] + 0.6 if left else bar[0]
    end = bar[2] if left else min(bar[2], middle[0] - 0.6)
    if shielded:
        centre = (bar[0] + bar[2]) / 2
        drawing.rect("metal5", (start, ARRAY_TOP - 1, centre - 0.5, HEIGHT - 0.5))
        drawing.rect("metal5", (centre + 0.5, ARRAY_TOP - 1, end, HEIGHT - 0.5))
        drawing.rect("metal5", (base_x, ROW_Y - 3.0, bar[0] + 0.5, HEIGHT - 0.5))
        return []
    drawing.rect("metal5", (start, ARRAY_TOP - 1, end, base[0] - 1.0))
    drawing.rect("metal5", (start, ROW_Y - 2.63, end, HEIGHT - 0.5))

    # Join the Metal5 over the row to the Metal5 below the base bus beyond the bus's far end
    # A stack onto the Metal1 above the collector bus would add 5 fF to the collector.
    drawing.rect("metal5", (xs[-1] + 1.4, base[0] - 1.0, end, ROW_Y - 2.63))

    # Ground the Metal5 over the base riser through a stack onto the Metal1 ground
    drawing.rect("metal5", (base_x, ROW_Y - 3.0, base_x + STACK, HEIGHT - 0.5))
    drawing.stack((base_x + 0.5, ROW_Y - 2.5, base_x + STACK - 0.5, HEIGHT - 0.7), "metal1", "metal5")
    return [(base[0] - 1.0, ROW_Y - 2.63)]


def coupling_cap(drawing, x, top_from, bottom_to, strap=STRAP):
    """A 25 um cap_cmim in the row: top plate fed on TopMetal2 from top_from, bottom plate on Metal5 to bottom_to over the strap span (y)."""
    drawing.place(drawing.kit.cmim, x, CAP_Y)
    drawing.rect("topmetal2", (min(top_from, x + 2.5), FEED[0], max(top_from, x + 22.5), FEED[1]))
    drawing.cuts("topvia2", (x + 3, FEED[0] + 0.5, x + 22, FEED[1] - 0.5), 0.9, 1.06, 0.0)
    edge = x + 25 if bottom_to > x else x
    drawing.rect("metal5", (min(edge, bottom_to), strap[0], max(edge, bottom_to), strap[1]))


def load(drawing, centre, width, length, node_x, landing=None):
    """A de-Q rppd beside a node stack: top head on Metal2 to the node, bottom head on TopMetal1 down into the array below.
    Returns the box of its heads and body, and that of its Metal2 strap to the node.

    landing moves the drop to another x, for a load that sits over the wrong array."""
    bottom, top = resistor(drawing, centre - width / 2, ROW_Y - 10, width, length, "topmetal1", "metal2")
    strap = (min(node_x, top[0]), top[1], max(node_x, top[2]), top[3])
    drawing.rect("metal2", strap)
    footprint = (bottom[0], ROW_Y - 13.43, bottom[2], top[3])
    if landing is None:
        drawing.rect("topmetal1", (bottom[0], ARRAY_TOP - 1.5, bottom[2], bottom[3]))
        return footprint, strap
    drawing.rect("topmetal1", (bottom[0], ROW_Y - 19.5, bottom[2], bottom[3]))
    drawing.rect("topmetal1", (landing, ROW_Y - 19.5, bottom[2], ROW_Y - 17))
    drawing.rect("topmetal1", (landing, ARRAY_TOP - 1.5, landing + 2.4, ROW_Y - 17))
    return footprint, strap


def band_load(drawing, centre, plate, sheet_top):
    """C3's de-Q rppd in the band under the output capacitor: its top head stacked to TopMetal2 and joined from below
    to the capacitor's top plate (MIM from plate, y), its bottom head on TopMetal1 down onto AGC3's sheet. Returns the
    box of its heads and body."""
    width, length = RC3
    y = C3_LOAD_TOP - length - 3.43
    bottom, top = resistor(drawing, centre - width / 2, y, width, length, "topmetal1", "topmetal2")
    drawing.rect("topmetal2", (top[0], top[1], top[2], plate + 2.0))
    drawing.rect("topmetal1", (bottom[0], sheet_top - 1.0, bottom[2], bottom[3]))
    return bottom[0], y - 3.43, bottom[2], top[3]


def emitter_strap(drawing, name, legs, landing):
    """A row's emitter return: TopMetal2 legs (box, axis), each tagged as a microstrip over the band's Metal1, and a
    ground landing at the far end, given from TopMetal2 down as (metal, box), with every cut that each pair of
    neighbouring layers holds where they overlap."""
    for box, axis in legs:
        drawing.rect("topmetal2", box, (name, axis), over="Metal1")
    for metal, box in landing:
        drawing.rect(metal, box)
    for (_, above), (metal, below) in zip(landing, landing[1:]):
        cut = VIAS[METALS.index(metal)]
        overlap = (max(above[0], below[0]), max(above[1], below[1]), min(above[2], below[2]), min(above[3], below[3]))
        drawing.cuts(cut[0], overlap, *cut[1:])


# Sense units, top row first: S and s Rsense (s turned over), H half-LSB piece, D dummy, 1 to 9 the Rref chain in series order
SENSE_ROWS = ["HHHs12HH3",
              "H65HDHS4H",
              "7HHS89HHH"]
SENSE_ORIGIN = (28.0, 82.0 + BAND)
UNIT = (4.0, 3.6)
UNIT_PITCH = (6.0, 11.0)

# Nets at each unit's (top, bottom) head, and the plate metal of each shared net
HEADS = {"S": ("vcc", "rsense"), "s": ("rsense", "vcc"), "H": ("top", "vrefd"), "D": ("vcc", "vcc"),
         "1": ("vcc", "n1"), "2": ("n2", "n1"), "3": ("n2", "n3"), "4": ("n3", "n4"), "5": ("n5", "n4"),
         "6": ("n5", "n6"), "7": ("n6", "n7"), "8": ("n8", "n7"), "9": ("n8", "top")}
PLATES = {"vcc": "metal3", "top": "metal4", "vrefd": "metal5", "rsense": "topmetal1"}

# Rsense heads reach further into the channels where no chain strap passes, for more vias in their stacks
REACH = {(3, 2, 1): 4.13, (3, 2, -1): 4.7, (6, 1, 1): 4.7, (6, 1, -1): 3.3, (3, 0, -1): 4.0}

# Chain straps on Metal1, no vias: (channel, bottom, top) above the base of the row under the channel
BANDS = {"n1": (2, 7.0, 9.0), "n2": (3, 5.6, 7.6), "n3": (2, 6.0, 9.0), "n4": (1, 5.6, 7.1),
         "n5": (2, 5.6, 7.6), "n6": (1, 5.6, 9.0), "n7": (0, 5.0, 6.5), "n8": (1, 3.73, 5.1)}


def sense_block(drawing):
    """The 27 sense units, common-centroid, with one plate metal per shared net over the block and Metal1 chain straps."""
    bx, by = SENSE_ORIGIN
    width, length = UNIT
    heads = []
    for row, text in enumerate(reversed(SENSE_ROWS)):
        for col, kind in enumerate(text):
            x, y = bx + UNIT_PITCH[0] * col, by + UNIT_PITCH[1] * row
            drawing.place(drawing.kit.rppd(width, length), x, y)
            top, bottom = HEADS[kind]
            heads += [(top, x, y + length, 1, (col, row, 1)), (bottom, x, y, -1, (col, row, -1))]

    # Stack plate heads up to their plates
    holes = {metal: [] for metal in PLATES.values()}
    for net, x, edge, side, key in heads:
        if net not in PLATES:
            continue
        reach = REACH.get(key, 1.53)
        pad = (x + 0.02, edge + 0.13, x + width - 0.02, edge + reach) if side > 0 else (x + 0.02, edge - reach, x + width - 0.02, edge - 0.13)
        drawing.stack(pad, "metal1", PLATES[net])
        grown = (pad[0] - 0.5, pad[1] - 0.5, pad[2] + 0.5, pad[3] + 0.5)
        for metal in METALS[2:METALS.index(PLATES[net])]:
            holes[metal].append(gdstk.rectangle(grown[:2], grown[2:]))

    # Strap chain heads on Metal1
    spans = {}
    for net, x, edge, side, key in heads:
        if net in PLATES:
            continue
        channel, low, high = BANDS[net]
        base = by + UNIT_PITCH[1] * (channel - 1)
        head = edge + 0.43 * side
        drawing.rect("metal1", (x + 0.02, min(head, base + low), x + width - 0.02, max(head, base + high)))
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        channel, low, high = BANDS[net]
        base = by + UNIT_PITCH[1] * (channel - 1)
        drawing.rect("metal1", (min(xs) + 0.02, base + low, max(xs) + width - 0.02, base + high))

    # Cut the plates open where deeper nets pass
    plate = (bx - 1, by - 1.8, bx + UNIT_PITCH[0] * 8 + width + 1, by + UNIT_PITCH[1] * 2 + length + 1.8)
    for metal in PLATES.values():
        body = gdstk.rectangle(plate[:2], plate[2:])
        shapes = gdstk.boolean(body, holes[metal], "not", layer=LAYERS[metal][0], datatype=LAYERS[metal][1]) if holes[metal] else [box_rect(metal, plate)]
        drawing.top.add(*shapes)
    return plate


def build():
    d = Drawing("gemshunt_core")

    # Place the row from RFIN to RFOUT
    cin = COLUMN + 2.0
    b1 = cin + CIN[0] + 3.0
    first = b1 + STACK + 1.7 + RING + LEAD
    c1 = first + 7 * 8.2 + RING + 1.7
    riser1 = ((b1 + STACK + 0.6, ROW_Y - 3.0, first - 1.4, HEIGHT - 1.0),
              (b1 + STACK + 0.6, ROW_Y - 3.0, first - 0.8, HEIGHT - 1.0),
              (b1 + STACK + TM2_SPACE, ROW_Y - 3.0, first - 0.8, HEIGHT - 1.0))
    q1 = stage(d, "1", first, 8.2, 8, b1, c1, 8.0, 6.0, shielded=False, riser=riser1)
    cc2 = c1 + 16.3 + SLACK
    b2 = cc2 + 27.4 + 2.9
    first = b2 + STACK + 1.7 + RING
    c2 = first + 23.7 + RING + 1.7
    q2 = stage(d, "2", first, 23.7, 2, b2, c2, 4.0, 4.0)
    cc3 = c2 + 16.3 + SLACK
    b3 = cc3 + 27.4 + 2.9
    first = b3 + STACK + 1.7 + RING
    c3 = first + 2 * 11.85 + RING + 1.7
    # Stage three's emitters rise between the row and the collector stack, 5 um below the stack to keep its
    # capacitance down
    edge = first + 2 * 11.85 + RING
    riser3 = tuple((x0, ROW_Y - 15.0, c3 + C3_STACK[0] + 0.2, ROW_Y - 0.5) for x0 in (edge + 1.1, edge + 1.1, edge + TM1_SPACE))
    q3 = stage(d, "3", first, 11.85, 3, b3, c3, 4.0, 4.0, collector_stack=C3_STACK, drop_to=None, riser=riser3)
    cout = c3 + C3_STACK[0] + 1.6
    print(f"  row: B1 {b1:g} C1 {c1:g} B2 {b2:g} C2 {c2:g} B3 {b3:g} C3 {c3:g}, cout ends {cout + COUT[0]:g}")
    if cout + COUT[0] > WIDTH - COLUMN - 2.0:
        raise SystemExit("the output capacitor reaches into RFOUT's ground pins (TM2.b)")

    # Place the port capacitors and the RF pins on their bottom plates' straps
    # Each RF pin leaves room for a ground pin on either side of it (TM2.a, TM2.b).
    top = HEIGHT - 1.0
    rfin = (ROW_Y - 2, ROW_Y + 6)
    centre = top - COUT[1] / 2
    rfout = (centre - 4, centre + 4)
    cin_y = ROW_Y + 7.0 - CIN[1]
    port_cap(d, d.kit.cmim_in, cin, cin_y, (cin + CIN[0] - 1, FEED[0], b1 + 1, FEED[1]), 0.0, rfin)
    link = (c3 + C3_STACK[0] - 1, ROW_Y + 3.5, cout + 1, ROW_Y + 3.5 + C3_STACK[1])
    port_cap(d, d.kit.cmim_out, cout, top - COUT[1], link, WIDTH, rfout)
    coupling_cap(d, cc2, c1 + 5, b2 + 1)
    coupling_cap(d, cc3, c2 + 5, b3 + 1)
    d.stack((0, rfin[0], 4, rfin[1]), "metal5", "topmetal2")
    d.pin("topmetal2", (0, rfin[0], 2, rfin[1]), "RFIN")
    d.stack((WIDTH - 4, rfout[0], WIDTH, rfout[1]), "metal5", "topmetal2")
    d.pin("topmetal2", (WIDTH - 2, rfout[0], WIDTH, rfout[1]), "RFOUT")

    # Hang the arrays under the row, the stage-one necks side by side over stage one
    # Stages two and three carry the necks of their base and collector arrays side by side, split by the TopMetal1 space.
    necks = {"gb1": (riser1[2][2] + TM1_SPACE, q1[0] + NECK), "gc1": (q1[1] - NECK, q1[1])}
    for tag, row in (("2", q2), ("3", q3)):
        middle = (row[0] + row[1]) / 2
        necks["gb" + tag] = (row[0], middle - 0.82)
        necks["gc" + tag] = (middle + 0.82, row[1])
    crossings = {"gb1": q1[2], "gc1": q1[2], "gb2": q2[2], "gc2": q2[2], "gb3": q3[2], "gc3": q3[2]}
    sheets = {}
    for name, x, cols, rows, pin, length, drop in ARRAYS:
        sheets[name] = cap_array(d, name, x, cols, rows, necks[name], pin, crossings[name], length, ARRAY_TOP - drop)
    for left, right in zip(ARRAYS, ARRAYS[1:]):
        join_arrays(d, left, right)

    # Place the de-Q loads beside their nodes, each dropping onto its own array's sheet
    rc1, strap1 = load(d, c1 + STACK + 2.9, *RC1, c1 + 5)
    rb2, _ = load(d, cc2 + 27.4, *RB2, b2 + 5)
    rc2, strap2 = load(d, c2 + STACK + 2.9, *RC2, c2 + 5)
    rb3, _ = load(d, cc3 + 27.4, *RB3, b3 + 5)

    # Hang C3's load in the band from the output capacitor's top plate onto AGC3's sheet
    # Its drop crosses under stage three's emitter strap, which runs along the band's bottom.
    rc3 = band_load(d, cout + C3_LOAD, top - COUT[1], sheets["gc3"][3])

    # Ground each RF port from its pins to its stage under its own path
    # RFIN's column also carries the supply's ground pin, below the lower ground pin.
    # The supply pin keeps its size and the TopMetal1 space from stage one's emitter landing below it (TM1.b).
    vss_pin = (ARRAY_TOP + 1.3, rfin[0] - 9)
    ground_column(d, (0, COLUMN), rfin, vss_pin)
    ground_column(d, (WIDTH - COLUMN, WIDTH), rfout)

    # Lay the input plane from the band's top, clear of AGB1's tiles, so that it stays under 30 um tall up to the gap
    # beside the input capacitor (Slt.c); the band's Metal1 runs on under stage one's riser to the row
    plate = (cin - 0.6, cin + CIN[0] + 0.6)
    port_plane(d, (0, q1[0]), [(COLUMN, plate[0]), (plate[1], b1 + STACK)], [], bottom=INPUT_PLANE)
    d.rect("metal1", (q1[0], INPUT_PLANE, riser1[1][2] + 0.6, ARRAY_TOP - 0.5))

    # Lay the output plane down to AGC3's top tiles, with Metal1 to Metal3 under the output capacitor
    # This loads RFOUT with about 8 fF more and takes a third off the capacitor's share of vssout. RFIN keeps
    # Metal1 alone, because capacitance there costs S11.
    # The stack reaches 4.5 um below the capacitor, past the band of the plane that its return fills.
    plate = (cout - 0.6, cout + COUT[0] + 0.6)
    under = top - COUT[1] - 4.5
    port_plane(d, (q3[1], WIDTH), [(plate[1], WIDTH - COLUMN)],
               [(q3[1], BAND_BOTTOM, plate[0] - 0.5, BAND_BOTTOM + 2),
                (plate[1] + 0.6, BAND_BOTTOM, WIDTH - COLUMN, HEIGHT - 0.5)], holes=[rc3])
    d.stack((plate[0], under, plate[1], HEIGHT - 0.5), "metal1", "metal3")

    # Ground the lowered necks over the band from Metal5, joined to their arrays' sheets and to the rows
    d.rect("metal5", (necks["gb1"][0] - 1.0, BAND_BOTTOM, sheets["gb1"][2], ARRAY_TOP - 0.5))
    d.rect("metal5", ((q3[0] + q3[1]) / 2 + 0.5, BAND_BOTTOM, q3[1] + 0.45, ARRAY_TOP - 0.5))

    # Join RFIN's column to AGB1's Metal5 sheet down the array's left edge, so that every row of AGB1 carries DC
    d.rect("metal5", (0, sheets["gb1"][1], COLUMN, vss_pin[1]))

    # Return stage one's emitters from the riser in its base lead, down and along the band to RFIN's column
    lead = riser1[2]
    run = (E1_END, E1_RUN[0], lead[2], E1_RUN[1])
    # The landing reaches the column's Metal5, which carries the supply pin's stack, so it adds no cuts of its own there.
    pad = (1.0, run[1], run[0], run[3])
    emitter_strap(d, "e1", [((lead[0], run[3], lead[2], lead[1]), "-y"), (run, "-x")],
                  [("topmetal2", pad), ("topmetal1", pad), ("metal5", (0.0, run[1], run[0], run[3]))])

    # Return stage three's emitters from the riser beside its collector stack, down beside AGC3's neck, along the
    # band's bottom under C3's load and up to a landing beside RFOUT's column
    rise = riser3[2]
    run = (rise[0], E3_RUN[0], E3_TURN, E3_RUN[1])
    up = (E3_TURN - E3_UP, run[3], E3_TURN, E3_LAND)
    # The landing's upper layers reach over RFOUT's column, and its lower ones stop clear of the column's own cuts.
    pad = (up[0], up[3], WIDTH - 0.5, ARRAY_TOP - 1.5)
    foot = (up[0], up[3], plate[1] - 0.5, under)
    emitter_strap(d, "e3", [((rise[0], run[3], rise[2], rise[1]), "-y"), (run, "x"), (up, "y")],
                  [(metal, pad) for metal in ("topmetal2", "topmetal1", "metal5", "metal4")]
                  + [(metal, foot) for metal in ("metal3", "metal2", "metal1")])

    # Tag each port's ground along the runs of its signal, from its pins to its stage's row
    # The return under a capacitor reaches below the capacitor's plate by its height over the plane.
    # At DC the current spreads over the plane and every row of the array below it.
    band = (INPUT_PLANE, HEIGHT - 0.5)
    spread = {"gb1": band[1] - band[0] + sheets["gb1"][3] - sheets["gb1"][1],
              "gc3": HEIGHT - 0.5 - BAND_BOTTOM + sheets["gc3"][3] - sheets["gc3"][1]}
    middle = cin_y + CIN[1] / 2
    tag_runs(d, "vssin", "x", [
        (0, cin - 0.6, "metal4", (sum(rfin) / 2, rfin[1] - rfin[0], "metal5"), band),
        (cin - 0.6, cin + CIN[0] / 2, "metal1", (middle, CIN[1] + 1.2, "metal5"), band),
        (cin + CIN[0] / 2, cin + CIN[0] + 0.6, "metal1", (middle, CIN[1], "topmetal1"), band),
        (cin + CIN[0] + 0.6, b1, "metal1", (sum(FEED) / 2, FEED[1] - FEED[0], "topmetal2"), band),
        (b1, b1 + STACK, "metal1", (ROW_Y - 7.5, 8.0, "metal2"), band)], METALS[:4], spread["gb1"])
    middle = top - COUT[1] / 2
    band = (BAND_BOTTOM, HEIGHT - 0.5)
    tiles = (under, HEIGHT - 0.5)
    tag_runs(d, "vssout", "-x", [
        (c3, c3 + C3_STACK[0], "metal1", ((link[1] + link[3]) / 2, C3_STACK[1], "metal2"), band),
        (c3 + C3_STACK[0], plate[0], "metal1", ((link[1] + link[3]) / 2, link[3] - link[1], "topmetal2"), band),
        (plate[0], cout + COUT[0] / 2, "metal3", (middle, COUT[1], "topmetal1"), tiles),
        (cout + COUT[0] / 2, plate[1], "metal3", (middle, COUT[1] + 1.2, "metal5"), tiles),
        (plate[1], WIDTH, "metal4", (sum(rfout) / 2, rfout[1] - rfout[0], "metal5"), band)], METALS[:4], spread["gc3"])

    # Tag the supply pin's stack across RFIN's column, a plain strap with no return drawn
    d.rect("topmetal1", (0, vss_pin[0], COLUMN, vss_pin[1]), ("vss", "x"), stacked=METALS[:5])

    # Ground each interstage path from below, joining the two rows
    # At DC the plane carries the current between the stages together with every row that the arrays below share.
    shared = {name: sheets[name][3] - sheets[name][1] for name in sheets}
    interstage_ground(d, "s12", (q1[1], q2[0]), (c1, 6.0), cc2, (b2, 4.0), (rc1, rb2), (q1[3], strap1),
                      min(shared["gc1"], shared["gb2"]))
    interstage_ground(d, "s23", (q2[1], q3[0]), (c2, 4.0), cc3, (b3, 4.0), (rc2, rb3), (q2[3], strap2),
                      min(shared["gc2"], shared["gb3"]))

    # Place the base feeds below their arrays
    bottom, top = resistor(d, 8.0, sheets["gb1"][1] - 14.0, 1.0, 3.6, "topmetal1", "topmetal1")
    d.rect("topmetal1", (top[0], top[1], top[2], sheets["gb1"][1] + 1))
    d.rect("topmetal1", (bottom[0], 0, bottom[2], bottom[3]))
    d.pin("topmetal1", (bottom[0], 0, bottom[2], 2), "VB1")
    feeds = []
    for x, y, length, name in [(160.0, 11.0, 9.0, "gb2"), (270.0, 14.0, 6.0, "gb3")]:
        bottom, top = resistor(d, x, y, 1.0, length, "topmetal1", "topmetal1")
        d.rect("topmetal1", (top[0], top[1], top[2], sheets[name][1] + 1))
        d.rect("topmetal1", (bottom[0], 0, bottom[2], bottom[3]))
        feeds.append(bottom)
    d.rect("topmetal1", (feeds[0][0], 0, feeds[1][2], 2))
    d.pin("topmetal1", (210, 0, 220, 2), "VB23")

    # Place the sense block beside the AGC1 array, with its strap, Kelvin tap and VREFD
    plate = sense_block(d)
    bx, by = SENSE_ORIGIN
    d.rect("topmetal1", (plate[2], by, sheets["gc1"][0], by + 24), ("sense", "x"))
    d.rect("topmetal1", (bx + 24, 0, bx + 26, plate[1] + 1), ("tap", "-y"))
    d.pin("topmetal1", (bx + 24, 0, bx + 26, 2), "AGC1")
    d.rect("metal5", (bx + 37, 0, bx + 40, plate[1] + 1))
    d.pin("metal5", (bx + 37, 0, bx + 40, 2), "VREFD")

    # Feed the sense tops from the bottom VCC pin
    supply = (14, 24)
    d.rect("topmetal2", (supply[0], 0, supply[1], 11))
    d.pin("topmetal2", (supply[0], 0, supply[1], 2), "VCC")
    d.rect("topmetal2", (14, 11, 24, by + 2), ("vsense", "y"))
    d.stack((14, by + 2, 24, by + 22), "metal3", "topmetal2")
    d.rect("metal3", (24, by + 2, plate[0], by + 22), ("vsense", "x"))

    # Branch the collector arrays' supply from the star at the bottom VCC pin
    # Each branch lands on the bottom edge of its own sheet, away from the neck, so that the two collector
    # returns meet only through their capacitors. The branches keep 5 um apart (TM2.bR).
    d.rect("topmetal2", (24, 0, 30, 24.3))
    split = 11.8
    # Stop each strip at the middle of its landing and rise from there on 20 um, because TopMetal2 wider than 30 um
    # both ways needs slits (Slt.c).
    for name, strip, landing in [("gc3", (0, split), (306, 356)), ("gc2", (split + 5, 24.3), (196, 246))]:
        tag = "feed" + name[2]
        centre = (landing[0] + landing[1]) / 2
        edge = sheets[name][1] + 0.5
        d.rect("topmetal2", (30, strip[0], centre, strip[1]), (tag, "x"))
        d.rect("topmetal2", (centre - 10, strip[1], centre + 10, edge), (tag, "y"))
        d.rect("topmetal2", (landing[0], edge, landing[1], edge + 11.1), (tag, "y"))
        d.cuts("topvia2", (landing[0], edge, landing[1], edge + 11.1), 0.9, 1.06, 0.5)
    return d


def plot(drawing, path):
    """A small picture of the metals, MIM and rppd bodies, drawn from the top cell."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch
    colours = {"metal1": "#1f77b4", "metal2": "#17becf", "metal4": "#8c564b", "metal5": "#7f7f7f", "mim": "#2ca02c",
               "topmetal1": "#ff7f0e", "topmetal2": "#d62728", "polyres": "#e377c2"}
    layers = {LAYERS[name]: name for name in colours}
    figure, axes = plt.subplots(figsize=(7, 8.2), dpi=100)
    for polygon in drawing.top.get_polygons():
        name = layers.get((polygon.layer, polygon.datatype))
        if name:
            axes.add_patch(plt.Polygon(polygon.points, closed=True, facecolor=colours[name], edgecolor="none", alpha=0.35))
    for label in drawing.top.labels:
        axes.annotate(label.text, label.origin, fontsize=6, ha="center", va="center")
    axes.set_xlim(-5, WIDTH + 5)
    axes.set_ylim(-5, HEIGHT + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"gemshunt_core, {WIDTH:g} x {HEIGHT:g} um")
    axes.legend(handles=[Patch(color=colour, alpha=0.5, label=name) for name, colour in colours.items()],
                fontsize=6, ncol=4, loc="upper center", bbox_to_anchor=(0.5, -0.08), frameon=False)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    out = "build/layout/gemshunt_core.gds"
    print("drawing gemshunt_core")
    drawing = build()
    drawing.write(out)
    print(f"wrote {out}: {WIDTH:g} x {HEIGHT:g} um, {WIDTH * HEIGHT / 1e6:.4f} mm2")
    for name, layer, box in sorted(drawing.lumps):
        (x0, y0), (x1, y1) = box
        print(f"  lump {name:7s} {layer:10s} {x1 - x0:7.2f} x {y1 - y0:7.2f} um")
    if "--plot" in os.sys.argv:
        plot(drawing, "doc/layout.png")
        print("wrote doc/layout.png")
