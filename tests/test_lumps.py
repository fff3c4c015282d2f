# Tests of the wiring lumps
import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import numpy as np
import pytest
from scipy import integrate

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "scripts"))
import kit  # noqa: E402
import lumps  # noqa: E402

CASE = ROOT / "tests" / "cases" / "gemshunt_core_extracted.sp"
MU0 = 4e-7 * math.pi
OMEGA = 2 * math.pi * 60e9


def hand_sheet(sheet, thickness_um, frequency=60e9):
    """One-sided finite-thickness sheet resistance, written out step by step."""
    rho = sheet * thickness_um * 1e-6
    delta = math.sqrt(2 * rho / (OMEGA * MU0)) if frequency else math.inf
    k = (1 + 1j) / delta
    return (rho * k * cmath.cosh(k * thickness_um * 1e-6) / cmath.sinh(k * thickness_um * 1e-6)).real


def write_gds(path, shapes, top="gemshunt_core", fill=True, child=None):
    """A top cell with the given tagged shapes, every other lump as a far Metal3 strap."""
    library = gdstk.Library()
    cell = library.new_cell(top)
    named = set()
    for shape in shapes:
        polygon = shape["polygon"]
        if "lump" in shape:
            polygon.set_gds_property(1, shape["lump"])
            named.add(shape["lump"].split()[1] if len(shape["lump"].split()) > 1 else "")
        if "share" in shape:
            polygon.set_gds_property(2, shape["share"])
        if "plane" in shape:
            polygon.set_gds_property(3, shape["plane"])
        if "return" in shape:
            polygon.set_gds_property(4, shape["return"])
        if "stacked" in shape:
            polygon.set_gds_property(5, shape["stacked"])
        if "spread" in shape:
            polygon.set_gds_property(6, shape["spread"])
        cell.add(polygon)
    if fill:
        for index, name in enumerate(lumps.LUMP_NODES):
            if name not in named:
                strap = gdstk.rectangle((0, 2000 + 100 * index), (20, 2002 + 100 * index), layer=30)
                strap.set_gds_property(1, f"lump {name} x")
                cell.add(strap)
    if child is not None:
        sub = library.new_cell("tile")
        sub.add(child)
        cell.add(gdstk.Reference(sub, (5000, 0)))
    library.write_gds(str(path))
    return path


def strap(layer, x0, y0, x1, y1, tag, share=None, plane=None, back=None, stacked=None, spread=None):
    number, datatype = lumps.LAYERS[layer][:2] if layer in lumps.LAYERS else layer
    shape = {"polygon": gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype), "lump": tag}
    if share is not None:
        shape["share"] = share
    if plane is not None:
        shape["plane"] = plane
    if back is not None:
        shape["return"] = back
    if stacked is not None:
        shape["stacked"] = stacked
    if spread is not None:
        shape["spread"] = spread
    return shape


def figures_of(path, name):
    found, _ = lumps.lump_figures(lumps.read_pieces(path))
    return found[name]


# Sheet resistance

def test_sheet_resistance_against_the_reviewed_figures():
    # Metal1: rho = 0.110 x 0.42 um = 4.62e-8 ohm m, delta = 0.4416 um, t/delta = 0.951,
    # rho/delta = 0.1046 ohm/sq and the finite-thickness value 0.1178 ohm/sq
    # TopMetal2: rho = 0.011 x 3 um = 3.3e-8 ohm m, delta = 0.3733 um, rho/delta = 0.0884 ohm/sq (8.04 x DC)
    # TopMetal1: rho = 0.018 x 2 um = 3.6e-8 ohm m, delta = 0.3898 um, rho/delta = 0.0923 ohm/sq
    print("lumps: sheet resistance at 60 GHz against hand figures")
    metal1 = lumps.sheet_resistance("Metal1", 60e9)
    top2 = lumps.sheet_resistance("TopMetal2", 60e9)
    top1 = lumps.sheet_resistance("TopMetal1", 60e9)
    print(f"Metal1 {metal1:.4f}, TopMetal1 {top1:.4f}, TopMetal2 {top2:.4f} ohm/sq")
    assert lumps.skin_depth("Metal1") == pytest.approx(0.4416e-6, rel=1e-3)
    assert 0.110 * 0.42e-6 / lumps.skin_depth("Metal1") == pytest.approx(0.1046, rel=2e-3)
    assert metal1 == pytest.approx(0.1178, rel=2e-3)
    assert metal1 == pytest.approx(0.118, abs=0.001)
    assert top2 == pytest.approx(0.0884, rel=2e-3)
    assert top2 / 0.011 == pytest.approx(8.04, rel=2e-3)
    assert top1 == pytest.approx(0.0923, rel=2e-3)
    assert 0.05 < top1 < 0.095


@pytest.mark.parametrize("layer", list(lumps.LAYERS))
def test_sheet_resistance_limits(layer):
    print(f"lumps: {layer} sheet resistance at DC, 1 kHz and 60 GHz")
    dc = lumps.LAYERS[layer][3]
    assert lumps.sheet_resistance(layer, 0) == dc
    assert lumps.sheet_resistance(layer, 1e3) == pytest.approx(dc, rel=1e-9)
    assert lumps.sheet_resistance(layer, 60e9) == pytest.approx(hand_sheet(dc, lumps.LAYERS[layer][2]), rel=1e-9)
    assert lumps.sheet_resistance(layer, 60e9) > dc
    # far above 60 GHz every layer is many skin depths thick
    rho = dc * lumps.LAYERS[layer][2] * 1e-6
    delta = math.sqrt(rho / (math.pi * 1e13 * MU0))
    assert lumps.sheet_resistance(layer, 1e13) == pytest.approx(rho / delta, rel=1e-6)


# Straps read from a GDS

HAND_STRAPS = {
    # layer, length, width (um): squares, DC and 60 GHz resistance (ohm), bar inductance (pH)
    # Metal1 20 x 2: 10 squares, 10 x 0.110 and 10 x 0.11776;
    # L = 0.2 nH/mm x 20 um x (ln(40/2.42) + 0.5 + 0.2235 x 2.42/20) = 4 pH x 3.33216
    "Metal1": (20.0, 2.0, 1.100, 1.1776, 13.329),
    # TopMetal2 30 x 10: 3 squares, 3 x 0.011 and 3 x 0.088412 (the 0.26 ohm emitter return);
    # L = 6 pH x (ln(60/13) + 0.5 + 0.2235 x 13/30) = 6 pH x 2.12625
    "TopMetal2": (30.0, 10.0, 0.033, 0.26524, 12.758),
}


