import numpy as np
import pytest

from conftest import parse_figures, run_measure

SUPPLY_OPTIONS = [
    "--vcc-source", "vvcc", "vcc",
    "--supply", "vvddl", "vddl",
    "--current-supply", "nb", "ib",
    "--window", "1e-6", "1.5e-6",
]


def measure_ok(*arguments, **keywords):
    result = run_measure(*arguments, **keywords)
    assert result.returncode == 0, result.stderr
    return parse_figures(result.stdout)


def measure_fails(*arguments, match, **keywords):
    result = run_measure(*arguments, **keywords)
    assert result.returncode != 0
    assert result.stdout == ""
    assert match in result.stderr
    return result


def test_help_lists_every_kind():
    result = run_measure("--help")
    assert result.returncode == 0
    for kind in ("sp", "noise", "tone", "sweep", "two_tone", "dc", "integration"):
        assert f"  {kind} " in result.stdout


@pytest.mark.parametrize("name", ["pad_sp.raw", "pad_sp_ascii.raw"])
def test_sp(spice, name):
    figures = measure_ok("sp", spice.raw("pad_sp.cir", name))
    assert list(figures) == ["gain_db", "s11_db", "mu_min", "mu_min_ghz", "k_min"]
    assert figures["gain_db"] == pytest.approx(-6.0, abs=0.01)
    assert figures["s11_db"] < -40
    assert figures["mu_min"] == pytest.approx(10 ** 0.6, rel=1e-3)
    assert 1 <= figures["mu_min_ghz"] <= 60
    loss = 10 ** -0.6
    assert figures["k_min"] == pytest.approx((1 + loss ** 2) / (2 * loss), rel=1e-3)


def test_sp_frequency_outside_sweep_fails(spice):
    measure_fails("sp", spice.raw("pad_sp.cir", "pad_sp.raw"), "--freq", "70e9",
                  match="outside the swept range")


def test_noise(spice):
    figures = measure_ok("noise", spice.raw("pad_noise_290.cir", "pad_noise_290.raw"))
    assert figures["nf_db"] == pytest.approx(6.0, abs=0.02)
    figures = measure_ok("noise", spice.raw("pad_noise_85.cir", "pad_noise_85.raw"))
    assert figures["nf_db"] == pytest.approx(6.70, abs=0.02)


def test_sp_and_noise_from_one_file(spice, tmp_path):
    combined = tmp_path / "combined.raw"
    combined.write_bytes(
        spice.raw("pad_sp.cir", "pad_sp.raw").read_bytes()
        + spice.raw("pad_noise_290.cir", "pad_noise_290.raw").read_bytes()
    )
    assert measure_ok("sp", combined)["gain_db"] == pytest.approx(-6.0, abs=0.01)
    assert measure_ok("noise", combined)["nf_db"] == pytest.approx(6.0, abs=0.02)


def test_tone_both_plots(spice):
    raw = spice.raw("pad_tone.cir", "pad_tone.raw")
    x_peak = 6.32456e-3 / 2 * 10 ** (-6 / 20)
    high = measure_ok("tone", raw, "--node", "v(out)", "--name", "gain_hg_db", "--plot", "0")
    assert list(high) == ["gain_hg_db", "gain_hg_db_h2_dbc"]
    assert high["gain_hg_db"] == pytest.approx(-6.0, abs=0.01)
    assert high["gain_hg_db_h2_dbc"] == pytest.approx(20 * np.log10(25 * x_peak), abs=0.05)
    low = measure_ok("tone", raw, "--node", "v(out)", "--name", "gain_lg_db", "--plot", "1")
    assert low["gain_lg_db"] == pytest.approx(-6.0 - 20 * np.log10(2), abs=0.01)
    assert low["gain_lg_db_h2_dbc"] == pytest.approx(20 * np.log10(12.5 * x_peak), abs=0.05)


def test_tone_needs_plot_choice_and_vector(spice):
    raw = spice.raw("pad_tone.cir", "pad_tone.raw")
    measure_fails("tone", raw, "--node", "v(out)", "--name", "g", match="--plot")
    measure_fails("tone", raw, "--node", "v(rfout)", "--name", "g", "--plot", "0",
                  match="no vector v(rfout)")


