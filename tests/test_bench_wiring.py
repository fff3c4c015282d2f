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


# The amplifier's cells, each with the file that gives its ports
AMPLIFIERS = {
    "gemshunt": ROOT / "circuits" / "gemshunt.sp",
    "gemshunt_exposed": ROOT / "benches" / "exposed.inc",
    "gemshunt_est": ROOT / "benches" / "est.inc",
    "gemshunt_exposed_est": ROOT / "benches" / "est.inc",
}
# The stability bench's probed-die copy, the one instance left with each port on its own ground pins
OWN_PINS = {("benches/stab.sp", "xown")}
# Files whose instances of the amplifier must each be found, so that the search cannot pass on nothing
RUN_THE_AMPLIFIER = ["benches/supply.inc", "benches/stab.sp", "benches/stab_schematic.sp", "benches/ring.sp",
                     "benches/sar.sp", "benches/trim.py", "scripts/p1db.py"]
INSTANCE = re.compile(r"""(?:^|["'])\s*(x\w+)\s+([^"'\n]*?)\s+(gemshunt\w*)\s*(?=["'\n]|$)""", re.IGNORECASE | re.MULTILINE)


def amplifier_ports():
    ports = {}
    for name, path in AMPLIFIERS.items():
        found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.+)$", path.read_text())
        assert found, f"no .subckt {name} in {path}"
        ports[name] = found[1].split()
    return ports


def amplifier_instances(path):
    """Every instance of the amplifier's cells in a deck, include or script, as (instance, cell, nodes)."""
    text = re.sub(r"\n\+", " ", path.read_text())
    return [(match[1], match[3], match[2].split()) for match in INSTANCE.finditer(text)
            if match[3] in AMPLIFIERS]


def miswired(path, ports):
    """Instances whose VSSIN or VSSOUT is not on their VSS node, and instances that cannot be read."""
    found = []
    for instance, cell, nodes in amplifier_instances(path):
        if len(nodes) != len(ports[cell]):
            found.append((instance, f"{len(nodes)} nodes for the {len(ports[cell])} ports of {cell}"))
            continue
        by_port = dict(zip(ports[cell], nodes))
        apart = [port for port in (f"{kit.GROUND}IN", f"{kit.GROUND}OUT") if by_port[port] != by_port[kit.GROUND]]
        if apart:
            found.append((instance, f"{' and '.join(apart)} not on {by_port[kit.GROUND]}"))
    return found


def bench_sources():
    files = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches").glob("*.inc"))
    files += sorted((ROOT / "benches" / "blocks").glob("*.sp")) + sorted((ROOT / "benches").glob("*.py"))
    return files + sorted((ROOT / "scripts").glob("*.py"))


def test_every_bench_joins_the_ground_pins():
    ports = amplifier_ports()
    files = bench_sources()
    found = {str(path.relative_to(ROOT)): amplifier_instances(path) for path in files}
    count = sum(len(instances) for instances in found.values())
    print(f"wiring: {count} instances of the amplifier in {len(files)} benches and scripts, "
          f"VSSIN and VSSOUT against VSS")
    assert [name for name in RUN_THE_AMPLIFIER if not found.get(name)] == []
    wrong = {}
    for path in files:
        name = str(path.relative_to(ROOT))
        left = [item for item in miswired(path, ports) if (name, item[0]) not in OWN_PINS]
        if left:
            wrong[name] = left
    assert wrong == {}


def test_the_probed_die_copy_is_on_its_own_pins():
    ports = amplifier_ports()
    stab = ROOT / "benches" / "stab.sp"
    names = {instance for _, instance in OWN_PINS}
    assert names <= {instance for instance, _, _ in amplifier_instances(stab)}
    assert {instance for instance, _ in miswired(stab, ports)} == names


def test_ports_left_on_their_own_ground_pins_are_found():
    print("wiring: tests/cases/wiring/own_returns.sp must show two instances off the joined ground")
    found = miswired(ROOT / "tests" / "cases" / "wiring" / "own_returns.sp", amplifier_ports())
    assert found == [("xdut", "VSSIN and VSSOUT not on VSS"), ("xring", "VSSOUT not on VSS_R")]


def test_an_instance_of_the_wrong_length_is_found(tmp_path):
    deck = tmp_path / "short.sp"
    deck.write_text("xdut RFIN RFOUT VCC VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP VSS gemshunt\n")
    assert miswired(deck, amplifier_ports()) == [("xdut", "12 nodes for the 13 ports of gemshunt")]
