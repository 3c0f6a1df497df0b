"""The model bench: stage delays from block decks, the model's read against one transistor read."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bagrbl import measures, programs  # noqa: E402
from bagrbl.waves import VoidFigure, Waves  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCK_DECKS = ROOT / "benches" / "model"
READ_DECK = ROOT / "benches" / "read.sp"


class RunError(Exception):
    """A simulation or a tool did not complete."""


# netlist text

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def joined_lines(text):
    """Lines of a SPICE file with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def defined_subckts(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def without_subckts(text, names):
    """The text with every .subckt block named in names left out."""
    kept = []
    dropping = False
    for line in joined_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() in names:
            dropping = True
            continue
        if dropping:
            if head == ".ends":
                dropping = False
            continue
        kept.append(line)
    if dropping:
        raise RunError("a .subckt block has no .ends")
    return "\n".join(kept) + "\n"


def instance_subckts(text):
    """Subcircuit names that X lines instantiate: the last word before the first name=value."""
    used = set()
    for line in joined_lines(text):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise RunError(f"instance without a subcircuit: {line.strip()}")
        used.add(plain[-1].lower())
    return used


# the kit's devices (sg13_lv_nmos and the like) are subcircuits of its model libraries
KIT_DEVICE = re.compile(r"sg13_")


def missing_subckts(texts):
    """Subcircuits instantiated somewhere in texts and defined in none of them, the kit's devices aside."""
    defined = set()
    used = set()
    for text in texts:
        defined |= defined_subckts(text)
        used |= instance_subckts(text)
    return sorted(name for name in used - defined if not KIT_DEVICE.match(name))


# simulation

def environment():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    return env


def spiceinit(folder):
    """The kit's start-up file beside the deck, on one thread."""
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise RunError(f"no ngspice start-up file at {source}")
    (folder / ".spiceinit").write_text(source.read_text() + "\nset num_threads=1\nset norefvalue\n")


ERROR_LINE = re.compile(r"error|timestep too small|aborted|singular matrix", re.IGNORECASE)


def run_ngspice(folder, deck):
    """Runs one deck in its folder; any error line in the log fails the run."""
    spiceinit(folder)
    log = folder / "run.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment(),
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit status {result.returncode}"
        raise RunError(f"ngspice on {deck.name} in {folder}: {detail}")
    return text


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# decks

def level_file(source, folder, drop):
    """A copy of an included file in the run folder without the subcircuits that the netlist supplies."""
    try:
        parts = source.relative_to(ROOT).with_suffix("").parts
    except ValueError:
        parts = (source.stem,)
    target = folder / ("level_" + "_".join(parts) + ".sp")
    target.write_text(without_subckts(source.read_text(), drop))
    return target


def localize(source, folder, header, netlist, edit=None, cell_folder=ROOT / "build" / "netlist"):
    """A deck's copy in the run folder with the corner's header and netlist in place of its own models,
    leaf cells and supply parameter, and with its SPICE levels, harness and stimulus copied less the
    cells that the netlist supplies. edit may replace any other line by a list of lines."""
    cells = netlist.read_text()
    drop = defined_subckts(cells)
    lines = joined_lines(source.read_text())
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    texts = [cells]
    for line in lines[1:]:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".lib" or (head == ".param" and re.match(r"\.param\s+vdd\s*=", line, re.IGNORECASE)):
            continue
        if head == ".include":
            included = (source.parent / words[1].strip("'\"")).resolve()
            if not included.is_file():
                raise RunError(f"{source.name} includes {included}, which is missing")
            if included.parent == Path(cell_folder).resolve():
                continue
            copy = level_file(included, folder, drop)
            texts.append(copy.read_text())
            deck.append(f".include {copy}")
            continue
        deck.extend(edit(line) if edit else [line])
    texts.append("\n".join(deck))
    missing = missing_subckts(texts)
    if missing:
        raise RunError(f"{source.name}: the netlist lacks " + ", ".join(missing))
    path = folder / source.name
    path.write_text("\n".join(deck) + "\n")
    return path


def simulate(name, source, run, edit=None):
    """One deck in its own folder under the run folder; its waveform table."""
    folder = run.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("waves.txt"):
        old.unlink()
    deck = localize(source, folder, run.header, run.netlist, edit)
    started = cpu_seconds()
    run_ngspice(folder, deck)
    run.cpu[name] = cpu_seconds() - started
    return Waves.read(folder / "waves.txt")


# measures

def crossing(waves, name, level, after, before=None, rising=True):
    found = waves.crossing(name, level, after, before, rising)
    if found is None:
        edge = "rise" if rising else "fall"
        raise VoidFigure(f"{name} does not {edge} through {level:.3f} V after {after * 1e9:.3f} ns")
    return found


def trim_code(waves, time, level):
    return int(waves.at("trim0", time) > level) + 2 * int(waves.at("trim1", time) > level)


def steady_code(waves, start, stop, level):
    """The trim code over the interval, or None when a trim pin crosses half supply within it."""
    for name in ("trim0", "trim1"):
        for rising in (True, False):
            if waves.crossing(name, level, start, stop, rising) is not None:
                return None
    return trim_code(waves, start, level)


RESTORED_FRACTION = 0.95


def restored(waves, time, vdd):
    """A read must start from a restored replica bitline, or its trip comes early."""
    level = waves.at("rbl", time)
    if level < RESTORED_FRACTION * vdd:
        raise VoidFigure(f"RBL is at {level:.3f} V when the read at {time * 1e9:.2f} ns starts")


def ends_at(waves, stop_ns):
    if waves.end < (stop_ns - 0.1) * 1e-9:
        raise VoidFigure(f"the run ends at {waves.end * 1e9:.2f} ns, before {stop_ns} ns")


def control_figures(waves, vdd):
    """The control deck: a read edge, a write edge, then PD, each found in turn after the wake reset."""
    level = vdd / 2
    awake = crossing(waves, "rst", level, 0.0, rising=False)
    figures = {}
    after = awake
    for access in ("read", "write"):
        clk = crossing(waves, "clk", level, after)
        busy = crossing(waves, "busy", level, clk)
        trip = crossing(waves, "trip", level, busy)
        idle = crossing(waves, "busy", level, busy, rising=False)
        if idle < trip:
            raise VoidFigure(f"BUSY fell before TRIP on the {access}")
        figures[f"clk_to_busy_{access}"] = (busy - clk) * 1e9
        figures[f"trip_to_idle_{access}"] = (idle - trip) * 1e9
        after = idle
    pd = crossing(waves, "pd", level, after)
    if waves.at("q", pd) < measures.HIGH_FRACTION * vdd:
        raise VoidFigure("Q was not high when PD rose")
    figures["sleep"] = (crossing(waves, "q", level, pd, rising=False) - pd) * 1e9
    return figures


def read_path_figures(waves, vdd, words=(1, 0)):
    """The read path deck: BUSY to RWL, RWL to TRIP, TRIP to se and se to Q of its slowest read, each
    read's Q level checked against its word at the next BUSY rise or the end."""
    level = vdd / 2
    starts = measures.rising_edges(waves, "busy", level, 0.0, None)
    if len(starts) != len(words):
        raise VoidFigure(f"{len(starts)} BUSY rises where the deck has {len(words)} reads")
    slowest = None
    for index, (busy, word) in enumerate(zip(starts, words)):
        stop = starts[index + 1] if index + 1 < len(starts) else waves.end
        restored(waves, busy, vdd)
        rwl = crossing(waves, "rwl", level, busy, stop)
        trip = crossing(waves, "trip", level, rwl, stop)
        # se is buffered from the trip stage's first inverter, beside TRIP, and can lead it
        se = crossing(waves, "se", level, rwl, stop)
        q = crossing(waves, "q", level, se, stop, rising=bool(word))
        settled = waves.at("q", stop)
        if (settled > level) != bool(word):
            raise VoidFigure(f"Q reads {settled:.3f} V after the read of {word}")
        stages = {"busy_to_wl": (rwl - busy) * 1e9, "wl_to_trip": (trip - rwl) * 1e9,
                  "trip_to_se": (se - trip) * 1e9, "se_to_q": (q - se) * 1e9, "code": trim_code(waves, rwl, level)}
        if slowest is None or q - busy > slowest[0]:
            slowest = (q - busy, stages)
    return slowest[1]


def replica_figures(waves, vdd):
    """The replica deck: RWL to TRIP of each read before test mode, TM to the first RWL rise, and the
    last whole loop period at each trim code with the code steady over the period, the start-up's
    first period aside."""
    level = vdd / 2
    tm = crossing(waves, "tm", level, 0.0)
    awake = crossing(waves, "rst", level, 0.0, tm, rising=False)
    trips = {}
    for busy in measures.rising_edges(waves, "busy", level, 0.0, tm):
        if busy < awake:
            raise VoidFigure("a read starts before the wake reset ends")
        restored(waves, busy, vdd)
        rwl = crossing(waves, "rwl", level, busy, tm)
        trips[trim_code(waves, rwl, level)] = (crossing(waves, "trip", level, rwl, tm) - rwl) * 1e9
    rises = measures.rising_edges(waves, "rwl", level, tm, None)
    if not rises:
        raise VoidFigure("the loop did not start")
    periods = {}
    # the first period after entry is the start-up's
    for first, second in zip(rises[1:], rises[2:]):
        code = steady_code(waves, first, second, level)
        if code is not None:
            periods[code] = (second - first) * 1e9
    return {"wl_to_trip": trips, "loop_start": (rises[0] - tm) * 1e9, "loop_period": periods}


def delay(waves, start, stop, level, after, before=None, start_rising=True, stop_rising=True):
    """From the first crossing of start after the given time to the first crossing of stop after it, in ns."""
    begin = crossing(waves, start, level, after, before, start_rising)
    end = crossing(waves, stop, level, begin, before, stop_rising)
    return (end - begin) * 1e9


def wake_time(waves, vdd, release_ns):
    """PD falling to the end of the wake reset (RST low) in the transistor read."""
    level = vdd / 2
    return delay(waves, "pd", "rst", level, (release_ns - 1.0) * 1e-9, None, False, False)


def read_stages(waves, start, stop, expected, level):
    """CLK to BUSY, BUSY to RWL, RWL to TRIP, TRIP to se and se to the last Q bit of one read, in ns."""
    clk = crossing(waves, "clk", level, start, stop)
    busy = crossing(waves, "busy", level, clk, stop)
    rwl = crossing(waves, "rwl", level, busy, stop)
    trip = crossing(waves, "trip", level, rwl, stop)
    se = crossing(waves, "se", level, rwl, stop)
    last = se
    for bit in range(16):
        rising = bool((expected >> bit) & 1)
        last = max(last, crossing(waves, measures.q_name(bit), level, se, stop, rising))
    return {"clk_to_busy": (busy - clk) * 1e9, "busy_to_wl": (rwl - busy) * 1e9, "wl_to_trip": (trip - rwl) * 1e9,
            "trip_to_se": (se - trip) * 1e9, "se_to_q": (last - se) * 1e9, "access": (last - clk) * 1e9}


def read_figures(waves, vdd):
    """Access time of the read bench by its own measure, and the stage delays of its slowest read."""
    schedule = programs.read()
    ends_at(waves, schedule.end_ns - 1.0)
    access = measures.access_time(waves, schedule, vdd)
    slowest = None
    for read in schedule.reads:
        start = (read.clk_ns - 0.5) * 1e-9
        stop = (read.clk_ns + schedule.period_ns) * 1e-9
        stages = read_stages(waves, start, stop, read.expected, vdd / 2)
        if slowest is None or stages["access"] > slowest["access"]:
            slowest = stages
    return access, slowest


# the run at one corner

class Run:
    def __init__(self, folder, header, netlist, corner, vdd):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.corner = corner
        self.vdd = vdd
        self.cpu = {}

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise RunError(", ".join(missing) + " not set")
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        for path in (header, netlist):
            if not path.is_file():
                raise RunError(f"{path} is missing")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        return cls(folder, header, netlist, os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]))


