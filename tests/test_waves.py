import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from measure.power import dbm, fundamental, sine_power
from measure.waves import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"


def load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cases = load_generator()


# readable files

def test_transient_vectors_and_values():
    vectors = read_wrdata(CASES / "wr_tran.txt")
    assert list(vectors) == ["time", "v(out)", "i(vload)"]
    t = vectors["time"]
    times = cases.sine_times()
    assert t.dtype == float and len(t) == len(times)
    assert np.allclose(t, times, rtol=1e-10, atol=0)
    assert t[-1] == 3e-9

    expected = np.array([cases.sine(time) for time in times])
    assert np.allclose(vectors["v(out)"], expected, rtol=0, atol=1e-10)
    assert np.allclose(vectors["i(vload)"], expected / 50.0, rtol=0, atol=1e-12)


def test_transient_file_gives_its_sine_power():
    vectors = read_wrdata(CASES / "wr_tran.txt")
    amplitude = fundamental(vectors["time"], vectors["v(out)"], 1e9, 3e-9, 2)
    assert abs(amplitude) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(amplitude) == pytest.approx(-math.pi / 2, abs=2e-3)
    assert dbm(sine_power(amplitude, 50.0)) == pytest.approx(dbm(0.25 / 100), abs=0.01)


def expected_lowpass():
    frequency = np.array(cases.frequencies())
    voltage = 1.0 / (1.0 + 1j * frequency / cases.CORNER_HZ)
    return frequency, voltage, (1.0 - voltage) / cases.SOURCE_OHM


def test_complex_pairs_as_ngspice_writes_them():
    vectors = read_wrdata(CASES / "wr_ac_pairs.txt")
    frequency, voltage, current = expected_lowpass()
    assert list(vectors) == ["frequency", "v(out)", "i(vin)"]
    assert np.allclose(vectors["frequency"], frequency, rtol=1e-9)
    assert np.iscomplexobj(vectors["v(out)"])
    assert np.allclose(vectors["v(out)"], voltage, rtol=1e-9, atol=1e-12)
    assert np.allclose(vectors["i(vin)"], current, rtol=1e-8, atol=1e-15)

    # low-pass phase lags, so a swapped real and imaginary column shows
    assert np.all(vectors["v(out)"].imag < 0)
    assert vectors["v(out)"][6] == pytest.approx(0.5 - 0.5j, abs=1e-9)


def test_single_names_complex_by_column_count():
    vectors = read_wrdata(CASES / "wr_ac_single.txt")
    frequency, voltage, current = expected_lowpass()
    assert list(vectors) == ["frequency", "v(out)", "i(vin)"]
    assert np.allclose(vectors["v(out)"], voltage, rtol=1e-9, atol=1e-12)
    assert np.allclose(vectors["i(vin)"], current, rtol=1e-8, atol=1e-15)


def test_mixed_columns_need_complex_names():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wr_ac_mixed.txt")

    vectors = read_wrdata(CASES / "wr_ac_mixed.txt", complex_names=["v(out)"])
    frequency, voltage, _ = expected_lowpass()
    assert np.allclose(vectors["v(out)"], voltage, rtol=1e-9, atol=1e-12)
    assert not np.iscomplexobj(vectors["gain_db"])
    assert np.allclose(vectors["gain_db"], 20 * np.log10(np.abs(voltage)), atol=1e-9)


@pytest.mark.parametrize("name, complex_names", [
    ("wr_ac_mixed.txt", ["v(out)", "gain_db"]),
    ("wr_ac_mixed.txt", ["v(in)"]),
    ("wr_ac_pairs.txt", ["frequency"]),
    ("wr_tran.txt", ["v(out)"]),
])
def test_wrong_complex_names(name, complex_names):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, complex_names=complex_names)


# broken files

@pytest.mark.parametrize("name", [
    "wr_bad_no_header.txt",
    "wr_bad_header_only.txt",
    "wr_bad_short_row.txt",
    "wr_bad_truncated.txt",
    "wr_bad_garbled.txt",
    "wr_bad_nan.txt",
    "wr_bad_scale.txt",
    "wr_bad_no_singlescale.txt",
])
def test_broken_file_raises(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")


def test_binary_file_raises(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(b"Title: x\nBinary:\n\xff\xfe\x00\x81\x9c")
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_directory_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path)


@pytest.mark.parametrize("text", ["", "\n\n  \n", "# note only\n"])
def test_empty_file_raises(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_cases_match_their_generator(tmp_path):
    cases.write(tmp_path)
    for name in cases.cases():
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name
