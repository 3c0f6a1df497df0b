"""Figures of the macro testbenches, computed from waveform tables and the pin schedule."""

import numpy as np

from .waves import VoidFigure

LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8
VDDP_COLLAPSED_V = 0.1


def q_name(bit):
    return f"q{bit}"


def word_at(waves, time, vdd):
    """Q as a word, and the bits that sit between the logic levels."""
    word = 0
    unknown = 0
    for bit in range(16):
        level = waves.at(q_name(bit), time)
        if level >= HIGH_FRACTION * vdd:
            word |= 1 << bit
        elif level > LOW_FRACTION * vdd:
            unknown |= 1 << bit
    return word, unknown


def bit_errors(word, unknown, expected):
    return bin(((word ^ expected) | unknown) & 0xFFFF).count("1")


def function_errors(waves, schedule, vdd, strobe_before_ns=0.25):
    """Wrong or unknown Q bits: at the end of every read, through every write, and asleep."""
    period = schedule.period_ns
    if waves.end < (schedule.end_ns - 0.5) * 1e-9:
        raise VoidFigure("the run ended before the schedule")
    if not schedule.reads:
        raise VoidFigure("the schedule has no read")

    for _, fall in schedule.sleeps:
        collapsed = waves.at("vddp", fall * 1e-9)
        if collapsed > VDDP_COLLAPSED_V:
            raise VoidFigure(f"VDDP was {collapsed:.3f} V when PD fell at {fall} ns")

    def asleep(time_ns):
        return any(rise <= time_ns <= fall for rise, fall in schedule.sleeps)

    errors = 0
    for access in schedule.reads + schedule.writes:
        strobe_ns = access.clk_ns + period - strobe_before_ns
        expected = access.expected
        if asleep(strobe_ns):
            if access in schedule.reads:
                raise VoidFigure(f"the read at {access.clk_ns} ns is strobed while asleep")
            expected = 0
        word, unknown = word_at(waves, strobe_ns * 1e-9, vdd)
        errors += bit_errors(word, unknown, expected)
    for rise, fall in schedule.sleeps:
        word, unknown = word_at(waves, (fall - 1.0) * 1e-9, vdd)
        errors += bit_errors(word, unknown, 0)
    return errors


def function_errors_reads_only(waves, schedule, vdd, strobe_before_ns=0.25):
    """Wrong or unknown Q bits at the end of every read."""
    errors = 0
    for access in schedule.reads:
        word, unknown = word_at(waves, (access.clk_ns + schedule.period_ns - strobe_before_ns) * 1e-9, vdd)
        errors += bit_errors(word, unknown, access.expected)
    return errors


def access_time(waves, schedule, vdd):
    """Worst delay from the CLK pin to the last Q bit reaching half supply, over reads that toggle every bit."""
    worst = None
    level = vdd / 2
    period = schedule.period_ns * 1e-9
    previous = 0
    for access in schedule.reads:
        if previous ^ access.expected != 0xFFFF:
            previous = access.expected
            continue
        start = waves.crossing("clk", level, (access.clk_ns - 0.5) * 1e-9, (access.clk_ns + 0.5) * 1e-9)
        if start is None:
            raise VoidFigure(f"no CLK edge near {access.clk_ns} ns")
        last = start
        for bit in range(16):
            rising = bool((access.expected >> bit) & 1)
            crossed = waves.crossing(q_name(bit), level, start, start + period, rising=rising)
            if crossed is None:
                raise VoidFigure(f"Q{bit} did not switch after the read at {access.clk_ns} ns")
            last = max(last, crossed)
        word, unknown = word_at(waves, start + period - 0.25e-9, vdd)
        if bit_errors(word, unknown, access.expected):
            raise VoidFigure(f"wrong data after the read at {access.clk_ns} ns")
        delay = (last - start) * 1e9
        worst = delay if worst is None else max(worst, delay)
        previous = access.expected
    if worst is None:
        raise VoidFigure("no read toggled every bit")
    return worst


def bitline_split(waves, schedule, vdd, columns=16):
    """Smallest split of the word's bitlines when SE reaches half supply, signed so a wrong side is negative."""
    smallest = None
    for access in schedule.reads:
        fired = waves.crossing("se", vdd / 2, access.clk_ns * 1e-9, (access.clk_ns + schedule.period_ns) * 1e-9)
        if fired is None:
            raise VoidFigure(f"SE did not fire for the read at {access.clk_ns} ns")
        for column in range(columns):
            high = waves.at(f"bl{column}", fired)
            low = waves.at(f"blb{column}", fired)
            split = high - low if (access.expected >> column) & 1 else low - high
            smallest = split if smallest is None else min(smallest, split)
    if smallest is None:
        raise VoidFigure("no read in the schedule")
    return smallest * 1e3