# the loop deck's code windows hold at least two periods when they are this many read paths long
LOOP_WINDOW_READ_PATHS = 4.0


def block_figures(run):
    """Every stage delay from the three block decks, in ns."""
    control = control_figures(simulate("control", BLOCK_DECKS / "control.sp", run), run.vdd)
    path = read_path_figures(simulate("read_path", BLOCK_DECKS / "read_path.sp", run), run.vdd)
    if path["code"] != 2:
        raise VoidFigure(f"the read path deck read at code {path['code']}, not the default 2")
    read_path_ns = path["busy_to_wl"] + path["wl_to_trip"] + path["trip_to_se"] + path["se_to_q"]
    window = LOOP_WINDOW_READ_PATHS * read_path_ns

    windows = []

    def windowed(line):
        if re.match(r"\.param\s+window\s*=", line, re.IGNORECASE):
            windows.append(line)
            return [f".param window={window:.2f}n"]
        return [line]

    waves = simulate("replica", BLOCK_DECKS / "replica.sp", run, windowed)
    if len(windows) != 1:
        raise RunError("replica.sp has no single .param window line")
    replica = replica_figures(waves, run.vdd)
    trips = dict(replica["wl_to_trip"])
    trips[2] = path["wl_to_trip"]
    for code in range(4):
        if code not in trips:
            raise VoidFigure(f"no read at trim code {code}")
        if code not in replica["loop_period"]:
            raise VoidFigure(f"no whole loop period at trim code {code}")
    busy_to_trip = path["busy_to_wl"] + path["wl_to_trip"]
    stages = {
        "clk_to_busy": control["clk_to_busy_read"],
        "busy_to_wl": path["busy_to_wl"],
        **{f"wl_to_trip_{code}": trips[code] for code in range(4)},
        "trip_to_se": path["trip_to_se"],
        "se_to_q": path["se_to_q"],
        "read_done": control["clk_to_busy_read"] + busy_to_trip + control["trip_to_idle_read"],
        "write_done": control["clk_to_busy_write"] + busy_to_trip + control["trip_to_idle_write"],
        "sleep": control["sleep"],
        **{f"loop_period_{code}": replica["loop_period"][code] for code in range(4)},
        "loop_start": replica["loop_start"],
    }
    return stages


