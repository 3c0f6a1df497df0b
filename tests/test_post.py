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


def osc_waves(periods_ns, start_delay_ns=0.0, program=programs.osc_codes, halving_at_code0=2,
              window_ns=(12.5, 32.5), count_error=0, counting_at_end=False, stuck=None):
    """The loop at each window's period (the last one's until the end), and the divider toggling 0.2 ns
    after every second wordline rise from the first rise after start_delay_ns (after every
    halving_at_code0-th rise at code 0). The counter's window is open over window_ns after TM, and Q
    ends on its divided edges plus count_error, or stays at stuck throughout."""
    schedule = program()
    time = np.arange(0.0, schedule.end_ns * 1e-9 + STEP / 2, STEP)
    tm = np.where(time >= schedule.tm_ns * 1e-9, VDD, 0.0)
    rwl = np.zeros_like(time)
    rises = []
    windows = list(schedule.windows)
    code, begin, _ = windows[-1]
    windows[-1] = (code, begin, schedule.end_ns)
    for (code, begin, end), period in zip(windows, periods_ns):
        inside = (time >= begin * 1e-9) & (time < end * 1e-9)
        rwl = np.where(inside, square(time, period * 1e-9, begin * 1e-9), rwl)
        rises += [(begin + k * period, code) for k in range(int((end - begin) / period) + 1)
                  if begin + k * period < end]
    div = np.zeros_like(time)
    level, count = 0.0, 0
    div_rises = []
    for rise, code in rises:
        if rise < schedule.tm_ns + start_delay_ns:
            continue
        count += 1
        if count == 1 or (count - 1) % (halving_at_code0 if code == 0 else 2) == 0:
            level = VDD - level
            div = np.where(time >= (rise + DIV_DELAY_NS) * 1e-9, level, div)
            if level > 0:
                div_rises.append(rise + DIV_DELAY_NS)
    opened, closed = (schedule.tm_ns + window_ns[0], schedule.tm_ns + window_ns[1])
    window = (time >= opened * 1e-9) & (time < closed * 1e-9)
    counted = sum(1 for rise in div_rises if opened < rise < closed) + count_error
    counting = np.where(window, VDD, 0.0) if not counting_at_end else np.where(time >= opened * 1e-9, VDD, 0.0)
    settled = time >= (closed + 1.0) * 1e-9
    columns = [time, np.zeros_like(time), tm, div, rwl, div, np.where(window, VDD, 0.0), counting]
    names = ["time", "clk", "tm", "div", "rwl", "cnt_div", "cnt_open", "cnt_counting"]
    for bit in range(16):
        if stuck is None:
            columns.append(np.where(settled, VDD * ((counted >> bit) & 1), 0.0))
        else:
            columns.append(np.full_like(time, VDD * ((stuck >> bit) & 1)))
        names.append(f"q{bit}")
    return Waves(names, np.column_stack(columns))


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


def test_osc_counter_known_answer():
    figures = post.osc(osc_waves([2.4, 2.0], program=programs.osc, window_ns=(12.5, 32.5)), VDD)
    # divided rises 0.2 ns after TM, then 9.6 ns apart at code 3 and 8 ns apart at code 0 (from 27.2 ns)
    assert figures["count_edges"] == 2
    assert figures["count"] == 2
    figures = post.osc(osc_waves([2.4, 2.0], program=programs.osc, window_ns=(5.0, 60.0)), VDD)
    assert figures["count_edges"] == 7
    assert figures["count"] == 7


def test_osc_counter_within_one_passes_and_two_off_voids():
    figures = post.osc(osc_waves([2.4, 2.0], program=programs.osc, window_ns=(5.0, 60.0), count_error=1), VDD)
    assert figures["count"] == 8
    for error in (2, -2):
        with pytest.raises(VoidFigure):
            post.osc(osc_waves([2.4, 2.0], program=programs.osc, window_ns=(5.0, 60.0), count_error=error), VDD)


def test_osc_counter_voids_a_q_that_never_counts():
    # one divided edge in the window would pass within one against a Q held at 0
    waves = osc_waves([2.4, 2.0], program=programs.osc, window_ns=(12.5, 22.0), stuck=0)
    with pytest.raises(VoidFigure, match="counted nothing"):
        post.osc(waves, VDD)


