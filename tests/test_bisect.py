# Tests of the stability bisection in ngspice
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import kit  # noqa: E402

BISECT = ROOT / "benches" / "bisect.inc"
R = 50.0
TRANSRESISTANCE = 1500.0
TOP_HZ = 200e9
# With z11 = z22 = R, z21 = Zm + jX and z12 = jX, k = 1 exactly at X = 2 R^2 / sqrt(Zm^2 - 4 R^2),
# and k < 1 for every larger X
CROSSING_OHM = 2 * R * R / math.sqrt(TRANSRESISTANCE ** 2 - 4 * R * R)
CROSSING_H = CROSSING_OHM / (2 * math.pi * TOP_HZ)
COIL_H = 100e-12
CROSSING_COUPLING = CROSSING_H / COIL_H

# Amplifier of known Z-parameters whose ports share lcommon; the H source gives the forward gain
COMMON = """vport1 in 0 dc 0 ac 0 portnum 1 z0 50
vport2 out 0 dc 0 ac 0 portnum 2 z0 50
r1 in sense 50
vsense sense common 0
r2 out drive 50
hgain drive common vsense 1500
lcommon common 0 0
"""

# The same amplifier with its loops returned through two coils, coupled inside their instances
COUPLED = """.subckt coil p n
l1 p n 100p
.ends coil
vport3 in_b 0 dc 0 ac 0 portnum 3 z0 50
vport4 out_b 0 dc 0 ac 0 portnum 4 z0 50
r1_b in_b sense_b 50
vsense_b sense_b return_in 0
xin return_in 0 coil
r2_b out_b drive_b 50
hgain_b drive_b return_out vsense_b 1500
xout return_out 0 coil
kcouple l.xin.l1 l.xout.l1 0
"""

SPARE = "rspare spare 0 1\n"


def search(element, ports, low, high, steps, log=0):
    return {"element": element, "in": ports[0], "out": ports[1], "low": low, "high": high, "steps": steps, "log": log}


