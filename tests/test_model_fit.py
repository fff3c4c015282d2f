# Tests of the model fit and of the Verilog-A model against its own equations
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import kit  # noqa: E402
import model_fit as fit  # noqa: E402
import p1db  # noqa: E402

FREQUENCY = np.linspace(54e9, 67e9, 53)
KNOWN = {"g_in": 0.016, "c_in": 180e-15, "l_in": 45e-12, "g_out": 0.026, "c_out": 60e-15, "l_out": 120e-12,
         "gm": 0.42, "f0": 59.3e9, "q": 1.7, "i_sat": 12e-3, "p": 1.6, "in_psd": 2.3e-23}


def reflection(g, c, l):
    y = fit.port_admittance(FREQUENCY, g, c, l)
    return (1 - y * fit.Z0) / (1 + y * fit.Z0)


def test_port_fit_recovers_known_elements():
    for g, c, l in [(0.016, 180e-15, 45e-12), (0.026, 60e-15, 120e-12)]:
        found = fit.port_fit(FREQUENCY, reflection(g, c, l))
        print(f"port fit: {g * 1e3:.1f} mS {c * 1e15:.0f} fF {l * 1e12:.0f} pH -> "
              f"{found[0] * 1e3:.3f} mS {found[1] * 1e15:.2f} fF {found[2] * 1e12:.2f} pH")
        assert found == pytest.approx((g, c, l), rel=1e-6)


def test_port_fit_holds_elements_non_negative():
    # A series-resonant port has no parallel form; the fit must not return a negative element
    omega = 2 * math.pi * FREQUENCY
    z = 30 + 1j * (omega * 80e-12 - 1 / (omega * 90e-15))
    g, c, l = fit.port_fit(FREQUENCY, (z - 50) / (z + 50))
    assert g > 0 and c >= 0 and l > 0


def test_port_fit_refuses_an_open_port():
    with pytest.raises(ValueError):
        fit.port_fit(FREQUENCY, np.ones_like(FREQUENCY, complex))


def test_gain_fit_recovers_known_shape():
    y11 = fit.port_admittance(FREQUENCY, 0.016, 180e-15, 45e-12)
    y22 = fit.port_admittance(FREQUENCY, 0.026, 60e-15, 120e-12)
    s21 = fit.s21_of(FREQUENCY, y11, y22, 0.42, 59.3e9, 1.7)
    gm, f0, q = fit.gain_fit(FREQUENCY, s21, y11, y22)
    print(f"gain fit: gm {gm:.4f} S, f0 {f0 / 1e9:.3f} GHz, q {q:.3f}")
    assert (gm, f0, q) == pytest.approx((0.42, 59.3e9, 1.7), rel=1e-4)


def test_s21_of_matched_ports_is_the_transadmittance():
    # Matched ports (Y = 1/50 S) halve each side: S21 = -2 gm Z0 / 4 at f0
    s21 = fit.s21_of(np.array([60e9]), 1 / 50, 1 / 50, 0.1, 60e9, 2.0)
    assert s21[0] == pytest.approx(-2.5)


def test_gain_fit_refuses_a_dead_amplifier():
    y = np.full(FREQUENCY.shape, 1 / 50, complex)
    with pytest.raises(ValueError):
        fit.gain_fit(FREQUENCY, np.zeros_like(FREQUENCY, complex), y, y)


def test_limit_gain_follows_the_leading_term():
    # u / (1 + u^2)^(1/2) = u - u^3 / 2 + 3 u^5 / 8 gives a fundamental of 1 - 3 x^2 / 8 + 15 x^4 / 64 for a
    # small peak drive x, and u / (1 + u^4)^(1/4) = u - u^5 / 4 gives 1 - 5 x^4 / 32
    for x in (0.02, 0.05):
        print(f"limit gain at drive {x}: p = 1 {fit.limit_gain(x, 1.0):.9f}, p = 2 {fit.limit_gain(x, 2.0):.10f}")
        assert fit.limit_gain(x, 1.0) == pytest.approx(1 - 3 * x ** 2 / 8 + 15 * x ** 4 / 64, abs=1e-8)
        assert fit.limit_gain(x, 2.0) == pytest.approx(1 - 5 * x ** 4 / 32, abs=1e-9)
    assert fit.limit_gain(0.0, 1.5) == 1.0


