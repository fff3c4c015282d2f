# Tests of the datasheet's reading of a sign-off run
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
CORNERS = ["typ", "slow", "fast"]
ROWS = [
    {"name": "gain", "figure": "sparam.gain_db", "min": 12, "unit": "dB", "about": "gain at 60 GHz", "origin": "specification"},
    {"name": "noise", "figure": "noise.nf_db", "max": 7, "unit": "dB", "about": "noise figure", "origin": "specification"},
    {"name": "error", "figure": "trim.error_pct", "max": 8, "unit": "%", "about": "current error | after trim", "origin": "project"},
    {"name": "before", "figure": "trim.before_pct", "stretch": True, "unit": "%", "about": "current error before trim",
     "origin": "project"},
    {"name": "area", "figure": "gemshunt_core.area_um2", "stretch": True, "unit": "um2", "about": "area", "origin": "specification"},
    {"name": "model_fit", "figure": "model.err_db", "max": 1, "unit": "dB", "origin": "specification"},
    {"name": "ground_tolerance", "figure": "stab.ground_tolerance_ph", "min": 1, "unit": "pH",
     "about": "common inductance between VSS and the ports' reference with k above 1", "origin": "project"},
    {"name": "ground_mode", "figure": "stab.ground_mode_ghz", "stretch": True, "unit": "GHz",
     "about": "frequency of least k just past the ground tolerance", "origin": "project"},
    {"name": "coupling_lc3_lb1", "figure": "stab.coupling_lc3_lb1", "stretch": True, "origin": "project"},
    {"name": "coupling_lc3_lb2", "figure": "stab.coupling_lc3_lb2", "stretch": True, "origin": "project"},
    {"name": "coupling_lc2_lb1", "figure": "stab.coupling_lc2_lb1", "stretch": True, "origin": "project"},
    {"name": "k_min_own_pins", "figure": "stab.k_min_own_pins", "stretch": True,
     "about": "least Rollett k, each port on its own ground pins", "origin": "project"},
    {"name": "delta_max_own_pins", "figure": "stab.delta_max_own_pins", "stretch": True,
     "about": "largest abs(delta), each port on its own ground pins", "origin": "project"},
]
CONFIG = {
    "rows": ROWS,
    "library": ["gemshunt_core", "ind_q12", "bias_mirror", "trim_dac"],
    "cells": [{"name": "gemshunt_core", "netlist": "build/layout/gemshunt_core_lumped.sp"},
              {"name": "gemshunt_core_est", "schematic": "circuits/gemshunt_core_est.sp"}],
}


def values(name="values.csv"):
    return datasheet.read_values(CASES / name, ROWS, CORNERS)


def places(found):
    return [(datasheet.place_text(place), value) for place, value in found]


def test_values_are_read_by_row_and_place():
    print("datasheet: reading the case's values")
    found = values()
    assert places(found["gain"]) == [("typ", 20.5), ("slow", 14.25), ("fast", 27.0)]
    assert places(found["error"])[4] == ("slow, sample 2", 4.75)
    assert places(found["area"]) == [("the bounding box of core", 1000.0)]
    assert "model_fit" not in found


def test_worst_corner_of_the_case():
    found = values()
    assert places([datasheet.worst(found["gain"], low=12)]) == [("slow", 14.25)]
    assert places([datasheet.worst(found["noise"], high=7)]) == [("slow", 6.25)]
    assert places([datasheet.worst(found["error"], high=8)]) == [("slow, sample 2", 4.75)]
    assert places([datasheet.worst(found["before"])]) == [("slow, sample 1", 12.0)]


def test_worst_under_a_max_is_the_greatest_in_either_order():
    for order in ([("a", 1.0), ("b", 3.0)], [("b", 3.0), ("a", 1.0)]):
        assert datasheet.worst(order, high=5) == ("b", 3.0)


def test_worst_under_a_min_is_the_least_in_either_order():
    for order in ([("a", 13.0), ("b", 20.0)], [("b", 20.0), ("a", 13.0)]):
        assert datasheet.worst(order, low=12) == ("a", 13.0)


def test_worst_of_negative_values_keeps_the_sign():
    # S11 at -9 dB is worse than at -12 dB under a max of -6 dB
    for order in ([("a", -12.0), ("b", -9.0)], [("b", -9.0), ("a", -12.0)]):
        assert datasheet.worst(order, high=-6) == ("b", -9.0)


