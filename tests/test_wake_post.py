import numpy as np
import pytest

import post
from bagrbl import programs
from bagrbl.waves import VoidFigure, Waves

VDD = 1.2
STEP = 0.01e-9


def ramp(time, edges, slew=0.05e-9):
    signal = np.zeros_like(time)
    level = 0.0
    for when, target in edges:
        fraction = np.clip((time - when) / slew, 0.0, 1.0)
        signal = np.where(time >= when, level + (target - level) * fraction, signal)
        level = target
    return signal


def pulse(time, at_ns, amps, width_ns=0.2):
    return amps * np.exp(-(((time - at_ns * 1e-9) / (width_ns * 1e-9)) ** 2))


def wake_waves(entry_pulses, pd_rise_delay_ns=0.0, drop=None):
    """The wake schedule's PD, VDDP collapsed at release, Q settling 7 ns after release, and ivdd pulses."""
    schedule = programs.wake()
    (rise, fall), = schedule.sleeps
    time = np.arange(0.0, schedule.end_ns * 1e-9 + STEP / 2, STEP)
    first_wake = 6.0
    pd = ramp(time, [(0.0, VDD), (first_wake * 1e-9, 0.0), ((rise + pd_rise_delay_ns) * 1e-9, VDD), (fall * 1e-9, 0.0)])
    vddp = ramp(time, [((first_wake + 1.0) * 1e-9, VDD), ((rise + 3.0) * 1e-9, 0.0), ((fall + 2.0) * 1e-9, VDD)], slew=1e-9)
    ivdd = pulse(time, first_wake + 0.5, 3e-3) + pulse(time, fall + 3.0, 4e-3)
    for delay_ns, amps in entry_pulses:
        ivdd = ivdd + pulse(time, rise + delay_ns, amps)
    columns = {"pd": pd, "vddp": vddp, "ivdd": ivdd}
    for bit in range(16):
        level = VDD * ((programs.WAKE_WORD >> bit) & 1)
        columns[f"q{bit}"] = ramp(time, [((fall + 7.0) * 1e-9, level)])
    if drop:
        del columns[drop]
    return Waves(["time"] + list(columns), np.column_stack([time] + list(columns.values())))


def test_sleep_peak_is_taken_after_the_sleep_entry():
    figures = post.wake(wake_waves([(0.4, 1.5e-3)]), VDD)
    assert figures["sleep_peak_ma"] == pytest.approx(1.5, rel=0.01)
    assert figures["peak_ma"] == pytest.approx(4.0, rel=0.01)
    assert figures["wake_ns"] == pytest.approx(7.0, abs=0.1)


def test_sleep_peak_takes_the_larger_pulse_in_either_order():
    early = post.wake(wake_waves([(0.3, 1.5e-3), (1.2, 0.9e-3)]), VDD)
    late = post.wake(wake_waves([(0.3, 0.9e-3), (1.2, 1.5e-3)]), VDD)
    assert early["sleep_peak_ma"] == pytest.approx(1.5, rel=0.01)
    assert late["sleep_peak_ma"] == pytest.approx(1.5, rel=0.01)


def test_sleep_peak_voids_without_current_or_sleep_entry():
    with pytest.raises(VoidFigure):
        post.wake(wake_waves([(0.4, 1.5e-3)], drop="ivdd"), VDD)
    with pytest.raises(VoidFigure):
        post.wake(wake_waves([(0.4, 1.5e-3)], pd_rise_delay_ns=2.0), VDD)
