"""The access sequences of each testbench; the post-processing rebuilds the same schedule to check it."""

from .stim import Program, Read, Schedule, WORD_MASK, checkerboard

FUNCTION_PERIOD_NS = 5.5
# the wake reset ends about 8.7 ns after PD falls at ss, 1.08 V, 85 C with the drawn core
FUNCTION_WAKE_NS = 10.0
WAKE_SETTLE_NS = 10.0
SLEEP_NS = 10.0


def function():
    """Checkerboard and inverse, power-down right after the last write, reads after wake."""
    program = Program(FUNCTION_PERIOD_NS)
    program.wake(FUNCTION_WAKE_NS)
    for address in range(16):
        program.write(address, checkerboard(address))
    for address in range(16):
        program.read(address)
    for address in range(16):
        last = program.write(address, checkerboard(address) ^ WORD_MASK)
    # PD rises 0.3 ns after the last write's clock edge, before the access latch reports it
    program.sleep(0.3, SLEEP_NS, last)
    program.wait(FUNCTION_WAKE_NS)
    for address in range(16):
        program.read(address)
    return program.finish()


ACCESS_PERIOD_NS = 5.0
ONES = WORD_MASK


def read():
    """Two words of opposite data at opposite addresses, read in turn so every Q bit toggles both ways."""
    program = Program(ACCESS_PERIOD_NS)
    program.preset(3, 0x0000)
    program.preset(12, ONES)
    program.wake(WAKE_SETTLE_NS)
    for address in (12, 3):
        program.read(address)
    return program.finish()


SPLIT_TAIL_NS = 1.5


def split():
    """Complementary words read back to back, so every column reads a 0 and a 1."""
    program = Program(ACCESS_PERIOD_NS)
    program.preset(6, checkerboard(0))
    program.preset(9, checkerboard(0) ^ WORD_MASK)
    program.wake(WAKE_SETTLE_NS)
    program.read(6)
    program.read(9)
    # the schedule ends 4 ns after the second edge (the deck stops 0.5 ns later): in the clean-clone run of
    # 6458af1 the data bitlines of the second read were lowest at most 3.58 ns after its edge (ss) and back
    # near the rail at the end of every one of the 50 runs
    return program.finish(tail_ns=SPLIT_TAIL_NS)


def trim_split():
    """The split bench's two reads at each trim code, lightest load first."""
    program = Program(ACCESS_PERIOD_NS)
    program.preset(6, checkerboard(0))
    program.preset(9, checkerboard(0) ^ WORD_MASK)
    program.wake(WAKE_SETTLE_NS)
    schedule = program.schedule
    schedule.codes = []
    for code in range(4):
        schedule.set(program.time_ns, TRIM0=code & 1, TRIM1=code >> 1)
        for address in (6, 9):
            program.read(address)
            schedule.codes.append(code)
    return program.finish()


ENERGY_WORDS = {1: 0x1234, 2: 0xEDCB, 13: 0x9A65, 14: 0x659A}
# the last read's restore and Q edges run on past its cycle, and the supplies draw under 1 uW again
# about 7 ns after its edge at tt
ENERGY_TAIL_NS = 10.0


def energy():
    """Four reads of changing data, each counted whole: the energy runs from the first read's cycle until
    the supplies have settled after the last."""
    program = Program(ACCESS_PERIOD_NS)
    for address, word in ENERGY_WORDS.items():
        program.preset(address, word)
    program.wake(WAKE_SETTLE_NS)
    for address in ENERGY_WORDS:
        program.read(address)
    return program.finish(tail_ns=ENERGY_TAIL_NS)


WAKE_WORD = 0xA5C3
WAKE_ADDRESS = 9
WAKE_CLOCK_NS = 3.0
WAKE_EDGES = 4
WAKE_WINDOW_NS = 20.0


