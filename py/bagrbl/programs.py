"""The access sequences of each testbench; the post-processing rebuilds the same schedule to check it."""

from .stim import Program, WORD_MASK, checkerboard

FUNCTION_PERIOD_NS = 5.0
WAKE_SETTLE_NS = 10.0
SLEEP_NS = 30.0


def function(walking_one):
    """Checkerboard and inverse, power-down right after the last write, reads after wake, walking one."""
    program = Program(FUNCTION_PERIOD_NS)
    program.wake(WAKE_SETTLE_NS)
    for address in range(16):
        program.write(address, checkerboard(address))
    for address in range(16):
        program.read(address)
    for address in range(16):
        last = program.write(address, checkerboard(address) ^ WORD_MASK)
    # PD rises 0.3 ns after the last write's clock edge, before the access latch reports it
    program.sleep(0.3, SLEEP_NS, last)
    program.wait(WAKE_SETTLE_NS)
    for address in range(16):
        program.read(address)
    if walking_one:
        for address in range(16):
            program.write(address, 1 << address)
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


def split():
    """Complementary words read back to back, so every column reads a 0 and a 1."""
    program = Program(ACCESS_PERIOD_NS)
    program.preset(6, checkerboard(0))
    program.preset(9, checkerboard(0) ^ WORD_MASK)
    program.wake(WAKE_SETTLE_NS)
    program.read(6)
    program.read(9)
    return program.finish()


ENERGY_WORDS = {1: 0x1234, 2: 0xEDCB, 13: 0x9A65, 14: 0x659A}


def energy():
    """Four reads of changing data; the energy of their four cycles is the figure."""
    program = Program(ACCESS_PERIOD_NS)
    for address, word in ENERGY_WORDS.items():
        program.preset(address, word)
    program.wake(WAKE_SETTLE_NS)
    for address in ENERGY_WORDS:
        program.read(address)
    return program.finish()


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


OSC_FIRST_WINDOW_NS = 22.0
OSC_WINDOW_NS = 16.0


def osc():
    """Test mode entered at code 0, then the trim code stepped up every window."""
    program = Program(ACCESS_PERIOD_NS, trim=0)
    program.wake(WAKE_SETTLE_NS)
    schedule = program.schedule
    start = program.time_ns
    schedule.set(start, TM=1)
    schedule.tm_ns = start
    schedule.windows = []
    begin = start
    for code in range(4):
        length = OSC_FIRST_WINDOW_NS if code == 0 else OSC_WINDOW_NS
        schedule.set(begin, TRIM0=code & 1, TRIM1=code >> 1)
        schedule.windows.append((code, begin, begin + length))
        begin += length
    schedule.end_ns = begin
    return schedule


def all_schedules():
    return {
        "function": function(walking_one=False),
        "function_walk": function(walking_one=True),
        "read": read(),
        "split": split(),
        "energy": energy(),
        "wake": wake(),
        "standby": standby(),
        "osc": osc(),
    }
