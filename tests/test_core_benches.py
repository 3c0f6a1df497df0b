import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "core"
VDD = 1.2
EDGE = 20e-12


def edge(time, fraction, rising):
    """PWL points of a 20 ps edge that passes fraction * VDD at time."""
    start = time - (fraction if rising else 1 - fraction) * EDGE
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return f"pwl(0 {low} {start:.4e} {low} {start + EDGE:.4e} {high})"


def measure(tmp_path, bench, sources):
    """Run a bench's own control block on the given node waveforms; its printed figures."""
    text = (BENCHES / f"{bench}.sp").read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    lines = [f"{bench} measures on known waves", f"vvdd vdd 0 {VDD}"]
    lines += [f"v{node} {node} 0 {wave}" for node, wave in sources.items()]
    lines += [".tran 10p 5n", control, ".end", ""]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.findall(r"^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)\s*$", run.stdout, re.M | re.I)
    return {name: float(value) for name, value in found}


CASES = {
    "sense_amp": ("decision_ns", {"se": (2.1e-9, 0.5, True), "bit": (2.6e-9, 0.5, True)}, 0.5),
    "precharge": ("restore_ns", {"pre_n": (2.1e-9, 0.5, False), "bl": (2.4e-9, 0.9, True)}, 0.3),
    "replica_col": ("rbl_fall_ns", {"rwl": (1.6e-9, 0.5, True), "rbl": (1.75e-9, 0.5, False)}, 0.15),
    "se_gen": ("se_delay_ns", {"rbl": (2.2e-9, 0.5, False), "se": (2.5e-9, 0.5, True)}, 0.3),
}


@pytest.mark.parametrize("bench", CASES)
def test_known_delay(tmp_path, bench):
    name, waves, expected = CASES[bench]
    figures = measure(tmp_path, bench, {node: edge(*wave) for node, wave in waves.items()})
    assert figures[name] == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("bench", CASES)
def test_wrong_edge_gives_no_figure(tmp_path, bench):
    name, waves, _ = CASES[bench]
    swapped = {node: edge(time, 1 - fraction, not rising) for node, (time, fraction, rising) in waves.items()}
    assert name not in measure(tmp_path, bench, swapped)


@pytest.mark.parametrize("bench", CASES)
def test_missing_node_gives_no_figure(tmp_path, bench):
    name, waves, _ = CASES[bench]
    first, *rest = waves
    assert name not in measure(tmp_path, bench, {node: edge(*waves[node]) for node in rest})