def lowest_bitline(waves, schedule, columns=16):
    """Lowest level any data bitline reaches from a read's clock edge to the next edge or the end of the run."""
    lowest = None
    for access in schedule.reads:
        start = access.clk_ns * 1e-9
        mask = (waves.time >= start) & (waves.time <= start + schedule.period_ns * 1e-9)
        if not np.any(mask):
            raise VoidFigure(f"nothing simulated after the read at {access.clk_ns} ns")
        for column in range(columns):
            for name in (f"bl{column}", f"blb{column}"):
                level = float(np.min(waves[name][mask]))
                lowest = level if lowest is None else min(lowest, level)
    if lowest is None:
        raise VoidFigure("no read in the schedule")
    return lowest


def wake_time(waves, release_ns, expected, vdd, end_ns):
    """From PD falling to Q holding the expected word for good."""
    release = waves.crossing("pd", vdd / 2, (release_ns - 1.0) * 1e-9, (release_ns + 1.0) * 1e-9, rising=False)
    if release is None:
        raise VoidFigure("PD did not fall")
    collapsed = waves.at("vddp", release)
    if collapsed > VDDP_COLLAPSED_V:
        raise VoidFigure(f"VDDP was {collapsed:.3f} V when PD fell")
    time = waves.time
    mask = (time >= release) & (time <= end_ns * 1e-9)
    if not np.any(mask):
        raise VoidFigure("nothing simulated after PD fell")
    good = np.ones(mask.sum(), dtype=bool)
    for bit in range(16):
        signal = waves[q_name(bit)][mask]
        if (expected >> bit) & 1:
            good &= signal >= HIGH_FRACTION * vdd
        else:
            good &= signal <= LOW_FRACTION * vdd
    if not good[-1]:
        raise VoidFigure("Q never held the expected word")
    failing = np.nonzero(~good)[0]
    if len(failing) == 0:
        raise VoidFigure("Q held the word before the macro could have read it")
    first_good = time[mask][failing[-1] + 1]
    return (first_good - release) * 1e9


def retention_errors(cells, words, vdd):
    """Cells at the end of the run whose storage node is not at the level of their preset word."""
    errors = 0
    for row, word in words.items():
        for column in range(16):
            level = cells.at(f"c{column}_{row}", cells.end)
            one = (word >> column) & 1
            if (one and level < HIGH_FRACTION * vdd) or (not one and level > LOW_FRACTION * vdd):
                errors += 1
    if not words:
        raise VoidFigure("no preset words to check")
    return errors


def mean_current(waves, name, start, stop):
    time = waves.time
    if start < time[0] or stop > waves.end or stop <= start:
        raise VoidFigure(f"window {start:.3g} to {stop:.3g} s is not simulated")
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, time, waves[name]), grid) / (stop - start))


def settled_current(waves, name, window, tolerance=0.02):
    """Mean current over the last window, void unless the window before it agrees within tolerance."""
    end = waves.end
    last = mean_current(waves, name, end - window, end)
    before = mean_current(waves, name, end - 2 * window, end - window)
    if abs(last - before) > tolerance * max(abs(last), abs(before)):
        raise VoidFigure(f"{name} has not settled: {before:.4g} then {last:.4g} A")
    return last


def energy(waves, supplies, start, stop):
    """Energy drawn from each (current vector, voltage) pair between start and stop, in joules."""
    total = 0.0
    for current, voltage in supplies:
        total += mean_current(waves, current, start, stop) * voltage * (stop - start)
    return total


# quiet: the supplies draw less than this share of the mean power between start and the run's end
QUIET_SHARE = 0.01
QUIET_WINDOW = 2e-9


def energy_to_end(waves, supplies, start, window=QUIET_WINDOW, share=QUIET_SHARE):
    """Energy drawn from start to the end of the run, so that the last access is counted whole. Void
    unless the supplies are quiet over a window just before start and over the run's last window."""
    stop = waves.end
    if stop - start < 2 * window:
        raise VoidFigure(f"the run ends {(stop - start) * 1e9:.3g} ns after the energy window opens")
    total = energy(waves, supplies, start, stop)
    if total <= 0:
        raise VoidFigure(f"the supplies delivered {total:.3g} J")
    mean = total / (stop - start)
    for label, begin in (("before the first access", start - window), ("at the end of the run", stop - window)):
        power = energy(waves, supplies, begin, begin + window) / window
        if power > share * mean:
            raise VoidFigure(f"the supplies draw {power * 1e6:.3g} uW {label}, "
                             f"over {share:.0%} of the mean {mean * 1e6:.3g} uW")
    return total


