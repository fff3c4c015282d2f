# Tests of the trim bench's search rule, header handling and the noise-parameter fit
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import tables  # noqa: E402

spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)

VDD = 1.2


def comparator(target_lsb):
    """COMP for each code of an ideal DAC: high while the code's current is below the target."""
    return np.array([VDD if code < target_lsb else 0.0 for code in range(32)])


@pytest.mark.parametrize("target", [0.5, 3.2, 15.5, 16.7, 19.3, 30.9, 31.5])
def test_search_finds_the_largest_code_below_target(target):
    print(f"trim rule: target {target} LSB")
    expected = min(31, int(np.ceil(target)) - 1) if target > 0 else 0
    assert trim_bench.search(comparator(target), VDD) == expected


def test_search_of_an_inverted_comparator_fails_to_track():
    # A sign error in COMP drives the search to the wrong end
    inverted = VDD - comparator(19.3)
    assert trim_bench.search(inverted, VDD) != 19


def test_search_never_set_stays_at_zero():
    assert trim_bench.search(np.zeros(32), VDD) == 0
    assert trim_bench.search(np.full(32, VDD), VDD) == 31


def test_header_moves_to_the_test_condition(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib x hbt_wcs_mismatch\n.option seed=3\n.temp -40\n.param vdd=1.14\n.param vdd = 1.14\n")
    text = trim_bench.header_at(header, 1.2, 27)
    assert ".temp 27" in text and ".param vdd=1.2" in text
    assert "-40" not in text and "1.14" not in text
    assert "hbt_wcs_mismatch" in text and "seed=3" in text


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        trim_bench.environment()


def test_noise_parameter_fit_recovers_known_values():
    f_min, rn, y_opt = 1.6, 40.0, 0.004 - 0.006j
    sources = tables.SOURCES
    factors = [f_min + rn / (1 / z).real * abs(1 / z - y_opt) ** 2 for z in sources]
    fitted = tables.noise_parameters(sources, factors)
    assert fitted[0] == pytest.approx(f_min, rel=1e-6)
    assert fitted[1] == pytest.approx(rn, rel=1e-6)
    assert fitted[2] == pytest.approx(y_opt, rel=1e-6)
    # A susceptance of the wrong sign is not the same device
    assert abs(tables.noise_parameters(sources, [f_min + rn / (1 / z).real * abs(1 / z - y_opt.conjugate()) ** 2
                                                  for z in sources])[2] - y_opt) > 1e-3


def test_effective_q_of_an_inductor_on_a_resistive_ground():
    import derive_gain
    omega_l = derive_gain.OMEGA * 100e-12
    ground = {"r": omega_l / 60, "l": 0.0, "c": 1.0}
    # 1/Q_eff = 1/12 + 1/60 = 1/10
    assert derive_gain.q_effective(100e-12, ground) == pytest.approx(10.0)
    assert derive_gain.q_effective(100e-12, dict(ground, r=0.0)) == pytest.approx(12.0)
    branch = derive_gain.branch(100e-12)
    assert branch.imag / branch.real == pytest.approx(12.0)
