import numpy as np
import pytest

from bagrbl import measures
from bagrbl.stim import Program
from bagrbl.waves import VoidFigure, Waves

VDD = 1.2
STEP = 0.01e-9


def grid(end):
    return np.arange(0.0, end + STEP / 2, STEP)


def ramp(time, edges, start=0.0, slew=0.05e-9):
    """Levels that move to each (time, level) of edges with a linear edge."""
    signal = np.full_like(time, start)
    level = start
    for when, target in edges:
        after = time >= when
        fraction = np.clip((time - when) / slew, 0.0, 1.0)
        signal = np.where(after, level + (target - level) * fraction, signal)
        level = target
    return signal


def q_waves(schedule, delay_ns=1.0, flip=None, vddp=0.0, end_ns=None):
    """Q moving to each read's data delay_ns after its clock edge; flip=(read index, bit) corrupts one bit."""
    end = (schedule.end_ns if end_ns is None else end_ns) * 1e-9
    time = grid(end)
    clock = sorted([(r.clk_ns * 1e-9, VDD) for r in schedule.reads + schedule.writes]
                   + [((r.clk_ns + 2.5) * 1e-9, 0.0) for r in schedule.reads + schedule.writes])
    columns = {"clk": ramp(time, clock),
               "vddp": np.full_like(time, vddp)}
    for bit in range(16):
        edges = []
        for index, access in enumerate(schedule.reads):
            value = (access.expected >> bit) & 1
            if flip == (index, bit):
                value ^= 1
            edges.append(((access.clk_ns + delay_ns) * 1e-9, VDD * value))
        for rise, _ in schedule.sleeps:
            edges.append((rise * 1e-9, 0.0))
        edges.sort()
        columns[f"q{bit}"] = ramp(time, edges)
    names = ["time"] + list(columns)
    return Waves(names, np.column_stack([time] + list(columns.values())))


def small_program():
    program = Program(5.0)
    program.wake(5.0)
    program.write(1, 0x00FF)
    program.write(2, 0xF0F0)
    program.read(1)
    program.read(2)
    edge = program.write(3, 0x1234)
    program.sleep(0.3, 20.0, edge)
    program.wait(5.0)
    program.read(3)
    return program.finish()


def test_function_clean_run_has_no_error():
    schedule = small_program()
    assert measures.function_errors(q_waves(schedule), schedule, VDD) == 0


def test_function_counts_one_wrong_bit():
    schedule = small_program()
    assert measures.function_errors(q_waves(schedule, flip=(1, 5)), schedule, VDD) >= 1


def test_function_counts_late_data_as_errors():
    schedule = small_program()
    late = q_waves(schedule, delay_ns=4.9)
    assert measures.function_errors(late, schedule, VDD) > 0


def test_function_voids_when_vddp_is_up_at_release():
    schedule = small_program()
    with pytest.raises(VoidFigure):
        measures.function_errors(q_waves(schedule, vddp=0.5), schedule, VDD)


def test_function_voids_on_a_short_run():
    schedule = small_program()
    with pytest.raises(VoidFigure):
        measures.function_errors(q_waves(schedule, end_ns=schedule.end_ns - 10), schedule, VDD)


def toggle_program():
    program = Program(5.0)
    program.wake(5.0)
    program.write(3, 0x0000)
    program.write(12, 0xFFFF)
    for address in (12, 3, 12, 3):
        program.read(address)
    return program.finish()


def test_access_time_known_answer():
    schedule = toggle_program()
    assert measures.access_time(q_waves(schedule, delay_ns=1.6), schedule, VDD) == pytest.approx(1.6, abs=0.06)
    assert measures.access_time(q_waves(schedule, delay_ns=0.8), schedule, VDD) == pytest.approx(0.8, abs=0.06)


def test_access_time_voids_when_a_bit_does_not_switch():
    schedule = toggle_program()
    with pytest.raises(VoidFigure):
        measures.access_time(q_waves(schedule, flip=(2, 7)), schedule, VDD)


def split_waves(schedule, splits, se_delay_ns=1.0):
    time = grid(schedule.end_ns * 1e-9)
    pulses = sorted([((r.clk_ns + se_delay_ns) * 1e-9, VDD) for r in schedule.reads]
                    + [((r.clk_ns + se_delay_ns + 0.5) * 1e-9, 0.0) for r in schedule.reads])
    columns = {"se": ramp(time, pulses)}
    for column, split in enumerate(splits):
        high = np.full_like(time, VDD)
        low = np.full_like(time, VDD)
        for access in schedule.reads:
            begin = access.clk_ns * 1e-9
            falling = np.clip((time - begin) / (se_delay_ns * 1e-9), 0.0, 1.0) * split
            inside = (time >= begin) & (time < begin + 4e-9)
            if (access.expected >> column) & 1:
                low = np.where(inside, VDD - falling, low)
            else:
                high = np.where(inside, VDD - falling, high)
        columns[f"bl{column}"] = high
        columns[f"blb{column}"] = low
    names = ["time"] + list(columns)
    return Waves(names, np.column_stack([time] + list(columns.values())))