def peak_current(waves, name, start, stop):
    """Largest current drawn between start and stop."""
    mask = (waves.time >= start) & (waves.time <= stop)
    if not np.any(mask):
        raise VoidFigure(f"nothing simulated between {start:.3g} and {stop:.3g} s")
    return float(np.max(waves[name][mask]))


def rising_edges(waves, name, level, start, stop):
    """Every rising crossing of level between start and stop."""
    edges = []
    after = start
    while True:
        crossed = waves.crossing(name, level, after, stop)
        if crossed is None:
            return edges
        edges.append(crossed)
        after = crossed


def falling_edges(waves, name, level, start, stop):
    """Every falling crossing of level between start and stop."""
    edges = []
    after = start
    while True:
        crossed = waves.crossing(name, level, after, stop, rising=False)
        if crossed is None:
            return edges
        edges.append(crossed)
        after = crossed


def periods(waves, name, level, start, stop):
    """Rising crossings of level between start and stop, and the mean period between them."""
    edges = rising_edges(waves, name, level, start, stop)
    if len(edges) < 3:
        raise VoidFigure(f"{name} made fewer than three edges between {start:.3g} and {stop:.3g} s")
    return edges, float(np.mean(np.diff(edges)))


MODES_SPLIT_FRACTION = 0.8
RUNT_NS = 0.5
ACCESS_START_NS = 3.0


def split_at(waves, time, expected, columns=16):
    """Smallest bitline split of a word at time, signed so a wrong side is negative."""
    smallest = None
    for column in range(columns):
        high = waves.at(f"bl{column}", time)
        low = waves.at(f"blb{column}", time)
        split = high - low if (expected >> column) & 1 else low - high
        smallest = split if smallest is None else min(smallest, split)
    return smallest


def pulses(waves, name, level, start=None, stop=None):
    """(rise, fall) of every high pulse of a vector; a pulse still high at the end falls at the end."""
    start = waves.time[0] if start is None else start
    stop = waves.end if stop is None else stop
    found = []
    after = start
    while True:
        rise = waves.crossing(name, level, after, stop)
        if rise is None:
            return found
        fall = waves.crossing(name, level, rise, stop, rising=False)
        found.append((rise, stop if fall is None else fall))
        if fall is None:
            return found
        after = fall


def access_split(waves, start, stop, expected, vdd):
    """Split at the first SE rise after an access starts, or None when SE does not fire."""
    fired = waves.crossing("se", vdd / 2, start, stop)
    if fired is None:
        return None
    return split_at(waves, fired, expected)


def modes_errors(waves, schedule, vdd):
    """Wrong or unchecked outcomes of the mode-change cases: bits of Q, and accesses that are
    dropped, run in test mode, started from a runt clock or read with a short split."""
    if waves.end < (schedule.end_ns - 0.5) * 1e-9:
        raise VoidFigure("the run ended before the schedule")
    level = vdd / 2
    period = schedule.period_ns
    runs = schedule.reads + schedule.writes + schedule.unstrobed
    edges = [access.clk_ns for access in runs + schedule.early + schedule.ignored]
    errors = 0

    # data of every read
    for access in schedule.reads:
        word, unknown = word_at(waves, (access.clk_ns + period - 0.25) * 1e-9, vdd)
        errors += bit_errors(word, unknown, access.expected)

    # q held at given times
    for time_ns, expected in schedule.holds:
        word, unknown = word_at(waves, time_ns * 1e-9, vdd)
        errors += bit_errors(word, unknown, expected)

    # q cleared after test mode
    for time_ns in schedule.cleared:
        word, unknown = word_at(waves, time_ns * 1e-9, vdd)
        errors += bit_errors(word, unknown, 0)

    # reference split of a plain read
    reference = schedule.reference
    start = reference.clk_ns * 1e-9
    normal = access_split(waves, start, start + period * 1e-9, reference.expected, vdd)
    if normal is None or normal <= 0:
        raise VoidFigure(f"the reference read at {reference.clk_ns} ns gave no split")
    least = MODES_SPLIT_FRACTION * normal

    # reads after test mode or a trim step: full split
    for access in schedule.after_tm + schedule.after_trim:
        start = access.clk_ns * 1e-9
        split = access_split(waves, start, start + period * 1e-9, access.expected, vdd)
        if split is None or split < least:
            errors += 1

    # an edge right after test mode: ignored with q at 0, or a whole read
    busy = pulses(waves, "busy", level)
    for access in schedule.early:
        start = access.clk_ns * 1e-9
        strobe = start + (period - 0.25) * 1e-9
        taken = [rise for rise, _ in busy if start < rise < start + ACCESS_START_NS * 1e-9]
        if taken:
            split = access_split(waves, taken[0], strobe, access.expected, vdd)
            if split is None or split < least:
                errors += 1
            word, unknown = word_at(waves, strobe, vdd)
            errors += bit_errors(word, unknown, access.expected)
        else:
            word, unknown = word_at(waves, strobe, vdd)
            errors += bit_errors(word, unknown, 0)

    # test mode entered each time
    for rise, fall in schedule.test_modes:
        if waves.at("tmode", (fall - 0.2) * 1e-9) < level:
            errors += 1

    # edges during an access start nothing of their own
    for access in schedule.dropped:
        start = access.clk_ns * 1e-9
        if any(start < rise < start + ACCESS_START_NS * 1e-9 for rise, _ in busy):
            errors += 1

    # every access: from a scheduled edge, a whole clock, outside test mode
    clocks = pulses(waves, "clki", level)
    for rise, fall in busy:
        if not any(edge * 1e-9 < rise < (edge + ACCESS_START_NS) * 1e-9 for edge in edges):
            errors += 1
            continue
        before = [clock for clock in clocks if clock[0] < rise]
        if not before or before[-1][1] - before[-1][0] < RUNT_NS * 1e-9:
            errors += 1
            continue
        time = waves.time
        inside = (time >= rise) & (time <= fall)
        if np.any(waves["tmode"][inside] > level) or waves.at("tmode", rise) > level:
            errors += 1
    return errors


