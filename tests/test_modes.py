import numpy as np
import pytest

from bagrbl import measures, programs
from bagrbl.waves import VoidFigure, Waves

VDD = 1.2
STEP = 0.01e-9


def pulse_train(time, spans):
    signal = np.zeros_like(time)
    for rise, fall in spans:
        signal = np.where((time >= rise * 1e-9) & (time < fall * 1e-9), VDD, signal)
    return signal


def trim_step(schedule):
    return schedule.levels()["TRIM0"][-1][0]


def modes_waves(schedule, split=0.5, after_split=None, q_after_tm=0, drop_write=False,
                extra_busy=(), clock_width=1.0, end_ns=None, trim_split=None, q_at_step=None):
    """A clean run of the modes schedule, with one fault at a time switched in."""
    end = schedule.end_ns if end_ns is None else end_ns
    time = np.arange(0.0, end * 1e-9 + STEP / 2, STEP)
    accesses = schedule.reads + schedule.unstrobed + ([] if drop_write else schedule.writes)
    busy = [(a.clk_ns + 0.7, a.clk_ns + 1.7) for a in accesses] + [span for span, _ in extra_busy]
    clocks = [(a.clk_ns, a.clk_ns + clock_width) for a in accesses] + [clock for _, clock in extra_busy]
    modes = [(rise + 0.3, fall + 0.3) for rise, fall in schedule.test_modes]
    fires = {a.clk_ns: a for a in schedule.reads}
    columns = {
        "busy": pulse_train(time, busy),
        "clki": pulse_train(time, clocks),
        "tmode": pulse_train(time, modes),
        "se": pulse_train(time, [(edge + 1.2, edge + 1.7) for edge in fires]),
    }
    for column in range(16):
        high = np.full_like(time, VDD)
        low = np.full_like(time, VDD)
        for edge, access in fires.items():
            amount = split
            if after_split is not None and access in schedule.after_tm:
                amount = after_split
            if trim_split is not None and access in schedule.after_trim:
                amount = trim_split
            inside = (time >= (edge + 0.5) * 1e-9) & (time < (edge + 2.0) * 1e-9)
            if (access.expected >> column) & 1:
                low = np.where(inside, VDD - amount, low)
            else:
                high = np.where(inside, VDD - amount, high)
        columns[f"bl{column}"] = high
        columns[f"blb{column}"] = low

    # q: each read's word 1.5 ns after its edge, 0 in test mode and asleep
    write = schedule.writes[0]
    events = [(a.clk_ns + 1.5, schedule.preset[a.address] if drop_write and a.address == write.address
               and a.clk_ns > write.clk_ns else a.expected) for a in schedule.reads]
    events += [(a.clk_ns + 1.5, a.expected) for a in schedule.unstrobed]
    for rise, fall in schedule.test_modes:
        events.append((rise + 0.3, 0))
        events.append((fall + 0.3, q_after_tm))
    for rise, fall in schedule.sleeps:
        events.append((rise, 0))
    if q_at_step is not None:
        events.append((trim_step(schedule) + 0.8, q_at_step))
    events.sort()
    for bit in range(16):
        level = np.zeros_like(time)
        for when, word in events:
            level = np.where(time >= when * 1e-9, VDD * ((word >> bit) & 1), level)
        columns[f"q{bit}"] = level
    names = ["time"] + list(columns)
    return Waves(names, np.column_stack([time] + list(columns.values())))


@pytest.fixture(scope="module")
def schedule():
    return programs.modes()


def test_modes_clean_run_has_no_error(schedule):
    assert measures.modes_errors(modes_waves(schedule), schedule, VDD) == 0


def test_modes_counts_q_noise_after_test_mode(schedule):
    # q shows 0xffff from each test-mode exit: the cleared check and the ignored early edge
    waves = modes_waves(schedule, q_after_tm=0xFFFF)
    assert measures.modes_errors(waves, schedule, VDD) == 32


def test_modes_counts_a_dropped_write(schedule):
    assert measures.modes_errors(modes_waves(schedule, drop_write=True), schedule, VDD) == 8


def test_modes_counts_an_access_in_test_mode(schedule):
    rise, fall = schedule.test_modes[1]
    edge = schedule.ignored[0].clk_ns
    waves = modes_waves(schedule, extra_busy=[((edge + 0.6, edge + 1.6), (edge, edge + 1.0))])
    assert measures.modes_errors(waves, schedule, VDD) == 1


def test_modes_counts_a_runt_clock(schedule):
    edge = schedule.ignored[0].clk_ns
    waves = modes_waves(schedule, extra_busy=[((edge + 0.6, edge + 1.6), (edge, edge + 0.2))])
    assert measures.modes_errors(waves, schedule, VDD) == 1


def test_modes_counts_an_access_without_an_edge(schedule):
    waves = modes_waves(schedule, extra_busy=[((60.0, 61.0), (59.5, 60.5))])
    assert measures.modes_errors(waves, schedule, VDD) == 1


@pytest.mark.parametrize("case, reads", [("after_split", "after_tm"), ("trim_split", "after_trim")])
def test_modes_judges_the_split_after_a_mode_change_against_the_reference(schedule, case, reads):
    short = modes_waves(schedule, split=0.5, **{case: 0.25})
    assert measures.modes_errors(short, schedule, VDD) == len(getattr(schedule, reads))
    long = modes_waves(schedule, split=0.25, **{case: 0.5})
    assert measures.modes_errors(long, schedule, VDD) == 0


