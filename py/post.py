"""Post-processing of the macro testbenches: reads waves.txt in the run folder and prints the figures."""

import os
import re
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bagrbl import measures, programs  # noqa: E402
from bagrbl.waves import VoidFigure, Waves  # noqa: E402


CLOCKS = Path(__file__).resolve().parent.parent / "flow" / "clocks.tcl"


def counter_clock_mhz(path=CLOCKS):
    """The divided clock that the counter's constraints time it at, from the flow's clock file."""
    try:
        text = path.read_text()
    except OSError as error:
        raise VoidFigure(f"no counter clock file: {error}")
    found = re.findall(r"^set div_clk_period_ns\s+([0-9.]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise VoidFigure(f"{path} sets div_clk_period_ns {len(found)} times")
    period = float(found[0])
    if period <= 0:
        raise VoidFigure(f"{path} gives a period of {period} ns")
    return 1e3 / period


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise VoidFigure("SIGNOFF_VDD is not set")
    return float(value)


def ends_with(waves, schedule):
    if abs(waves.end * 1e9 - schedule.end_ns) >= 1.5:
        raise VoidFigure(f"the run ends at {waves.end * 1e9:.1f} ns, its schedule at {schedule.end_ns:.1f} ns")
    return schedule


def function(waves, vdd):
    schedule = ends_with(waves, programs.function())
    return {"errors": measures.function_errors(waves, schedule, vdd)}


def read(waves, vdd):
    return {"access_ns": measures.access_time(waves, ends_with(waves, programs.read()), vdd)}


def split(waves, vdd):
    schedule = ends_with(waves, programs.split())
    return {
        "split_mv": measures.bitline_split(waves, schedule, vdd),
        "bitline_low_v": measures.lowest_bitline(waves, schedule),
    }


def trim(waves, vdd):
    schedule = ends_with(waves, programs.trim_split())
    figures = {}
    for code in range(4):
        reads = [access for access, read_code in zip(schedule.reads, schedule.codes) if read_code == code]
        figures[f"split_mv_code{code}"] = measures.bitline_split(waves, replace(schedule, reads=reads), vdd)
    splits = [figures[f"split_mv_code{code}"] for code in range(4)]
    figures["code_order_errors"] = sum(1 for low, high in zip(splits, splits[1:]) if high <= low)
    figures["bitline_low_v"] = measures.lowest_bitline(waves, schedule)
    return figures


def energy(waves, vdd):
    schedule = ends_with(waves, programs.energy())
    start = (schedule.reads[0].clk_ns - schedule.period_ns / 2) * 1e-9
    if measures.function_errors_reads_only(waves, schedule, vdd):
        raise VoidFigure("a read of the energy bench returned wrong data")
    joules = measures.energy_to_end(waves, [("ivdd", vdd), ("ivdda", vdd)], start)
    return {"read_pj": joules / len(schedule.reads) * 1e12}


# the header's pull-down turns on within about 1.5 ns of PD rising at every corner
SLEEP_PEAK_NS = 4.0


def wake(waves, vdd):
    schedule = ends_with(waves, programs.wake())
    release = schedule.release_ns * 1e-9
    entry_ns = schedule.sleeps[-1][0]
    entry = waves.crossing("pd", vdd / 2, (entry_ns - 1.0) * 1e-9, (entry_ns + 1.0) * 1e-9)
    if entry is None:
        raise VoidFigure("PD did not rise at the sleep entry")
    return {
        "wake_ns": measures.wake_time(waves, schedule.release_ns, programs.WAKE_WORD, vdd, schedule.end_ns),
        "peak_ma": measures.peak_current(waves, "ivdd", release, release + programs.WAKE_SETTLE_NS * 1e-9) * 1e3,
        "sleep_peak_ma": measures.peak_current(waves, "ivdd", entry, entry + SLEEP_PEAK_NS * 1e-9) * 1e3,
    }


def standby(waves, vdd):
    schedule = ends_with(waves, programs.standby())
    cells = Waves.read(Path(os.environ.get("SIGNOFF_DIR", ".")) / "cells.txt")
    errors = measures.retention_errors(cells, schedule.preset, vdd)
    if errors:
        raise VoidFigure(f"{errors} cells lost their data asleep")
    if waves.at("vddp", waves.end) > measures.VDDP_COLLAPSED_V:
        raise VoidFigure("VDDP did not collapse asleep")
    window = waves.end / 10
    array = measures.settled_current(waves, "ivdda", window)
    macro = measures.settled_current(waves, "ivdd", window) + array
    return {"retention_errors": errors, "array_na": array * 1e9, "macro_na": macro * 1e9}


def osc(waves, vdd, program=programs.osc):
    schedule = ends_with(waves, program())
    tm = schedule.tm_ns * 1e-9
    entry = waves.crossing("tm", vdd / 2, tm - 1e-9, tm + 2e-9)
    if entry is None:
        raise VoidFigure("TM did not rise")
    first_code, _, first_end = schedule.windows[0]
    edges = measures.rising_edges(waves, "div", vdd / 2, entry, first_end * 1e-9)
    if len(edges) < 2:
        raise VoidFigure(f"the divided loop made no full period at code {first_code}")
    figures = {"start_ns": (edges[1] - entry) * 1e9}
    loop = {}
    for code, begin, end in schedule.windows:
        settle = begin + min(3.0, (end - begin) / 3)
        _, period = measures.periods(waves, "rwl", vdd / 2, settle * 1e-9, (end - 0.5) * 1e-9)
        loop[code] = period
        figures[f"period_ns_code{code}"] = period * 1e9
    # the divided frequency is taken as a quarter of the loop's, so the divider is checked edge by edge:
    # two replica wordline rises between any two of its edges, and at least one edge at code 0
    div_edges = sorted(measures.rising_edges(waves, "div", vdd / 2, entry, waves.end)
                       + measures.falling_edges(waves, "div", vdd / 2, entry, waves.end))
    rwl_rises = measures.rising_edges(waves, "rwl", vdd / 2, entry, waves.end)
    figures["divide_errors"] = sum(
        1 for a, b in zip(div_edges[1:], div_edges[2:]) if sum(1 for rise in rwl_rises if a < rise < b) != 2)
    if 0 in loop:
        _, begin, end = next(window for window in schedule.windows if window[0] == 0)
        if not any(begin * 1e-9 < edge < end * 1e-9 for edge in div_edges):
            raise VoidFigure("the divided loop made no edge at code 0")
        figures["div_mhz_code0"] = 1e-6 / (4 * loop[0])
        figures["counter_margin_pct"] = measures.counter_margin_pct(counter_clock_mhz(), figures["div_mhz_code0"])
    # the count on Q must agree within one with the divided edges seen while the window was open
    count, edges = measures.counted_window(waves, vdd, entry)
    if abs(count - edges) > 1:
        raise VoidFigure(f"Q counted {count} while the divided clock made {edges} edges in the window")
    figures["count"] = count
    figures["count_edges"] = edges
    ordered = [loop[code] for code in sorted(loop)]
    if len(ordered) > 1:
        figures["code_order_errors"] = sum(1 for a, b in zip(ordered, ordered[1:]) if b <= a)
    return figures


def osc_codes(waves, vdd):
    return osc(waves, vdd, programs.osc_codes)


def modes(waves, vdd):
    return {"errors": measures.modes_errors(waves, ends_with(waves, programs.modes()), vdd)}


def pd_race(waves, vdd):
    return {"errors": measures.pd_race_errors(waves, ends_with(waves, programs.pd_race()), vdd)}


BENCHES = {
    "function": function,
    "read": read,
    "split": split,
    "trim": trim,
    "energy": energy,
    "wake": wake,
    "standby": standby,
    "osc": osc,
    "osc_codes": osc_codes,
    "modes": modes,
    "pd_race": pd_race,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        waves = Waves.read(folder / "waves.txt")
        figures = BENCHES[argv[1]](waves, supply())
    except (VoidFigure, OSError) as error:
        print(f"void: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