@pytest.mark.parametrize("axis", ["x", "y", "-x", "-y"])
@pytest.mark.parametrize("layer", list(HAND_STRAPS))
def test_strap_of_known_size(tmp_path, layer, axis):
    print(f"lumps: {layer} strap along {axis}")
    length, width, r_dc, r_60, inductance = HAND_STRAPS[layer]
    if axis.endswith("x"):
        shape = strap(layer, 100, 100, 100 + length, 100 + width, f"lump e3 {axis}")
    else:
        shape = strap(layer, 100, 100, 100 + width, 100 + length, f"lump e3 {axis}")
    lump = figures_of(write_gds(tmp_path / "strap.gds", [shape]), "e3")
    print(f"R_dc {lump.r_dc:.5f} ohm, R_60 {lump.r_60:.5f} ohm, L {lump.inductance * 1e12:.4f} pH")
    assert lump.r_dc == pytest.approx(r_dc, rel=1e-4)
    assert lump.r_60 == pytest.approx(r_60, rel=1e-3)
    assert lump.inductance * 1e12 == pytest.approx(inductance, rel=1e-3)


def test_strap_across_its_axis_is_a_different_resistor(tmp_path):
    print("lumps: Metal1 20 x 2 strap tagged across its length")
    shape = strap("Metal1", 0, 0, 20, 2, "lump e3 y")
    lump = figures_of(write_gds(tmp_path / "across.gds", [shape]), "e3")
    assert lump.r_dc == pytest.approx(0.110 / 10, rel=1e-6)


def test_share_scales_resistance_only(tmp_path):
    print("lumps: share 0.5 on a Metal1 strap")
    shape = strap("Metal1", 0, 0, 20, 2, "lump e3 x", share="share 0.5")
    lump = figures_of(write_gds(tmp_path / "share.gds", [shape]), "e3")
    assert lump.r_dc == pytest.approx(0.55, rel=1e-6)
    assert lump.r_60 == pytest.approx(0.5888, rel=1e-3)
    assert lump.inductance * 1e12 == pytest.approx(13.329, rel=1e-3)


def test_factor_of_two_in_sheet_resistance_shows(tmp_path):
    print("lumps: doubled sheet resistance moves the strap figures")
    pieces = lumps.read_pieces(write_gds(tmp_path / "double.gds", [strap("TopMetal2", 0, 0, 30, 10, "lump e3 x")]))
    doubled = {name: (*row[:3], 2 * row[3], row[4]) for name, row in lumps.LAYERS.items()}
    normal, _ = lumps.lump_figures(pieces)
    wrong, _ = lumps.lump_figures(pieces, layers=doubled)
    print(f"R_dc {normal['e3'].r_dc:.4f} against {wrong['e3'].r_dc:.4f}, "
          f"R_60 {normal['e3'].r_60:.4f} against {wrong['e3'].r_60:.4f} ohm")
    assert wrong["e3"].r_dc == pytest.approx(2 * 0.033, rel=1e-9)
    assert wrong["e3"].r_dc != pytest.approx(0.033, rel=0.1)
    # TopMetal2 is 8 skin depths thick, so doubled rho raises its 60 GHz resistance by sqrt(2)
    assert wrong["e3"].r_60 / normal["e3"].r_60 == pytest.approx(math.sqrt(2), rel=1e-3)
    assert wrong["e3"].r_60 != pytest.approx(0.26524, rel=0.1)


# Inductance

def neumann(span_a, span_b, d):
    value, _ = integrate.dblquad(lambda x, y: 1 / math.hypot(x - y, d), span_b[0], span_b[1], span_a[0], span_a[1],
                                 epsabs=1e-16, epsrel=1e-10)
    return MU0 / (4 * math.pi) * value


def test_mutual_of_equal_parallel_filaments():
    # Grover, equal parallel filaments: M = mu0 l / 2 pi (asinh(l/d) - sqrt(1 + d^2/l^2) + d/l).
    # l = 100 um, d = 10 um: 20 pH x (2.998223 - 1.004988 + 0.1) = 41.865 pH
    print("lumps: mutual of two 100 um filaments 10 um apart")
    mutual = lumps.filament_mutual((0, 100e-6), (0, 100e-6), 10e-6)
    print(f"M {mutual * 1e12:.4f} pH")
    assert mutual * 1e12 == pytest.approx(41.865, rel=1e-4)
    assert mutual == pytest.approx(neumann((0, 100e-6), (0, 100e-6), 10e-6), rel=1e-6)


@pytest.mark.parametrize("span_b, d", [((30e-6, 130e-6), 5e-6), ((-20e-6, 50e-6), 3e-6),
                                       ((150e-6, 200e-6), 8e-6), ((40e-6, 60e-6), 2e-6)])
def test_mutual_with_offset_along_the_axis(span_b, d):
    print(f"lumps: mutual of offset filaments {span_b} at {d}")
    mutual = lumps.filament_mutual((0, 100e-6), span_b, d)
    assert mutual == pytest.approx(neumann((0, 100e-6), span_b, d), rel=1e-6)
    assert lumps.filament_mutual(span_b, (0, 100e-6), d) == pytest.approx(mutual, rel=1e-12)


def test_mutual_of_collinear_filaments_end_to_end():
    print("lumps: collinear filaments end to end")
    collinear = lumps.filament_mutual((0, 50e-6), (50e-6, 80e-6), 0)
    near = lumps.filament_mutual((0, 50e-6), (50e-6, 80e-6), 1e-12)
    assert collinear == pytest.approx(near, rel=1e-6)
    # M = mu0/4pi (l1 ln((l1+l2)/l1) + l2 ln((l1+l2)/l2)) for touching collinear filaments
    expected = 1e-7 * (50e-6 * math.log(80 / 50) + 30e-6 * math.log(80 / 30))
    assert collinear == pytest.approx(expected, rel=1e-9)
    with pytest.raises(lumps.LumpError):
        lumps.filament_mutual((0, 50e-6), (40e-6, 80e-6), 0)


def test_lump_adds_the_mutual_of_its_own_pieces(tmp_path):
    print("lumps: go and return straps in one lump")
    go = strap("TopMetal2", 0, 0, 100, 10, "lump gb1 x")
    back = strap("TopMetal2", 0, 30, 100, 40, "lump gb1 -x")
    pieces = lumps.read_pieces(write_gds(tmp_path / "loop.gds", [go, back]))
    own = [p for p in pieces if p.lump == "gb1"]
    single = lumps.self_inductance(own[0])
    mutual = lumps.filament_mutual((0, 100e-6), (0, 100e-6), 30e-6)
    found, _ = lumps.lump_figures(pieces)
    print(f"L {found['gb1'].inductance * 1e12:.3f} pH from 2 x {single * 1e12:.3f} - 2 x {mutual * 1e12:.3f}")
    assert found["gb1"].inductance == pytest.approx(2 * single - 2 * mutual, rel=1e-9)

    both = strap("TopMetal2", 0, 30, 100, 40, "lump gb1 x")
    found, _ = lumps.lump_figures(lumps.read_pieces(write_gds(tmp_path / "same.gds", [go, both])))
    assert found["gb1"].inductance == pytest.approx(2 * single + 2 * mutual, rel=1e-9)


