import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
KERNEL = {-1: 0.01, 0: 0.74, 1: 0.19, 2: 0.045}
THRESHOLDS = [8.1, 15.37, 12.0, 11.2, 13.75, 10.3, 12.6, 14.9]


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    program = tmp_path_factory.mktemp("controller") / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(program), str(ROOT / "benches/threshold_ctl.v"),
                    str(ROOT / "tests/cases/threshold_ctl_bench.v")], check=True)
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True)
    codes = {int(n): int(code) for n, code in re.findall(r"(?m)^code (\d+) (\d+)$", done.stdout)}
    decisions = {int(n): int(bit) for n, bit in re.findall(r"(?m)^decision (\d+) (\d+)$", done.stdout)}
    return codes, decisions


def test_schedule(log):
    codes, _ = log
    assert all(codes[n] == 0 for n in range(0, 16))
    assert [codes[n] for n in range(16, 24)] == [0, 800, 0, 0, 0, 800, 0, 0]
    assert all(codes[n] > 0 for n in range(24, 96))
    assert all(codes[n] == 0 for n in range(96, 160))


def test_bisection_brackets_each_threshold(log):
    codes, decisions = log
    charge = {n: 0.025 * code for n, code in codes.items()}
    for k, threshold in enumerate(THRESHOLDS):
        zeros, ones = [], []
        for n in range(24 + k, 96, 8):
            sampled = sum(tap * charge[n - j] for j, tap in KERNEL.items())
            (ones if decisions[n] else zeros).append(sampled)
        assert max(zeros) < threshold < min(ones)
        assert min(ones) - max(zeros) < 0.1