def test_worst_between_two_limits_is_nearest_either_limit():
    for order in ([("low", 3.0), ("mid", 4.0), ("high", 5.4)], [("high", 5.4), ("mid", 4.0), ("low", 3.0)]):
        assert datasheet.worst(order, low=2.7, high=5.6) == ("high", 5.4)
    for order in ([("low", 2.8), ("high", 5.0)], [("high", 5.0), ("low", 2.8)]):
        assert datasheet.worst(order, low=2.7, high=5.6) == ("low", 2.8)


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError):
        datasheet.worst([], high=1)


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_unknown_corner.csv", "values_bad_place.csv",
                                  "values_wrong_unit.csv", "values_wrong_header.csv", "values_short_line.csv",
                                  "values_empty.csv", "values_missing.csv"])
def test_garbled_or_missing_values_fail(name):
    print(f"datasheet: {name} must fail")
    with pytest.raises(DatasheetError):
        values(name)


def test_table_gives_every_row_its_status():
    status = datasheet.read_table(CASES / "table.md", ROWS)
    assert status == {"gain": "met", "noise": "met", "error": "met", "before": "measured", "area": "measured",
                      "model_fit": "not measured", "ground_tolerance": "not met", "ground_mode": "measured",
                      "coupling_lc3_lb1": "measured", "coupling_lc3_lb2": "measured", "coupling_lc2_lb1": "measured",
                      "k_min_own_pins": "measured", "delta_max_own_pins": "measured"}


@pytest.mark.parametrize("name", ["table_unknown_status.md", "table_missing_row.md", "table_short_row.md", "table_missing.md"])
def test_garbled_or_missing_table_fails(name):
    print(f"datasheet: {name} must fail")
    with pytest.raises(DatasheetError):
        datasheet.read_table(CASES / name, ROWS)


@pytest.mark.parametrize("name", ["report_garbled.json", "report_missing_item.json", "report_missing.json"])
def test_garbled_or_missing_report_fails(name):
    with pytest.raises(DatasheetError):
        datasheet.read_report(CASES / name, ROWS)


def test_rows_carry_values_status_and_pending_reason(tmp_path):
    print("datasheet: summarising the case")
    report = datasheet.read_report(CASES / "report.json", ROWS)
    status = datasheet.read_table(CASES / "table.md", ROWS)
    pending = datasheet.read_pending(CASES / "pending")
    lines, notes, _ = datasheet.summarise(CONFIG, values(), status, report, pending, tmp_path)
    by_name = {line["row"]["name"]: line for line in lines}
    assert (by_name["gain"]["typical"], by_name["gain"]["worst"], by_name["gain"]["place"]) == ("20.5", "14.25", "slow")
    assert by_name["error"]["typical"] == "2 (worst of 3)"
    assert by_name["error"]["status"] == "met"
    assert by_name["before"]["status"] == "printed (stretch)"
    assert by_name["area"]["source"] == "drawn layout"
    assert by_name["model_fit"]["source"] == "model (Verilog-A), fitted to and compared with the extracted core"
    assert by_name["model_fit"]["status"] == "pending: not built yet: the model"
    assert notes == []


def summary(tmp_path):
    report = datasheet.read_report(CASES / "report.json", ROWS)
    status = datasheet.read_table(CASES / "table.md", ROWS)
    pending = datasheet.read_pending(CASES / "pending")
    return datasheet.summarise(CONFIG, values(), status, report, pending, tmp_path)[0]


def test_integration_figures_at_every_corner(tmp_path):
    print("datasheet: ground and coupling tolerances of the case")
    figures = datasheet.integration(CONFIG, values(), summary(tmp_path), CORNERS)
    assert figures["row"]["name"] == "ground_tolerance"
    assert figures["tolerance"] == {"typ": 0.5, "slow": 2.5, "fast": 0.25}
    assert figures["mode"] == {"typ": 51.5, "slow": 52.0, "fast": 51.0}
    assert figures["couplings"]["stab.coupling_lc2_lb1"] == {"typ": 0.05, "slow": 0.2, "fast": 0.02}
    assert figures["status"] == "pending: the output port's levers are not built yet"
    assert figures["own_pins"]["rows"] == ("k_min_own_pins", "delta_max_own_pins")
    assert figures["own_pins"]["k"] == {"typ": 11.25, "slow": 15.5, "fast": 3.75}
    assert figures["own_pins"]["delta"] == {"typ": 0.99, "slow": 0.985, "fast": 0.995}