READ_PROBES = {"pd": "v(pd)", "busy": "v(xb.xm.busy)", "rwl": "v(xb.xm.rwl)", "trip": "v(xb.xm.trip)",
               "se": "v(xb.xm.se)", "rst": "v(xb.xm.rst)"}


def transistor_read(run, stop_ns=None):
    """benches/read.sp at the corner with the stage nets saved beside the pins, run to its end or to
    stop_ns."""
    found = set()

    def probes(line):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".save":
            found.add(head)
            return [line + " " + " ".join(READ_PROBES.values())]
        if head == "wrdata":
            found.add(head)
            names = [name for name in READ_PROBES if name != "pd"]
            return [f"let {name} = {READ_PROBES[name]}" for name in names] + [line + " " + " ".join(READ_PROBES)]
        if head == ".tran" and stop_ns is not None:
            found.add(head)
            return [f"{words[0]} {words[1]} {stop_ns}n " + " ".join(words[3:])]
        return [line]

    waves = simulate("read", READ_DECK, run, probes)
    wanted = {".save", "wrdata"} | ({".tran"} if stop_ns is not None else set())
    if found != wanted:
        raise RunError(f"{READ_DECK.name} lacks one of " + ", ".join(sorted(wanted - found)))
    return waves


def wake_release_ns():
    releases = [time for time, levels in programs.read().events if levels.get("PD") == 0]
    if not releases:
        raise VoidFigure("the read schedule has no wake")
    return min(releases)


