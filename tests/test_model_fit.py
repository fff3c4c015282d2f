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
         "gm": 0.42, "f0": 59.3e9, "q": 1.7, "i_sat": 12e-3, "in_psd": 2.3e-23}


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


def test_tanh_gain_follows_the_cubic_term():
    # tanh(u) = u - u^3/3 gives a fundamental of x (1 - x^2/4) for a small peak drive x
    for x in (0.05, 0.1):
        assert fit.tanh_gain(x) == pytest.approx(1 - x * x / 4, abs=1e-5)
    assert fit.tanh_gain(0.0) == 1.0
    # A hard limit: the fundamental of a square wave of height 1 is 4/pi
    assert fit.tanh_gain(1000.0) * 1000.0 == pytest.approx(4 / math.pi, rel=1e-2)


def test_drive_for_drop_inverts_tanh_gain():
    for drop in (0.1, 0.36, 1.0, 3.0):
        x = fit.drive_for_drop(drop)
        assert -20 * math.log10(fit.tanh_gain(x)) == pytest.approx(drop, abs=1e-6)
    for drop in (0.0, -1.0, 25.0):
        with pytest.raises(ValueError):
            fit.drive_for_drop(drop)


def test_saturation_current_scales_with_drive():
    # Doubling the input amplitude doubles the limit for the same drop; a matched input halves the source
    base = fit.saturation_current(-30.0, 0.5, 1 / 50, 0.4, 1.0)
    assert fit.saturation_current(-30.0 + 20 * math.log10(2), 0.5, 1 / 50, 0.4, 1.0) == pytest.approx(2 * base)
    v_in = fit.tone_amplitude(-30.0) / 2
    assert base == pytest.approx(0.4 * v_in / fit.drive_for_drop(0.5))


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


def test_model_compression_follows_tanh(compiled, tmp_path):
    level = -20.0
    amplitude = fit.tone_amplitude(level)
    deck = "\n".join(["gemshunt model tone", card(), f"vsig src 0 dc 0 sin(0 {amplitude:.6g} 60e9)",
                      "rsource src in 50", "n1 in out 0 lna", "rload out 0 50", ".control",
                      "tran 0.25p 1n 0 0.25p", "wrdata tone.txt v(out) v(in)", ".endc", ".end", ""])
    kit.run(deck, tmp_path, extra_osdi=[compiled])
    data = np.loadtxt(tmp_path / "tone.txt", ndmin=2)
    v_out = p1db.fundamental(data[:, 0], data[:, 1], 20)
    v_in = p1db.fundamental(data[:, 2], data[:, 3], 20)
    tank = v_in * abs(fit.shape(60e9, KNOWN["f0"], KNOWN["q"]))
    x = KNOWN["gm"] * tank / KNOWN["i_sat"]
    y22 = fit.port_admittance(60e9, KNOWN["g_out"], KNOWN["c_out"], KNOWN["l_out"])
    expected = KNOWN["i_sat"] * x * fit.tanh_gain(x) / abs(y22 + 1 / 50)
    print(f"model: drive {x:.2f}, out {v_out * 1e3:.2f} mV, expected {expected * 1e3:.2f} mV")
    assert x > 1
    assert v_out == pytest.approx(expected, rel=2e-3)
