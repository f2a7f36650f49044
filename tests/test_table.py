from pathlib import Path

import numpy as np
import pytest

from espgmc import measure

CASES = Path(__file__).parent / "cases"


def test_complex_table_of_rc_lowpass():
    table = measure.read_table(CASES / "rc_ac.txt", 6)
    freq, (out, source) = measure.complex_vectors(table)

    assert table.shape == (7, 6)
    assert np.allclose(source, 1.0)
    expected = 1 / (1 + 2j * np.pi * freq * 1e3 * 1e-12)
    assert np.allclose(out, expected, rtol=1e-6)


def test_real_table_of_rc_step():
    time, (out, current) = measure.real_vectors(measure.read_table(CASES / "rc_tran.txt", 4))

    source = np.clip((time - 1e-9) / 1e-9, 0.0, 1.0)
    assert np.allclose(current, -(source - out) / 1e3, rtol=1e-5)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "not found"),
    ("empty.txt", "no data"),
    ("blank.txt", "no data"),
    ("nan.txt", "line 3"),
    ("wrong_columns.txt", "line 4: 5 columns"),
    ("garbled.txt", "not numeric"),
])
def test_bad_files_raise(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_table(CASES / name, 6)


def test_column_count_is_checked():
    with pytest.raises(ValueError, match="expected 4"):
        measure.read_table(CASES / "rc_ac.txt", 4)


def test_scale_columns_must_agree():
    table = measure.read_table(CASES / "scale_mismatch.txt", 6)
    with pytest.raises(ValueError, match="scale column"):
        measure.complex_vectors(table)


def test_complex_split_rejects_real_layout():
    with pytest.raises(ValueError, match="3-column"):
        measure.complex_vectors(np.ones((3, 4)))
