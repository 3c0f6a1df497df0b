from pathlib import Path

import numpy as np
import pytest

from bagrbl.waves import VoidFigure, Waves

CASES = Path(__file__).parent / "cases"


def test_reads_header_and_columns():
    waves = Waves.read(CASES / "waves_ramp.txt")
    assert waves.end == pytest.approx(3e-9)
    assert waves.at("q0", 2.5e-9) == pytest.approx(0.6)
    assert "CLK" in waves


def test_rising_and_falling_crossings():
    waves = Waves.read(CASES / "waves_ramp.txt")
    assert waves.crossing("clk", 0.6, 0.0) == pytest.approx(1.5e-9)
    assert waves.crossing("clk", 0.6, 0.0, rising=False) is None
    assert waves.crossing("q0", 0.3, 0.0, rising=False) == pytest.approx(2.75e-9)


def test_garbled_line_fails():
    with pytest.raises(VoidFigure):
        Waves.read(CASES / "waves_garbled.txt")


def test_short_row_fails():
    with pytest.raises(VoidFigure):
        Waves.read(CASES / "waves_short_row.txt")


def test_missing_file_fails():
    with pytest.raises(OSError):
        Waves.read(CASES / "no_such_file.txt")


def test_unknown_vector_and_time_outside_fail():
    waves = Waves(["time", "a"], np.array([[0.0, 0.0], [1.0, 1.0]]))
    with pytest.raises(VoidFigure):
        waves["b"]
    with pytest.raises(VoidFigure):
        waves.at("a", 2.0)


def test_until_cuts_the_table():
    waves = Waves(["time", "a"], np.array([[0.0, 0.0], [1.0, 1.0], [2.0, 2.0]]))
    assert waves.until(1.0).end == 1.0
