from pathlib import Path

import numpy as np
import pytest

import model_bench as bench
from bagrbl.waves import VoidFigure, Waves

CASES = Path(__file__).parent / "cases"
VDD = 1.2
STEP = 0.005e-9
SLEW = 0.04e-9


def table(end_ns, signals):
    """Waves from (time in ns, level) edges per signal, each edge a linear ramp starting at its time."""
    time = np.arange(0.0, end_ns * 1e-9 + STEP / 2, STEP)
    columns = []
    for edges in signals.values():
        level = edges[0][1]
        signal = np.full_like(time, level)
        for when, target in edges[1:]:
            start = when * 1e-9
            fraction = np.clip((time - start) / SLEW, 0.0, 1.0)
            signal = np.where(time >= start, level + (target - level) * fraction, signal)
            level = target
        columns.append(signal)
    return Waves(["time"] + list(signals), np.column_stack([time] + columns))


def pulses(*spans, start=0.0):
    """Edges of high pulses, each (rise, fall) in ns."""
    edges = [(0.0, start)]
    for rise, fall in spans:
        edges += [(rise, VDD), (fall, 0.0)]
    return edges


# half supply is crossed half a slew after an edge starts, so a delay between two edges is their distance


def test_control_figures_known_answer():
    waves = table(20, {
        "rst": [(0, VDD), (4.0, 0.0)],
        "clk": pulses((6.0, 8.25), (10.5, 12.75)),
        "busy": pulses((6.7, 8.5), (11.3, 13.2)),
        "trip": pulses((8.0, 9.6), (12.5, 14.1)),
        "pd": [(0, VDD), (3.0, 0.0), (15.0, VDD)],
        "q": [(0, 0.0), (4.5, VDD), (15.5, 0.0)],
    })
    figures = bench.control_figures(waves, VDD)
    assert figures["clk_to_busy_read"] == pytest.approx(0.7, abs=1e-3)
    assert figures["clk_to_busy_write"] == pytest.approx(0.8, abs=1e-3)
    assert figures["trip_to_idle_read"] == pytest.approx(0.5, abs=1e-3)
    assert figures["trip_to_idle_write"] == pytest.approx(0.7, abs=1e-3)
    assert figures["sleep"] == pytest.approx(0.5, abs=1e-3)


def test_control_busy_falling_before_trip_is_void():
    waves = table(20, {
        "rst": [(0, VDD), (4.0, 0.0)],
        "clk": pulses((6.0, 8.25), (10.5, 12.75)),
        "busy": pulses((6.7, 7.5), (11.3, 13.2)),
        "trip": pulses((8.0, 9.6), (12.5, 14.1)),
        "pd": [(0, VDD), (3.0, 0.0), (15.0, VDD)],
        "q": [(0, 0.0), (4.5, VDD), (15.5, 0.0)],
    })
    with pytest.raises(VoidFigure, match="BUSY fell before TRIP"):
        bench.control_figures(waves, VDD)


def test_control_without_sleep_is_void():
    waves = table(20, {
        "rst": [(0, VDD), (4.0, 0.0)],
        "clk": pulses((6.0, 8.25), (10.5, 12.75)),
        "busy": pulses((6.7, 8.5), (11.3, 13.2)),
        "trip": pulses((8.0, 9.6), (12.5, 14.1)),
        "pd": [(0, VDD), (3.0, 0.0), (15.0, VDD)],
        "q": [(0, 0.0), (4.5, VDD)],
    })
    with pytest.raises(VoidFigure, match="q does not fall"):
        bench.control_figures(waves, VDD)


def read_path_waves(q_rise, q_fall, code=2, flips_back=False):
    """Reads at 3.5 ns (ones) and 8 ns (zeros): RWL 0.5 ns after BUSY, TRIP 0.4 ns later, se 0.05 ns
    ahead of TRIP; Q follows se by q_rise and q_fall, and with flips_back rises again at 10 ns."""
    q = [(0, 0.0), (4.35 + q_rise, VDD), (8.85 + q_fall, 0.0)] + ([(10.0, VDD)] if flips_back else [])
    return table(12.5, {
        "busy": pulses((3.5, 6.7), (8.0, 11.2)),
        "rwl": pulses((4.0, 5.0), (8.5, 9.5)),
        "trip": pulses((4.4, 6.0), (8.9, 10.5)),
        "se": pulses((4.35, 5.5), (8.85, 10.0)),
        "q": q,
        "rbl": [(0, VDD)],
        "trim0": [(0, VDD * (code & 1))],
        "trim1": [(0, VDD * (code >> 1))],
    })


