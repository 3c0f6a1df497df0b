"""The access sequences of each testbench; the post-processing rebuilds the same schedule to check it."""

from .stim import Program, WORD_MASK, checkerboard

FUNCTION_PERIOD_NS = 5.0
WAKE_SETTLE_NS = 15.0
SLEEP_NS = 60.0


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
    """Two words of opposite data at opposite addresses, read alternately so every Q bit toggles."""
    program = Program(ACCESS_PERIOD_NS)
    program.wake(WAKE_SETTLE_NS)
    program.write(3, 0x0000)
    program.write(12, ONES)
    for address in (12, 3, 12, 3):
        program.read(address)
    return program.finish()


def split():
    """Complementary words read back to back, so every column reads a 0 and a 1."""
    program = Program(ACCESS_PERIOD_NS)
    program.wake(WAKE_SETTLE_NS)
    program.write(6, checkerboard(0))
    program.write(9, checkerboard(0) ^ WORD_MASK)
    program.read(6)
    program.read(9)
    return program.finish()


ENERGY_WORDS = {1: 0x1234, 2: 0xEDCB, 13: 0x9A65, 14: 0x659A}


def energy():
    """Four reads of changing data; the energy of their four cycles is the figure."""
    program = Program(ACCESS_PERIOD_NS)
    program.wake(WAKE_SETTLE_NS)
    for address, word in ENERGY_WORDS.items():
        program.write(address, word)
    for address in ENERGY_WORDS:
        program.read(address)
    return program.finish()


WAKE_WORD = 0xA5C3
WAKE_ADDRESS = 9
WAKE_CLOCK_NS = 4.0
WAKE_WINDOW_NS = 40.0


def wake():
    """A word written, CLK left high across a power-down, then reads on every edge after PD falls."""
    program = Program(ACCESS_PERIOD_NS)
    program.wake(WAKE_SETTLE_NS)
    edge = program.write(WAKE_ADDRESS, WAKE_WORD)
    schedule = program.schedule
    # CLK stays high from the write's edge through the whole power-down
    release = program.sleep(1.5, SLEEP_NS, edge)
    address_bits = {f"A{i}": (WAKE_ADDRESS >> i) & 1 for i in range(4)}
    schedule.set(release, WE=0, **address_bits)
    time = release + WAKE_CLOCK_NS / 2
    while time < release + WAKE_WINDOW_NS:
        schedule.set(time, CLK=0)
        schedule.set(time + WAKE_CLOCK_NS / 2, CLK=1)
        time += WAKE_CLOCK_NS
    schedule.release_ns = release
    schedule.end_ns = release + WAKE_WINDOW_NS
    return schedule


STANDBY_SLEEP_NS = 20000.0


def standby():
    """Checkerboard written, a long power-down, then every word read back."""
    program = Program(ACCESS_PERIOD_NS)
    program.wake(WAKE_SETTLE_NS)
    last = None
    for address in range(16):
        last = program.write(address, checkerboard(address))
    program.sleep(2.0, STANDBY_SLEEP_NS, last)
    program.wait(WAKE_SETTLE_NS)
    for address in range(16):
        program.read(address)
    return program.finish()


OSC_FIRST_WINDOW_NS = 30.0
OSC_WINDOW_NS = 12.0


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
