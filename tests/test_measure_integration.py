import numpy as np
import pytest

from conftest import parse_figures, run_measure
from lna import rf
from lna.errors import MeasureError

DECK = "integration_pads.cir"
ARGUMENTS = ["--modes", "hg", "lg", "--cases", "a", "b"]


def prefix(spice):
    return spice.raw(DECK, "pads_lg_vcc.raw").parent / "pads"


@pytest.mark.parametrize("values, expected", [
    ({"a": 1.2, "b": 0.9}, ("b", 0.9)),
    ({"a": 0.9, "b": 1.2}, ("a", 0.9)),
])
def test_least_of_cases_in_both_orders(values, expected):
    assert rf.least_of_cases(values) == expected


def test_least_of_no_case_fails():
    with pytest.raises(MeasureError):
        rf.least_of_cases({})


def test_least_resistance_in_band():
    frequency = np.array([0.05e9, 0.1e9, 0.5e9, 1e9, 2e9])
    impedance = np.array([-9 + 1j, 3 + 2j, -0.5 + 4j, 2 - 1j, -7 + 0j])
    assert rf.least_resistance(frequency, impedance, 0.1e9, 1e9) == (-0.5, 0.5e9)


def test_integration_picks_the_least_case(spice):
    result = run_measure("integration", prefix(spice), *ARGUMENTS)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)

    # a matched pad of voltage ratio a has mu = 1 / a^2: 3.98 at 6 dB and 2.0 at 3 dB
    assert figures["mu_hg_a"] == pytest.approx(10 ** 0.6, rel=1e-3)
    assert figures["mu_hg_b"] == pytest.approx(10 ** 0.3, rel=1e-3)
    assert figures["mu_hg_min"] == pytest.approx(10 ** 0.3, rel=1e-3)
    assert figures["mu_lg_min"] == pytest.approx(10 ** 0.3, rel=1e-3)
    assert "mu_hg_min is at case b" in result.stderr
    assert "mu_lg_min is at case a" in result.stderr

    # gain is judged in high gain only, at its least case
    assert figures["gain_hg_a_db"] == pytest.approx(-6.0, abs=0.01)
    assert figures["gain_hg_b_db"] == pytest.approx(-3.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(-6.0, abs=0.01)
    assert "gain_lg_a_db" not in figures

    # 10 ohm in high gain, 4 ohm in low gain, each in series with 1 nH
    assert figures["vcc_rmin_ohm"] == pytest.approx(4.0, rel=1e-6)
    assert "in mode lg" in result.stderr


def test_integration_missing_case_fails(spice):
    result = run_measure("integration", prefix(spice), "--modes", "hg", "--cases", "a", "c")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "pads_hg_c.raw" in result.stderr


def test_integration_truncated_file_fails(spice, tmp_path):
    source = prefix(spice)
    for name in ("pads_hg_a.raw", "pads_hg_vcc.raw"):
        (tmp_path / name).write_bytes((source.parent / name).read_bytes())
    data = (source.parent / "pads_hg_b.raw").read_bytes()
    (tmp_path / "pads_hg_b.raw").write_bytes(data[: len(data) // 2])
    result = run_measure("integration", tmp_path / "pads", "--modes", "hg", "--cases", "a", "b")
    assert result.returncode != 0
    assert result.stdout == ""
