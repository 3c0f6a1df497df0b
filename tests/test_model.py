import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SOURCES = [ROOT / "model" / "bagrbl.sv", ROOT / "rtl" / "bagrbl_counter.sv", ROOT / "model" / "tb_access.sv"]

# tests/cases/model_params: 0.31 + 0.47 + trip + 0.19 + 0.58 ns
ACCESS_NS = {0: 1.67, 1: 1.78, 3: 2.21}


def compile_access(tmp_path, params, defines=()):
    binary = tmp_path / "tb_access.vvp"
    command = ["iverilog", "-g2012", "-Wno-timescale", "-I", str(params), "-o", str(binary)]
    command += [f"-D{define}" for define in defines] + [str(source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    return binary, result


def run_access(binary, *plusargs):
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True)
    found = re.findall(r"^access_ns = ([0-9.]+)$", result.stdout, re.MULTILINE)
    return result.returncode, [float(value) for value in found]


@pytest.mark.parametrize("code", [0, 3])
def test_access_is_the_sum_of_the_stages(tmp_path, code):
    binary, result = compile_access(tmp_path, CASES / "model_params")
    assert result.returncode == 0, result.stderr
    status, values = run_access(binary, f"+code={code}")
    assert status == 0
    assert values == [pytest.approx(ACCESS_NS[code], abs=1e-6)]


def test_access_code_from_define(tmp_path):
    binary, result = compile_access(tmp_path, CASES / "model_params", ["BAGRBL_TRIM_CODE=1"])
    assert result.returncode == 0, result.stderr
    status, values = run_access(binary)
    assert status == 0
    assert values == [pytest.approx(ACCESS_NS[1], abs=1e-6)]


def test_access_code_out_of_range_fails(tmp_path):
    binary, result = compile_access(tmp_path, CASES / "model_params")
    assert result.returncode == 0, result.stderr
    status, values = run_access(binary, "+code=4")
    assert status != 0
    assert values == []


def test_missing_or_garbled_parameters_fail(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    _, result = compile_access(tmp_path, empty)
    assert result.returncode != 0
    _, result = compile_access(tmp_path, CASES / "model_params_garbled")
    assert result.returncode != 0


def run_logic(root, mode, out, params=None, path=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if params:
        env["MODEL_PARAMS"] = str(params)
    if path is not None:
        env["PATH"] = path
    return subprocess.run(["bash", "tests/logic/run.sh", mode, str(out)], cwd=root, env=env,
                          capture_output=True, text=True)


def figures(stdout):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", stdout, re.MULTILINE)}


def test_logic_bench_and_reset_test_pass(tmp_path):
    result = run_logic(ROOT, "all", tmp_path / "out", params=CASES / "model_params")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 0, "reset_unknowns": 0}


def test_logic_bench_catches_the_planted_counter_fault(tmp_path):
    copy = tmp_path / "copy"
    for folder in ["model", "rtl", "tests/logic", "tests/faults"]:
        shutil.copytree(ROOT / folder, copy / folder)
    with open(ROOT / "tests" / "faults" / "counter_carry_nibble.patch") as patch:
        subprocess.run(["patch", "-p1"], cwd=copy, stdin=patch, check=True, capture_output=True)
    result = run_logic(copy, "bench", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] > 0


def test_patterns_report_every_pattern(tmp_path):
    result = run_logic(ROOT, "patterns", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    counts = re.findall(r"^(\w+) errors = (\d+)", result.stdout, re.MULTILINE)
    assert [name for name, _ in counts] == [
        "walking_one", "walking_zero", "march_c_zeros", "march_c_checkerboard",
        "read_after_write_same", "read_after_write_next",
    ]
    assert all(count == "0" for _, count in counts)


def test_logic_run_without_icarus_fails(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ["bash", "dirname", "mkdir", "grep", "tail", "head", "cat"]:
        os.symlink(shutil.which(tool), tools / tool)
    result = run_logic(ROOT, "all", tmp_path / "out", path=str(tools))
    assert result.returncode != 0
    assert figures(result.stdout) == {}