def test_mutual_between_lumps(tmp_path):
    print("lumps: parallel and perpendicular straps of different lumps")
    first = strap("TopMetal2", 0, 0, 100, 10, "lump e1 x")
    second = strap("Metal1", 0, 20, 100, 22, "lump e2 x")
    across = strap("Metal2", 200, 0, 202, 100, "lump e3 y")
    pieces = lumps.read_pieces(write_gds(tmp_path / "pair.gds", [first, second, across]))
    _, mutuals = lumps.lump_figures(pieces)
    # centres 16 um apart across and 12.33 - 0.85 um apart in height
    height = lumps.layer_height("TopMetal2") - lumps.layer_height("Metal1")
    assert height == pytest.approx((12.33 - 0.85) * 1e-6, rel=1e-9)
    expected = lumps.filament_mutual((0, 100e-6), (0, 100e-6), math.hypot(16e-6, height))
    print(f"M(e1, e2) {mutuals[('e1', 'e2')] * 1e12:.3f} pH")
    assert mutuals[("e1", "e2")] == pytest.approx(expected, rel=1e-9)
    assert ("e1", "e3") not in mutuals and ("e2", "e3") not in mutuals


# Refused inputs

BAD_TAGS = {
    "not a metal": [{"polygon": gdstk.rectangle((0, 0), (20, 2), layer=5), "lump": "lump e3 x"}],
    "metal pin": [{"polygon": gdstk.rectangle((0, 0), (20, 2), layer=8, datatype=2), "lump": "lump e3 x"}],
    "no axis": [strap("Metal1", 0, 0, 20, 2, "lump e3")],
    "bad axis": [strap("Metal1", 0, 0, 20, 2, "lump e3 z")],
    "bad keyword": [strap("Metal1", 0, 0, 20, 2, "lmp e3 x")],
    "unknown name": [strap("Metal1", 0, 0, 20, 2, "lump e4 x")],
    "bad share": [strap("Metal1", 0, 0, 20, 2, "lump e3 x", share="share half")],
    "share above 1": [strap("Metal1", 0, 0, 20, 2, "lump e3 x", share="share 2")],
    "share alone": [{"polygon": gdstk.rectangle((0, 0), (20, 2), layer=8), "share": "share 0.5"}],
    "not a rectangle": [{"polygon": gdstk.Polygon([(0, 0), (20, 0), (20, 2), (2, 2), (2, 10), (0, 10)], layer=8),
                         "lump": "lump e3 x"}],
    "bow tie": [{"polygon": gdstk.Polygon([(0, 0), (20, 2), (20, 0), (0, 2)], layer=8), "lump": "lump e3 x"}],
    "rotated": [{"polygon": gdstk.Polygon([(0, 0), (10, 10), (8, 12), (-2, 2)], layer=8), "lump": "lump e3 x"}],
    "overlap": [strap("Metal1", 0, 0, 20, 2, "lump e3 x"), strap("Metal1", 10, 0, 30, 2, "lump e2 x")],
    "bad return": [strap("Metal5", 0, 0, 100, 10, "lump s12 x", back="return above")],
    "return alone": [{"polygon": gdstk.rectangle((0, 0), (100, 10), layer=67), "return": "return 30"}],
    "return over a sheet": [strap("TopMetal1", 0, 0, 100, 10, "lump s12 x", plane="over Metal5", back="return 30")],
    "return on its own strap": [strap("Metal5", 0, 0, 100, 10, "lump s12 x", back="return 4")],
    "return strip of no width": [strap("Metal1", 0, 0, 100, 10, "lump s12 x", back="return 5 0 Metal2")],
    "return strip on no metal": [strap("Metal1", 0, 0, 100, 10, "lump s12 x", back="return 5 10 Metal9")],
    "return strip without its metal": [strap("Metal1", 0, 0, 100, 10, "lump s12 x", back="return 5 10")],
    "return strip over its own strap": [strap("Metal5", 0, 0, 100, 10, "lump s12 x", back="return 10 4 Metal5")],
    "return strip over a sheet": [strap("TopMetal1", 0, 0, 100, 10, "lump s12 x", plane="over Metal5",
                                        back="return 5 10 TopMetal2")],
    "stacked unknown metal": [strap("Metal2", 0, 0, 20, 2, "lump vss y", stacked="with Metal9")],
    "stacked own layer": [strap("Metal2", 0, 0, 20, 2, "lump vss y", stacked="with Metal2")],
    "stacked twice": [strap("Metal2", 0, 0, 20, 2, "lump vss y", stacked="with Metal1 Metal1")],
    "stacked empty": [strap("Metal2", 0, 0, 20, 2, "lump vss y", stacked="with")],
    "bad spread": [strap("Metal5", 0, 0, 100, 10, "lump s12 x", spread="spread wide")],
    "spread alone": [{"polygon": gdstk.rectangle((0, 0), (100, 10), layer=67), "spread": "spread 300"}],
    "spread narrower than its strap": [strap("Metal5", 0, 0, 100, 10, "lump s12 x", spread="spread 8")],
}


@pytest.mark.parametrize("case", list(BAD_TAGS))
def test_bad_tag_stops_the_script(tmp_path, case):
    print(f"lumps: refused input, {case}")
    path = write_gds(tmp_path / "bad.gds", BAD_TAGS[case])
    with pytest.raises(lumps.LumpError) as error:
        lumps.read_pieces(path)
    print(f"refused: {error.value}")


def test_missing_lump_stops_the_script(tmp_path):
    print("lumps: a lump with no piece")
    path = write_gds(tmp_path / "missing.gds", [], fill=False)
    with pytest.raises(lumps.LumpError, match="no pieces"):
        lumps.read_pieces(path)


def test_tag_in_a_subcell_stops_the_script(tmp_path):
    print("lumps: a tag below the top cell")
    child = gdstk.rectangle((0, 0), (20, 2), layer=8)
    child.set_gds_property(1, "lump e3 x")
    path = write_gds(tmp_path / "child.gds", [], child=child)
    with pytest.raises(lumps.LumpError, match="top cell only"):
        lumps.read_pieces(path)


def test_command_line_fails_without_output(tmp_path):
    print("lumps: command line on a garbled tag")
    gds = write_gds(tmp_path / "bad.gds", BAD_TAGS["bad axis"])
    out = tmp_path / "out.sp"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "lumps.py"), str(gds), str(CASE), str(out)],
                            capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert not out.exists()


