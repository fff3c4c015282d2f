# Tests of the inductor window's cases, reading and window
import csv
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
import inductor_window as window  # noqa: E402
import kit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "window"
# A top netlist with LB1 at 57 pH, kept apart from the live circuit so that retuning it moves no answer here
TOP = (ROOT / "tests" / "cases" / "window" / "gemshunt_top.sp").read_text()
CORNERS = list(window.CORNERS)


def rows():
    return window.rows_of(datasheet.load_config(ROOT / "signoff" / "gemshunt.toml"))


def sweep(name="sweep.csv"):
    """Figures by case and corner from a hand-written sweep."""
    lines = [line for line in (CASES / name).read_text().splitlines() if not line.startswith("#")]
    results = {}
    for entry in csv.DictReader(lines):
        results.setdefault(entry["case"], {})[entry["corner"]] = {
            quantity: float(entry[quantity]) for quantity in ("s21", "s11", "s22", "nf")}
    return results


# Cases and their netlists

def test_thirteen_cases_one_change_each():
    print("window: the nominal case, four Q steps and four value steps of LB1 and of LC3")
    found = window.cases()
    assert len(found) == 13
    assert found["q10"] == {"axis": "q", "step": 10}
    assert found["lc3_m5"] == {"axis": "lc3", "step": -5}
    assert window.case_label(found["lb1_p10"]) == "LB1 +10%"


def test_a_value_case_moves_its_own_inductor_alone():
    print("window: LB1 +10% is 62.7 pH, every other inductor as drawn, all at Q 12")
    copy = window.inductors(window.case_netlist(TOP, "lb1_p10", window.cases()["lb1_p10"]))
    nominal = window.inductors(TOP)
    assert copy["lb1"]["l_ph"] == pytest.approx(nominal["lb1"]["l_ph"] * 1.1)
    assert copy["lb1"]["l_ph"] == pytest.approx(62.7)
    assert all(copy[name]["l_ph"] == nominal[name]["l_ph"] for name in window.INDUCTORS if name != "lb1")
    assert {entry["q"] for entry in copy.values()} == {12}
    assert [copy[name]["nodes"] for name in window.INDUCTORS] == [nominal[name]["nodes"] for name in window.INDUCTORS]


def test_a_q_case_sets_all_six():
    copy = window.inductors(window.case_netlist(TOP, "q15", window.cases()["q15"]))
    assert {entry["q"] for entry in copy.values()} == {15}
    assert {name: entry["l_ph"] for name, entry in copy.items()} == \
        {name: entry["l_ph"] for name, entry in window.inductors(TOP).items()}


def test_a_run_of_another_case_is_found():
    print("window: a deck of the committed netlist does not pass for LC3 -10% or for Q 20")
    nominal = window.inductors(TOP)
    for name in ("lc3_m10", "q20"):
        deck = window.case_netlist(TOP, name, window.cases()[name])
        window.check_run_deck(deck, window.case_inductors(nominal, window.cases()[name]))
        with pytest.raises(ValueError):
            window.check_run_deck(TOP, window.case_inductors(nominal, window.cases()[name]))


def test_an_unreadable_or_missing_inductor_fails():
    with pytest.raises(ValueError, match="not l="):
        window.inductors(TOP.replace("ind_q12 l=57p", "ind_q12 l=0.057n"))
    with pytest.raises(ValueError, match="inductors"):
        window.inductors(TOP.replace("xlc2 ", "* xlc2 "))
    with pytest.raises(ValueError, match="cannot be read"):
        window.inductors(TOP.replace("xlb2 B2 AGB2 ind_q12", "xlb2 B2 AGB2 ind_q12 {lb2}"))


def test_the_deck_copy_names_the_case_netlist(tmp_path):
    top = tmp_path / "gemshunt.sp"
    text = window.copy_deck(ROOT / "benches" / "sparam.sp", top)
    includes = [line.split()[1] for line in text.splitlines() if line.lower().lstrip().startswith(".include")]
    assert includes[0] == str(top)
    assert all(Path(path).is_file() for path in includes[1:]) and len(includes) == 3


def test_a_deck_without_the_top_or_with_it_twice_fails(tmp_path):
    deck = tmp_path / "benches" / "deck.sp"
    deck.parent.mkdir()
    (tmp_path / "supply.inc").write_text("* supply\n")
    deck.write_text("title\n.include ../supply.inc\n.end\n")
    with pytest.raises(ValueError, match="0 times"):
        window.copy_deck(deck, tmp_path / "copy.sp")
    deck.write_text(f"title\n.include {ROOT / 'circuits' / 'gemshunt.sp'}\n.include {ROOT / 'circuits' / 'gemshunt.sp'}\n")
    with pytest.raises(ValueError, match="2 times"):
        window.copy_deck(deck, tmp_path / "copy.sp")