def pd_race_errors(waves, schedule, vdd, strobe_after_ns=2.75):
    """1 when the word read after the wake is neither the old nor the new one, whole; void when PD
    did not rise near the write or the macro did not sleep."""
    if waves.end < (schedule.end_ns - 0.5) * 1e-9:
        raise VoidFigure("the run ended before the schedule")
    edge = schedule.sweep_edge_ns * 1e-9
    rise = waves.crossing("pd", vdd / 2, edge - 1.0e-9, edge + 1.5e-9)
    if rise is None:
        raise VoidFigure("PD did not rise near the write")
    release = schedule.release_ns * 1e-9
    if waves.crossing("sleep", vdd / 2, rise, release + 0.5e-9) is None and waves.at("sleep", release) < vdd / 2:
        raise VoidFigure("the macro did not sleep")
    read = schedule.reads[-1]
    word, unknown = word_at(waves, (read.clk_ns + strobe_after_ns) * 1e-9, vdd)
    if unknown or word not in (schedule.old_word, schedule.new_word):
        return 1
    return 0


def counted_window(waves, vdd, start):
    """Q at the end of the run as a count, and the counter's clock edges while its window was open.
    The window must have opened and closed once after start, Q must read 0 as it opens and must have
    counted at least one edge, and counting must have stopped, so a Q that never moves is no agreement."""
    level = vdd / 2
    opened = rising_edges(waves, "cnt_open", level, start, waves.end)
    closed = falling_edges(waves, "cnt_open", level, start, waves.end)
    if len(opened) != 1 or len(closed) != 1 or closed[0] < opened[0]:
        raise VoidFigure(f"the counter's window opened {len(opened)} and closed {len(closed)} times")
    if waves.at("cnt_counting", waves.end) > LOW_FRACTION * vdd:
        raise VoidFigure("the counter was still counting at the end of the run")
    cleared, unknown = word_at(waves, opened[0], vdd)
    if cleared or unknown:
        raise VoidFigure(f"Q read {cleared:#06x} with bits {unknown:#06x} unknown as the window opened, not 0")
    count, unknown = word_at(waves, waves.end, vdd)
    if unknown:
        raise VoidFigure(f"Q bits {unknown:#06x} sit between the logic levels at the end of the run")
    edges = rising_edges(waves, "cnt_div", level, opened[0], closed[0])
    if not edges or not count:
        raise VoidFigure(f"Q counted {count} over {len(edges)} divided edges: the window counted nothing")
    return count, len(edges)


COUNTER_CLOCK_FACTOR = 1.2


def counter_margin_pct(clock_mhz, divided_mhz):
    """How far the counter's constrained clock lies above 1.2 times the divided loop frequency."""
    if clock_mhz <= 0 or divided_mhz <= 0:
        raise VoidFigure("a clock frequency is not positive")
    return 100.0 * clock_mhz / (COUNTER_CLOCK_FACTOR * divided_mhz) - 100.0
