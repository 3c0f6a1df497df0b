"""Writes the testbenches' pin vector files into the folder given."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bagrbl import programs  # noqa: E402


def main(folder):
    out = Path(folder)
    out.mkdir(parents=True, exist_ok=True)
    for name, schedule in programs.all_schedules().items():
        (out / f"{name}.vec").write_text(schedule.vector_file())
        print(f"{name}: {schedule.end_ns:.1f} ns, {len(schedule.reads)} reads, {len(schedule.writes)} writes")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/stim")