# Netlist rewriting

def sample_figures():
    found = {}
    for index, name in enumerate(lumps.LUMP_NODES):
        found[name] = lumps.Lump(name, 0.01 * (index + 1), 0.04 * (index + 1), 5e-12 + 1e-12 * index)
    return found


def test_strip_returns_the_extraction():
    print("lumps: strip(insert(x)) on the case netlist")
    extracted = CASE.read_text()
    found = sample_figures()
    couplings = lumps.coupling(found, {("e1", "e2"): 0.4e-12, ("gb1", "gc1"): -0.2e-12})
    lumped = lumps.insert(extracted, found, couplings)
    assert lumped != extracted
    assert lumps.strip(lumped) == extracted


def test_insert_moves_terminals_and_appends_ports():
    print("lumps: moved terminals, lump lines and ports in the case netlist")
    lumped = lumps.insert(CASE.read_text(), sample_figures(), {})
    assert "AGB1\n+ AGB2 AGB3 AGC2 AGC3 SENSE VSSIN VSSOUT\n" in lumped
    assert "xq1_3 c1d b1d e1 vss1 npn13G2" in lumped
    assert "xq2_1 c2d b2d e2 vss2 npn13G2" in lumped
    assert "xq3_3 c3d b3d e3\n+ vss3 npn13G2" in lumped
    assert "xagc3 agc3p vss3 cap_cmim" in lumped
    assert "xagc2 agc2p vss2 cap_cmim l=24u" in lumped
    assert "xrs_2 vrs rsb VSS rppd" in lumped
    assert "xrc2 C2 agc2p VSS rppd" in lumped
    assert "xrc3 agc3p C3 VSS rppd" in lumped
    assert "xrr1 VCC a_812_1404# VSS" in lumped
    for name in lumps.LUMP_NODES:
        assert re.search(rf"(?m)^rlump_{name}_dc ", lumped)
        assert re.search(rf"(?m)^llump_{name} ", lumped)


def test_insert_refuses_bad_tables():
    print("lumps: refused move and node tables")
    extracted = CASE.read_text()
    found = sample_figures()
    with pytest.raises(lumps.LumpError, match="not 7"):
        lumps.insert(extracted, found, {}, moves=[lumps.MOVES[0][:4] + (7,) + lumps.MOVES[0][5:]] + lumps.MOVES[1:])
    with pytest.raises(lumps.LumpError, match="0 npn13g2 on C1 B1 VSS, not 8"):
        lumps.insert(extracted, found, {}, moves=lumps.MOVES + [("npn13g2", ("C1", "B1", "VSS"), False, "xq1b", 8, {})])
    with pytest.raises(lumps.LumpError, match="already in the extraction"):
        lumps.insert(extracted, found, {}, moves=lumps.MOVES + [("cap_cmim", ("RFIN", "B1"), False, "xcin", 1, {2: "C1"})])
    with pytest.raises(lumps.LumpError, match="on no lump"):
        lumps.insert(extracted, found, {}, moves=lumps.MOVES + [("cap_cmim", ("RFIN", "B1"), False, "xcin", 1, {2: "b1cin"})])
    with pytest.raises(lumps.LumpError, match="already holds lumps"):
        lumps.insert(lumps.insert(extracted, found, {}), found, {})


# Element network

def block_impedance(text, first, second, omega, drive=None):
    """Voltage across first-second for 1 A driven into the lump block's elements (MNA)."""
    rows = [line.split() for line in text.splitlines() if re.match(r"[rlk]lump_", line)]
    nodes = sorted({word for row in rows if not row[0].startswith("k") for word in row[1:3]} - {second})
    index = {node: k for k, node in enumerate(nodes)}
    inductors = [row for row in rows if row[0].startswith("l")]
    size = len(nodes) + len(inductors)
    matrix = np.zeros((size, size), complex)
    source = np.zeros(size, complex)

    def stamp(node, column, value):
        if node in index:
            matrix[index[node], column] += value

    for row in rows:
        if row[0].startswith("r"):
            g = 1 / float(row[3])
            for a, b in ((row[1], row[2]), (row[2], row[1])):
                if a in index:
                    matrix[index[a], index[a]] += g
                    if b in index:
                        matrix[index[a], index[b]] -= g
    branch = {}
    for k, row in enumerate(inductors):
        column = len(nodes) + k
        branch[row[0]] = column
        stamp(row[1], column, 1)
        stamp(row[2], column, -1)
        if row[1] in index:
            matrix[column, index[row[1]]] += 1
        if row[2] in index:
            matrix[column, index[row[2]]] -= 1
        matrix[column, column] -= 1j * omega * float(row[3])
    values = {row[0]: float(row[3]) for row in inductors}
    for row in rows:
        if row[0].startswith("k"):
            mutual = float(row[3]) * math.sqrt(values[row[1]] * values[row[2]])
            matrix[branch[row[1]], branch[row[2]]] -= 1j * omega * mutual
            matrix[branch[row[2]], branch[row[1]]] -= 1j * omega * mutual
    source[index[drive or first]] = 1
    return np.linalg.solve(matrix, source)[index[first]]


def test_elements_give_dc_and_60_ghz_resistance_exactly():
    print("lumps: impedance of the inserted element network")
    lump = lumps.Lump("e3", 0.033, 0.26524, 12.758e-12)
    text = "\n".join(lumps.lump_lines(lump, "e3", "VSS"))
    print(text)
    dc = block_impedance(text, "e3", "VSS", 0)
    band = block_impedance(text, "e3", "VSS", OMEGA)
    print(f"Z(0) {dc:.6g}, Z(60 GHz) {band:.6g} ohm")
    assert dc.real == pytest.approx(0.033, rel=1e-9)
    assert abs(dc.imag) < 1e-15
    assert band.real == pytest.approx(0.26524, rel=1e-9)
    assert band.imag == pytest.approx(OMEGA * 12.758e-12, rel=1e-9)


def test_coupling_gives_the_mutual_at_60_ghz():
    print("lumps: open-circuit voltage across a coupled lump")
    found = {"e1": lumps.Lump("e1", 0.02, 0.15, 8e-12), "e2": lumps.Lump("e2", 0.03, 0.2, 11e-12)}
    mutual = 2.5e-12
    k = lumps.coupling(found, {("e1", "e2"): mutual})[("e1", "e2")]
    text = "\n".join(lumps.lump_lines(found["e1"], "a", "g") + lumps.lump_lines(found["e2"], "b", "g")
                     + [f"klump_e1_e2 llump_e1 llump_e2 {k:.12g}"])
    voltage = block_impedance(text, "b", "g", OMEGA, drive="a")
    print(f"k {k:.5f}, V(b) {voltage:.5g} V for 1 A into a")
    assert voltage.imag == pytest.approx(OMEGA * mutual, rel=1e-9)
    assert abs(voltage.real) < 1e-9 * abs(voltage.imag)