def test_the_supply_feed_is_read_from_the_stab_deck():
    print("datasheet: the lifted copy's VCC feed of the case's stab decks")
    feed = datasheet.supply_feed(CASES / "run", CORNERS)
    assert feed == {"inductance": pytest.approx(0.5e-9), "resistance": pytest.approx(0.2)}
    assert datasheet.feed_text(feed) == "0.5 nH and 0.2 ohm"


def feed_case(tmp_path, corner, old, new):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    deck = run / "spec" / "stab" / corner / "run.sp"
    text = deck.read_text()
    assert old in text
    deck.write_text(text.replace(old, new))
    return run


@pytest.mark.parametrize("corner, old, new, message", [
    ("slow", "lbond_l vsrc_l vbond_l 0.5n\n", "", "not one source"),
    ("fast", "rbond_l vbond_l VCC_L 0.2", "rbond_l vbond_l VCC_L 0.1", "differs between corners"),
    ("typ", "lbond_l vsrc_l vbond_l 0.5n", "lbond_l vsrc_l vbond_l half", "not a SPICE number"),
    ("typ", "lbond_l vsrc_l vbond_l", "lbond_l vother vbond_l", "does not run from the supply"),
])
def test_a_supply_feed_that_cannot_be_read_fails(tmp_path, corner, old, new, message):
    run = feed_case(tmp_path, corner, old, new)
    with pytest.raises(DatasheetError, match=message):
        datasheet.supply_feed(run, CORNERS)


def test_the_top_of_the_ground_search_is_read_from_the_stab_deck(tmp_path):
    print("datasheet: the top of the case's ground bisection")
    assert datasheet.ground_search_top(CASES / "run", CORNERS) == pytest.approx(2.5e-12)
    run = feed_case(tmp_path, "fast", "( 2.5e-12 0.3 )", "( 3e-12 0.3 )")
    with pytest.raises(DatasheetError, match="bracket differs between corners"):
        datasheet.ground_search_top(run, CORNERS)
    run = feed_case(tmp_path / "short", "slow", "( 2.5e-12 0.3 )", "( 2.5e-12 )")
    with pytest.raises(DatasheetError, match="1 ends for 2 elements"):
        datasheet.ground_search_top(run, CORNERS)
    run = feed_case(tmp_path / "none", "typ", "lground_l k_lc3_lb1", "k_lc3_lb1")
    with pytest.raises(DatasheetError, match="0 brackets of lground_l"):
        datasheet.ground_search_top(run, CORNERS)


def test_a_missing_stab_deck_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    (run / "spec" / "stab" / "fast" / "run.sp").unlink()
    with pytest.raises(DatasheetError, match="the stab deck at fast"):
        datasheet.supply_feed(run, CORNERS)


def test_integration_section_gives_the_rules_and_their_source(tmp_path):
    figures = datasheet.integration(CONFIG, values(), summary(tmp_path), CORNERS)
    figures["feed"] = datasheet.supply_feed(CASES / "run", CORNERS)
    figures["ground_top"] = datasheet.ground_search_top(CASES / "run", CORNERS)
    loads = datasheet.load_gains([("typ", CASES / "load_unilateral.s2p", None)])
    text = datasheet.integration_markdown(figures, "extracted core with wiring lumps, whole circuit", "the case's run",
                                          loads, "extracted core with wiring lumps, whole circuit")
    assert "\n| fast | 0.25 pH | 51 GHz | 0.002 | 0.004 | 0.02 |\n" in text
    assert "\n| slow | 2.5 pH or more, the top of the search | none found unstable | " in text
    assert "\n| RFIN | a 50 ohm source returned to the ground plane |\n" in text
    assert "\n| VSSIN, VSSOUT | the ground plane |\n" in text
    assert "own ground pins" not in text.split("A probed die")[0]
    assert "\n| fast | 3.75 | 0.995 |\n" in text and "\n| slow | 15.5 | 0.985 |\n" in text
    prose = " ".join(text.split())
    assert "In that connection too, k stays above 1 (least 3.75, fast) and abs(delta) below 1 at every corner." in prose
    assert "under 0.25 pH, the least of the corners (fast)" in prose
    assert "| Corner | Ground tolerance, VCC fed through 0.5 nH and 0.2 ohm | Least k just past it, at |" in text
    assert "from a supply on the ports' reference through 0.5 nH and 0.2 ohm in series" in prose
    assert "With VCC fed that way, keep the common inductance" in prose
    assert "at fast_cold, 3 pH of common inductance fails" in prose
    assert "\n- LC3 and LB1: 0.002 (fast)\n- LC3 and LB2: 0.004 (fast)\n- LC2 and LB1: 0.02 (fast)\n" in text
    assert "and is pending (the output port's levers are not built yet) in this run" in prose
    assert "Figures from the extracted core with wiring lumps, whole circuit, from the case's run" in prose
    assert "The ground tolerance is the integration rule for the ground." in prose
    assert "(rows `k_min_own_pins` and `delta_max_own_pins`, which hold no limit)" in prose
    assert "\n| typ | 20.00 dB | 0.500 | 18.15 dB (-1.85 dB) | 21.07 dB (+1.07 dB) |\n" in text
    assert "whose |Gamma_L| is r = 1/3" in prose
    assert "moves the gain at 60 GHz by -1.85 to +1.07 dB" in prose


