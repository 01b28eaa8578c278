import shutil

import numpy as np
import pytest

import make_cases as known
from conftest import CASES
from risbi import raw


def divider_ac(freq):
    r1, r2, c = known.DIVIDER["r1"], known.DIVIDER["r2"], known.DIVIDER["c"]
    parallel = r1 * r2 / (r1 + r2)
    return r2 / (r1 + r2) / (1 + 2j * np.pi * freq * parallel * c)


# Files written by ngspice

@pytest.mark.parametrize("name", ["divider_ascii.raw", "divider_binary.raw"])
def test_ngspice_output(name):
    plots = raw.read_all(CASES / name)
    assert [plot.name for plot in plots] == ["AC Analysis", "Transient Analysis"]

    ac = raw.read(CASES / name, "ac analysis")
    assert ac.complex
    assert ac["frequency"].dtype == float
    assert ac["frequency"][0] == pytest.approx(100) and ac["frequency"][-1] == pytest.approx(1e6)
    np.testing.assert_allclose(ac["v(out)"], divider_ac(ac["frequency"]), rtol=1e-9)

    tran = raw.read(CASES / name)
    assert tran.name == "Transient Analysis" and not tran.complex
    time = tran["time"]
    assert np.all(np.diff(time) > 0) and time[-1] == pytest.approx(100e-6)
    np.testing.assert_allclose(tran["v(in)"], np.sin(2 * np.pi * known.DIVIDER["freq"] * time), atol=1e-9)
    np.testing.assert_allclose(tran["i(v1)"], -(tran["v(in)"] - tran["v(out)"]) / known.DIVIDER["r1"], atol=1e-12)


def test_ascii_and_binary_agree():
    for ascii_plot, binary_plot in zip(raw.read_all(CASES / "divider_ascii.raw"), raw.read_all(CASES / "divider_binary.raw")):
        assert ascii_plot.names() == binary_plot.names()
        for name in ascii_plot.names():
            np.testing.assert_allclose(ascii_plot[name], binary_plot[name], rtol=1e-14, atol=1e-300)


def test_names_are_case_insensitive():
    plot = raw.read(CASES / "divider_binary.raw")
    np.testing.assert_array_equal(plot["V(OUT)"], plot["v(out)"])
    np.testing.assert_array_equal(plot["out"], plot["v(out)"])
    np.testing.assert_array_equal(plot["v1#branch"], plot["i(v1)"])
    np.testing.assert_array_equal(plot["TIME"], plot.scale)
    assert "v(in)" in plot and "v(nowhere)" not in plot
    with pytest.raises(KeyError):
        plot["v(nowhere)"]


def test_plot_choice():
    plots = raw.read_all(CASES / "bandpass2.raw")
    assert [plot.name for plot in plots] == ["Operating Point", "AC Analysis"]
    assert raw.read(CASES / "bandpass2.raw").name == "AC Analysis"
    assert raw.read(CASES / "bandpass2.raw", "operating").points == 1
    assert raw.read(CASES / "noise.raw").name == "Integrated Noise"
    assert raw.read(CASES / "noise.raw", "Noise Spectral Density Curves").points == 151
    with pytest.raises(KeyError):
        raw.read(CASES / "bandpass2.raw", "transient")
    with pytest.raises(KeyError):
        raw.read(CASES / "bandpass2.raw", "a")


# Broken files

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        raw.read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(ValueError):
        raw.read(tmp_path / "empty.raw")


def cut(tmp_path, name, keep):
    data = (CASES / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(data[:keep(len(data))])
    return path


@pytest.mark.parametrize("keep", [lambda size: size - 1, lambda size: size - 8, lambda size: size // 2, lambda size: 200])
@pytest.mark.parametrize("name", ["divider_binary.raw", "divider_ascii.raw", "tone.raw", "tilted6.raw", "wake.raw"])
def test_truncated(tmp_path, name, keep):
    path = cut(tmp_path, name, keep)
    with pytest.raises(raw.RawError):
        raw.read_all(path)


def edited(tmp_path, name, old, new):
    data = (CASES / name).read_bytes()
    assert old in data
    path = tmp_path / name
    path.write_bytes(data.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 21", b"No. Points: 2x"),
    (b"No. Points: 21", b"No. Points: 20"),
    (b"No. Points: 21", b"No. Points: 22"),
    (b"No. Variables: 4", b"No. Variables: 5"),
    (b"No. Variables: 4", b"No. Variables: 3"),
    (b"Flags: complex", b"Flags: compressed"),
    (b"Plotname: AC Analysis", b"Plotnme: AC Analysis"),
    (b"Variables:\n", b"Variable list\n"),
    (b"\t2\tv(out)\tvoltage", b"\t7\tv(out)\tvoltage"),
])
@pytest.mark.parametrize("name", ["divider_binary.raw", "divider_ascii.raw"])
def test_corrupt_header(tmp_path, name, old, new):
    path = edited(tmp_path, name, old, new)
    with pytest.raises(ValueError):
        raw.read_all(path)


def test_unparsable_number(tmp_path):
    data = (CASES / "divider_ascii.raw").read_text()
    lines = data.split("\n")
    row = next(number for number, line in enumerate(lines) if line.startswith("3\t"))
    lines[row + 2] = "\t4.9e-01,-1.5e-0x"
    path = tmp_path / "bad.raw"
    path.write_text("\n".join(lines))
    with pytest.raises(raw.RawError, match="not a complex number"):
        raw.read_all(path)


def test_extra_data(tmp_path):
    path = tmp_path / "long.raw"
    shutil.copy(CASES / "divider_binary.raw", path)
    with open(path, "ab") as file:
        file.write(np.zeros(4).tobytes())
    with pytest.raises(raw.RawError):
        raw.read_all(path)


def test_twice_named_vector_fails_only_when_read(tmp_path):
    path = tmp_path / "twice.raw"
    freq = np.array([1e3, 2e3, 3e3])
    known.write_raw(path, [
        ("Noise Spectral Density Curves", "real",
         [("frequency", "frequency"), ("onoise_m1_flicker", "voltage-density"), ("onoise_m1_flicker", "voltage-density"),
          ("onoise_spectrum", "voltage-density")], [freq, freq * 0 + 1, freq * 0 + 2, freq * 0 + 3]),
    ], binary=True)
    plot = raw.read(path)
    np.testing.assert_array_equal(plot["onoise_spectrum"], [3, 3, 3])
    with pytest.raises(raw.RawError, match="twice"):
        plot["onoise_m1_flicker"]


def test_twice_named_scale_fails(tmp_path):
    path = tmp_path / "scale.raw"
    known.write_raw(path, [("AC Analysis", "real", [("frequency", "frequency"), ("frequency", "frequency")],
                            [np.array([1.0, 2.0]), np.array([1.0, 2.0])])], binary=False)
    with pytest.raises(raw.RawError, match="scale"):
        raw.read(path)