# model

PARAMETERS = ["clk_to_busy", "busy_to_wl", "wl_to_trip_0", "wl_to_trip_1", "wl_to_trip_2", "wl_to_trip_3",
              "trip_to_se", "se_to_q", "read_done", "write_done", "sleep", "wake",
              "loop_period_0", "loop_period_1", "loop_period_2", "loop_period_3", "loop_start"]


def define_name(parameter):
    name = parameter.upper()
    match = re.match(r"(.*)_(\d)$", name)
    if match:
        return f"BAGRBL_{match.group(1)}_NS_{match.group(2)}"
    return f"BAGRBL_{name}_NS"


def params_text(stages, corner, wake_source):
    missing = [name for name in PARAMETERS if name not in stages]
    if missing:
        raise RunError("no figure for " + ", ".join(missing))
    lines = [f"// generated by py/model_bench.py at corner {corner} from block simulations",
             f"// the wake comes from {wake_source}, which no small deck serves"]
    lines += [f"`define {define_name(name)} {stages[name]:.4f}" for name in PARAMETERS]
    return "\n".join(lines) + "\n"


ACCESS_LINE = re.compile(r"^access_ns\s*=\s*(\S+)\s*$", re.MULTILINE)
MODEL_SOURCES = ["model/bagrbl.sv", "rtl/bagrbl_counter.sv", "model/tb_access.sv"]