@pytest.mark.parametrize("q_rise, q_fall", [(0.6, 0.5), (0.5, 0.6)])
def test_read_path_takes_the_slower_read(q_rise, q_fall):
    figures = bench.read_path_figures(read_path_waves(q_rise, q_fall), VDD)
    assert figures["busy_to_wl"] == pytest.approx(0.5, abs=1e-3)
    assert figures["wl_to_trip"] == pytest.approx(0.4, abs=1e-3)
    assert figures["trip_to_se"] == pytest.approx(-0.05, abs=1e-3)
    assert figures["se_to_q"] == pytest.approx(0.6, abs=1e-3)
    assert figures["code"] == 2


def test_read_path_reports_the_code():
    assert bench.read_path_figures(read_path_waves(0.6, 0.5, code=1), VDD)["code"] == 1


def test_read_path_wrong_data_is_void():
    with pytest.raises(VoidFigure, match="Q reads"):
        bench.read_path_figures(read_path_waves(0.6, 0.5, flips_back=True), VDD)


def test_read_path_missing_read_is_void():
    waves = read_path_waves(0.6, 0.5)
    with pytest.raises(VoidFigure, match="BUSY rises"):
        bench.read_path_figures(waves, VDD, words=(1, 0, 1))


def loop_waves(trips, periods, switch_ns, tm_ns=15.0, start_ns=1.2, end_ns=45.0, rbl_low_ns=None, awake_ns=2.0,
               startup_ns=0.0):
    """Reads before test mode with a TRIP delay per code, then the loop: RWL rises with the period of the
    code in force at the rise, the first period startup_ns longer, codes stepping 3, 2, 1, 0 at the
    switch times."""
    codes = [3, 2, 1, 0]
    code_edges = [(0.0, codes[0])] + list(zip(switch_ns, codes[1:]))
    read_codes = list(trips)
    busy = [(3.0 + 4.0 * index, 5.0 + 4.0 * index) for index in range(len(read_codes))]
    rwl = [(rise + 0.5, rise + 1.2) for rise, _ in busy]
    trip = [(rise + 0.5 + trips[code], rise + 1.8) for (rise, _), code in zip(busy, read_codes)]
    time = tm_ns + start_ns
    extra = startup_ns
    while time < end_ns - 3.0:
        code = [code for when, code in code_edges if when <= time][-1]
        rwl.append((time, time + periods[code] / 2))
        time += periods[code] + extra
        extra = 0.0

    def pins(bit):
        edges = [(0.0, VDD * ((read_codes[0] >> bit) & 1))]
        for index, code in enumerate(read_codes[1:], start=1):
            edges.append((busy[index][0] - 1.0, VDD * ((code >> bit) & 1)))
        edges.append((tm_ns - 1.0, VDD * ((codes[0] >> bit) & 1)))
        for when, code in code_edges[1:]:
            edges.append((when, VDD * ((code >> bit) & 1)))
        return edges

    rbl = [(0.0, VDD)] if rbl_low_ns is None else [(0.0, VDD), (rbl_low_ns, 0.5 * VDD), (rbl_low_ns + 1.0, VDD)]
    return table(end_ns, {
        "tm": [(0.0, 0.0), (tm_ns, VDD)],
        "rst": [(0.0, VDD), (awake_ns, 0.0)],
        "rbl": rbl,
        "busy": pulses(*busy),
        "rwl": pulses(*rwl),
        "trip": pulses(*trip),
        "trim0": pins(0),
        "trim1": pins(1),
    })


TRIPS = {0: 0.30, 1: 0.33, 3: 0.41}
PERIODS = {3: 2.4, 2: 2.3, 1: 2.2, 0: 2.1}


def test_replica_figures_known_answer():
    # rises at 16.2, 18.6, 21.0 and 23.4 ns at code 3, then 2.3 ns apart from 23.4 ns at code 2,
    # 2.2 ns from 30.3 ns at code 1 and 2.1 ns from 36.9 ns at code 0
    figures = bench.replica_figures(loop_waves(TRIPS, PERIODS, [23.0, 29.0, 35.0]), VDD)
    assert figures["wl_to_trip"] == pytest.approx(TRIPS, abs=1e-3)
    assert figures["loop_start"] == pytest.approx(1.2, abs=1e-3)
    assert figures["loop_period"] == pytest.approx(PERIODS, abs=1e-3)


