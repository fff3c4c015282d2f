# Tests of the drawn core's emitter returns
import collections
import importlib.util
import os
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
STRAP = (134, 0)


@pytest.fixture(scope="module")
def drawing():
    if not Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")).exists():
        pytest.fail("the kit's fixed cells are missing, so the core cannot be drawn")
    spec = importlib.util.spec_from_file_location("core", ROOT / "layout" / "core.py")
    core = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(core)
    print("core: drawing the core")
    return core.build().top


def straps(top, names):
    """Boxes of the TopMetal2 pieces tagged with the named lumps."""
    found = set()
    for polygon in top.polygons:
        text = polygon.get_gds_property(1)
        if (polygon.layer, polygon.datatype) == STRAP and text and text.split()[1] in names:
            found.add(tuple(round(v, 3) for corner in polygon.bounding_box() for v in corner))
    return found


class Metal:
    """Metal regions of a cell joined by their cuts, with some TopMetal2 boxes left out."""

    def __init__(self, top, without=()):
        shapes = collections.defaultdict(list)
        for polygon in top.get_polygons():
            key = (polygon.layer, polygon.datatype)
            box = tuple(round(v, 3) for corner in polygon.bounding_box() for v in corner)
            if key == STRAP and box in without:
                continue
            shapes[key].append(polygon)
        self.regions = {key: gdstk.boolean(shapes[key], [], "or") for key in METALS}
        self.parent = {(key, i): (key, i) for key in METALS for i in range(len(self.regions[key]))}
        for index, cut in enumerate(CUTS):
            lower, upper = METALS[index], METALS[index + 1]
            for polygon in shapes[cut]:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                a, b = self.at(lower, (x0 + x1) / 2, (y0 + y1) / 2), self.at(upper, (x0 + x1) / 2, (y0 + y1) / 2)
                if a is not None and b is not None:
                    self.parent[self.find(a)] = self.find(b)

    def find(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def at(self, key, x, y):
        for i, region in enumerate(self.regions[key]):
            (x0, y0), (x1, y1) = region.bounding_box()
            if x0 <= x <= x1 and y0 <= y <= y1 and region.contain((x, y)):
                return key, i
        return None

    def joined(self, first, second):
        a, b = self.at(*first), self.at(*second)
        if a is None or b is None:
            raise AssertionError(f"no metal at {first if a is None else second}")
        return self.find(a) == self.find(b)


def emitters(top):
    """The emitter Metal2 of the first device of each stage, from the placed npn13G2 cells."""
    origins = sorted(ref.origin for ref in top.references if ref.cell.name == "npn13G2")
    stages = {"e1": [x for x, _ in origins if x < 120], "e2": [x for x, _ in origins if 180 < x < 230],
              "e3": [x for x, _ in origins if x > 280]}
    row = origins[0][1]
    assert [len(xs) for xs in stages.values()] == [8, 2, 3]
    return {name: ((10, 0), xs[0], row) for name, xs in stages.items()}


def ground(top):
    """The VSS pin's TopMetal1, below RFIN."""
    label = min((label for label in top.labels if label.text == "VSS"), key=lambda label: label.origin[0] + label.origin[1] / 1e3)
    return (126, 0), *label.origin


def test_emitters_reach_the_ground_through_their_straps(drawing):
    print("core: emitter Metal2 of each stage against the VSS pin, straps in place")
    metal = Metal(drawing)
    for name, probe in emitters(drawing).items():
        assert metal.joined(probe, ground(drawing)), name


def test_emitters_of_stages_one_and_three_have_no_other_path(drawing):
    print("core: the same with the TopMetal2 legs of e1 and e3 removed")
    cut = straps(drawing, {"e1", "e3"})
    assert len(cut) == 5
    metal = Metal(drawing, cut)
    probes = emitters(drawing)
    assert not metal.joined(probes["e1"], ground(drawing))
    assert not metal.joined(probes["e3"], ground(drawing))
    assert metal.joined(probes["e2"], ground(drawing)), "stage two's grounded bar must still reach the ground"


def test_a_missing_probe_metal_fails(drawing):
    metal = Metal(drawing)
    with pytest.raises(AssertionError):
        metal.joined(((10, 0), -50.0, -50.0), ground(drawing))