def wake():
    """CLK high from power-up through a first wake and a power-down, then a few reads after PD falls."""
    program = Program(ACCESS_PERIOD_NS)
    program.preset(WAKE_ADDRESS, WAKE_WORD)
    schedule = program.schedule
    address_bits = {f"A{i}": (WAKE_ADDRESS >> i) & 1 for i in range(4)}
    schedule.set(0.0, CLK=1, WE=0, **address_bits)
    program.wake(WAKE_SETTLE_NS)
    release = program.sleep(0.0, SLEEP_NS, program.time_ns)
    time = release + WAKE_CLOCK_NS / 2
    for _ in range(WAKE_EDGES):
        schedule.set(time, CLK=0)
        schedule.set(time + WAKE_CLOCK_NS / 2, CLK=1)
        time += WAKE_CLOCK_NS
    schedule.release_ns = release
    schedule.end_ns = release + WAKE_WINDOW_NS
    return schedule


STANDBY_SLEEP_NS = 20000.0


def standby():
    """Checkerboard held from power-up with the macro asleep throughout; the cells are checked at the end."""
    program = Program(ACCESS_PERIOD_NS)
    for address in range(16):
        program.preset(address, checkerboard(address))
    schedule = program.schedule
    schedule.end_ns = STANDBY_SLEEP_NS
    return schedule


OSC_START_WINDOW_NS = 21.0
OSC_WINDOW_NS = 14.0
OSC_CODES_WINDOW_NS = 20.0
# the counter's window in test mode: 2**OSC_COUNT_A tester clocks of OSC_CLOCK_NS, no faster than the
# counter's clock constraint; the run lasts until the count is final at the slowest corner
OSC_COUNT_A = 1
OSC_CLOCK_NS = 5.0
OSC_COUNT_NS = 66.0


def osc(codes=(3, 0), window_ns=OSC_WINDOW_NS, count_ns=OSC_COUNT_NS):
    """Test mode entered at the heaviest trim code, whose window holds the start-up, then the code
    stepped down window by window. The sign-off bench ends at code 0, the fastest loop. The tester
    clock runs through test mode, so the counter counts the divided loop over a short window."""
    program = Program(ACCESS_PERIOD_NS, trim=codes[0])
    program.wake(WAKE_SETTLE_NS)
    schedule = program.schedule
    start = program.time_ns
    schedule.set(start, TM=1, **{f"A{i}": (OSC_COUNT_A >> i) & 1 for i in range(4)})
    schedule.tm_ns = start
    schedule.windows = []
    begin = start
    for code in codes:
        length = OSC_START_WINDOW_NS if code == codes[0] else window_ns
        schedule.set(begin, TRIM0=code & 1, TRIM1=code >> 1)
        schedule.windows.append((code, begin, begin + length))
        begin += length
    schedule.end_ns = max(begin, start + count_ns)
    # first rising edge half a clock after TM, once test mode has taken over the clock
    edge = start + OSC_CLOCK_NS / 2
    while edge + OSC_CLOCK_NS / 2 < schedule.end_ns:
        schedule.set(edge, CLK=1)
        schedule.set(edge + OSC_CLOCK_NS / 2, CLK=0)
        edge += OSC_CLOCK_NS
    return schedule


def osc_codes():
    """The loop at each of the four trim codes in turn, run while designing."""
    return osc(codes=(3, 2, 1, 0), window_ns=OSC_CODES_WINDOW_NS)


MODES_WORDS = {3: 0x1234, 5: 0xFFFF, 10: 0x3C5A, 12: 0x0000}
MODES_WRITE = (12, 0xA5A5)
MODES_TM_NS = 9.0
MODES_EARLY_EDGE_NS = 0.6
MODES_SHORT_CYCLE_NS = 2.3
MODES_PD_AFTER_EDGE_NS = 0.9
MODES_SLEEP_NS = 5.0
MODES_TM_BEFORE_EDGE_NS = 0.1
MODES_Q_BEFORE_TM_NS = 2.6
MODES_BUSY_WRITE = (5, 0x0F0F)
MODES_BUSY_EDGE = (10, 0xC3C3)
MODES_BUSY_EDGE_NS = 1.2
MODES_TRIM_LEAD_NS = 0.5
MODES_TRIM_HOLD_NS = 0.75