def deck(circuit, searches):
    """A deck that bisects the given searches together and prints each one's tolerance and mode."""
    lists = {name: " ".join(str(entry[key]) for entry in searches)
             for name, key in (("elements", "element"), ("in", "in"), ("out", "out"), ("low", "low"),
                               ("high", "high"), ("steps", "steps"), ("log", "log"))}
    lines = ["bisection test", circuit, ".control"]
    lines += [f"set bisect_{name} = ( {value} )" for name, value in lists.items()]
    lines.append(f".include {BISECT}")
    for slot in range(len(searches)):
        lines += [f"let found_{slot} = tolerance[{slot}]", f"let mode_{slot} = mode_ghz[{slot}]", f"print found_{slot} mode_{slot}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def bisect(circuit, searches, folder):
    text = kit.run(deck(circuit, searches), folder)
    found = kit.values(text)
    return text, [(found[f"found_{slot}"], found[f"mode_{slot}"]) for slot in range(len(searches))]


def test_common_inductance_and_coupling_are_found_to_their_resolution(tmp_path):
    print(f"bisect: common inductance (crossing {CROSSING_H * 1e12:.4f} pH) and coupling "
          f"(crossing {CROSSING_COUPLING:.5f}) in lockstep, in both orders")
    inductance = search("lcommon", (1, 2), 0, 4e-12, 8)
    coupling = search("kcouple", (3, 4), 1e-4, 0.3, 7, log=1)
    step = 4e-12 / 2 ** 8
    ratio = (0.3 / 1e-4) ** (1 / 2 ** 7)
    for order in ((inductance, coupling), (coupling, inductance)):
        _, results = bisect(COMMON + COUPLED, order, tmp_path / order[0]["element"])
        found = {entry["element"]: result for entry, result in zip(order, results)}
        assert CROSSING_H - step <= found["lcommon"][0] < CROSSING_H
        assert CROSSING_COUPLING / ratio <= found["kcouple"][0] < CROSSING_COUPLING
        assert found["lcommon"][1] == pytest.approx(200)
        assert found["kcouple"][1] == pytest.approx(200)


def test_altered_coupling_sets_the_open_secondary(tmp_path):
    print("bisect: coupling altered from 0 to 0.3 and 0.05 between coils inside instances")
    circuit = ".subckt coil p n\nl1 p n 100p\n.ends coil\nvin a 0 dc 0 ac 1\nrin a primary 1m\n"
    circuit += "xa primary 0 coil\nxb secondary 0 coil\nrload secondary 0 1e9\nkab l.xa.l1 l.xb.l1 0\n"
    control = ".control\n"
    for name, value in (("none", 0), ("strong", 0.3), ("weak", 0.05)):
        control += f"alter kab = {value}\nac lin 1 10e9 10e9\nlet ratio_{name} = mag(v(secondary))/mag(v(primary))\nprint ratio_{name}\n"
    text = kit.run(f"coupling test\n{circuit}{control}.endc\n.end\n", tmp_path)
    found = kit.values(text)
    assert found["ratio_none"] == pytest.approx(0, abs=1e-9)
    assert found["ratio_strong"] == pytest.approx(0.3, rel=1e-6)
    assert found["ratio_weak"] == pytest.approx(0.05, rel=1e-6)


def test_stable_top_of_the_bracket_is_printed_with_a_note(tmp_path):
    print("bisect: bracket that ends below the crossing")
    text, [(found, _)] = bisect(COMMON, [search("lcommon", (1, 2), 0, 2e-12, 4)], tmp_path)
    assert found == pytest.approx(2e-12)
    assert re.search(r"(?m)^note: lcommon is stable at the top of its bracket", text)


def test_unstable_at_zero_gives_zero(tmp_path):
    print("bisect: 3 pH left in the common path, over the crossing before any is added")
    circuit = COMMON.replace("lcommon common 0 0", "lfixed common fixed 3p\nlcommon fixed 0 0")
    text, [(found, mode)] = bisect(circuit, [search("lcommon", (1, 2), 0, 4e-12, 4)], tmp_path)
    assert found == 0
    assert mode == pytest.approx(200)
    assert re.search(r"(?m)^lcommon at 0: unstable", text)


def judged(circuit, folder):
    """Tolerance and mode of a circuit that the bisected element does not touch: the top if stable, else 0."""
    text, [result] = bisect(circuit + SPARE, [search("rspare", (1, 2), 1, 2, 1)], folder)
    return text, result


def test_a_failure_above_the_decade_sweep_is_seen(tmp_path):
    # k crosses 1 at 199.8 GHz: the decade sweep ends at 199.5 GHz, the linear one at 200 GHz
    print("bisect: failure in the linear sweep alone")
    inductance = CROSSING_OHM / (2 * math.pi * 199.8e9)
    _, (found, mode) = judged(COMMON.replace("lcommon common 0 0", f"lcommon common 0 {inductance:.6e}"), tmp_path)
    assert found == 0
    assert mode == pytest.approx(200)


def test_a_failure_below_the_linear_sweep_is_seen(tmp_path):
    # A common capacitor crosses k = 1 at 10 GHz and is worst at 1 GHz, below the linear sweep's 20 GHz
    print("bisect: failure in the decade sweep alone")
    capacitance = 1 / (2 * math.pi * 10e9 * CROSSING_OHM)
    _, (found, mode) = judged(COMMON.replace("lcommon common 0 0", f"ccommon common 0 {capacitance:.6e}"), tmp_path)
    assert found == 0
    assert mode == pytest.approx(1)


def test_stable_circuit_is_judged_stable(tmp_path):
    print("bisect: 1 pH, stable in both sweeps")
    text, (found, _) = judged(COMMON.replace("lcommon common 0 0", "lcommon common 0 1p"), tmp_path)
    assert found == 2
    assert "unstable" not in text


def test_delta_above_one_is_unstable_with_k_above_one(tmp_path):
    # -25 ohm at each port gives S11 = S22 = -3, so abs(delta) is near 9 and k far above 1
    print("bisect: abs(delta) above 1 with k above 1")
    circuit = "vport1 in 0 dc 0 ac 0 portnum 1 z0 50\nvport2 out 0 dc 0 ac 0 portnum 2 z0 50\n"
    circuit += "rin in 0 -25\nrout out 0 -25\nrthrough in out 1meg\n"
    text, (found, _) = judged(circuit, tmp_path)
    assert found == 0
    k, delta = map(float, re.search(r"least k (\S+) at \S+ GHz and largest abs\(delta\) (\S+)", text).groups())
    assert k > 1 and delta == pytest.approx(9, rel=1e-3)


@pytest.mark.parametrize("case", ["unequal lists", "empty bracket", "unknown element", "missing port"])
def test_garbled_inputs_fail(tmp_path, case):
    print(f"bisect: {case}")
    searches = [search("lcommon", (1, 2), 0, 4e-12, 2)]
    text = deck(COMMON, searches)
    if case == "unequal lists":
        text = text.replace("set bisect_low = ( 0 )", "set bisect_low = ( 0 0 )")
    elif case == "empty bracket":
        text = text.replace("set bisect_high = ( 4e-12 )", "set bisect_high = ( 0 )")
    elif case == "unknown element":
        text = text.replace("set bisect_elements = ( lcommon )", "set bisect_elements = ( lmissing )")
    else:
        text = text.replace("set bisect_out = ( 2 )", "set bisect_out = ( 5 )")
    with pytest.raises(RuntimeError):
        kit.run(text, tmp_path)


def test_stab_bench_lifts_every_ground_pin_of_its_ports_copy():
    print("bisect: ground pins of xlift in benches/stab.sp against circuits/gemshunt.sp")
    pins = re.search(r"(?m)^\.subckt gemshunt (.*)$", (ROOT / "circuits" / "gemshunt.sp").read_text())[1].split()
    bench = (ROOT / "benches" / "stab.sp").read_text()
    nodes = re.search(r"(?m)^xlift (.*) gemshunt$", bench)[1].split()
    grounds = [node for pin, node in zip(pins, nodes) if pin.upper().startswith(kit.GROUND)]
    assert len(nodes) == len(pins) and len(grounds) == 3 and set(grounds) == {"VSS_L"}
    assert re.search(r"(?m)^lground_l VSS_L 0 0$", bench)
    ports = re.findall(r"(?m)^vport(\d) (\w+) (\w+) .*portnum (\d) z0 50$", bench)
    print(ports)
    assert {(name, node, reference) for name, node, reference, _ in ports} == {
        ("3", "RFIN_L", "0"), ("4", "RFOUT_L", "0"), ("1", "RFIN", "0"), ("2", "RFOUT", "0")}
    assert all(name == number for name, _, _, number in ports)