def test_excess_larger_than_the_inductance_allows_stops():
    print("lumps: excess resistance too large for the series inductance")
    with pytest.raises(lumps.LumpError):
        lumps.lump_lines(lumps.Lump("tap", 1.0, 30.0, 1e-12), "rsb", "SENSE")


def test_elements_in_ngspice(tmp_path):
    print("lumps: element network and coupling in ngspice, op and ac at 60 GHz")
    found = {"e1": lumps.Lump("e1", 0.033, 0.26524, 12.758e-12), "e2": lumps.Lump("e2", 0.02, 0.1, 9e-12)}
    k = lumps.coupling(found, {("e1", "e2"): 2e-12})[("e1", "e2")]
    lines = lumps.lump_lines(found["e1"], "a", "0") + lumps.lump_lines(found["e2"], "b", "0")
    deck = "\n".join(["* lump network", "i1 0 a dc 1 ac 1", *lines, f"klump_e1_e2 llump_e1 llump_e2 {k:.12g}",
                      ".control", "op", "print v(a) v(b)", "ac lin 1 60e9 60e9",
                      "print real(v(a)) imag(v(a)) real(v(b)) imag(v(b))", ".endc", ".end", ""])
    text = kit.run(deck, tmp_path)
    values = kit.values(text)
    print({name: values[name] for name in sorted(values)})
    assert values["v(a)"] == pytest.approx(0.033, rel=1e-6)
    assert abs(values["v(b)"]) < 1e-9
    assert values["real(v(a))"] == pytest.approx(0.26524, rel=1e-6)
    assert values["imag(v(a))"] == pytest.approx(OMEGA * 12.758e-12, rel=1e-6)
    assert values["imag(v(b))"] == pytest.approx(OMEGA * 2e-12, rel=1e-6)


def test_lumped_case_runs_in_ngspice(tmp_path):
    print("lumps: lumped case netlist with the kit's models, operating point")
    lumped = lumps.insert(CASE.read_text(), sample_figures(), lumps.coupling(sample_figures(), {("e1", "e2"): 1e-12}))
    ports = "RFIN RFOUT VCC VSS VB1 VB23 VREFD AGC1 B1 C1 B2 C2 B3 C3 AGB1 AGB2 AGB3 AGC2 AGC3 SENSE VSSIN VSSOUT".split()
    nodes = ["0" if port == "VSS" else f"n_{port.lower()}" for port in ports]
    loads = [f"rleak{k} {node} 0 1g" for k, node in enumerate(nodes) if node not in ("0", "n_vcc")]
    deck = "\n".join(["* lumped case netlist", kit.header(kit.corners()["typ"]), lumped,
                      "xcore " + " ".join(nodes) + " gemshunt_core",
                      "vcc n_vcc 0 1.2", "vb1 n_vb1 0 0.9", "vb23 n_vb23 0 0.9", "vrefd n_vrefd 0 0.95",
                      *loads, ".control", "op", "print i(vcc)", ".endc", ".end", ""])
    text = kit.run(deck, tmp_path)
    values = kit.values(text)
    print(f"supply current {-values['i(vcc)'] * 1e3:.3f} mA")
    assert -values["i(vcc)"] > 0


# Command line

def test_command_line_on_a_whole_core(tmp_path):
    print("lumps: command line with --check-strip")
    shapes = [strap("TopMetal2", 0, 0, 30, 10, "lump e3 x"), strap("TopMetal2", 0, 20, 30, 30, "lump e2 x"),
              strap("Metal1", 40, 0, 42, 20, "lump sense y")]
    gds = write_gds(tmp_path / "core.gds", shapes)
    out = tmp_path / "layout" / "gemshunt_core_lumped.sp"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "lumps.py"), str(gds), str(CASE), str(out),
                             "--check-strip"], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "Strip check passed" in result.stdout
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    for name in lumps.LUMP_NODES:
        for figure in ("r_dc_mohm", "r_60g_mohm", "l_ph"):
            assert float(printed[f"{name}_{figure}"]) > 0
    assert float(printed["e3_r_dc_mohm"]) == pytest.approx(33.0, rel=1e-4)
    assert float(printed["e3_r_60g_mohm"]) == pytest.approx(265.24, rel=1e-3)
    assert float(printed["sense_r_dc_mohm"]) == pytest.approx(1100, rel=1e-4)
    assert float(printed["k_e2_e3"]) > 0
    assert lumps.strip(out.read_text()) == CASE.read_text()


# Straps over a ground sheet

def test_wide_strap_over_a_sheet(tmp_path):
    print("lumps: TopMetal1 30 x 40 um over Metal5, 0.85 um apart")
    # u = 30/0.85 = 35.294; L' = mu0 / (u + 1.393 + 0.667 ln(u + 1.444)) = 3.2147e-8 H/m; x 40 um
    for axis, box in (("y", (0, 0, 30, 40)), ("x", (0, 0, 40, 30))):
        path = write_gds(tmp_path / f"wide_{axis}.gds", [strap("TopMetal1", *box, f"lump gc3 {axis}", plane="over Metal5")])
        found = figures_of(path, "gc3")
        print(f"axis {axis}: {found.inductance * 1e12:.4f} pH")
        assert found.inductance == pytest.approx(1.2859e-12, rel=1e-3)
        assert found.r_dc == pytest.approx(0.018 * 40 / 30, rel=1e-9)


def test_narrow_strap_over_a_sheet(tmp_path):
    print("lumps: Metal3 0.3 x 100 um over Metal1, 1.57 um apart")
    # u = 0.3/1.57 = 0.19108; L' = mu0/(2 pi) ln(8/u + u/4) = 7.4712e-7 H/m; x 100 um
    path = write_gds(tmp_path / "narrow.gds", [strap("Metal3", 0, 0, 100, 0.3, "lump wb1 x", plane="over Metal1")])
    assert figures_of(path, "wb1").inductance == pytest.approx(74.712e-12, rel=1e-3)


def test_share_scales_inductance_over_a_sheet(tmp_path):
    full = write_gds(tmp_path / "full.gds", [strap("TopMetal1", 0, 0, 30, 40, "lump gc3 y", plane="over Metal5")])
    third = write_gds(tmp_path / "third.gds", [strap("TopMetal1", 0, 0, 30, 40, "lump gc3 y", "share 0.3333333333", "over Metal5")])
    assert figures_of(third, "gc3").inductance == pytest.approx(figures_of(full, "gc3").inductance / 3, rel=1e-6)
    assert figures_of(third, "gc3").r_dc == pytest.approx(figures_of(full, "gc3").r_dc / 3, rel=1e-6)


