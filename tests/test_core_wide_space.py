# The drawn core against the wide-metal space rules M1.e, M1.f, Mn.e and Mn.f of the kit's layout rules (SG13G2
# Layout Rules, sections 5.16 Metal1 and 5.17 Metal(n)), read as they are worded: where at least one line is wider
# than W and the run beside it is more than L, the space is at least S. The kit's KLayout deck, which signoff runs,
# makes these checks with KLayout's shielding; the check here runs without it. W, L and S are the kit's own values.
import importlib.util
import json
import os
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
RULES = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"))
# Rule prefix in the kit's rule values, and GDS layer, of each metal
METALS = [("M1", "M1", 8), ("M2", "Mn", 10), ("M3", "Mn", 30), ("M4", "Mn", 50), ("M5", "Mn", 67)]


def rule_values():
    if not RULES.exists():
        pytest.fail(f"the kit's rule values are missing: {RULES}")
    values = json.loads(RULES.read_text()).get("drc_rules")
    if not isinstance(values, dict):
        pytest.fail(f"the kit's rule values hold no drc_rules table: {RULES}")
    return values


def rules():
    """(name, layer, width, run, space) of each wide-metal space rule."""
    values = rule_values()
    listed = []
    for metal, prefix, layer in METALS:
        for suffix in ("e", "f"):
            keys = [f"{prefix}_{suffix}_w", f"{prefix}_{suffix}_cr", f"{prefix}_{suffix}"]
            missing = [key for key in keys if key not in values]
            if missing:
                pytest.fail(f"the kit's rule values lack {', '.join(missing)}")
            listed.append((f"{metal}.{suffix}", layer, *(float(values[key]) for key in keys)))
    return listed


def short_spaces(region, width, run, space, dbu):
    """Centres (um) of the spaces under `space` beside a part wider than `width`, over a run of more than `run`."""
    half = round(width / 2 / dbu)
    wide = region.sized(-half).sized(half)
    pairs = region.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None,
                                    round(run / dbu) + 1, None, False)
    centres = set()
    for pair in pairs.each():
        points = (pair.first.p1, pair.first.p2, pair.second.p1, pair.second.p2)
        centres.add((round(sum(p.x for p in points) / 4 * dbu, 3), round(sum(p.y for p in points) / 4 * dbu, 3)))
    return sorted(centres)


def metal(layout, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(layer, 0)))
    region.merge()
    return region


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    spec = importlib.util.spec_from_file_location("core", ROOT / "layout" / "core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not Path(module.KIT_GDS).exists():
        pytest.fail("the kit's fixed cells are missing, so the core cannot be drawn")
    path = tmp_path_factory.mktemp("core") / "gemshunt_core.gds"
    module.build().write(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell("gemshunt_core")


def test_core_keeps_the_wide_metal_spaces(core):
    layout, cell = core
    misses = []
    for name, layer, width, run, space in rules():
        region = metal(layout, cell, layer)
        assert not region.is_empty(), f"the core has no metal on layer {layer}"
        places = short_spaces(region, width, run, space, layout.dbu)
        if places:
            misses.append(f"{name}: {len(places)} under {space:g} um at {places[:3]}")
    assert not misses, "; ".join(misses)


def drawn(*boxes):
    """A layout of Metal2 (10/0) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for box in boxes:
        cell.shapes(layout.layer(10, 0)).insert(db.DBox(*box))
    return layout, cell


@pytest.mark.parametrize("gap, found", [(0.215, 1), (0.24, 0)])
def test_a_wide_line_end_beside_a_bar(gap, found):
    # A 1.8 um line ending under a 1.55 um bar: the end is the run (1.8 um), so Mn.e asks for 0.24 um
    name, _, width, run, space = next(rule for rule in rules() if rule[0] == "M2.e")
    layout, cell = drawn((0, 0, 1.8, 3.0), (-2.0, 3.0 + gap, 4.0, 4.55 + gap))
    assert len(short_spaces(metal(layout, cell, 10), width, run, space, layout.dbu)) == found


@pytest.mark.parametrize("gap, found", [(0.23, 1), (0.6, 0)])
def test_two_wide_sheets_side_by_side(gap, found):
    # Two sheets 12 um tall over a 15 um run: Mn.f asks for 0.6 um
    name, _, width, run, space = next(rule for rule in rules() if rule[0] == "M2.f")
    layout, cell = drawn((0, 0, 15.0, 12.0), (0, 12.0 + gap, 15.0, 24.0 + gap))
    assert len(short_spaces(metal(layout, cell, 10), width, run, space, layout.dbu)) == found


def test_a_short_run_is_not_judged():
    # A 1.0 um wide line end is a run of 1.0 um, not more, so Mn.e does not apply; Mn.b's 0.21 um still does
    name, _, width, run, space = next(rule for rule in rules() if rule[0] == "M2.e")
    layout, cell = drawn((0, 0, 1.0, 3.0), (-2.0, 3.215, 4.0, 4.765))
    assert short_spaces(metal(layout, cell, 10), width, run, space, layout.dbu) == []