def model_access(run):
    """The model's read access from model/tb_access.sv at the default trim code, in ns."""
    folder = run.folder / "model"
    folder.mkdir(exist_ok=True)
    sources = [ROOT / name for name in MODEL_SOURCES]
    for source in sources:
        if not source.is_file():
            raise RunError(f"{source} is missing")
    binary = folder / "tb_access.vvp"
    compile_log = folder / "compile.log"
    with open(compile_log, "w") as handle:
        # Icarus looks for an include in its working folder first, so it starts in the one holding this
        # run's parameter file
        result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", f"-I{run.folder}",
                                 "-o", str(binary)] + [str(source) for source in sources],
                                cwd=run.folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RunError(f"iverilog failed, see {compile_log}")
    result = subprocess.run(["vvp", "-n", str(binary), "+code=2"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"the model's access bench failed, see {folder / 'run.log'}")
    return model_access_ns(result.stdout)


def model_access_ns(text):
    found = ACCESS_LINE.findall(text)
    if len(found) != 1:
        raise VoidFigure(f"{len(found)} access_ns lines in the model's output")
    try:
        value = float(found[0])
    except ValueError as error:
        raise VoidFigure(f"access_ns reads {found[0]!r}") from error
    if not value > 0:
        raise VoidFigure(f"access_ns is {value}")
    return value


# the parameter file holds four decimals
SUM_TOLERANCE_NS = 5e-4


def check_sum(model, stages):
    """The model's access must be the sum of this run's stages at code 2, or it read another file."""
    total = sum(stages[name] for name in ("clk_to_busy", "busy_to_wl", "wl_to_trip_2", "trip_to_se", "se_to_q"))
    if abs(model - total) > SUM_TOLERANCE_NS:
        raise RunError(f"the model's access of {model} ns is not the {total:.4f} ns of this run's stages")


def error_pct(model, transistor):
    if not transistor > 0:
        raise VoidFigure(f"transistor access of {transistor} ns")
    return 100.0 * abs(model - transistor) / transistor


# main

def main(argv):
    parser = argparse.ArgumentParser(prog="model_bench.py")
    parser.add_argument("--params-only", action="store_true",
                        help="write bagrbl_params.svh only, the wake from the transistor read up to its first edge")
    args = parser.parse_args(argv[1:])
    try:
        run = Run.from_environment()
        stages = block_figures(run)
        release = wake_release_ns()
        if args.params_only:
            # the wake needs the whole periphery on the header, so the read runs only up to its first edge
            first_edge = programs.read().reads[0].clk_ns
            waves = transistor_read(run, stop_ns=first_edge)
            ends_at(waves, first_edge)
            stages["wake"] = wake_time(waves, run.vdd, release)
            (run.folder / "bagrbl_params.svh").write_text(
                params_text(stages, run.corner, "the transistor read's first part"))
            figures = {f"{name}_ns": stages[name] for name in PARAMETERS}
        else:
            waves = transistor_read(run)
            transistor, slowest = read_figures(waves, run.vdd)
            stages["wake"] = wake_time(waves, run.vdd, release)
            (run.folder / "bagrbl_params.svh").write_text(
                params_text(stages, run.corner, "the transistor read's own waveform"))
            model = model_access(run)
            check_sum(model, stages)
            figures = {"access_error_pct": error_pct(model, transistor), "model_access_ns": model,
                       "transistor_access_ns": transistor}
            figures.update({f"{name}_ns": stages[name] for name in PARAMETERS})
            figures.update({f"transistor_{name}_ns": value for name, value in slowest.items() if name != "access"})
        figures.update({f"{name}_cpu_s": seconds for name, seconds in run.cpu.items()})
    except (RunError, VoidFigure, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
