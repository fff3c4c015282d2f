# Tests of the gain spread's table
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gain_spread  # noqa: E402

CASES = ROOT / "tests" / "cases" / "spread"
TYP = {"name": "typ", "process": "tt", "vdd": 1.2, "temp": 27}


def corners():
    return gain_spread.spread_corners(TYP)


def test_each_factor_moves_alone_to_both_ends():
    print("spread: eleven corners, one factor moved in each")
    found = corners()
    assert len(found) == 11
    assert found["passives_wcs"] == dict(TYP, name="passives_wcs", res="wcs", cap="wcs")
    assert found["supply_1v14"]["vdd"] == 1.14 and found["supply_1v14"]["temp"] == 27
    assert found["temperature_m40"]["temp"] == -40 and found["temperature_m40"]["vdd"] == 1.2


def test_known_gains_give_their_changes_and_the_largest_swing_first():
    print("spread: HBT ends at -4.0 and +3.5 dB lead the table")
    table = gain_spread.spread_table(gain_spread.read_gains(CASES / "values.csv", list(corners())), corners())
    assert table[0]["factor"] == "HBT"
    assert table[0]["low_db"] == pytest.approx(-4.0) and table[0]["high_db"] == pytest.approx(3.5)
    assert table[0]["swing_db"] == pytest.approx(7.5)
    rows = {row["factor"]: row for row in table}
    assert rows["temperature"]["low"] == -40 and rows["temperature"]["low_db"] == pytest.approx(2.0)
    assert rows["supply"]["swing_db"] == pytest.approx(0.3)
    assert [row["swing_db"] for row in table] == sorted((row["swing_db"] for row in table), reverse=True)


def test_the_largest_swing_is_found_whichever_factor_holds_it():
    found = corners()
    gains = {name: 20.0 for name in found}
    gains["supply_1v14"], gains["supply_1v26"] = 14.0, 26.0
    gains["hbt_wcs"], gains["hbt_bcs"] = 22.0, 18.0
    table = gain_spread.spread_table(gains, found)
    assert table[0]["factor"] == "supply" and table[0]["swing_db"] == pytest.approx(12.0)
    gains["hbt_wcs"], gains["hbt_bcs"] = 30.0, 10.0
    assert gain_spread.spread_table(gains, found)[0]["factor"] == "HBT"


def test_a_missing_corner_fails():
    with pytest.raises(ValueError, match="hbt_bcs"):
        gain_spread.read_gains(CASES / "values_missing_corner.csv", list(corners()))


def test_a_garbled_value_fails():
    with pytest.raises(ValueError, match="supply_1v26"):
        gain_spread.read_gains(CASES / "values_garbled.csv", list(corners()))


def test_the_configuration_reads_back_with_every_corner():
    signoff = tomllib.loads((ROOT / "signoff" / "gemshunt.toml").read_text())
    text = gain_spread.configuration(signoff, corners())
    config = tomllib.loads(text)
    assert [corner["name"] for corner in config["corner"]] == list(corners())
    assert [bench["name"] for bench in config["bench"]] == ["sparam"]


def test_a_configuration_without_the_sparam_bench_fails():
    with pytest.raises(SystemExit):
        gain_spread.configuration({"library": {}, "bench": [{"name": "noise"}]}, corners())


def test_a_core_drawn_before_the_views_is_named():
    print("spread: a netlist without xrc3, an old xrc1 and a 3 pH stage-one emitter return")
    view = "xrc1 C1 AGC1 VSS rppd w=2u l=2.75u  $ 390 ohm\nxrc3 C3 VCC VSS rppd w=3u l=1.47u\nxrf1 AGB1 VB1 VSS rppd w=1u l=3.6u\n"
    netlist = "xrc1 C1 agc1p VSS rppd l=1.26u w=2u\nllump_e1 a b 3.04e-12\nllump_e3 c d 3.8e-11\n"
    estimated = "le1 e1 e1r 28p\nle3 e3 e3r 38p\n"
    notes = gain_spread.core_differences(view, netlist, estimated)
    assert notes == ["xrc1 is drawn l=1.26u w=2u against l=2.75u w=2u", "xrc3 is not in it",
                     "the emitter return e1 is 3.0 pH against 28 pH"]


def test_a_core_drawn_as_the_views_has_no_note():
    view = "xrc1 C1 AGC1 VSS rppd w=2u l=2.75u\n"
    netlist = "xrc1 C1 agc1p VSS rppd l=2.75u w=2u\nllump_e1 a b 28e-12\n"
    assert gain_spread.core_differences(view, netlist, "le1 e1 e1r 28p\n") == []