def test_bent_emitter_strap_over_a_sheet_adds_its_legs(tmp_path):
    print("lumps: a TopMetal2 strap down, along and back up over Metal1, and a Metal3 bar fed along its length")
    # TopMetal2 over Metal1 is 9.77 um apart. Legs 6.25 x 28, 5 x 26.75 and 6 x 11 (u = 0.640, 0.512, 0.614):
    # L' = mu0/(2 pi) ln(8/u + u/4) = 5.0778e-7, 5.5151e-7 and 5.1578e-7 H/m, 34.64 pH together. The Metal3 bar,
    # 3.5 x 30.9 um at 1.57 um (u = 2.229), has L' = 2.7988e-7 H/m and counts a third: 2.883 pH.
    shapes = [strap("TopMetal2", 0, 5, 6.25, 33, "lump e3 -y", plane="over Metal1"),
              strap("TopMetal2", 0, 0, 26.75, 5, "lump e3 x", plane="over Metal1"),
              strap("TopMetal2", 20.75, 5, 26.75, 16, "lump e3 y", plane="over Metal1"),
              strap("Metal3", -40, 50, -9.1, 53.5, "lump e3 x", "share 0.3333333333", "over Metal1", stacked="with Metal2")]
    found = figures_of(write_gds(tmp_path / "bent.gds", shapes), "e3")
    print(f"L {found.inductance * 1e12:.3f} pH, R_dc {found.r_dc * 1e3:.2f} mohm, R_60 {found.r_60 * 1e3:.1f} mohm")
    assert found.inductance * 1e12 == pytest.approx(34.64 + 2.883, rel=2e-3)
    # DC: 11.663 squares of TopMetal2 at 11 mohm and 8.829 / 3 squares of Metal2 and Metal3 in parallel at 44 mohm
    assert found.r_dc * 1e3 == pytest.approx(11.663 * 11 + 8.829 / 3 * 44, rel=2e-3)
    # 60 GHz: the tagged Metal3 alone, the stacked Metal2 left out
    bar = 8.829 / 3 * lumps.sheet_resistance("Metal3", 60e9)
    assert found.r_60 == pytest.approx(11.663 * lumps.sheet_resistance("TopMetal2", 60e9) + bar, rel=2e-3)


def test_a_sheet_return_has_no_mutual():
    over = lumps.Piece("e1", "TopMetal1", "x", 1, 0, 0, 100e-6, 10e-6, 1.0, "Metal5")
    free = lumps.Piece("e2", "TopMetal1", "x", 1, 0, 20e-6, 100e-6, 30e-6)
    assert lumps.mutual_inductance(over, free) == 0.0
    assert lumps.mutual_inductance(free, lumps.Piece("e3", "TopMetal1", "x", 1, 0, 40e-6, 100e-6, 50e-6)) > 0


def test_bad_sheet_properties_fail(tmp_path):
    for plane in ("under Metal5", "over Metal9", "over TopMetal2"):
        path = write_gds(tmp_path / "bad.gds", [strap("TopMetal1", 0, 0, 30, 40, "lump gc3 y", plane=plane)])
        with pytest.raises(lumps.LumpError):
            lumps.read_pieces(path)


# Straps with a return line

@pytest.mark.parametrize("axis, box, back", [("x", (0, 0, 100, 10), 35), ("-x", (0, 0, 100, 10), -25),
                                             ("y", (0, 0, 10, 100), 35), ("-y", (0, 0, 10, 100), -25)])
def test_strap_less_its_mutual_with_the_return(tmp_path, axis, box, back):
    # TopMetal2 100 x 10 um, t = 3 um: L = 0.2 nH/mm x 100 um x (ln(200/13) + 0.5 + 0.2235 x 13/100) = 65.248 pH.
    # The return runs 30 um from its centre line: M = 20 pH x (asinh(10/3) - sqrt(1.09) + 0.3) = 23.497 pH,
    # so the strap holds 41.751 pH, and the return line moves neither resistance.
    print(f"lumps: TopMetal2 strap along {axis} with its return at {back} um")
    path = write_gds(tmp_path / "back.gds", [strap("TopMetal2", *box, f"lump s12 {axis}", back=f"return {back}")])
    found = figures_of(path, "s12")
    print(f"L {found.inductance * 1e12:.4f} pH, R_dc {found.r_dc:.4f} ohm")
    assert found.inductance * 1e12 == pytest.approx(41.751, rel=1e-3)
    assert found.r_dc == pytest.approx(0.033 * 10 / 3, rel=1e-9)


def test_loops_couple_with_half_their_returns(tmp_path):
    # s12 on y 0 to 10 returns along y = 30, s23 on y 60 to 70 along y = 100. The straps are 60 um apart,
    # M = 20 pH x (asinh(5/3) - sqrt(1.36) + 0.6) = 14.352 pH; s12's strap is 95 um from s23's return,
    # M = 20 pH x (asinh(20/19) - sqrt(1.9025) + 0.95) = 9.776 pH; s12's return is 35 um from s23's strap,
    # M = 20 pH x (asinh(20/7) - sqrt(1.1225) + 0.35) = 21.256 pH. The straps' share: 14.352 - 4.888 - 10.628.
    print("lumps: mutual of two lumps with return lines")
    first = strap("TopMetal2", 0, 0, 100, 10, "lump s12 x", back="return 30")
    second = strap("TopMetal2", 0, 60, 100, 70, "lump s23 x", back="return 100")
    _, mutuals = lumps.lump_figures(lumps.read_pieces(write_gds(tmp_path / "pair.gds", [first, second])))
    print(f"M(s12, s23) {mutuals[('s12', 's23')] * 1e12:.4f} pH")
    assert mutuals[("s12", "s23")] * 1e12 == pytest.approx(-1.164, rel=1e-3)

    backwards = strap("TopMetal2", 0, 60, 100, 70, "lump s23 -x", back="return 100")
    _, mutuals = lumps.lump_figures(lumps.read_pieces(write_gds(tmp_path / "back.gds", [first, backwards])))
    assert mutuals[("s12", "s23")] * 1e12 == pytest.approx(1.164, rel=1e-3)


def test_a_loop_does_not_couple_to_a_plain_strap(tmp_path):
    print("lumps: a lump with a return line beside a plain strap")
    first = strap("TopMetal2", 0, 0, 100, 10, "lump s12 x", back="return 30")
    second = strap("TopMetal2", 0, 60, 100, 70, "lump e3 x")
    third = strap("TopMetal2", 0, 120, 100, 130, "lump e2 x")
    _, mutuals = lumps.lump_figures(lumps.read_pieces(write_gds(tmp_path / "mixed.gds", [first, second, third])))
    assert ("e3", "s12") not in mutuals and ("e2", "s12") not in mutuals
    assert mutuals[("e2", "e3")] > 0