def split_program():
    program = Program(5.0)
    program.wake(5.0)
    program.write(6, 0x5555)
    program.write(9, 0xAAAA)
    program.read(6)
    program.read(9)
    return program.finish()


def test_split_picks_the_smallest_column_in_either_order():
    schedule = split_program()
    rising = [0.1 + 0.01 * column for column in range(16)]
    assert measures.bitline_split(split_waves(schedule, rising), schedule, VDD) == pytest.approx(100, abs=2)
    assert measures.bitline_split(split_waves(schedule, rising[::-1]), schedule, VDD) == pytest.approx(100, abs=2)


def test_split_of_the_wrong_side_is_negative():
    schedule = split_program()
    splits = [0.2] * 16
    waves = split_waves(schedule, splits)
    swapped = Waves(waves.names[:1] + [n.replace("blb", "tmp").replace("bl", "blb").replace("tmp", "bl")
                                        for n in waves.names[1:]], waves.table)
    assert measures.bitline_split(swapped, schedule, VDD) == pytest.approx(-200, abs=3)


def test_wake_time_known_answer():
    time = grid(40e-9)
    pd = ramp(time, [(2e-9, VDD), (10e-9, 0.0)])
    word = 0x00F0
    columns = {"pd": pd, "vddp": np.zeros_like(time)}
    for bit in range(16):
        columns[f"q{bit}"] = ramp(time, [(22e-9, VDD * ((word >> bit) & 1))])
    waves = Waves(["time"] + list(columns), np.column_stack([time] + list(columns.values())))
    assert measures.wake_time(waves, 10.0, word, VDD, 40.0) == pytest.approx(12.0, abs=0.1)
    with pytest.raises(VoidFigure):
        measures.wake_time(waves, 10.0, word ^ 0x0100, VDD, 40.0)


def test_settled_current_known_answer_and_unsettled():
    time = grid(10e-9)
    flat = np.full_like(time, 5e-7)
    decaying = 5e-7 + 1e-6 * np.exp(-time / 3e-9)
    waves = Waves(["time", "flat", "decaying"], np.column_stack([time, flat, decaying]))
    assert measures.settled_current(waves, "flat", 2e-9) == pytest.approx(5e-7)
    with pytest.raises(VoidFigure):
        measures.settled_current(waves, "decaying", 2e-9)


def test_energy_known_answer():
    time = grid(10e-9)
    waves = Waves(["time", "i"], np.column_stack([time, np.full_like(time, 1e-3)]))
    assert measures.energy(waves, [("i", 1.2)], 2e-9, 7e-9) == pytest.approx(1.2e-3 * 5e-9)


READ_EDGES_NS = (18.5, 23.5, 28.5, 33.5)
IDLE_A = 0.3e-6


def access_current(end_ns, read_ns=4.0, last_read_ns=None, wake_until_ns=0.0):
    """1 mA from each read edge for read_ns (the last for last_read_ns), 0.3 uA otherwise, and 1 mA of
    wake current until wake_until_ns."""
    time = grid(end_ns * 1e-9)
    current = np.full_like(time, IDLE_A)
    for edge in READ_EDGES_NS:
        length = last_read_ns if edge == READ_EDGES_NS[-1] and last_read_ns is not None else read_ns
        current[(time >= edge * 1e-9) & (time < (edge + length) * 1e-9)] = 1e-3
    current[time < wake_until_ns * 1e-9] = 1e-3
    return Waves(["time", "ivdd", "ivdda"], np.column_stack([time, current, np.full_like(time, IDLE_A)]))


def test_energy_to_end_counts_the_last_read_whole():
    waves = access_current(51.0)
    start = 16e-9
    total = measures.energy_to_end(waves, [("ivdd", VDD), ("ivdda", VDD)], start)
    expected = 4 * 1e-3 * VDD * 4e-9 + 2 * IDLE_A * VDD * (51e-9 - start)
    assert total == pytest.approx(expected, rel=1e-3)
    # half a cycle after the last edge holds only 2.5 of the last read's 4 ns
    assert measures.energy(waves, [("ivdd", VDD), ("ivdda", VDD)], start, 36e-9) < 0.93 * expected


def test_energy_to_end_scales_with_the_supply():
    waves = access_current(51.0)
    low = measures.energy_to_end(waves, [("ivdd", 0.6), ("ivdda", 0.6)], 16e-9)
    high = measures.energy_to_end(waves, [("ivdd", VDD), ("ivdda", VDD)], 16e-9)
    assert high == pytest.approx(2 * low, rel=1e-6)


def test_energy_to_end_voids_a_read_still_running_at_the_end():
    waves = access_current(51.0, last_read_ns=16.5)
    with pytest.raises(VoidFigure):
        measures.energy_to_end(waves, [("ivdd", VDD), ("ivdda", VDD)], 16e-9)