def test_the_configuration_reads_back_with_its_corners_benches_and_rows(tmp_path):
    signoff = tomllib.loads((ROOT / "signoff" / "gemshunt.toml").read_text())
    config = datasheet.load_config(ROOT / "signoff" / "gemshunt.toml")
    corners = window.study_corners(config, tomllib.loads((ROOT / "benches" / "crossings.toml").read_text()))
    decks = {"sparam": tmp_path / "sparam.sp", "noise": tmp_path / "noise.sp"}
    text = tomllib.loads(window.configuration(signoff, corners, rows(), decks))
    assert [corner["name"] for corner in text["corner"]] == CORNERS
    assert next(corner for corner in text["corner"] if corner["name"] == "ss_bcs")["hbt"] == "wcs"
    assert [(bench["name"], bench["deck"]) for bench in text["bench"]] == [("sparam", str(decks["sparam"])),
                                                                             ("noise", str(decks["noise"]))]
    assert [(row["name"], row["stretch"]) for row in text["spec"]] == \
        [("s21_60g", True), ("s11_band", True), ("s22_band", True), ("nf_60g", True)]


def test_a_missing_crossing_fails():
    config = datasheet.load_config(ROOT / "signoff" / "gemshunt.toml")
    with pytest.raises(ValueError, match="ss_bcs"):
        window.study_corners(config, {"corner": [{"name": "ff_wcs", "process": "ff", "vdd": 1.26, "temp": -40}]})


def test_the_rows_come_from_the_limits():
    found = rows()
    assert (found["s21"]["min"], found["s11"]["max"], found["s22"]["max"], found["nf"]["max"]) == (12, -6, -6, 7.0)
    assert found["s22"]["origin"] == "project" and found["nf"]["origin"] == "specification"


# Reading a run

def test_a_run_is_read_by_corner_and_quantity():
    print("window: reading tests/cases/window/values.csv")
    found = window.read_values(CASES / "values.csv", rows(), CORNERS)
    assert list(found) == CORNERS
    assert found["typ"] == {"s21": 20.2012, "s11": -10.033, "s22": -13.202, "nf": pytest.approx(4.600529446)}
    assert found["ff_wcs"]["s21"] == 26.5205 and found["ss_bcs"]["nf"] == pytest.approx(6.6459532189)


@pytest.mark.parametrize("name", ["values_missing_corner.csv", "values_garbled.csv", "values_unknown_corner.csv",
                                  "values_repeated.csv", "values_missing.csv"])
def test_a_missing_or_garbled_run_fails(name):
    print(f"window: {name} must fail")
    with pytest.raises((ValueError, OSError)):
        window.read_values(CASES / name, rows(), CORNERS)


def test_the_amplifier_instance_tells_the_ground_wiring():
    joined = "xdut RFIN RFOUT VCC VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP VSS VSS gemshunt\n"
    own = "xdut RFIN RFOUT VCC VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP VSSIN VSSOUT gemshunt\n"
    assert window.grounds_joined(joined) and not window.grounds_joined(own)
    with pytest.raises(ValueError):
        window.grounds_joined(joined + joined)


# Judging and the window

def test_each_figure_against_its_row_and_budget():
    found = rows()
    assert window.judge("s21", "ss_bcs", 11.86, found) == "row"
    assert window.judge("s21", "ff_wcs", 28.3, found) == "budget"
    assert window.judge("s21", "typ", 28.3, found) == ""
    assert window.judge("s11", "typ", -7.0, found) == "budget"
    assert window.judge("s11", "slow_hot", -7.0, found) == ""
    assert window.judge("s11", "ff_wcs", -5.9, found) == "row"
    assert window.judge("s22", "ff_wcs", -9.9, found) == "budget"
    assert window.judge("nf", "ss_bcs", 7.06, found) == "row"
    assert window.judge("nf", "ss_bcs", 6.89, found) == ""


def test_known_sweep_gives_its_windows():
    print("window: the hand-written sweep gives Q 11 to 20, LB1 -10 to +10%, LC3 -5 to +10% on the rows")
    found = window.axes(sweep(), rows(), budgets=False)
    assert found["q"]["window"] == {"low": 11, "high": 20, "below": 10, "above": None}
    assert found["lb1"]["window"] == {"low": -10, "high": 10, "below": None, "above": None}
    assert found["lc3"]["window"] == {"low": -5, "high": 10, "below": -10, "above": None}
    found = window.axes(sweep(), rows(), budgets=True)
    assert found["q"]["window"] == {"low": 11, "high": 15, "below": 10, "above": 20}
    assert found["lb1"]["window"] == {"low": -10, "high": 5, "below": None, "above": 10}


def test_the_window_is_the_same_in_either_order():
    points = {10: False, 11: True, 12: True, 15: True, 20: False}
    for order in (points, dict(reversed(points.items()))):
        assert window.window(order, 12) == {"low": 11, "high": 15, "below": 10, "above": 20}


