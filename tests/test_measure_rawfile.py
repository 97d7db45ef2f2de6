import numpy as np
import pytest

from lna import rawfile
from lna.errors import MeasureError, RawFileError


def assert_same_plot(plot, reference):
    assert plot.plotname == reference.plotname
    assert plot.names == reference.names
    assert plot.points == reference.points
    for name in reference.names:
        np.testing.assert_array_equal(plot.data[name], reference.data[name])


def test_binary_sp_plot(spice):
    plots = rawfile.read(spice.raw("pad_sp.cir", "pad_sp.raw"))
    assert len(plots) == 1
    plot = plots[0]
    assert plot.plotname == "SP Analysis"
    assert plot.is_complex
    assert plot.names == ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    assert plot.points == 60
    assert plot.scale[0] == 1e9
    assert plot.scale[-1] == pytest.approx(60e9)
    assert plot.vector("S_2_1").shape == (60,)


def test_ascii_matches_binary(spice):
    for deck, binary, ascii_ in (
        ("pad_sp.cir", "pad_sp.raw", "pad_sp_ascii.raw"),
        ("pad_noise_290.cir", "pad_noise_290.raw", "pad_noise_290_ascii.raw"),
    ):
        plots_binary = rawfile.read(spice.raw(deck, binary))
        plots_ascii = rawfile.read(spice.raw(deck, ascii_))
        assert len(plots_binary) == len(plots_ascii)
        for one, other in zip(plots_binary, plots_ascii):
            assert one.names == other.names
            for name in one.names:
                np.testing.assert_allclose(one.data[name], other.data[name], rtol=1e-14, atol=0)


def test_several_plots_in_one_file(spice):
    plots = rawfile.read(spice.raw("pad_noise_290.cir", "pad_noise_290.raw"))
    assert [plot.plotname for plot in plots] == ["Noise Spectral Density Curves", "Integrated Noise"]
    assert plots[0].names == ["frequency", "inoise_spectrum", "onoise_spectrum"]
    assert not plots[0].is_complex

    tone = rawfile.read(spice.raw("pad_tone.cir", "pad_tone.raw"))
    assert [plot.plotname for plot in tone] == ["Transient Analysis"] * 2
    assert tone[0].names[0] == "time"


def test_concatenated_sp_and_noise(spice, tmp_path):
    sp = spice.raw("pad_sp.cir", "pad_sp.raw").read_bytes()
    noise = spice.raw("pad_noise_290.cir", "pad_noise_290.raw").read_bytes()
    plots = rawfile.parse(sp + noise)
    assert [plot.plotname for plot in plots] == [
        "SP Analysis", "Noise Spectral Density Curves", "Integrated Noise"
    ]
    assert rawfile.select_plot(plots, ["s_2_1"]).plotname == "SP Analysis"
    assert rawfile.select_plot(plots, ["inoise_spectrum"]).plotname.startswith("Noise")


def test_current_source_vector(spice):
    plot = rawfile.read(spice.raw("supply.cir", "supply.raw"))[0]
    np.testing.assert_allclose(plot.branch_current("ib"), 100e-6)
    assert np.all(plot.branch_current("vvcc") <= 0)
    np.testing.assert_array_equal(plot.node_voltage("0"), 0.0)
    np.testing.assert_array_equal(plot.node_voltage("v(nb)"), plot.node_voltage("nb"))


@pytest.mark.parametrize("deck, name, stride", [
    ("pad_sp.cir", "pad_sp.raw", 1),
    ("pad_sp.cir", "pad_sp_ascii.raw", 5),
    ("pad_noise_290.cir", "pad_noise_290.raw", 1),
    ("pad_noise_290.cir", "pad_noise_290_ascii.raw", 1),
    ("asym_sp.cir", "asym_sp.raw", 1),
])
def test_truncated_file_fails(spice, name, deck, stride):
    buffer = spice.raw(deck, name).read_bytes()
    full = rawfile.parse(buffer)
    accepted = 0
    for length in range(0, len(buffer), stride):
        try:
            plots = rawfile.parse(buffer[:length])
        except RawFileError:
            continue
        # a cut exactly between two plots, or only through trailing blank lines, leaves whole plots
        accepted += 1
        assert len(plots) <= len(full)
        for plot, reference in zip(plots, full):
            assert_same_plot(plot, reference)
    assert accepted <= 2 * len(full)