def test_limit_gain_at_hard_drive():
    # Any sharpness limits to a square wave of height 1, whose fundamental is 4/pi
    for p in (0.5, 1.5, 20.0):
        assert fit.limit_gain(1e4, p) * 1e4 == pytest.approx(4 / math.pi, rel=2e-3)
    # A sharp knee is a clipper at 1: (2/pi)(asin(1/x) + sqrt(1 - 1/x^2)/x) at x = 2
    clipper = 2 / math.pi * (math.asin(0.5) + math.sqrt(0.75) / 2)
    assert fit.limit_gain(2.0, 20.0) == pytest.approx(clipper, rel=5e-3)
    # A sharper knee keeps more gain below the limit and loses more above it
    assert fit.limit_gain(0.5, 3.0) > fit.limit_gain(0.5, 1.0)


def test_limit_is_odd_and_bounded():
    for p in (0.5, 1.4, 20.0):
        for u in (0.3, 1.0, 7.0, 1e6):
            assert fit.limit(-u, p) == -fit.limit(u, p)
            assert 0 < fit.limit(u, p) < min(u, 1.0) + 1e-12
    assert fit.limit(1.0, 1.0) == pytest.approx(2 ** -0.5)


def test_drive_for_drop_inverts_limit_gain():
    for p in (0.7, 1.4, 6.0):
        for drop in (0.1, 0.36, 1.0, 3.0):
            x = fit.drive_for_drop(drop, p)
            assert -20 * math.log10(fit.limit_gain(x, p)) == pytest.approx(drop, abs=1e-6)
    for drop in (0.0, -1.0, 25.0, float("nan")):
        with pytest.raises(ValueError):
            fit.drive_for_drop(drop, 1.4)


def test_saturation_current_scales_with_drive():
    # Doubling the input amplitude doubles the limit for the same drop; a matched input halves the source
    base = fit.saturation_current(-30.0, 0.5, 1 / 50, 0.4, 1.0, 1.4)
    assert fit.saturation_current(-30.0 + 20 * math.log10(2), 0.5, 1 / 50, 0.4, 1.0, 1.4) == pytest.approx(2 * base)
    v_in = fit.tone_amplitude(-30.0) / 2
    assert base == pytest.approx(0.4 * v_in / fit.drive_for_drop(0.5, 1.4))


def drive(level, i_sat, y11=1 / 50, gm=0.4, shape=0.8):
    return gm * fit.tone_amplitude(level) / abs(1 + fit.Z0 * y11) * shape / i_sat


def drops_of(levels, i_sat, p, y11=1 / 50, gm=0.4, shape=0.8):
    """Drops that a limit of this i_sat and p gives at these available input levels."""
    return [-20 * math.log10(fit.limit_gain(drive(level, i_sat, y11, gm, shape), p)) for level in levels]


def test_limit_fit_recovers_known_limit():
    y11 = fit.port_admittance(60e9, 0.016, 180e-15, 45e-12)
    for i_sat, p in [(18e-3, 1.35), (9e-3, 1.35), (18e-3, 2.7), (5e-3, 0.8)]:
        # Levels about 0.2 and 0.6 dB into compression
        start = 20 * math.log10(0.5 / drive(0.0, i_sat, y11))
        levels = [start + step for step in (0.0, 4.0)]
        drops = drops_of(levels, i_sat, p, y11)
        found = fit.limit_fit(levels, drops, y11, 0.4, 0.8)
        print(f"limit fit: {drops[0]:.3f} and {drops[1]:.3f} dB -> i_sat {found[0] * 1e3:.3f} mA, p {found[1]:.4f}")
        assert found == pytest.approx((i_sat, p), rel=1e-5)
        # The levels may come in either order
        assert fit.limit_fit(levels[::-1], drops[::-1], y11, 0.4, 0.8) == pytest.approx(found, rel=1e-9)


def test_limit_fit_predicts_the_1db_point():
    # A limit fitted at 0.2 and 0.6 dB places its 1 dB point where the known limit has it
    i_sat, p = 18e-3, 1.35
    levels = [-25.0, -21.0]
    found_i_sat, found_p = fit.limit_fit(levels, drops_of(levels, i_sat, p), 1 / 50, 0.4, 0.8)
    point = 20 * math.log10(fit.drive_for_drop(1.0, found_p) / drive(0.0, found_i_sat))
    assert drops_of([point], i_sat, p)[0] == pytest.approx(1.0, abs=1e-4)


