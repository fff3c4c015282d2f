# Tests of the S-parameter, stability and loop-gain measurements
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import kit  # noqa: E402
import measure  # noqa: E402
import rf  # noqa: E402

FREQUENCY = np.arange(40e9, 80.01e9, 0.25e9)


def amplifier(gain_db, s11=0.1, s22=0.1, s12=1e-3, tilt_db_per_ghz=0.0):
    """A two-port with known S21 in dB at 60 GHz and a linear tilt across the sweep."""
    s = np.zeros((len(FREQUENCY), 2, 2), complex)
    s21_db = gain_db + tilt_db_per_ghz * (FREQUENCY - 60e9) / 1e9
    s[:, 1, 0] = 10 ** (s21_db / 20)
    s[:, 0, 0], s[:, 1, 1], s[:, 0, 1] = s11, s22, s12
    return rf.network(FREQUENCY, s)


def test_gain_at_60_ghz_is_read_in_db():
    print("measure: known 20 dB amplifier")
    figures = measure.sparam_figures(amplifier(20.0))
    assert figures["s21_60g_db"] == pytest.approx(20.0, abs=1e-9)
    assert figures["s21_dev_db"] == pytest.approx(0.0, abs=1e-9)


def test_power_gain_is_not_voltage_ratio_in_10log():
    # A factor of 2 error (10 log against 20 log) reads 10 dB here
    figures = measure.sparam_figures(amplifier(20.0))
    assert abs(figures["s21_60g_db"] - 10.0) > 5


def test_band_departure_takes_the_larger_edge():
    # A tilt of 0.5 dB/GHz departs 1.5 dB at 57 GHz and 2 dB at 64 GHz
    figures = measure.sparam_figures(amplifier(20.0, tilt_db_per_ghz=0.5))
    assert figures["s21_dev_db"] == pytest.approx(2.0, abs=1e-6)
    figures = measure.sparam_figures(amplifier(20.0, tilt_db_per_ghz=-0.5))
    assert figures["s21_dev_db"] == pytest.approx(2.0, abs=1e-6)


def test_worst_s11_is_the_largest_in_band_either_order():
    for ramp in (np.linspace(0.05, 0.5, len(FREQUENCY)), np.linspace(0.5, 0.05, len(FREQUENCY))):
        net = amplifier(20.0)
        s = net.s.copy()
        s[:, 0, 0] = ramp
        figures = measure.sparam_figures(rf.network(FREQUENCY, s))
        inside = (FREQUENCY >= 57e9) & (FREQUENCY <= 64e9)
        assert figures["s11_max_db"] == pytest.approx(20 * np.log10(ramp[inside].max()), abs=1e-9)


def test_swapped_ports_are_seen():
    net = amplifier(20.0, s11=0.5, s22=0.05)
    swapped = rf.network(FREQUENCY, net.s[:, ::-1, ::-1])
    assert measure.sparam_figures(net)["s11_max_db"] == pytest.approx(20 * np.log10(0.5))
    assert measure.sparam_figures(swapped)["s11_max_db"] == pytest.approx(20 * np.log10(0.05))
    assert measure.sparam_figures(swapped)["s21_60g_db"] < -50


def test_rollett_k_of_a_matched_attenuator():
    # A matched 6 dB attenuator: S21 = S12 = 0.5, S11 = S22 = 0, so k = (1 + 0.0625) / (2 * 0.25) = 2.125
    s = np.zeros((len(FREQUENCY), 2, 2), complex)
    s[:, 0, 1] = s[:, 1, 0] = 0.5
    figures = measure.stability_figures(rf.network(FREQUENCY, s))
    assert figures["k_min"] == pytest.approx(2.125)
    assert figures["delta_max"] == pytest.approx(0.25)