def test_a_failing_step_past_a_holding_one_ends_the_window():
    assert window.window({-10: True, -5: False, 0: True, 5: True, 10: True}, 0) == \
        {"low": 0, "high": 10, "below": -5, "above": None}


def test_no_window_when_the_nominal_case_misses():
    assert window.window({10: True, 12: False, 15: True}, 12) is None
    with pytest.raises(ValueError):
        window.window({10: True, 15: True}, 12)


def test_misses_list_rows_first_in_corner_order_whichever_order_they_come():
    results = sweep()["q20"]
    results["slow_hot"]["nf"] = 7.5
    expected = [("row", "nf", "slow_hot", 7.5), ("budget", "s21", "ff_wcs", 28.3), ("budget", "s11", "ff_wcs", -6.92)]
    for order in (results, dict(reversed(results.items()))):
        assert window.misses(order, rows()) == expected


def test_a_sweep_without_a_case_fails():
    results = sweep()
    del results["lc3_p5"]
    with pytest.raises(ValueError, match="lc3_p5"):
        window.axes(results, rows(), budgets=False)


def test_a_list_reads_as_prose():
    assert window.listed(["a"]) == "a" and window.listed(["a", "b"]) == "a and b"
    assert window.listed(["a", "b", "c"]) == "a, b and c"


def test_a_stand_in_core_is_named_with_its_additions():
    text = "* gemshunt_core, extracted by Magic\n* lumps begin\n* stand-in additions\nxrc3 C3 a VSS rppd\ncw C3 b 5f\n* lumps end\n"
    core, drawn = window.core_description("build/standin/core.sp", text)
    assert not drawn
    assert core == "a stand-in core's extraction with its wiring lumps, with xrc3 and cw added after extraction " \
                   "(`build/standin/core.sp`)"
    core, drawn = window.core_description(window.DRAWN_CORE, text.replace("* stand-in additions\n", "").replace("xrc3", "* xrc3"))
    assert drawn and core.startswith("the drawn core's extraction with its wiring lumps")


def test_the_document_gives_the_windows_and_marks_a_stand_in():
    info = {"commit": "abc1234", "core": "a stand-in core's extraction (`build/standin/core.sp`)", "drawn": False,
            "source": "an extracted layout", "command": "`make window`", "work": "build/window", "config": "c.toml",
            "crossings": "x.toml", "differences": [], "wiring": "Every ground pin is joined."}
    text = window.document(sweep(), rows(), window.inductors(TOP), info)
    assert text.splitlines()[2].startswith("> **Stand-in run.**")
    assert "| Q at 60 GHz, all six | 12 | 11 to 20 | 11 to 15 |" in text
    assert "| LB1 | 57 pH | -10% to +10% (51.3 to 62.7 pH) | -10% to +5% (51.3 to 59.85 pH) |" in text
    assert "| all six at Q 10 | ss_bcs | 14.13 | -10.68 | -14.77 | 7.06 (row) | no |" in text
    assert "| all six at Q 20 | ff_wcs | 28.30 (budget) | -6.92 (budget) | -12.08 | 2.95 | rows only |" in text
    prose = " ".join(text.split())
    assert "For all six inductors, Q 10 misses row nf_60g at ss_bcs (7.06 dB), and Q 20 is the highest step run." in prose
    assert "For LB1, every step run holds, from -10% (51.3 pH) to +10% (62.7 pH)" in prose
    assert "The budgets end some windows sooner. For all six inductors, Q 10 misses row nf_60g at ss_bcs (7.06 dB), and Q 20 misses the S21 budget at ff_wcs (28.30 dB) and the S11 budget at ff_wcs (-6.92 dB)." in prose
    assert "Stand-in" not in window.document(sweep(), rows(), window.inductors(TOP), dict(info, drawn=True))


# The inductor model

def test_the_inductor_model_has_its_q_at_60_ghz(tmp_path):
    print("window: ind_q12 in ngspice, Q 12 unless given and 20 when given")
    deck = f"""ind_q12 at 60 GHz
.include {ROOT / 'circuits' / 'ind_q12.sp'}
x1 a 0 ind_q12 l=94p
x2 b 0 ind_q12 l=94p q=20
i1 0 a dc 0 ac 1
i2 0 b dc 0 ac 1
.control
ac lin 1 60e9 60e9
let q_default = imag(v(a))/real(v(a))
let q_given = imag(v(b))/real(v(b))
let l_given = imag(v(b))/(2*3.14159265*60e9)
print q_default q_given l_given
.endc
.end
"""
    found = kit.values(kit.run(deck, tmp_path))
    assert found["q_default"] == pytest.approx(12, rel=1e-6)
    assert found["q_given"] == pytest.approx(20, rel=1e-6)
    assert found["l_given"] == pytest.approx(94e-12, rel=1e-6)