def test_a_missing_integration_figure_fails(tmp_path):
    print("datasheet: values_missing_coupling.csv must fail the integration rules")
    lines = summary(tmp_path)
    found = datasheet.read_values(CASES / "values_missing_coupling.csv", ROWS, CORNERS)
    with pytest.raises(DatasheetError, match="coupling_lc2_lb1.*fast"):
        datasheet.integration(CONFIG, found, lines, CORNERS)


def test_a_missing_probed_die_figure_fails(tmp_path):
    print("datasheet: values_missing_own_pins.csv must fail the integration section")
    lines = summary(tmp_path)
    found = datasheet.read_values(CASES / "values_missing_own_pins.csv", ROWS, CORNERS)
    with pytest.raises(DatasheetError, match="delta_max_own_pins.*slow"):
        datasheet.integration(CONFIG, found, lines, CORNERS)


def test_an_integration_figure_that_no_row_prints_fails(tmp_path):
    # values.csv holds the figures of rows only, so a figure without its row can never reach the datasheet
    lines = summary(tmp_path)
    config = dict(CONFIG, rows=[row for row in ROWS if row["name"] != "ground_mode"])
    with pytest.raises(DatasheetError, match="ground_mode_ghz"):
        datasheet.integration(config, values(), lines, CORNERS)


def test_a_value_that_the_table_calls_unmeasured_fails(tmp_path):
    report = datasheet.read_report(CASES / "report.json", ROWS)
    status = dict(datasheet.read_table(CASES / "table.md", ROWS), gain="not measured")
    with pytest.raises(DatasheetError):
        datasheet.summarise(CONFIG, values(), status, report, [], tmp_path)


def test_a_missed_stretch_row_is_read(tmp_path):
    # signoff calls a stretch row under its limit 'missed', where a binding row is 'not met'
    text = (CASES / "table.md").read_text().replace("measured on the schematic (stretch)",
                                                    "missed on the schematic (stretch)")
    (tmp_path / "table.md").write_text(text)
    assert datasheet.read_table(tmp_path / "table.md", ROWS)["before"] == "missed"


@pytest.mark.parametrize("name, source", [
    ("cells_extracted.spice", "extracted core with wiring lumps, whole circuit"),
    ("cells_schematic.spice", "schematic with estimated wiring, whole circuit"),
    ("cells_blocks.spice", "schematic, bias_mirror and trim_dac alone"),
])
def test_source_comes_from_the_cells_of_the_run(name, source):
    assert datasheet.cells_source((CASES / name).read_text(), CONFIG) == source


def test_an_unconfigured_netlist_fails():
    with pytest.raises(DatasheetError):
        datasheet.cells_source((CASES / "cells_unknown_include.spice").read_text(), CONFIG)


def test_trim_timing_of_the_logic():
    print("datasheet: reading the trim logic and its bench")
    timing = datasheet.trim_timing()
    assert timing == {"wait": 4, "bits": 5, "cycles": 23, "sync": 3}


