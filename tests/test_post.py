import numpy as np
import pytest

import post
from bagrbl import programs
from bagrbl.waves import VoidFigure, Waves

VDD = 1.2
STEP = 0.01e-9


def square(time, period, start):
    phase = (time - start) % period
    return np.where((time >= start) & (phase < period / 2), VDD, 0.0)


DIV_DELAY_NS = 0.2


def osc_waves(periods_ns, start_delay_ns=0.0, program=programs.osc_codes, halving_at_code0=2):
    """The loop at each window's period, and the divider toggling 0.2 ns after every second wordline rise
    from the first rise after start_delay_ns (after every halving_at_code0-th rise at code 0)."""
    schedule = program()
    time = np.arange(0.0, schedule.end_ns * 1e-9 + STEP / 2, STEP)
    tm = np.where(time >= schedule.tm_ns * 1e-9, VDD, 0.0)
    rwl = np.zeros_like(time)
    rises = []
    for (code, begin, end), period in zip(schedule.windows, periods_ns):
        inside = (time >= begin * 1e-9) & (time < end * 1e-9)
        rwl = np.where(inside, square(time, period * 1e-9, begin * 1e-9), rwl)
        rises += [(begin + k * period, code) for k in range(int((end - begin) / period) + 1)
                  if begin + k * period < end]
    div = np.zeros_like(time)
    level, count = 0.0, 0
    for rise, code in rises:
        if rise < schedule.tm_ns + start_delay_ns:
            continue
        count += 1
        if count == 1 or (count - 1) % (halving_at_code0 if code == 0 else 2) == 0:
            level = VDD - level
            div = np.where(time >= (rise + DIV_DELAY_NS) * 1e-9, level, div)
    names = ["time", "clk", "tm", "div", "rwl"]
    return Waves(names, np.column_stack([time, np.zeros_like(time), tm, div, rwl]))


def test_osc_sign_off_bench_starts_at_code_3_and_ends_at_code_0():
    figures = post.osc(osc_waves([2.4, 2.0], program=programs.osc), VDD)
    assert figures["start_ns"] == pytest.approx(DIV_DELAY_NS + 4 * 2.4, abs=0.1)
    assert figures["period_ns_code3"] == pytest.approx(2.4, rel=0.01)
    assert figures["period_ns_code0"] == pytest.approx(2.0, rel=0.01)
    assert figures["div_mhz_code0"] == pytest.approx(125.0, rel=0.02)
    assert figures["code_order_errors"] == 0
    assert figures["divide_errors"] == 0
    assert "period_ns_code1" not in figures


def test_osc_counts_a_divider_that_halves_only_once_at_code_0():
    figures = post.osc(osc_waves([2.4, 2.0], program=programs.osc, halving_at_code0=1), VDD)
    assert figures["divide_errors"] >= 3
    assert figures["start_ns"] == pytest.approx(DIV_DELAY_NS + 4 * 2.4, abs=0.1)


def test_osc_voids_a_divider_that_stops_at_code_0():
    with pytest.raises(VoidFigure):
        post.osc(osc_waves([2.4, 2.0], program=programs.osc, halving_at_code0=1000), VDD)


def test_osc_sign_off_bench_counts_code_0_slower_than_code_3():
    figures = post.osc(osc_waves([2.0, 2.4], program=programs.osc), VDD)
    assert figures["code_order_errors"] == 1
    assert figures["start_ns"] == pytest.approx(DIV_DELAY_NS + 4 * 2.0, abs=0.1)


def test_osc_sign_off_bench_voids_the_four_code_run():
    with pytest.raises(VoidFigure):
        post.osc(osc_waves([2.3, 2.2, 2.1, 2.0]), VDD)


def test_osc_voids_a_loop_that_never_starts():
    with pytest.raises(VoidFigure):
        post.osc(osc_waves([2.4, 2.0], start_delay_ns=40.0, program=programs.osc), VDD)


def test_osc_known_answer():
    figures = post.osc_codes(osc_waves([2.3, 2.2, 2.1, 2.0]), VDD)
    assert figures["period_ns_code3"] == pytest.approx(2.3, rel=0.01)
    assert figures["period_ns_code1"] == pytest.approx(2.1, rel=0.01)
    assert figures["period_ns_code0"] == pytest.approx(2.0, rel=0.01)
    assert figures["div_mhz_code0"] == pytest.approx(125.0, rel=0.02)
    assert figures["start_ns"] == pytest.approx(DIV_DELAY_NS + 4 * 2.3, abs=0.1)
    assert figures["code_order_errors"] == 0


def test_osc_counts_a_code_out_of_order():
    figures = post.osc_codes(osc_waves([2.3, 2.1, 2.2, 2.0]), VDD)
    assert figures["code_order_errors"] == 1
    figures = post.osc_codes(osc_waves([2.0, 2.1, 2.2, 2.3]), VDD)
    assert figures["code_order_errors"] == 3


def test_osc_voids_a_run_of_the_wrong_length():
    waves = osc_waves([2.3, 2.2, 2.1, 2.0])
    cut = waves.until(waves.end - 5e-9)
    with pytest.raises(VoidFigure):
        post.osc_codes(cut, VDD)