def test_limit_fit_refuses_garbled_drops():
    good = drops_of([-25.0, -21.0], 18e-3, 1.35)
    cases = [
        ([-25.0, -21.0], good[::-1]),                  # drop falls as the level rises
        ([-25.0, -21.0], [good[0], good[0]]),          # no growth
        ([-25.0, -21.0], [-0.1, good[1]]),             # expansion
        ([-25.0, -24.8], good),                        # levels too close
        ([-25.0, -25.0], good),
        ([-25.0, float("nan")], good),
        ([-25.0, -21.0], [good[0], float("inf")]),
        ([-25.0, -21.0, -19.0], good + [1.0]),         # three levels
        ([-25.0], good[:1]),
        ([-25.0, -15.0], [0.2, 0.25]),                 # softer than p = 0.5
        ([-25.0, -24.0], [0.2, 19.0]),                 # sharper than p = 20
    ]
    for levels, drops in cases:
        with pytest.raises(ValueError):
            fit.limit_fit(levels, drops, 1 / 50, 0.4, 0.8)


def test_fit_pair_takes_the_point_nearest_each_target():
    points = [(-29.0, 0.05), (-26.0, 0.12), (-25.0, 0.21), (-21.5, 0.52), (-21.0, 0.61), (-20.0, 0.79)]
    assert fit.fit_pair(points) == [(-25.0, 0.21), (-21.0, 0.61)]
    assert fit.fit_pair(points[::-1]) == [(-25.0, 0.21), (-21.0, 0.61)]
    assert fit.fit_pair([(-29.0, 0.05), (-25.0, 0.21), (-17.0, 1.6)]) is None
    assert fit.fit_pair([(-21.0, 0.61)]) is None
    assert fit.fit_pair([]) is None


def test_next_fit_level_known_answers():
    # One point: the assumed slope of 0.12 a dB, so 0.08 dB is 3.3 dB short of 0.2 dB
    assert fit.next_fit_level([(-27.0, 0.08)]) == pytest.approx(-27.0 + math.log10(2.5) / 0.12, abs=0.05)
    # Low window filled: aim at 0.6 dB from the point nearest it
    assert fit.next_fit_level([(-25.0, 0.2)]) == pytest.approx(-25.0 + math.log10(3) / 0.12, abs=0.05)
    # Two points: their own slope, here 0.2 a dB, from an overshoot back down
    level = fit.next_fit_level([(-25.0, 0.2), (-20.0, 2.0)])
    assert level == pytest.approx(-20.0 + math.log10(0.3) / 0.2, abs=0.05)
    # Too far above: come down, never more than 6 dB at a time
    assert fit.next_fit_level([(-20.0, 8.0)]) == pytest.approx(-26.0)
    # No measurable drop: go 6 dB up
    assert fit.next_fit_level([(-40.0, 0.001), (-38.0, -0.01)]) == pytest.approx(-32.0)


def test_next_fit_level_refuses_what_it_cannot_use():
    with pytest.raises(ValueError):
        fit.next_fit_level([])
    with pytest.raises(ValueError):
        fit.next_fit_level([(-25.0, 0.2), (-21.0, 0.6)])


def test_tone_amplitude_gives_available_power():
    assert p1db.available_dbm(fit.tone_amplitude(-27.0)) == pytest.approx(-27.0)


def test_noise_density_known_answer():
    # F = 2 (3.01 dB) needs a noise current equal to the source's own, 4kT0/50
    assert fit.noise_density(10 * math.log10(2)) == pytest.approx(4 * 1.380649e-23 * 290 / 50)
    with pytest.raises(ValueError):
        fit.noise_density(-0.5)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if not shutil.which("openvaf"):
        pytest.fail("openvaf is not installed")
    folder = tmp_path_factory.mktemp("model")
    target = folder / "gemshunt_lna.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "gemshunt_lna.va"), "-o", str(target)], check=True)
    return target


def card():
    return ".model lna gemshunt_lna " + " ".join(f"{name}={value:.6g}" for name, value in KNOWN.items())


def test_model_sparameters_follow_its_equations(compiled, tmp_path):
    deck = "\n".join(["gemshunt model equations", card(), "n1 in out 0 lna",
                      "vport1 in 0 dc 0 ac 1 portnum 1 z0 50", "vport2 out 0 dc 0 ac 0 portnum 2 z0 50",
                      ".control", "sp lin 27 54e9 67e9 0", "wrdata sparam.txt s_1_1 s_2_1 s_1_2 s_2_2",
                      ".endc", ".end", ""])
    kit.run(deck, tmp_path, extra_osdi=[compiled])
    frequency, s = kit.read_sparams(tmp_path / "sparam.txt")
    y11 = fit.port_admittance(frequency, KNOWN["g_in"], KNOWN["c_in"], KNOWN["l_in"])
    y22 = fit.port_admittance(frequency, KNOWN["g_out"], KNOWN["c_out"], KNOWN["l_out"])
    expected = fit.s21_of(frequency, y11, y22, KNOWN["gm"], KNOWN["f0"], KNOWN["q"])
    print(f"model: S21 {20 * np.log10(abs(s[13, 1, 0])):.3f} dB at {frequency[13] / 1e9:.1f} GHz")
    assert np.allclose(s[:, 1, 0], expected, rtol=1e-4)
    assert np.allclose(s[:, 0, 0], (1 - y11 * 50) / (1 + y11 * 50), rtol=1e-4, atol=1e-6)
    assert np.allclose(s[:, 1, 1], (1 - y22 * 50) / (1 + y22 * 50), rtol=1e-4, atol=1e-6)
    assert np.all(abs(s[:, 0, 1]) < 1e-9)


