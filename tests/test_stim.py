import pytest

from bagrbl import programs
from bagrbl.stim import WORD_MASK, Program, Schedule, checkerboard


def test_write_then_read_expects_the_written_word():
    program = Program(5.0)
    program.wake(10.0)
    program.write(4, 0x1234)
    edge = program.read(4)
    schedule = program.finish()
    assert schedule.reads[-1].expected == 0x1234
    assert schedule.reads[-1].clk_ns == pytest.approx(edge)
    assert edge == pytest.approx(6.0 + 10.0 + 5.0 + 2.5)


def test_read_of_an_unwritten_word_fails():
    program = Program(5.0)
    with pytest.raises(ValueError):
        program.read(7)


def test_pwl_edges_and_constant_pins():
    program = Program(5.0)
    program.wake(10.0)
    program.write(1, 0x0001)
    text = program.finish().pwl_sources(edge_ns=0.08)
    assert "vs_pd s_pd 0 pwl(\n+ 0 {vdd} 6.0000n {vdd} 6.0800n 0)" in text
    assert "vs_tm s_tm 0 0\n" in text
    assert "18.5000n 0 18.5800n {vdd}" in text.split("vs_pd")[0]


def test_two_changes_within_an_edge_fail():
    schedule = Schedule(5.0)
    schedule.set(1.0, CLK=1)
    schedule.set(1.05, CLK=0)
    with pytest.raises(ValueError):
        schedule.pwl_sources(edge_ns=0.08)


def test_function_program_covers_both_patterns_and_a_wake():
    schedule = programs.function()
    assert schedule.period_ns >= 5.0
    assert len(schedule.sleeps) == 1
    rise, fall = schedule.sleeps[0]
    before = [read for read in schedule.reads if read.clk_ns < rise]
    after = [read for read in schedule.reads if read.clk_ns > fall]
    assert [(read.address, read.expected) for read in before] == [
        (address, checkerboard(address)) for address in range(16)]
    assert [(read.address, read.expected) for read in after] == [
        (address, checkerboard(address) ^ WORD_MASK) for address in range(16)]
    assert len(schedule.writes) == 32
    last_write = max(write.clk_ns for write in schedule.writes)
    assert last_write < rise
    assert rise - last_write == pytest.approx(0.3)