def test_energy_to_end_voids_a_wake_still_drawing_at_the_start():
    waves = access_current(51.0, wake_until_ns=16.5)
    with pytest.raises(VoidFigure):
        measures.energy_to_end(waves, [("ivdd", VDD), ("ivdda", VDD)], 16e-9)


def test_energy_to_end_voids_a_reversed_supply_current():
    waves = access_current(51.0)
    flipped = Waves(waves.names, np.column_stack([waves.time, -waves["ivdd"], -waves["ivdda"]]))
    with pytest.raises(VoidFigure):
        measures.energy_to_end(flipped, [("ivdd", VDD), ("ivdda", VDD)], 16e-9)


def test_energy_to_end_voids_a_missing_supply_or_a_short_run():
    waves = access_current(51.0)
    with pytest.raises(VoidFigure):
        measures.energy_to_end(waves, [("ivdd", VDD), ("ivddp", VDD)], 16e-9)
    with pytest.raises(VoidFigure):
        measures.energy_to_end(access_current(18.0), [("ivdd", VDD), ("ivdda", VDD)], 16e-9)


def test_periods_known_answer():
    time = grid(50e-9)
    square = np.where((time % 4e-9) < 2e-9, VDD, 0.0)
    waves = Waves(["time", "div"], np.column_stack([time, square]))
    edges, period = measures.periods(waves, "div", VDD / 2, 1e-9, 49e-9)
    assert period == pytest.approx(4e-9, rel=0.01)
    with pytest.raises(VoidFigure):
        measures.periods(waves, "div", VDD / 2, 1e-9, 6e-9)


def test_access_time_takes_the_slowest_bit_in_either_order():
    schedule = toggle_program()
    for slow_bit in (0, 15):
        waves = q_waves(schedule, delay_ns=1.0)
        time = waves.time
        edges = []
        for access in schedule.reads:
            edges.append(((access.clk_ns + 1.7) * 1e-9, VDD * ((access.expected >> slow_bit) & 1)))
        column = waves.names.index(f"q{slow_bit}")
        table = waves.table.copy()
        table[:, column] = ramp(time, edges)
        slowed = Waves(waves.names, table)
        assert measures.access_time(slowed, schedule, VDD) == pytest.approx(1.7, abs=0.06)


def cell_table(words, flip=None):
    names = ["time"] + [f"c{column}_{row}" for column in range(16) for row in range(16)]
    row_values = []
    for column in range(16):
        for row in range(16):
            one = (words.get(row, 0) >> column) & 1
            if flip == (column, row):
                one ^= 1
            row_values.append(VDD * one)
    table = np.array([[0.0] + row_values, [1e-6] + row_values])
    return Waves(names, table)


def test_retention_known_answer_and_one_lost_cell():
    words = {row: (0x5555 if row % 2 == 0 else 0xAAAA) for row in range(16)}
    assert measures.retention_errors(cell_table(words), words, VDD) == 0
    assert measures.retention_errors(cell_table(words, flip=(3, 7)), words, VDD) == 1
    with pytest.raises(VoidFigure):
        measures.retention_errors(cell_table(words), {}, VDD)


def test_lowest_bitline_known_answer_in_either_order():
    schedule = split_program()
    dips = [0.3 + 0.02 * column for column in range(16)]
    for order in (dips, dips[::-1]):
        waves = split_waves(schedule, order)
        lowest = measures.lowest_bitline(waves, schedule)
        assert lowest == pytest.approx(VDD - max(order), abs=0.02)


def test_lowest_bitline_voids_without_reads_or_samples():
    schedule = split_program()
    waves = split_waves(schedule, [0.2] * 16)
    with pytest.raises(VoidFigure):
        measures.lowest_bitline(waves, Program(5.0).finish())
    late = Program(5.0)
    late.wait(500.0)
    late.preset(6, 0x5555)
    late.read(6)
    with pytest.raises(VoidFigure):
        measures.lowest_bitline(waves, late.finish())


def test_peak_current_known_answer_in_either_order():
    time = grid(20e-9)
    pulse = 1e-3 * np.exp(-((time - 5e-9) / 0.5e-9) ** 2) + 3e-3 * np.exp(-((time - 12e-9) / 0.5e-9) ** 2)
    waves = Waves(["time", "ivdd", "reversed"], np.column_stack([time, pulse, pulse[::-1]]))
    assert measures.peak_current(waves, "ivdd", 0, 20e-9) == pytest.approx(3e-3, rel=0.01)
    assert measures.peak_current(waves, "reversed", 0, 20e-9) == pytest.approx(3e-3, rel=0.01)
    assert measures.peak_current(waves, "ivdd", 0, 8e-9) == pytest.approx(1e-3, rel=0.01)
    with pytest.raises(VoidFigure):
        measures.peak_current(waves, "ivdd", 30e-9, 40e-9)
