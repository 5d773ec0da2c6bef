# ==============================================================================
# test_model.py -- driver model testbenches under Icarus
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "model" / "costel_tx.sv"
BENCHES = ROOT / "tests" / "model"

# Five checks on unknown outputs, then 29 for each of the four range sections
CHECKS = 5 + 4 * 29


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH, the model tests need Icarus Verilog")
    return path


def simulate(work, bench, defines=()):
    image = work / f"{bench}.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", *(f"-D{name}" for name in defines),
         "-o", str(image), str(MODEL), str(BENCHES / f"{bench}.sv")],
        cwd=work, capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=work,
                         capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("model"), "costel_tx_tb")


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def test_bench_passes(bench):
    code, output = bench
    assert code == 0, output
    assert "PASS" in output.splitlines(), output
    assert "FAIL" not in output, output


def test_bench_runs_every_check(bench):
    _, output = bench
    passed = [line for line in output.splitlines() if line.endswith(" ok")]
    assert len(passed) == CHECKS, output


def test_bench_covers_both_range_orders(bench):
    _, output = bench
    order = [line.split()[0] for line in output.splitlines()
             if " 0101 one, OUTP " in line]
    assert order == ["high", "low", "low", "high"], output


@pytest.mark.parametrize("defines, expected", [
    ((), [("QF_N_LOW", "unset")]),
    (("SHORT_LATENCY",), [("LATENCY", "invalid"), ("RUN_SHIFT_LOW", "invalid")]),
    (("BIG_SHIFT",), [("QF_N_LOW", "unset"), ("RUN_SHIFT_HIGH", "invalid")]),
])
def test_bad_parameter_stops_the_model(tmp_path, defines, expected):
    code, output = simulate(tmp_path, "costel_tx_unset_tb", defines)
    assert code == 1, output

    report = re.search(r"bad parameters:(.*)", output)
    assert report is not None, output
    assert re.findall(r"(\w+) \((unset|invalid)\)", report.group(1)) == expected, output