def test_osc_counter_voids_a_q_that_is_not_cleared():
    waves = osc_waves([2.4, 2.0], program=programs.osc, window_ns=(12.5, 32.5), stuck=2)
    with pytest.raises(VoidFigure, match="not 0"):
        post.osc(waves, VDD)


def test_osc_counter_voids_a_count_still_running():
    with pytest.raises(VoidFigure):
        post.osc(osc_waves([2.4, 2.0], program=programs.osc, counting_at_end=True), VDD)


def test_osc_counter_voids_a_window_that_never_closes():
    schedule = programs.osc()
    with pytest.raises(VoidFigure):
        post.osc(osc_waves([2.4, 2.0], program=programs.osc, window_ns=(12.5, schedule.end_ns + 5)), VDD)


def test_osc_counter_margin_known_answer():
    figures = post.osc(osc_waves([2.4, 2.0], program=programs.osc), VDD)
    clock_mhz = post.counter_clock_mhz()
    assert figures["counter_margin_pct"] == pytest.approx(100 * clock_mhz / (1.2 * 125.0) - 100, rel=0.02)
    # 400 MHz against 1.2 times 125 MHz
    assert post.measures.counter_margin_pct(400.0, 125.0) == pytest.approx(166.67, abs=0.01)
    assert post.measures.counter_margin_pct(125.0, 400.0) == pytest.approx(-73.96, abs=0.01)


def test_counter_clock_file(tmp_path):
    path = tmp_path / "clocks.tcl"
    path.write_text("set clk_period_ns 5.0\nset div_clk_period_ns 2.5\n")
    assert post.counter_clock_mhz(path) == pytest.approx(400.0)
    for text in ("set clk_period_ns 5.0\n", "set div_clk_period_ns 2.5\nset div_clk_period_ns 3\n",
                 "set div_clk_period_ns fast\n", "set div_clk_period_ns 0\n"):
        path.write_text(text)
        with pytest.raises(VoidFigure):
            post.counter_clock_mhz(path)
    with pytest.raises(VoidFigure):
        post.counter_clock_mhz(tmp_path / "missing.tcl")


def energy_waves(read_ns=4.0, flip_bit=None):
    """The energy bench's reads, each drawing 1 mA at the supply for read_ns from its edge, with Q taking
    each read's word 1 ns after its edge."""
    schedule = programs.energy()
    time = np.arange(0.0, (schedule.end_ns + 1.0) * 1e-9 + STEP / 2, STEP)
    current = np.full_like(time, 0.3e-6)
    q = np.zeros((16, len(time)))
    for access in schedule.reads:
        edge = access.clk_ns * 1e-9
        current[(time >= edge) & (time < edge + read_ns * 1e-9)] = 1e-3
        word = access.expected ^ (1 << flip_bit if flip_bit is not None else 0)
        for bit in range(16):
            q[bit] = np.where(time >= edge + 1e-9, VDD * ((word >> bit) & 1), q[bit])
    names = ["time", "clk", "ivdd", "ivdda"] + [f"q{bit}" for bit in range(16)]
    columns = [time, np.zeros_like(time), current, np.full_like(time, 0.3e-6)] + list(q)
    return Waves(names, np.column_stack(columns))


def test_energy_bench_counts_each_read_whole():
    schedule = programs.energy()
    start = schedule.reads[0].clk_ns - schedule.period_ns / 2
    idle = 2 * 0.3e-6 * VDD * (schedule.end_ns + 1.0 - start) * 1e-9
    expected_pj = (4 * 1e-3 * VDD * 4e-9 + idle) / 4 * 1e12
    assert post.energy(energy_waves(), VDD)["read_pj"] == pytest.approx(expected_pj, rel=1e-3)
    assert post.energy(energy_waves(read_ns=2.0), VDD)["read_pj"] == pytest.approx(expected_pj / 2, rel=0.01)


def test_energy_bench_voids_wrong_data():
    with pytest.raises(VoidFigure):
        post.energy(energy_waves(flip_bit=7), VDD)
