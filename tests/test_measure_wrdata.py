from pathlib import Path

import numpy as np
import pytest

from cuastim_measure import MeasureError
from cuastim_measure.wrdata import read

CASES = Path(__file__).parent / "cases" / "measure"


def test_transient_from_ngspice():
    data = read(CASES / "rc_tran.txt", ["time", "v(in)", "v(out)", "i(v1)"])
    assert len(data["time"]) == 136
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(10e-6)
    assert np.all(np.diff(data["time"]) > 0)

    # the pulse is 1 V from 1 us to 6 us, so v(out) peaks near its end
    peak = np.argmax(data["v(out)"])
    assert 5.9e-6 < data["time"][peak] < 6.1e-6
    assert data["v(in)"].max() == pytest.approx(1.0)


def test_ac_complex_and_real_columns():
    data = read(CASES / "rc_ac.txt")
    assert set(data) == {"frequency", "v(out)", "lg_db", "lg_deg"}
    assert np.iscomplexobj(data["v(out)"])
    assert not np.iscomplexobj(data["lg_db"])
    assert data["frequency"][0] == pytest.approx(1e3)
    assert np.allclose(20 * np.log10(np.abs(data["v(out)"])), data["lg_db"], atol=1e-6)
    assert np.allclose(np.degrees(np.angle(data["v(out)"])), data["lg_deg"], atol=1e-5)

    # 1k into 2k || 1n: dc gain 2/3, pole set by 667 ohm and 1 nF
    pole = 1 / (2 * np.pi * (2e3 / 3) * 1e-9)
    expected = (2 / 3) / (1 + 1j * data["frequency"] / pole)
    assert np.allclose(data["v(out)"], expected, rtol=1e-5)


def test_operating_point_row():
    data = read(CASES / "rc_op.txt", ["vfb", "vref", "ie"])
    assert data["vfb"][0] == pytest.approx(1.0)
    assert data["vref"][0] == pytest.approx(1.5)
    assert data["ie"][0] == pytest.approx(-0.5e-3)


def _write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


GOOD = " time ie\n 0.0 1.0\n 1.0 2.0\n"


def test_good_text_and_trailing_blank(tmp_path):
    data = read(_write(tmp_path, GOOD + "\n\n"))
    assert list(data["ie"]) == [1.0, 2.0]


def test_column_named_as_scale_wins(tmp_path):
    data = read(_write(tmp_path, " ie vfb ie\n 5.0 1.0 2.0\n"))
    assert data["ie"][0] == 2.0


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 0.0 1.0\n 1.0 2.0\n", "header has numbers"),
    (" time ie\n", "no data rows"),
    (" time ie\n 0.0 1.0\n 1.0\n", "1 cells"),
    (" time ie\n 0.0 1.0 3.0\n", "3 cells"),
    (" time ie\n 0.0 1.0\n 1.0 abc\n", "non-numeric"),
    (" time ie\n 0.0 nan\n", "NaN"),
    (" time ie\n 0.0 inf\n", "NaN or infinite"),
    (" time ie\n 0.0 1.0\n\n 1.0 2.0\n", "blank line"),
    (" time ie vint ie\n 0 1 2 3\n", "appears twice"),
])
def test_garbled_input_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read(_write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="no column 'vint'"):
        read(_write(tmp_path, GOOD), ["time", "ie", "vint"])