def test_model_noise_figure_follows_its_density(compiled, tmp_path):
    deck = "\n".join(["gemshunt model noise", card(), "n1 in out 0 lna", "vsource src 0 dc 0 ac 1",
                      "rsource src in 50 noisy=0", "rload out 0 50 noisy=0", ".control",
                      "noise v(out) vsource lin 1 60e9 60e9",
                      "let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))", "print nf_db",
                      ".endc", ".end", ""])
    nf = kit.values(kit.run(deck, tmp_path, extra_osdi=[compiled]))["nf_db"]
    expected = 10 * math.log10(1 + KNOWN["in_psd"] * 50 / (4 * 1.380649e-23 * 290))
    print(f"model: NF {nf:.4f} dB, expected {expected:.4f} dB")
    assert nf == pytest.approx(expected, abs=1e-3)


def model_tone(compiled, folder, level, parameters):
    """Output and input fundamentals of the compiled model at one available input level."""
    amplitude = fit.tone_amplitude(level)
    line = ".model lna gemshunt_lna " + " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    deck = "\n".join(["gemshunt model tone", line, f"vsig src 0 dc 0 sin(0 {amplitude:.6g} 60e9)",
                      "rsource src in 50", "n1 in out 0 lna", "rload out 0 50", ".control",
                      "tran 0.25p 1n 0 0.25p", "wrdata tone.txt v(out) v(in)", ".endc", ".end", ""])
    kit.run(deck, folder, extra_osdi=[compiled])
    data = np.loadtxt(folder / "tone.txt", ndmin=2)
    return p1db.fundamental(data[:, 0], data[:, 1], 20), p1db.fundamental(data[:, 2], data[:, 3], 20)


@pytest.mark.parametrize("p", [0.8, 1.6, 6.0])
def test_model_compression_follows_its_limit(compiled, tmp_path, p):
    parameters = KNOWN | {"p": p}
    y22 = fit.port_admittance(60e9, KNOWN["g_out"], KNOWN["c_out"], KNOWN["l_out"])
    for level in (-26.0, -20.0):
        v_out, v_in = model_tone(compiled, tmp_path / f"{level:+.0f}", level, parameters)
        x = KNOWN["gm"] * v_in * abs(fit.shape(60e9, KNOWN["f0"], KNOWN["q"])) / KNOWN["i_sat"]
        expected = KNOWN["i_sat"] * x * fit.limit_gain(x, p) / abs(y22 + 1 / 50)
        print(f"model: p {p}, drive {x:.2f}, out {v_out * 1e3:.3f} mV, expected {expected * 1e3:.3f} mV")
        assert v_out == pytest.approx(expected, rel=2e-3)
    assert x > 1


def test_model_compression_point_matches_the_fit(compiled, tmp_path):
    # The fit's own 1 dB level drives the compiled model 1 dB into compression
    y11 = fit.port_admittance(60e9, KNOWN["g_in"], KNOWN["c_in"], KNOWN["l_in"])
    shape = abs(fit.shape(60e9, KNOWN["f0"], KNOWN["q"]))
    unit = KNOWN["gm"] * fit.tone_amplitude(0.0) / abs(1 + fit.Z0 * y11) * shape / KNOWN["i_sat"]
    level = 20 * math.log10(fit.drive_for_drop(1.0, KNOWN["p"]) / unit)
    small, _ = model_tone(compiled, tmp_path / "small", level - 40, KNOWN)
    large, _ = model_tone(compiled, tmp_path / "large", level, KNOWN)
    drop = 20 * math.log10(small * 100 / large)
    print(f"model: {drop:.4f} dB of compression at {level:.2f} dBm")
    assert drop == pytest.approx(1.0, abs=0.03)


def test_model_refuses_a_knee_out_of_range(compiled, tmp_path):
    with pytest.raises(RuntimeError):
        model_tone(compiled, tmp_path, -20.0, KNOWN | {"p": 0.1})