def modes():
    """Mode changes at awkward moments: Q after test mode, an edge right after test mode, PD against a
    pending access, TM just ahead of an edge, TRIM stepped while awake. Each check is listed on the
    schedule for the post-processing."""
    program = Program(ACCESS_PERIOD_NS)
    for address, word in MODES_WORDS.items():
        program.preset(address, word)
    schedule = program.schedule
    period = ACCESS_PERIOD_NS
    half = period / 2
    schedule.cleared = []
    schedule.early = []
    schedule.after_tm = []
    schedule.ignored = []
    schedule.test_modes = []
    schedule.holds = []
    schedule.unstrobed = []
    schedule.dropped = []
    schedule.after_trim = []
    program.wake(WAKE_SETTLE_NS)

    # reference read for the split, then Q set to all ones
    program.read(10)
    schedule.reference = schedule.reads[-1]
    # q is strobed ahead of test mode, which forces it low; at tt it settles about 2.2 ns after the edge and
    # falls about 3.1 ns after it
    edge = program.read(5)
    schedule.unstrobed.append(schedule.reads.pop())
    schedule.holds.append((edge + MODES_Q_BEFORE_TM_NS, MODES_WORDS[5]))

    # test mode; the early edge may be ignored or read, and Q must read 0 before any read completes
    start = program.time_ns
    schedule.set(start, CLK=0, A0=0, A1=1, A2=0, A3=1)
    schedule.set(start, TM=1)
    tm_fall = start + MODES_TM_NS
    schedule.set(tm_fall, TM=0)
    schedule.test_modes.append((start, tm_fall))
    early = tm_fall + MODES_EARLY_EDGE_NS
    schedule.set(early, CLK=1)
    schedule.cleared.append(tm_fall + 1.5)
    schedule.early.append(Read(early, 10, MODES_WORDS[10]))
    schedule.set(early + half, CLK=0)
    edge = early + period
    schedule.set(edge, CLK=1)
    schedule.reads.append(Read(edge, 10, MODES_WORDS[10]))
    schedule.after_tm.append(schedule.reads[-1])
    program.last_read = MODES_WORDS[10]
    program.time_ns = edge + half

    # a write edge after BUSY falls but while TRIP is high, then PD between the end of REQ and BUSY
    first = program.read(5)
    schedule.unstrobed.append(schedule.reads.pop())
    address, word = MODES_WRITE
    second = first + MODES_SHORT_CYCLE_NS
    bits = {f"D{i}": (word >> i) & 1 for i in range(16)}
    address_bits = {f"A{i}": (address >> i) & 1 for i in range(4)}
    schedule.set(first + MODES_SHORT_CYCLE_NS / 2, CLK=0, WE=1, **address_bits, **bits)
    schedule.set(second, CLK=1)
    program.memory[address] = word
    schedule.writes.append(Read(second, address, program.last_read))
    program.time_ns = second + half
    schedule.set(program.time_ns, CLK=0, WE=0)
    program.sleep(MODES_PD_AFTER_EDGE_NS, MODES_SLEEP_NS, second)
    program.wait(WAKE_SETTLE_NS)
    program.read(address)

    # TM just ahead of a read edge; the edge must be ignored whole, or run whole before test mode
    start = program.time_ns
    schedule.set(start, CLK=0, A0=1, A1=1, A2=0, A3=0)
    edge = start + half
    schedule.set(edge - MODES_TM_BEFORE_EDGE_NS, TM=1)
    schedule.set(edge, CLK=1)
    schedule.ignored.append(Read(edge, 3, MODES_WORDS[3]))
    schedule.set(edge + half, CLK=0)
    tm_fall = edge + MODES_TM_NS - half
    schedule.set(tm_fall, TM=0)
    schedule.test_modes.append((edge - MODES_TM_BEFORE_EDGE_NS, tm_fall))
    program.time_ns = tm_fall + 2.0
    program.read(3)
    schedule.after_tm.append(schedule.reads[-1])

    # a write edge while a write is busy; it must clock no register, so both words stay whole
    address, word = MODES_BUSY_WRITE
    first = program.write(address, word)
    schedule.holds.append((first + period - 0.25, program.last_read))
    address, word = MODES_BUSY_EDGE
    second = first + MODES_BUSY_EDGE_NS
    bits = {f"D{i}": (word >> i) & 1 for i in range(16)}
    address_bits = {f"A{i}": (address >> i) & 1 for i in range(4)}
    schedule.set((first + second) / 2, CLK=0, **address_bits, **bits)
    schedule.set(second, CLK=1)
    schedule.dropped.append(Read(second, address, word))
    program.read(MODES_BUSY_WRITE[0])
    program.read(MODES_BUSY_EDGE[0])

    # TRIM from code 0 to 3 while idle after a read, just ahead of the next edge; Q is checked after
    # the step but before that read's se
    schedule.set(program.time_ns, TRIM0=0, TRIM1=0)
    program.read(10)
    program.wait(half)
    step = program.time_ns + half - MODES_TRIM_LEAD_NS
    schedule.set(step, TRIM0=1, TRIM1=1)
    edge = program.read(3)
    schedule.holds.append((edge + MODES_TRIM_HOLD_NS, MODES_WORDS[10]))
    schedule.after_trim.append(schedule.reads[-1])
    return program.finish()


