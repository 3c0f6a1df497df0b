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


def osc_waves(periods_ns, start_delay_ns=3.0, program=programs.osc_codes):
    schedule = program()
    time = np.arange(0.0, schedule.end_ns * 1e-9 + STEP / 2, STEP)
    tm = np.where(time >= schedule.tm_ns * 1e-9, VDD, 0.0)
    rwl = np.zeros_like(time)
    div = np.zeros_like(time)
    for (code, begin, end), period in zip(schedule.windows, periods_ns):
        inside = (time >= begin * 1e-9) & (time < end * 1e-9)
        rwl = np.where(inside, square(time, period * 1e-9, begin * 1e-9), rwl)
    first = schedule.windows[0]
    div_start = (schedule.tm_ns + start_delay_ns) * 1e-9
    inside = (time >= div_start) & (time < first[2] * 1e-9)
    div = np.where(inside, square(time, 4 * periods_ns[0] * 1e-9, div_start), div)
    names = ["time", "clk", "tm", "div", "rwl"]
    return Waves(names, np.column_stack([time, np.zeros_like(time), tm, div, rwl]))


def test_osc_sign_off_bench_starts_at_code_3_and_ends_at_code_0():
    figures = post.osc(osc_waves([2.4, 2.0], program=programs.osc), VDD)
    assert figures["start_ns"] == pytest.approx(3.0 + 4 * 2.4, abs=0.1)
    assert figures["period_ns_code3"] == pytest.approx(2.4, rel=0.01)
    assert figures["period_ns_code0"] == pytest.approx(2.0, rel=0.01)
    assert figures["div_mhz_code0"] == pytest.approx(125.0, rel=0.02)
    assert figures["code_order_errors"] == 0
    assert "period_ns_code1" not in figures


def test_osc_sign_off_bench_counts_code_0_slower_than_code_3():
    figures = post.osc(osc_waves([2.0, 2.4], program=programs.osc), VDD)
    assert figures["code_order_errors"] == 1
    assert figures["start_ns"] == pytest.approx(3.0 + 4 * 2.0, abs=0.1)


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
    assert figures["start_ns"] == pytest.approx(3.0 + 4 * 2.3, abs=0.1)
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