def test_dc(spice):
    raw = spice.raw("supply.cir", "supply.raw")
    figures = measure_ok(
        "dc", raw, *SUPPLY_OPTIONS, "--edge", "100e-9",
        "--vce", "c1,e1", "--vce", "c2,e2",
        "--node", "vnb_v=v(nb)", "--current", "iload_ma=-i(vvcc)",
    )
    assert list(figures) == ["pdc_mw", "t_on_ns", "vce_max_v", "vnb_v", "iload_ma"]
    assert figures["pdc_mw"] == pytest.approx(2.5 + 2.4 + 0.1, abs=0.01)
    assert figures["t_on_ns"] == pytest.approx(100 * np.log(20) + 0.5, abs=1.0)
    assert figures["vce_max_v"] == pytest.approx(1.5, abs=1e-6)
    assert figures["vnb_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["iload_ma"] == pytest.approx(1.0, abs=1e-3)


def test_dc_worst_pair_reported(spice):
    raw = spice.raw("supply.cir", "supply.raw")
    result = run_measure("dc", raw, "--vce", "c2,e2", "--vce", "c1,e1")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {"vce_max_v": pytest.approx(1.5, abs=1e-6)}
    assert "c2,e2" in result.stderr


def test_dc_unsettled_window_fails(spice):
    raw = spice.raw("supply.cir", "supply.raw")
    measure_fails("dc", raw, "--vcc-source", "vvcc", "vcc", "--edge", "100e-9",
                  "--window", "200e-9", "400e-9", match="never settles")


def test_relative_path_uses_signoff_dir(spice, tmp_path):
    raw = spice.raw("pad_noise_290.cir", "pad_noise_290.raw")
    figures = measure_ok("noise", raw.name, env={"SIGNOFF_DIR": str(raw.parent)}, cwd=tmp_path)
    assert figures["nf_db"] == pytest.approx(6.0, abs=0.02)
    measure_fails("noise", raw.name, cwd=tmp_path, match="no such raw file")


def test_missing_file_fails(tmp_path):
    for kind in ("sp", "noise"):
        measure_fails(kind, tmp_path / "absent.raw", match="no such raw file")
    measure_fails("dc", tmp_path / "absent.raw", "--vce", "c,e", match="no such raw file")


def test_truncated_file_fails(spice, tmp_path):
    buffer = spice.raw("pad_sp.cir", "pad_sp.raw").read_bytes()
    short = tmp_path / "short.raw"
    short.write_bytes(buffer[: len(buffer) - 100])
    measure_fails("sp", short, match="expected")


def test_sweep_of_a_tanh_limiter(spice):
    raw = spice.raw("tanh_sweep.cir", "tanh_sweep.raw")
    figures = measure_ok("sweep", raw, "--source", "v(emf)", "--node", "v(out)", "--hold", "10", "--name", "t")
    assert list(figures) == ["gain_t_db", "ip1db_t_dbm", "op1db_t_dbm"]
    assert figures["gain_t_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["ip1db_t_dbm"] == pytest.approx(-12.94, abs=0.05)
    assert figures["op1db_t_dbm"] == pytest.approx(-13.94, abs=0.05)


def test_sweep_without_compression_fails(spice):
    raw = spice.raw("tanh_sweep.cir", "tanh_sweep.raw")
    measure_fails("sweep", raw, "--source", "v(emf)", "--node", "v(in)", "--hold", "10", "--name", "t",
                  match="not 1 dB")


def test_sweep_with_a_wrong_step_length_fails(spice):
    raw = spice.raw("tanh_sweep.cir", "tanh_sweep.raw")
    measure_fails("sweep", raw, "--source", "v(emf)", "--node", "v(out)", "--hold", "7", "--name", "t",
                  match="whole number of steps")


TWO_TONE_OPTIONS = ["--source", "v(emf)", "--node", "v(out)", "--spacing", "1005208333.3333", "--tones", "24", "25"]


def test_two_tone_of_a_cubic(spice):
    raw = spice.raw("cubic_two_tone.cir", "cubic_two_tone.raw")
    figures = measure_ok("two_tone", raw, *TWO_TONE_OPTIONS)
    assert list(figures) == ["iip3_dbm", "iip3_lower_dbm", "iip3_upper_dbm"]
    # each tone also compresses by 2.25 * 10 v(in)^2, 0.024 dB at -26 dBm
    assert figures["iip3_dbm"] == pytest.approx(1.249 - 0.024, abs=0.01)
    assert figures["iip3_lower_dbm"] == pytest.approx(figures["iip3_upper_dbm"], abs=0.01)


def test_two_tone_floor_lies_far_below_the_products(spice):
    # the source's own products, from the grid alone, read an intercept 30 dB above the cubic's
    raw = spice.raw("cubic_two_tone.cir", "cubic_two_tone.raw")
    figures = measure_ok("two_tone", raw, *TWO_TONE_OPTIONS[:2], "--node", "v(emf)", *TWO_TONE_OPTIONS[4:])
    assert figures["iip3_dbm"] > 1.249 + 30.0