def test_replica_start_up_period_is_left_out():
    # rises at 16.2, 18.9 and 21.3 ns: the steady period at code 3 before 20 ns is the start-up's
    figures = bench.replica_figures(loop_waves(TRIPS, PERIODS, [20.0, 27.0, 33.0], startup_ns=0.3), VDD)
    assert 3 not in figures["loop_period"]
    assert figures["loop_period"][2] == pytest.approx(2.3, abs=1e-3)


def test_replica_period_straddling_a_code_step_is_left_out():
    # code 2 takes over at 22 ns, inside the period from 21.0 ns, which stays at code 3's 2.4 ns
    figures = bench.replica_figures(loop_waves(TRIPS, PERIODS, [22.0, 27.0, 33.0]), VDD)
    assert figures["loop_period"][2] == pytest.approx(2.3, abs=1e-3)
    assert figures["loop_period"][3] == pytest.approx(2.4, abs=1e-3)


def test_replica_short_window_loses_the_code():
    # code 1 holds from 27.0 to 28.0 ns only, no whole period
    figures = bench.replica_figures(loop_waves(TRIPS, PERIODS, [20.5, 27.0, 28.0]), VDD)
    assert 1 not in figures["loop_period"]


def test_replica_read_before_the_wake_is_void():
    with pytest.raises(VoidFigure, match="wake reset"):
        bench.replica_figures(loop_waves(TRIPS, PERIODS, [23.0, 29.0, 35.0], awake_ns=5.0), VDD)


def test_replica_read_on_a_low_bitline_is_void():
    # the second read starts at 7 ns while RBL is still on its way back
    with pytest.raises(VoidFigure, match="RBL is at"):
        bench.replica_figures(loop_waves(TRIPS, PERIODS, [23.0, 29.0, 35.0], rbl_low_ns=6.8), VDD)


def test_replica_without_loop_is_void():
    waves = table(30, {"tm": [(0.0, 0.0), (15.0, VDD)], "rst": [(0.0, VDD), (2.0, 0.0)], "rbl": [(0.0, VDD)],
                       "busy": pulses((3.0, 5.0)), "rwl": pulses((3.5, 4.2)),
                       "trip": pulses((3.9, 4.8)), "trim0": [(0.0, 0.0)], "trim1": [(0.0, 0.0)]})
    with pytest.raises(VoidFigure, match="loop did not start"):
        bench.replica_figures(waves, VDD)


def macro_waves(q_delay, bad_bit=None):
    """The transistor read's stage nets around a read at 18.5 ns that sets every Q bit."""
    signals = {
        "clk": pulses((18.5, 21.0)),
        "busy": pulses((19.2, 20.6)),
        "rwl": pulses((19.7, 20.2)),
        "trip": pulses((20.1, 21.3)),
        "se": pulses((20.05, 21.5)),
        "pd": [(0.0, VDD), (6.0, 0.0)],
        "rst": [(0.0, VDD), (11.8, 0.0)],
    }
    for bit in range(16):
        rise = 20.05 + q_delay + 0.01 * bit
        signals[f"q{bit}"] = [(0.0, 0.0)] if bit == bad_bit else [(0.0, 0.0), (rise, VDD)]
    return table(23.5, signals)


def test_read_stages_known_answer():
    stages = bench.read_stages(macro_waves(0.6), 18.0e-9, 23.5e-9, 0xFFFF, VDD / 2)
    assert stages["clk_to_busy"] == pytest.approx(0.7, abs=1e-3)
    assert stages["busy_to_wl"] == pytest.approx(0.5, abs=1e-3)
    assert stages["wl_to_trip"] == pytest.approx(0.4, abs=1e-3)
    assert stages["trip_to_se"] == pytest.approx(-0.05, abs=1e-3)
    # the last of the 16 bits, 0.15 ns after the first
    assert stages["se_to_q"] == pytest.approx(0.75, abs=1e-3)
    assert stages["access"] == pytest.approx(2.3, abs=1e-3)


def test_read_stages_bit_that_stays_is_void():
    with pytest.raises(VoidFigure, match="q7"):
        bench.read_stages(macro_waves(0.6, bad_bit=7), 18.0e-9, 23.5e-9, 0xFFFF, VDD / 2)


def test_wake_time_known_answer():
    assert bench.wake_time(macro_waves(0.6), VDD, 6.0) == pytest.approx(5.8, abs=1e-3)


def test_model_access_parsed():
    assert bench.model_access_ns((CASES / "model_bench_access.txt").read_text()) == pytest.approx(2.1257)


@pytest.mark.parametrize("text", [(CASES / "model_bench_access_garbled.txt").read_text(), "code = 2\n",
                                  "access_ns = 2.1\naccess_ns = 2.2\n", "access_ns = -1.0\n"])