def test_least_k_and_largest_delta_in_both_orders():
    s = np.zeros((len(FREQUENCY), 2, 2), complex)
    s[:, 1, 0] = 10.0
    s[:, 0, 1] = np.linspace(1e-3, 2e-2, len(FREQUENCY))
    k_rising, _ = rf.rollett(rf.network(FREQUENCY, s))
    forward = measure.stability_figures(rf.network(FREQUENCY, s))
    backward = measure.stability_figures(rf.network(FREQUENCY, s[::-1]))
    assert forward["k_min"] == pytest.approx(k_rising.min())
    assert backward["k_min"] == pytest.approx(k_rising.min())
    assert forward["delta_max"] == pytest.approx(backward["delta_max"])


def test_unstable_two_port_has_k_below_one():
    s = np.zeros((len(FREQUENCY), 2, 2), complex)
    s[:, 1, 0], s[:, 0, 1], s[:, 0, 0], s[:, 1, 1] = 10.0, 0.05, 0.5, 0.5
    assert measure.stability_figures(rf.network(FREQUENCY, s))["k_min"] < 1


def test_loop_gain_of_a_known_node():
    # Z_array = 0.1 ohm, the rest of the node adds Y_rest = -2 S (gain), so T = -Z Y = 0.2
    array = np.full(10, 0.1 + 0j)
    node = 1 / (1 / array + (-2.0))
    assert measure.loop_figure(node, array) == pytest.approx(0.2)
    assert measure.loop_figure(array, array) == pytest.approx(0.0)


def test_loop_gain_picks_the_largest_either_order():
    array = np.full(5, 0.1 + 0j)
    rest = np.array([-1.0, -2.0, -3.0, -0.5, 0.0])
    node = 1 / (1 / array + rest)
    assert measure.loop_figure(node, array) == pytest.approx(0.3)
    assert measure.loop_figure(node[::-1], array) == pytest.approx(0.3)


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(ValueError):
        rf.network(FREQUENCY, np.full((len(FREQUENCY), 2, 2), np.nan))
    with pytest.raises(ValueError):
        rf.network(FREQUENCY[:-1], np.zeros((len(FREQUENCY), 2, 2)))
    with pytest.raises(ValueError):
        measure.sparam_figures(rf.network(np.linspace(1e9, 10e9, 5), np.zeros((5, 2, 2))))
    with pytest.raises(ValueError):
        measure.loop_figure(np.array([]), np.array([]))
    bad = tmp_path / "s.txt"
    bad.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(ValueError):
        kit.read_sparams(bad)
    with pytest.raises(OSError):
        kit.read_sparams(tmp_path / "missing.txt")
    bad.write_text("1e9 garbled\n")
    with pytest.raises(ValueError):
        kit.read_sparams(bad)


def test_sweeps_merge_in_frequency_order_without_repeats():
    print("measure: decade and linear stability sweeps merged")
    low = (np.array([1e9, 20e9, 100e9]), np.full((3, 2, 2), 0.1 + 0j))
    high = (np.array([20e9, 21e9, 200e9]), np.full((3, 2, 2), 0.2 + 0j))
    frequency, s = measure.merged_sweeps([high, low])
    assert list(frequency) == [1e9, 20e9, 21e9, 100e9, 200e9]
    assert s.shape == (5, 2, 2)
    assert s[0, 0, 0] == 0.1 and s[2, 0, 0] == 0.2


def test_no_sweep_fails():
    with pytest.raises(ValueError):
        measure.merged_sweeps([])


def test_least_k_is_found_where_the_feedback_peaks():
    # More reverse gain at 56 GHz than anywhere else puts the least k there, in either order of the bumps
    for first, second in ((5e-2, 2e-2), (2e-2, 5e-2)):
        net = amplifier(20.0, s11=0.3, s22=0.3)
        s12 = np.full(len(FREQUENCY), 1e-3, complex)
        s12[np.argmin(abs(FREQUENCY - 56e9))] = first
        s12[np.argmin(abs(FREQUENCY - 70e9))] = second
        net.s[:, 0, 1] = s12
        expected = 56e9 if first > second else 70e9
        assert measure.k_min_frequency(net) == pytest.approx(expected)


CASES = Path(__file__).resolve().parent / "cases" / "measure"