# Straps with a return strip

def gauss_log_mean(first, second, points=48):
    """Mean of ln r over two rectangles, by Gauss-Legendre quadrature in each of the four coordinates."""
    nodes, weights = np.polynomial.legendre.leggauss(points)

    def scaled(low, high):
        return (high - low) / 2 * nodes + (high + low) / 2, (high - low) / 2 * weights

    (ua, wua), (va, wva) = scaled(*first[:2]), scaled(*first[2:])
    (ub, wub), (vb, wvb) = scaled(*second[:2]), scaled(*second[2:])
    across = ua[:, None, None, None] - ub[None, None, :, None]
    height = va[None, :, None, None] - vb[None, None, None, :]
    weight = wua[:, None, None, None] * wva[None, :, None, None] * wub[None, None, :, None] * wvb[None, None, None, :]
    area = (first[1] - first[0]) * (first[3] - first[2]) * (second[1] - second[0]) * (second[3] - second[2])
    return float((weight * 0.5 * np.log(across ** 2 + height ** 2)).sum()) / area


@pytest.mark.parametrize("first, second", [((0, 8, 0, 0.42), (1, 9, 10, 13)), ((0, 30, 0, 0.5), (0, 30, 4, 4.5)),
                                           ((0, 5, 0, 1), (20, 25, 3, 4)), ((-3, 3, 0, 0.49), (10, 36, 4.2, 4.7))])
def test_geometric_mean_distance_against_integration(first, second):
    print(f"lumps: geometric mean distance of {first} and {second}")
    found = lumps.geometric_mean_distance(first, second)
    expected = math.exp(gauss_log_mean(first, second))
    print(f"GMD {found:.6f} against {expected:.6f} um")
    assert found == pytest.approx(expected, rel=1e-6)
    assert lumps.geometric_mean_distance(second, first) == pytest.approx(found, rel=1e-9)


def test_geometric_mean_distance_of_known_shapes():
    # A square of side a from itself: 0.44705 a; a thin strip of width w: exp(-3/2) w = 0.22313 w;
    # two small squares far apart: their centre distance
    print("lumps: geometric mean distance of a square, a thin strip and two far squares")
    assert lumps.geometric_mean_distance((0, 2, 0, 2), (0, 2, 0, 2)) == pytest.approx(0.89410, rel=1e-4)
    assert lumps.geometric_mean_distance((0, 10, 0, 1e-3), (0, 10, 0, 1e-3)) == pytest.approx(2.2313, rel=1e-3)
    assert lumps.geometric_mean_distance((0, 1, 0, 1), (300, 301, 400, 401)) == pytest.approx(500, rel=1e-5)


def test_return_strip_far_away_matches_the_return_line(tmp_path):
    # Metal3 300 x 2 um, t = 0.49 um: L = 0.2 nH/mm x 300 um x (ln(600/2.49) + 0.5 + 0.2235 x 2.49/300) = 359.19 pH.
    # A return 150 um from its centre line: M = 60 pH x (asinh(2) - sqrt(1.25) + 0.5) = 49.54 pH, so 309.65 pH.
    # A 2 um return strip there is 150 um away in geometric mean too.
    print("lumps: Metal3 strap with a narrow return strip 150 um away")
    line = figures_of(write_gds(tmp_path / "line.gds", [strap("Metal3", 0, 0, 300, 2, "lump s12 x", back="return 151")]), "s12")
    path = write_gds(tmp_path / "strip.gds", [strap("Metal3", 0, 0, 300, 2, "lump s12 x", back="return 151 2 Metal3")])
    found = figures_of(path, "s12")
    print(f"L {found.inductance * 1e12:.3f} pH with the strip, {line.inductance * 1e12:.3f} pH with the line")
    assert line.inductance * 1e12 == pytest.approx(309.65, rel=1e-3)
    assert found.inductance * 1e12 == pytest.approx(309.65, rel=2e-3)
    assert found.r_dc == pytest.approx(line.r_dc, rel=1e-12)


def test_return_strip_close_and_wide_holds_half_the_plates(tmp_path):
    # Metal1 5000 x 100 um under a Metal2 strip as wide, gap 0.54 um, t 0.42 and 0.49 um. Two plates with even
    # current have L = mu0 (g + (t1 + t2)/3) l / w, and the lower one holds half: mu0 x 0.8433 um x 5000 um / 200 um
    # = 26.494 pH. The edges' fringing takes a little off.
    print("lumps: Metal1 plate under a Metal2 return strip as wide, and the strip returned on the plate")
    expected = MU0 * (0.54 + (0.42 + 0.49) / 3) * 1e-6 * 5000 / 200
    ground = figures_of(write_gds(tmp_path / "ground.gds", [strap("Metal1", 0, 0, 5000, 100, "lump s12 x",
                                                                  back="return 50 100 Metal2")]), "s12")
    signal = figures_of(write_gds(tmp_path / "signal.gds", [strap("Metal2", 0, 0, 5000, 100, "lump s12 x",
                                                                  back="return 50 100 Metal1")]), "s12")
    print(f"ground {ground.inductance * 1e12:.3f} pH, signal {signal.inductance * 1e12:.3f} pH, "
          f"half the plates {expected * 1e12:.3f} pH")
    assert ground.inductance == pytest.approx(expected, rel=0.03)
    assert ground.inductance + signal.inductance == pytest.approx(2 * expected, rel=0.04)
    assert signal.inductance == pytest.approx(ground.inductance, rel=0.04)


def test_return_strip_right_above_its_strap(tmp_path):
    # Metal1 40 x 400 um along y under a TopMetal1 strip 30 um wide: the strip lies over the strap, which a return
    # line may not, and the strap holds less than a plain bar and more than nothing
    print("lumps: return strip on another metal over its own strap")
    shape = strap("Metal1", 0, 0, 40, 400, "lump s23 y", back="return 20 30 TopMetal1")
    found = figures_of(write_gds(tmp_path / "over.gds", [shape]), "s23")
    bar = figures_of(write_gds(tmp_path / "bar.gds", [strap("Metal1", 0, 0, 40, 400, "lump s23 y")]), "s23")
    print(f"L {found.inductance * 1e12:.3f} pH against {bar.inductance * 1e12:.3f} pH for the bar alone")
    assert 0 < found.inductance < 0.2 * bar.inductance


