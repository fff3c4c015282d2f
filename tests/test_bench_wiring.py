# The benches' copy of the top must be wired as the top
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import kit  # noqa: E402

# ngspice ties any node named gnd (any case) to ground 0, even a subcircuit's port, so one left behind
# shorts the macro's ground to the ports' reference wherever it appears
OLD_GROUND = re.compile(r"(?<![\w#])gnd(?![\w#])", re.IGNORECASE)
LUMPED_CORE = ROOT / "build" / "layout" / "gemshunt_core_lumped.sp"


def body(path, name):
    text = path.read_text()
    start = text.index(f".subckt {name} ")
    lines = text[start:text.index(f".ends {name}")].splitlines()[1:]
    return [" ".join(line.split()) for line in lines if line.strip() and not line.startswith("*")]


def test_exposed_copy_matches_the_top():
    print("wiring: benches/exposed.inc against circuits/gemshunt.sp")
    assert body(ROOT / "benches" / "exposed.inc", "gemshunt_exposed") == body(ROOT / "circuits" / "gemshunt.sp", "gemshunt")


def test_a_changed_element_is_seen(tmp_path):
    top = re.sub(r"ind_q12 l=[\d.]+p", "ind_q12 l=123.4p", (ROOT / "circuits" / "gemshunt.sp").read_text(), count=1)
    copy = tmp_path / "gemshunt.sp"
    copy.write_text(top)
    assert body(ROOT / "benches" / "exposed.inc", "gemshunt_exposed") != body(copy, "gemshunt")


def test_schematic_copies_differ_from_the_top_only_in_the_core():
    print("wiring: benches/est.inc against circuits/gemshunt.sp and benches/exposed.inc")
    estimated = ROOT / "benches" / "est.inc"
    swap = [line.replace(" gemshunt_core_est", " gemshunt_core") for line in body(estimated, "gemshunt_est")]
    assert swap == body(ROOT / "circuits" / "gemshunt.sp", "gemshunt")
    swap = [line.replace(" gemshunt_core_est", " gemshunt_core") for line in body(estimated, "gemshunt_exposed_est")]
    assert swap == body(ROOT / "benches" / "exposed.inc", "gemshunt_exposed")


def element_lines(path):
    return {" ".join(line.split()) for line in path.read_text().splitlines()
            if line.strip() and line.split()[0][0].lower() in "vilrcb"}


def test_schematic_stability_bench_is_supplied_as_the_others():
    print("wiring: supply of benches/stab_schematic.sp against benches/supply.inc")
    supply = element_lines(ROOT / "benches" / "supply.inc")
    assert supply and supply <= element_lines(ROOT / "benches" / "stab_schematic.sp")


def devices(path, name):
    """Device name, model and sizes of each subcircuit instance, without its nodes."""
    found = {}
    for line in body(path, name):
        words = line.split("$")[0].split()
        if words[0].lower().startswith("x"):
            model = next(k for k, word in enumerate(words) if word in ("npn13G2", "cap_cmim", "rppd"))
            found[words[0]] = words[model:]
    return found


def test_estimated_view_holds_the_same_devices_as_the_lvs_view():
    print("wiring: circuits/gemshunt_core_est.sp against circuits/gemshunt_core.sp")
    drawn = devices(ROOT / "circuits" / "gemshunt_core.sp", "gemshunt_core")
    assert len(drawn) > 50
    assert devices(ROOT / "circuits" / "gemshunt_core_est.sp", "gemshunt_core_est") == drawn


def ground_nodes(path):
    """Line numbers of a netlist that name a node gnd, comments left out."""
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("$")[0].split(";")[0]
        if text.lstrip().startswith("*"):
            continue
        if OLD_GROUND.search(text):
            found.append(number)
    return found


def netlists():
    files = sorted((ROOT / "circuits").glob("*.sp")) + sorted((ROOT / "benches").glob("*.inc"))
    files += sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches" / "blocks").glob("*.sp"))
    return files


def test_no_node_is_named_gnd_in_the_cells_and_includes():
    files = netlists()
    print(f"wiring: {len(files)} cells, includes and decks searched for a node named gnd")
    assert len(files) > 15
    left = {str(path.relative_to(ROOT)): ground_nodes(path) for path in files}
    assert {name: lines for name, lines in left.items() if lines} == {}


def test_no_node_is_named_gnd_in_the_lumped_core():
    print(f"wiring: {LUMPED_CORE.relative_to(ROOT)} searched for a node named gnd")
    if not LUMPED_CORE.exists():
        pytest.fail(f"{LUMPED_CORE} is not built; make layout builds it")
    text = LUMPED_CORE.read_text()
    assert re.search(rf"(?im)^\.subckt gemshunt_core .* {kit.GROUND}( |$)", text)
    assert ground_nodes(LUMPED_CORE) == []


def test_a_node_left_named_gnd_is_found():
    print("wiring: a divider with one resistor left on Gnd")
    assert ground_nodes(ROOT / "tests" / "cases" / "wiring" / "partial_rename.sp") == [5]


def test_ground_names_in_comments_and_names_are_not_nodes(tmp_path):
    deck = tmp_path / "names.sp"
    deck.write_text("* GND in a comment\nr_gnd a VSS 1  $ was on GND\nrgnd2 a b 1\n")
    assert ground_nodes(deck) == []