def test_worst_s22_is_the_largest_in_band_either_order():
    print("measure: worst S22 across the band")
    for ramp in (np.linspace(0.05, 0.5, len(FREQUENCY)), np.linspace(0.5, 0.05, len(FREQUENCY))):
        s = amplifier(20.0).s.copy()
        s[:, 1, 1] = ramp
        figures = measure.sparam_figures(rf.network(FREQUENCY, s))
        inside = (FREQUENCY >= 57e9) & (FREQUENCY <= 64e9)
        assert figures["s22_max_db"] == pytest.approx(20 * np.log10(ramp[inside].max()), abs=1e-9)


def test_s22_is_read_from_the_output_port_in_20_log():
    # S22 of 0.5 is -6.02 dB; 10 log would read -3.01 dB, and S11 (0.05) would read -26 dB
    net = amplifier(20.0, s11=0.05, s22=0.5)
    assert measure.sparam_figures(net)["s22_max_db"] == pytest.approx(-6.0206, abs=1e-3)
    swapped = rf.network(FREQUENCY, net.s[:, ::-1, ::-1])
    assert measure.sparam_figures(swapped)["s22_max_db"] == pytest.approx(-26.0206, abs=1e-3)


def test_s22_is_taken_where_k_is_least_either_order():
    # S22 falls from 0.8 to 0.2 across the sweep, and the larger reverse gain puts least k at 56 or 70 GHz
    print("measure: S22 at the frequency of least k")
    s22 = np.linspace(0.8, 0.2, len(FREQUENCY))
    for first, second in ((5e-2, 2e-2), (2e-2, 5e-2)):
        s = amplifier(20.0, s11=0.3).s.copy()
        s[:, 1, 1] = s22
        s[np.argmin(abs(FREQUENCY - 56e9)), 0, 1] = first
        s[np.argmin(abs(FREQUENCY - 70e9)), 0, 1] = second
        where = np.argmin(abs(FREQUENCY - (56e9 if first > second else 70e9)))
        assert measure.s22_at_least_k(rf.network(FREQUENCY, s)) == pytest.approx(20 * np.log10(s22[where]), abs=1e-9)


def test_own_pins_figures_of_a_matched_attenuator():
    s = np.zeros((len(FREQUENCY), 2, 2), complex)
    s[:, 0, 1] = s[:, 1, 0] = 0.5
    s[np.argmin(abs(FREQUENCY - 63e9)), 0, 1] = 0.6
    figures = measure.own_pins_figures(rf.network(FREQUENCY, s))
    assert figures["k_min_own_pins"] == pytest.approx((1 + 0.09) / (2 * 0.3))
    assert figures["delta_max_own_pins"] == pytest.approx(0.3)
    assert figures["k_min_own_pins_ghz"] == pytest.approx(63.0)


def write_sweep(path, frequency, s):
    columns = []
    for i, j in ((0, 0), (1, 0), (0, 1), (1, 1)):
        columns += [frequency, s[:, i, j].real, s[:, i, j].imag]
    np.savetxt(path, np.column_stack(columns))


def test_stability_sweeps_are_read_and_merged(tmp_path):
    print("measure: a copy's decade and linear sweeps read back")
    decade = np.geomspace(1e9, 200e9, 24)
    linear = np.linspace(20e9, 200e9, 19)
    for name, frequency in (("dec.txt", decade), ("lin.txt", linear)):
        s = np.zeros((len(frequency), 2, 2), complex)
        s[:, 0, 1], s[:, 1, 0] = 0.5, 0.5
        write_sweep(tmp_path / name, frequency, s)
    net = measure.stab_sweep(tmp_path, ("dec.txt", "lin.txt"))
    assert len(net.f) == len(np.unique(np.concatenate([decade, linear])))
    assert measure.stability_figures(net)["k_min"] == pytest.approx(2.125)


@pytest.mark.parametrize("name", ["stab_short_dec.txt", "stab_truncated_dec.txt", "stab_garbled_dec.txt",
                                  "stab_missing_dec.txt"])
def test_short_garbled_or_missing_stability_sweeps_fail(name):
    print(f"measure: {name} must fail")
    with pytest.raises((ValueError, OSError)):
        measure.stab_sweep(CASES, (name,))