def test_a_strap_cut_into_pieces_keeps_its_inductance(tmp_path):
    print("lumps: a Metal1 strap under a TopMetal2 return strip, whole and in six pieces")
    whole = figures_of(write_gds(tmp_path / "whole.gds", [strap("Metal1", 0, 0, 60, 20, "lump s12 x",
                                                                back="return 10 8 TopMetal2")]), "s12")
    pieces = [strap("Metal1", 10 * k, 0, 10 * k + 10, 20, "lump s12 x", back="return 10 8 TopMetal2") for k in range(6)]
    cut = figures_of(write_gds(tmp_path / "cut.gds", pieces), "s12")
    print(f"L {whole.inductance * 1e12:.4f} pH whole, {cut.inductance * 1e12:.4f} pH in pieces")
    assert cut.inductance == pytest.approx(whole.inductance, rel=1e-6)
    assert cut.r_60 == pytest.approx(whole.r_60, rel=1e-9)


def test_loops_with_far_return_strips_couple_as_with_lines(tmp_path):
    print("lumps: two loops with narrow return strips far from their straps")
    lines = [strap("Metal3", 0, 0, 300, 2, "lump s12 x", back="return 151"),
             strap("Metal3", 0, 400, 300, 402, "lump s23 x", back="return 551")]
    strips = [strap("Metal3", 0, 0, 300, 2, "lump s12 x", back="return 151 2 Metal3"),
              strap("Metal3", 0, 400, 300, 402, "lump s23 x", back="return 551 2 Metal3")]
    _, by_lines = lumps.lump_figures(lumps.read_pieces(write_gds(tmp_path / "lines.gds", lines)))
    _, by_strips = lumps.lump_figures(lumps.read_pieces(write_gds(tmp_path / "strips.gds", strips)))
    print(f"M {by_strips[('s12', 's23')] * 1e12:.4f} pH against {by_lines[('s12', 's23')] * 1e12:.4f} pH")
    assert by_strips[("s12", "s23")] == pytest.approx(by_lines[("s12", "s23")], rel=2e-3)


def test_stacked_layers_carry_current_at_dc_only(tmp_path):
    # Metal2 20 x 2 um with Metal1 under it: 10 squares of 88 and 110 mohm in parallel, 0.48889 ohm at DC;
    # at 60 GHz Metal2 alone, 10 x 0.1008 ohm, and the inductance is the Metal2 bar's
    print("lumps: Metal2 strap with Metal1 stacked under it")
    plain = figures_of(write_gds(tmp_path / "plain.gds", [strap("Metal2", 0, 0, 2, 20, "lump vss y")]), "vss")
    path = write_gds(tmp_path / "stacked.gds", [strap("Metal2", 0, 0, 2, 20, "lump vss y", stacked="with Metal1")])
    found = figures_of(path, "vss")
    print(f"R_dc {found.r_dc:.5f} against {plain.r_dc:.5f} ohm, R_60 {found.r_60:.5f} ohm")
    assert found.r_dc == pytest.approx(0.48889, rel=1e-4)
    assert plain.r_dc == pytest.approx(0.88, rel=1e-9)
    assert found.r_60 == pytest.approx(10 * hand_sheet(0.088, 0.49), rel=1e-9)
    assert found.r_60 == pytest.approx(1.008, rel=2e-3)
    assert found.inductance == pytest.approx(plain.inductance, rel=1e-12)


def test_spread_widens_the_strap_at_dc_only(tmp_path):
    # Metal5 100 x 10 um over Metal1 to Metal4, spread over 200 um: 0.5 square of 110 mohm and four
    # layers of 88 mohm in parallel, 18.333 mohm/sq, 9.1667 mohm at DC; at 60 GHz Metal5 alone over its
    # 10 um, 10 x 0.1008 ohm, and the inductance is the bar's
    print("lumps: Metal5 strap with stacked tile metals spread over 200 um")
    plain = figures_of(write_gds(tmp_path / "plain.gds", [strap("Metal5", 0, 0, 100, 10, "lump s12 x")]), "s12")
    path = write_gds(tmp_path / "spread.gds", [strap("Metal5", 0, 0, 100, 10, "lump s12 x",
                                                     stacked="with Metal1 Metal2 Metal3 Metal4", spread="spread 200")])
    found = figures_of(path, "s12")
    print(f"R_dc {found.r_dc * 1e3:.4f} against {plain.r_dc * 1e3:.4f} mohm, R_60 {found.r_60:.5f} ohm")
    assert found.r_dc * 1e3 == pytest.approx(9.1667, rel=1e-4)
    assert plain.r_dc == pytest.approx(0.88, rel=1e-9)
    assert found.r_60 == pytest.approx(plain.r_60, rel=1e-12)
    assert found.r_60 == pytest.approx(10 * hand_sheet(0.088, 0.49), rel=1e-9)
    assert found.inductance == pytest.approx(plain.inductance, rel=1e-12)

    alone = figures_of(write_gds(tmp_path / "alone.gds", [strap("Metal5", 0, 0, 100, 10, "lump s12 x", spread="spread 200")]), "s12")
    assert alone.r_dc == pytest.approx(0.044, rel=1e-9)


# Stage grounds and wiring capacitance

def test_stage_grounds_and_ground_ports_in_the_case_netlist():
    print("lumps: stage grounds, ground pins and wiring capacitance in the case netlist")
    lumped = lumps.insert(CASE.read_text(), sample_figures(), {})
    for line in ("xagb1 agb1p vss1 cap_cmim", "xagb2 agb2p vss2 cap_cmim", "xagb3 agb3p vss3 cap_cmim",
                 "rlump_e1_ex lump_e1_2 vss1", "rlump_e2_ex lump_e2_2 vss2", "rlump_e3_ex lump_e3_2 vss3",
                 "rlump_s12_dc vss1 lump_s12_1", "rlump_s23_ex lump_s23_2 vss3", "rlump_vss_dc VSS lump_vss_1",
                 "rlump_vss_ex lump_vss_2 VSSIN", "rlump_vssin_dc VSSIN lump_vssin_1",
                 "rlump_vssout_ex lump_vssout_2 vss3", "cwb1 B1 vss1 9.81f", "cwc2 C2 vss2 8.09f",
                 "cwrfin RFIN VSSIN 14.7f", "cwrfout RFOUT VSSOUT 15.3f", "cwagb1 vss1 AGB1 1.53f",
                 "C8 B1 C1 0.412f", "C11 VCC VSS 4.06f", "C13 VREFD VSS 0.66f"):
        assert line in lumped, line
    assert "xrf1 AGB1 VB1 VSS rppd" in lumped


def test_a_move_may_not_change_an_element_type():
    print("lumps: a capacitor renamed as a subcircuit")
    moves = lumps.MOVES[:-1] + [(lumps.CAPACITOR, ("RFOUT", "VSS"), True, "xrfout", 1, {2: "vss3"})]
    with pytest.raises(lumps.LumpError, match="element type"):
        lumps.insert(CASE.read_text(), sample_figures(), {}, moves=moves)
