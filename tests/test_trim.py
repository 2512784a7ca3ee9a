# ----------------------------------------------------------------------------
# test_trim.py   trim code search and step figures
# ----------------------------------------------------------------------------

# The tables under cases are written by cases/make_cases.py.

from pathlib import Path

import numpy as np
import pytest

from cinchbias import trim
from cinchbias.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def sweep():
    return trim.read(CASES / "trim" / "sweep.dat", range(64))


def test_alters_bits():
    lines = trim.alters(37, 1.2).splitlines()
    assert lines == ["alter vt0 dc = 1.2", "alter vt1 dc = 0", "alter vt2 dc = 1.2",
                     "alter vt3 dc = 0", "alter vt4 dc = 0", "alter vt5 dc = 1.2"]


def test_header_moved_to_27():
    text = trim.header_at(CASES / "trim" / "header.spice", 27)
    assert ".temp 27\n" in text
    assert "-40\n" not in text
    assert ".lib cornerMOSlv.lib mos_ss" in text


def test_header_without_temperature_fails():
    with pytest.raises(MeasureError, match="one .temp line"):
        trim.header_at(CASES / "broken" / "header.spice", 27)


def test_read_skips_scales():
    currents = sweep()
    assert currents.shape == (64, 8)
    assert currents[32] == pytest.approx([90e-6] * 8)


def test_read_short_table_fails():
    with pytest.raises(MeasureError, match="63 rows"):
        trim.read(CASES / "broken" / "trim.dat", range(64))


def test_closest_code():
    # The mean of the eight is 0.9949 of nominal at code 47 and 1.0013 at 48
    currents = sweep()
    code = trim.closest_code(currents, 90e-6 / 0.9)
    assert code == 48


def test_steps_against_code_32():
    steps = trim.steps_pct(sweep())
    assert steps[:, 0] == pytest.approx(np.full(63, 0.70))
    assert steps[:, 4] == pytest.approx(np.full(63, 0.72))
    assert steps[46, 7] == pytest.approx(0.72 - 0.42)
    assert steps.max() == pytest.approx(0.72)
    assert steps.min() == pytest.approx(0.30)


def test_error_worst_output():
    currents = sweep()[32]
    assert trim.error_pct(currents, 100e-6) == pytest.approx(10.0)