def test_trim_timing_without_the_bench_formula_fails(tmp_path):
    shutil.copytree(datasheet.ROOT / "rtl", tmp_path / "rtl")
    (tmp_path / "tb").mkdir()
    text = (datasheet.ROOT / "tb" / "trim_logic_tb.sv").read_text()
    (tmp_path / "tb" / "trim_logic_tb.sv").write_text(text.replace("SEARCH_CYCLES =", "SEARCH_LENGTH ="))
    with pytest.raises(DatasheetError):
        datasheet.trim_timing(tmp_path / "rtl", tmp_path / "tb")


def test_trim_timing_with_a_clocked_select_fails(tmp_path):
    # The procedure says the DAC takes trim_static at once; a select through registers only breaks that
    shutil.copytree(datasheet.ROOT / "rtl", tmp_path / "rtl")
    shutil.copytree(datasheet.ROOT / "tb", tmp_path / "tb")
    top = tmp_path / "rtl" / "trim_logic.sv"
    top.write_text(top.read_text().replace("trim_start & start_synced", "start_synced"))
    with pytest.raises(DatasheetError):
        datasheet.trim_timing(tmp_path / "rtl", tmp_path / "tb")


def test_pins_are_those_of_the_macro_and_the_logic(tmp_path):
    widths = datasheet.check_pins()
    assert widths["trim_static"] == "[4:0]" and widths["clk"] == ""
    circuit = tmp_path / "gemshunt.sp"
    circuit.write_text((datasheet.ROOT / "circuits" / "gemshunt.sp").read_text().replace(" VSSOUT\n", " VSSOUT TEST\n", 1))
    with pytest.raises(DatasheetError):
        datasheet.check_pins(circuit=circuit)


def test_a_missing_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["datasheet.py", "--run", str(tmp_path / "none"), "--doc", str(tmp_path),
                                      "--build", str(tmp_path)])
    assert datasheet.main() == 1
    assert "no sign-off run" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_band_peak_is_the_highest_point_in_either_order():
    low = ([57e9, 60e9, 64e9], [4.0, 4.5, 4.8])
    high = ([57e9, 60e9, 64e9], [6.5, 7.1, 6.9])
    for curves in ({"typ": low, "hot": high}, {"hot": high, "typ": low}):
        assert datasheet.band_peak(curves) == "7.1 dB (hot, 60 GHz)"


# Gain into a mismatched load

def two_port(s, frequency=(59e9, 60e9, 61e9)):
    return datasheet.rf.network(list(frequency), np.array([s] * len(frequency), complex))


def test_gain_into_vswr_2_of_a_matched_unilateral_two_port():
    # |S21| = 10 and |S22| = 0.5 into |Gamma_L| = 1/3: 100 (8/9) / (1 -+ 1/6)^2, or 128 and 65.3
    print("datasheet: gain of a matched unilateral two-port into VSWR 2")
    found = datasheet.load_gains([("typ", CASES / "load_unilateral.s2p", None)])["typ"]
    assert found["s21_db"] == pytest.approx(20.0) and found["s22"] == pytest.approx(0.5)
    assert found["greatest_db"] == pytest.approx(10 * math.log10(100 * (8 / 9) / (5 / 6) ** 2), abs=1e-9)
    assert found["least_db"] == pytest.approx(10 * math.log10(100 * (8 / 9) / (7 / 6) ** 2), abs=1e-9)
    assert found["greatest_db"] == pytest.approx(21.072, abs=1e-3) and found["least_db"] == pytest.approx(18.150, abs=1e-3)


def test_a_matched_output_loses_only_the_mismatch():
    found = datasheet.load_gain_range(two_port([[0, 0], [10, 0]]))
    assert found["least_db"] == pytest.approx(20 + 10 * math.log10(8 / 9))
    assert found["greatest_db"] == pytest.approx(found["least_db"])


