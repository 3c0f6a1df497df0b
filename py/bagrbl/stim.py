"""Pin stimulus for the macro testbenches, written as ngspice PWL sources."""

from dataclasses import dataclass, field

PINS = ["CLK", "PD", "TM", "WE", "TRIM0", "TRIM1", "A0", "A1", "A2", "A3"] + [f"D{i}" for i in range(16)]
WORD_MASK = 0xFFFF


@dataclass
class Read:
    clk_ns: float
    address: int
    expected: int


@dataclass
class Schedule:
    """Pin levels against time, and what each read must return."""

    period_ns: float
    events: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    writes: list = field(default_factory=list)
    sleeps: list = field(default_factory=list)
    preset: dict = field(default_factory=dict)
    end_ns: float = 0.0

    def set(self, time_ns, **levels):
        self.events.append((time_ns, levels))

    def levels(self):
        """Each pin's changes as (time in ns, level), starting at time 0."""
        state = {pin: 0 for pin in PINS}
        state["PD"] = 1
        changes = {pin: [(0.0, state[pin])] for pin in PINS}
        for time_ns, levels in sorted(self.events, key=lambda event: event[0]):
            for pin, level in levels.items():
                if level == state[pin]:
                    continue
                if time_ns <= 0.0:
                    changes[pin] = [(0.0, level)]
                else:
                    changes[pin].append((time_ns, level))
                state[pin] = level
        return changes

    def pwl_sources(self, edge_ns=0.08, prefix="s_"):
        """One PWL source a pin, with linear edges of edge_ns between 0 and the parameter vdd."""
        lines = []
        for pin, changes in self.levels().items():
            def value(level):
                return "{vdd}" if level else "0"
            points = [f"0 {value(changes[0][1])}"]
            last = 0.0
            for (_, old), (time_ns, new) in zip(changes, changes[1:]):
                if time_ns < last + edge_ns:
                    raise ValueError(f"{pin} changes again within an edge at {time_ns} ns")
                points.append(f"{time_ns:.4f}n {value(old)}")
                points.append(f"{time_ns + edge_ns:.4f}n {value(new)}")
                last = time_ns + edge_ns
            name = pin.lower()
            if len(points) == 1:
                lines.append(f"v{prefix}{name} {prefix}{name} 0 {value(changes[0][1])}")
                continue
            body = "\n+ ".join(" ".join(points[i:i + 6]) for i in range(0, len(points), 6))
            lines.append(f"v{prefix}{name} {prefix}{name} 0 pwl(\n+ {body})")
        return "\n".join(lines) + "\n"


def checkerboard(address):
    return 0x5555 if address % 2 == 0 else 0xAAAA


class Program:
    """Builds a schedule cycle by cycle; inputs change at the falling clock edge before their rising edge."""

    def __init__(self, period_ns=5.0, start_ns=6.0, trim=2):
        self.schedule = Schedule(period_ns)
        self.time_ns = start_ns
        self.memory = {}
        self.last_read = 0
        self.schedule.set(0.0, PD=1, TRIM0=trim & 1, TRIM1=(trim >> 1) & 1)

    @property
    def period(self):
        return self.schedule.period_ns

    def preset(self, address, word):
        """A word the array holds from power-up, set by the bench's initial conditions."""
        self.memory[address] = word & WORD_MASK
        self.schedule.preset[address] = word & WORD_MASK

    def wait(self, duration_ns):
        self.time_ns += duration_ns

    def wake(self, settle_ns):
        self.schedule.set(self.time_ns, PD=0)
        self.time_ns += settle_ns

    def _cycle(self, **levels):
        edge = self.time_ns + self.period / 2
        self.schedule.set(self.time_ns, CLK=0, **levels)
        self.schedule.set(edge, CLK=1)
        self.time_ns += self.period
        return edge

    def write(self, address, word):
        bits = {f"D{i}": (word >> i) & 1 for i in range(16)}
        address_bits = {f"A{i}": (address >> i) & 1 for i in range(4)}
        edge = self._cycle(WE=1, **address_bits, **bits)
        self.memory[address] = word & WORD_MASK
        self.schedule.writes.append(Read(edge, address, self.last_read))
        return edge

    def read(self, address):
        address_bits = {f"A{i}": (address >> i) & 1 for i in range(4)}
        edge = self._cycle(WE=0, **address_bits)
        expected = self.memory.get(address)
        if expected is None:
            raise ValueError(f"read of address {address} before any write")
        self.schedule.reads.append(Read(edge, address, expected))
        self.last_read = expected
        return edge

    def sleep(self, after_edge_ns, duration_ns, edge_ns):
        """PD rises after_edge_ns after the clock edge at edge_ns and stays high for duration_ns."""
        rise = edge_ns + after_edge_ns
        fall = rise + duration_ns
        self.schedule.set(rise, PD=1)
        self.schedule.set(fall, PD=0)
        self.schedule.sleeps.append((rise, fall))
        self.last_read = 0
        self.time_ns = max(self.time_ns, fall)
        return fall

    def finish(self, tail_ns=None):
        self.schedule.end_ns = self.time_ns + (self.period if tail_ns is None else tail_ns)
        return self.schedule
