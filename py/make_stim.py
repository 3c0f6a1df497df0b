"""Writes the testbenches' pin vector files into the folder given."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bagrbl import programs  # noqa: E402


HEADER = "* pin sources of the testbench, written by py/make_stim.py\n"


def power_up_state(row, column):
    """A fixed, irregular array content at power-up, unlike every pattern the benches write."""
    return (5 * row + 3 * column) % 7 < 3


def array_init(preset):
    """Initial conditions for the 256 cells: without mismatch, cells that power up together sit at their
    metastable point and then resolve all at once, which stops the simulator. Preset words are data that a
    bench reads without writing it first."""
    lines = ["* power-up content of the array cells, written by py/make_stim.py"]
    for column in range(16):
        for row in range(16):
            if row in preset:
                q = float((preset[row] >> column) & 1)
            else:
                q = 1.0 if power_up_state(row, column) else 0.0
            cell = f"xb.xm.xcol{column}.x{row}"
            lines.append(f".ic v({cell}.q)={q:g} v({cell}.qb)={1.0 - q:g}")
    return "\n".join(lines) + "\n"


def main(folder):
    out = Path(folder)
    out.mkdir(parents=True, exist_ok=True)
    schedules = programs.all_schedules()
    for name, schedule in schedules.items():
        # the run stops on a whole nanosecond, at most 1 ns past the schedule's end
        (out / f"{name}_pins.sp").write_text(
            HEADER + schedule.pwl_sources() + f".param tstop={math.floor(schedule.end_ns + 1)}n\n")
        (out / f"{name}_init.sp").write_text(array_init(schedule.preset))
        print(f"{name}: {schedule.end_ns:.1f} ns, {len(schedule.reads)} reads, {len(schedule.writes)} writes")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/stim")