def test_gain_bounds_against_the_circuit_at_every_phase():
    # A bilateral two-port, driven from 50 ohm into loads around the VSWR 2 circle, solved on its Z-parameters
    print("datasheet: bounds against 3600 loads on the VSWR 2 circle")
    s = [[0.3 - 0.2j, 0.05 + 0.02j], [-4 + 6j, -0.1 + 0.45j]]
    net = two_port(s)
    z = datasheet.rf.skrf.network.s2z(np.array([s], complex), 50)[0]
    gains = []
    for phase in np.linspace(0, 2 * np.pi, 3600, endpoint=False):
        load = 50 * (1 + np.exp(1j * phase) / 3) / (1 - np.exp(1j * phase) / 3)
        # V1 = 1 - 50 I1 = Z11 I1 + Z12 I2, and -load I2 = Z21 I1 + Z22 I2
        matrix = np.array([[z[0, 0] + 50, z[0, 1]], [z[1, 0], z[1, 1] + load]])
        current = np.linalg.solve(matrix, [1, 0])
        gains.append(0.5 * abs(current[1]) ** 2 * load.real / (1 / (8 * 50)))
    found = datasheet.load_gain_range(net)
    assert found["least_db"] == pytest.approx(10 * math.log10(min(gains)), abs=1e-4)
    assert found["greatest_db"] == pytest.approx(10 * math.log10(max(gains)), abs=1e-4)
    assert found["greatest_db"] - found["least_db"] > 1


def test_the_corners_keep_their_own_ranges_in_either_order(tmp_path):
    low = tmp_path / "low.s2p"
    low.write_text("# Hz S RI R 50\n60e9 0 0 4 0 0 0 0.1 0\n")
    files = [("typ", CASES / "load_unilateral.s2p", None), ("slow", low, None)]
    for order in (files, files[::-1]):
        found = datasheet.load_gains(order)
        assert found["slow"]["s21_db"] == pytest.approx(20 * math.log10(4))
        assert found["typ"]["s21_db"] == pytest.approx(20.0)


@pytest.mark.parametrize("name", ["load_garbled.s2p", "load_no_centre.s2p", "load_missing.s2p"])
def test_a_garbled_or_missing_touchstone_file_fails(name):
    print(f"datasheet: {name} must fail the gain into the load")
    with pytest.raises(DatasheetError):
        datasheet.load_gains([("typ", CASES / name, None)])


def test_an_output_that_a_vswr_2_load_can_make_oscillate_fails():
    with pytest.raises(DatasheetError, match="no bounded gain"):
        datasheet.load_gain_range(two_port([[0, 0], [10, 3.5]]))


def test_a_network_that_is_not_finite_fails():
    net = two_port([[0, 0], [10, 0.5]])
    net.s[1, 1, 0] = np.nan
    with pytest.raises(DatasheetError):
        datasheet.load_gain_range(net)


def test_no_load_range_without_touchstone_files():
    with pytest.raises(DatasheetError):
        datasheet.load_gains([])


def span_values(code0, code31):
    place = {name: {"corner": name, "sample": None, "statistic": None, "text": name} for name in CORNERS}
    return {"trim_code0": [(place[corner], value) for corner, value in code0.items()],
            "trim_code31": [(place[corner], value) for corner, value in code31.items()]}


def test_trim_span_is_read_at_every_corner():
    print("datasheet: reading the DAC's span at each corner")
    low, high = datasheet.trim_span(span_values({"typ": -27.3, "slow": -28.2, "fast": -26.4},
                                                {"typ": 27.3, "slow": 25.3, "fast": 29.4}), CORNERS)
    assert low == {"typ": -27.3, "slow": -28.2, "fast": -26.4}
    assert high == {"typ": 27.3, "slow": 25.3, "fast": 29.4}


def test_a_trim_span_missing_a_corner_fails():
    print("datasheet: a span without its fast corner")
    with pytest.raises(DatasheetError, match="trim_code31 at fast"):
        datasheet.trim_span(span_values({"typ": -27.3, "slow": -28.2, "fast": -26.4},
                                        {"typ": 27.3, "slow": 25.3}), CORNERS)


def test_a_probed_die_that_can_oscillate_is_said_so(tmp_path):
    figures = datasheet.integration(CONFIG, values(), summary(tmp_path), CORNERS)
    figures["feed"] = datasheet.supply_feed(CASES / "run", CORNERS)
    figures["ground_top"] = datasheet.ground_search_top(CASES / "run", CORNERS)
    figures["own_pins"]["k"] = dict(figures["own_pins"]["k"], slow=0.5)
    loads = datasheet.load_gains([("typ", CASES / "load_unilateral.s2p", None)])
    text = datasheet.integration_markdown(figures, "the case's source", "the case's run", loads, "the case's source")
    prose = " ".join(text.split())
    assert "In that connection k falls to 0.5 (slow) and abs(delta) reaches 0.995 (fast), so a probed die can oscillate." in prose
    assert "In that connection too" not in prose