def test_half_record_fails(spice):
    buffer = spice.raw("pad_sp.cir", "pad_sp.raw").read_bytes()
    with pytest.raises(RawFileError, match="expected"):
        rawfile.parse(buffer[:-8])
    with pytest.raises(RawFileError, match="expected"):
        rawfile.parse(buffer[:-(5 * 16)])


def test_ascii_value_cut_mid_number_fails(spice):
    buffer = spice.raw("pad_noise_290.cir", "pad_noise_290_ascii.raw").read_bytes()
    cut = buffer.rindex(b"e-") + 3
    with pytest.raises(RawFileError):
        rawfile.parse(buffer[:cut])


def test_point_count_larger_than_data_fails(spice):
    buffer = spice.raw("pad_noise_290.cir", "pad_noise_290_ascii.raw").read_bytes()
    with pytest.raises(RawFileError, match="ends after 3 of 4 points"):
        rawfile.parse(buffer.replace(b"No. Points: 3", b"No. Points: 4", 1))

    buffer = spice.raw("pad_sp.cir", "pad_sp_ascii.raw").read_bytes()
    with pytest.raises(RawFileError, match="file ends after 60 of 61 points"):
        rawfile.parse(buffer.replace(b"No. Points: 60", b"No. Points: 61", 1))


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 60", b"No. Points: sixty", "not an integer"),
    (b"No. Variables: 5", b"No. Variables: 0", "must be positive"),
    (b"Flags: complex", b"Flags: cmplx", "unsupported flags"),
    (b"Plotname: SP Analysis\n", b"", "no 'Plotname'"),
    (b"Variables:\n", b"Variablez:\n", "unexpected header line"),
    (b"\t2\ts_1_2", b"\t7\ts_1_2", "variable 2 is garbled"),
    (b"Title:", b"Tilte:", "unexpected header line"),
    (b"Binary:\n", b"Binary:\nXX", "unexpected bytes"),
])
def test_garbled_header_fails(spice, old, new, message):
    buffer = spice.raw("pad_sp.cir", "pad_sp.raw").read_bytes()
    assert old in buffer
    with pytest.raises(RawFileError, match=message):
        rawfile.parse(buffer.replace(old, new, 1))


def test_no_header_fails(spice, tmp_path):
    buffer = spice.raw("pad_sp.cir", "pad_sp.raw").read_bytes()
    data = buffer[buffer.index(b"Binary:\n") + 8:]
    for bad in (b"", data, b"* a spice deck, not a raw file\n.end\n"):
        with pytest.raises(RawFileError):
            rawfile.parse(bad)
    with pytest.raises(RawFileError, match="unexpected bytes"):
        rawfile.parse(buffer + b"\0" * 8)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        rawfile.read(tmp_path / "absent.raw")


def test_missing_vector_and_plot_choice(spice):
    plots = rawfile.read(spice.raw("pad_tone.cir", "pad_tone.raw"))
    with pytest.raises(MeasureError, match="choose one with --plot"):
        rawfile.select_plot(plots, ["v(out)"])
    assert rawfile.select_plot(plots, ["v(out)"], 1) is plots[1]
    with pytest.raises(MeasureError, match="no plot in the file holds"):
        rawfile.select_plot(plots, ["v(rfout)"])
    with pytest.raises(MeasureError, match="out of range"):
        rawfile.select_plot(plots, ["v(out)"], 2)
    with pytest.raises(MeasureError, match="no vector"):
        plots[0].vector("v(nothere)")


def test_relative_path_under_signoff_dir(tmp_path):
    assert rawfile.resolve_path("a/b.raw", tmp_path) == tmp_path / "a" / "b.raw"
    assert rawfile.resolve_path("/x/b.raw", tmp_path).as_posix() == "/x/b.raw"
    assert rawfile.resolve_path("b.raw", None).as_posix() == "b.raw"