PD_RACE_OLD = (7, 0x0FF0)
PD_RACE_NEW = 0xC3A5
PD_RACE_SETTLE_NS = 8.0
PD_RACE_SLEEP_END_NS = 6.0


class SweptSchedule(Schedule):
    """A schedule whose PD rise is the deck parameter pd_ns, in ns after the edge at sweep_edge_ns."""

    def pwl_sources(self, edge_ns=0.08, prefix="s_"):
        lines = super().pwl_sources(edge_ns, prefix).splitlines()
        name = f"v{prefix}pd "
        start = f"{{({self.sweep_edge_ns}+pd_ns)*1e-9}}"
        stop = f"{{({self.sweep_edge_ns}+pd_ns+{edge_ns})*1e-9}}"
        points = [
            "0 {vdd}", f"{self.wake_ns:.4f}n {{vdd}}", f"{self.wake_ns + edge_ns:.4f}n 0",
            f"{start} 0", f"{stop} {{vdd}}",
            f"{self.release_ns:.4f}n {{vdd}}", f"{self.release_ns + edge_ns:.4f}n 0",
        ]
        source = [f"{name}{prefix}pd 0 pwl(", "+ " + " ".join(points[:4]), "+ " + " ".join(points[4:]) + ")"]
        return "\n".join(_without_continuations(lines, name) + source) + "\n"


def _without_continuations(lines, name):
    """Drops the source starting with name and its continuation lines."""
    kept = []
    dropping = False
    for line in lines:
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = line.startswith(name)
        if not dropping:
            kept.append(line)
    return kept


def pd_race():
    """A write whose clock edge races PD, then a wake and a read of the word: old or new, never a mix."""
    program = Program(ACCESS_PERIOD_NS)
    address, old = PD_RACE_OLD
    program.preset(address, old)
    swept = SweptSchedule(program.schedule.period_ns)
    swept.__dict__.update(program.schedule.__dict__)
    program.schedule = swept
    swept.wake_ns = program.time_ns
    program.wake(PD_RACE_SETTLE_NS)
    edge = program.write(address, PD_RACE_NEW)
    swept.sweep_edge_ns = edge
    swept.release_ns = edge + PD_RACE_SLEEP_END_NS
    program.time_ns = max(program.time_ns, swept.release_ns) + PD_RACE_SETTLE_NS
    program.read(address)
    swept.old_word = old
    swept.new_word = PD_RACE_NEW
    return program.finish(tail_ns=0.5)


def all_schedules():
    return {
        "function": function(),
        "read": read(),
        "split": split(),
        "trim": trim_split(),
        "energy": energy(),
        "wake": wake(),
        "standby": standby(),
        "osc": osc(),
        "osc_codes": osc_codes(),
        "modes": modes(),
        "pd_race": pd_race(),
    }