def trim_code(levels, time_ns):
    bits = [[level for when, level in levels[pin] if when <= time_ns][-1] for pin in ("TRIM0", "TRIM1")]
    return bits[0] + 2 * bits[1]


def test_modes_steps_trim_from_0_to_3_between_a_read_and_its_hold_check(schedule):
    levels = schedule.levels()
    step = trim_step(schedule)
    assert levels["TRIM1"][-1][0] == step
    before = [access for access in schedule.reads if access.clk_ns < step][-1]
    read = schedule.after_trim[0]
    assert trim_code(levels, before.clk_ns) == 0
    assert trim_code(levels, step - 0.01) == 0
    assert trim_code(levels, step) == 3
    assert step - before.clk_ns == 7.0
    assert read.clk_ns - step == 0.5
    assert (step + 1.25, before.expected) in schedule.holds
    assert read.expected != before.expected


def test_modes_counts_q_noise_at_the_trim_step(schedule):
    # offset on equal bitlines puts 0xffff on Q; the hold check finds the 8 bits where 0x3c5a is 0
    waves = modes_waves(schedule, q_at_step=0xFFFF)
    assert measures.modes_errors(waves, schedule, VDD) == 8
    waves = modes_waves(schedule, q_at_step=0x0000)
    assert measures.modes_errors(waves, schedule, VDD) == 8


def test_modes_voids_a_short_run(schedule):
    with pytest.raises(VoidFigure):
        measures.modes_errors(modes_waves(schedule, end_ns=schedule.end_ns - 10), schedule, VDD)


def test_modes_voids_without_a_vector(schedule):
    waves = modes_waves(schedule)
    keep = [i for i, name in enumerate(waves.names) if name != "tmode"]
    cut = Waves([waves.names[i] for i in keep], waves.table[:, keep])
    with pytest.raises(VoidFigure):
        measures.modes_errors(cut, schedule, VDD)


def test_modes_voids_when_the_reference_read_gives_no_split(schedule):
    waves = modes_waves(schedule, split=-0.3)
    with pytest.raises(VoidFigure):
        measures.modes_errors(waves, schedule, VDD)


def pd_race_waves(schedule, word, pd_ns=0.2, sleep=True, end_ns=None):
    end = schedule.end_ns if end_ns is None else end_ns
    time = np.arange(0.0, end * 1e-9 + STEP / 2, STEP)
    rise = schedule.sweep_edge_ns + pd_ns
    columns = {
        "pd": pulse_train(time, [(0.0, schedule.wake_ns), (rise, schedule.release_ns)]),
        "sleep": pulse_train(time, [(rise + 0.1, schedule.release_ns + 0.1)] if sleep else []),
    }
    read = schedule.reads[-1]
    for bit in range(16):
        columns[f"q{bit}"] = np.where(time >= (read.clk_ns + 2.0) * 1e-9, VDD * ((word >> bit) & 1), 0.0)
    names = ["time"] + list(columns)
    return Waves(names, np.column_stack([time] + list(columns.values())))


def test_pd_race_takes_the_old_or_the_new_word():
    schedule = programs.pd_race()
    for word in (schedule.old_word, schedule.new_word):
        assert measures.pd_race_errors(pd_race_waves(schedule, word), schedule, VDD) == 0


def test_pd_race_counts_a_mixed_word_or_no_read():
    schedule = programs.pd_race()
    mixed = (schedule.old_word & 0xFF00) | (schedule.new_word & 0x00FF)
    assert measures.pd_race_errors(pd_race_waves(schedule, mixed), schedule, VDD) == 1
    assert measures.pd_race_errors(pd_race_waves(schedule, 0), schedule, VDD) == 1


def test_pd_race_voids_without_sleep_or_pd_or_a_full_run():
    schedule = programs.pd_race()
    with pytest.raises(VoidFigure):
        measures.pd_race_errors(pd_race_waves(schedule, schedule.new_word, sleep=False), schedule, VDD)
    with pytest.raises(VoidFigure):
        measures.pd_race_errors(pd_race_waves(schedule, schedule.new_word, pd_ns=3.0), schedule, VDD)
    with pytest.raises(VoidFigure):
        short = pd_race_waves(schedule, schedule.new_word, end_ns=schedule.end_ns - 5)
        measures.pd_race_errors(short, schedule, VDD)


def test_pd_race_pins_sweep_pd_from_the_parameter():
    text = programs.pd_race().pwl_sources()
    assert text.count("vs_pd ") == 1
    assert "pd_ns" in text
    assert f"({programs.pd_race().sweep_edge_ns}+pd_ns)*1e-9" in text


def test_modes_counts_an_access_from_an_edge_during_a_write(schedule):
    edge = schedule.dropped[0].clk_ns
    waves = modes_waves(schedule, extra_busy=[((edge + 0.7, edge + 1.7), (edge, edge + 1.0))])
    assert measures.modes_errors(waves, schedule, VDD) == 1


def test_modes_schedules_the_dropped_edge_inside_the_write():
    schedule = programs.modes()
    edge = schedule.dropped[0].clk_ns
    write = [access for access in schedule.writes if access.clk_ns < edge][-1]
    assert 0.5 < edge - write.clk_ns < 2.0