def test_model_access_bad_output_is_void(text):
    with pytest.raises(VoidFigure):
        bench.model_access_ns(text)


def test_error_pct_both_signs():
    assert bench.error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert bench.error_pct(1.8, 2.0) == pytest.approx(10.0)
    assert bench.error_pct(2.0, 2.2) == pytest.approx(100 * 0.2 / 2.2)
    with pytest.raises(VoidFigure):
        bench.error_pct(2.0, 0.0)


def test_model_access_is_the_sum_of_the_stages():
    stages = {"clk_to_busy": 0.7, "busy_to_wl": 0.5, "wl_to_trip_2": 0.4, "wl_to_trip_3": 0.45,
              "trip_to_se": -0.05, "se_to_q": 0.6}
    bench.check_sum(2.15, stages)
    with pytest.raises(bench.RunError):
        bench.check_sum(2.2, stages)
    with pytest.raises(bench.RunError):
        bench.check_sum(2.05, stages)


def test_params_text_names_and_order():
    stages = {name: 0.1 * (index + 1) for index, name in enumerate(bench.PARAMETERS)}
    text = bench.params_text(stages, "ss", "the transistor read's own waveform")
    lines = text.splitlines()
    assert lines[0] == "// generated by py/model_bench.py at corner ss from block simulations"
    assert "`define BAGRBL_CLK_TO_BUSY_NS 0.1000" in lines
    assert "`define BAGRBL_WL_TO_TRIP_NS_3 0.6000" in lines
    assert "`define BAGRBL_LOOP_PERIOD_NS_0 1.3000" in lines
    assert "`define BAGRBL_LOOP_START_NS 1.7000" in lines
    assert sum(line.startswith("`define") for line in lines) == 17


def test_params_text_missing_stage_fails():
    stages = {name: 0.5 for name in bench.PARAMETERS if name != "wake"}
    with pytest.raises(bench.RunError, match="wake"):
        bench.params_text(stages, "tt", "the transistor read")


def test_subckt_filter_and_missing_cells():
    level = (CASES / "model_bench_deck" / "level.sp").read_text()
    assert bench.defined_subckts(level) == {"chain", "inv"}
    kept = bench.without_subckts(level, {"inv"})
    assert bench.defined_subckts(kept) == {"chain"}
    assert "xn Y A" not in kept
    assert bench.missing_subckts([kept]) == ["inv"]
    assert bench.missing_subckts([level]) == []


def test_subckt_without_ends_fails():
    with pytest.raises(bench.RunError, match="no .ends"):
        bench.without_subckts(".subckt inv Y A\nxn Y A 0 0 sg13_lv_nmos\n", {"inv"})


def test_localize_swaps_models_cells_and_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.08\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "model_bench_deck" / "netlist" / "leaves.spice").read_text())
    deck = bench.localize(CASES / "model_bench_deck" / "deck.sp", tmp_path, header, netlist,
                          cell_folder=CASES / "model_bench_deck" / "netlist")
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("small deck")
    assert lines[1] == f".include {header}"
    assert lines[2] == f".include {netlist}"
    assert not any(line.startswith((".lib", ".param vdd")) or "leaves.spice" in line for line in lines)
    levels = [line.split()[1] for line in lines[3:] if line.startswith(".include")]
    assert len(levels) == 1 and Path(levels[0]).parent == tmp_path
    assert bench.defined_subckts(Path(levels[0]).read_text()) == {"chain"}


def test_localize_fails_on_a_missing_cell(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.08\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("deck with a gate nobody defines\nxg a b vdd 0 nand2\n.end\n")
    with pytest.raises(bench.RunError, match="lacks nand2"):
        bench.localize(deck, tmp_path / "run", header, netlist)


def test_localize_fails_on_a_missing_include(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.08\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("deck with a lost level\n.include nowhere.sp\n.end\n")
    with pytest.raises(bench.RunError, match="missing"):
        bench.localize(deck, tmp_path, header, netlist)


def test_ngspice_error_fails_the_run(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text((CASES / "model_bench_broken.sp").read_text())
    with pytest.raises(bench.RunError, match="unknown subckt|exit status"):
        bench.run_ngspice(tmp_path, deck)


def test_bench_without_its_environment_prints_no_figure(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["model_bench.py"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_bench_with_a_missing_netlist_prints_no_figure(monkeypatch, capsys, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert bench.main(["model_bench.py"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cells.spice is missing" in captured.err
