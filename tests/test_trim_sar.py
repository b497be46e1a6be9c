import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/trim_sar.sv"
BENCH = ROOT / "tests/cases/trim_sar_bench.sv"
COSIM_DECK = ROOT / "tests/cases/trim_sar_cosim.sp"

WAIT_NS = 128 * 8
# what the trim must make of the default balances of the bench and the d_cosim deck
# (25.45, 25.98, -3, 60, 51.3, 0.6, 52.2 and 37 codes)
CODES = [37, 38, 12, 63, 63, 13, 63, 49]
OUT_OF_RANGE = [0, 0, 1, 1, 0, 0, 1, 0]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, and the trim logic cannot be checked without it")
    return path


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    compiled = tmp_path_factory.mktemp("trim_sar") / "bench.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(compiled), str(RTL), str(BENCH)],
                   check=True)
    return compiled


def simulate(program, **scenario):
    arguments = [f"+{name}={value}" for name, value in scenario.items()]
    run = subprocess.run([tool("vvp"), "-n", str(program), *arguments],
                         capture_output=True, text=True, check=True)
    codes = {int(k): (int(code), int(flag))
             for k, code, flag in re.findall(r"(?m)^code (\d) (\d+) (\d)$", run.stdout)}
    names = "done|trim_search|edges_asleep|edges_after_done|unknown|misplaced"
    figures = dict(re.findall(rf"(?m)^({names}) (\d+)$", run.stdout))
    if len(codes) != 8 or len(figures) != 6:
        pytest.fail(f"the bench printed no full report\n{run.stdout[-3000:]}")
    trials = {}
    for k, time in re.findall(r"(?m)^msb_trial (\d) ([\d.]+)$", run.stdout):
        trials.setdefault(int(k), []).append(float(time))
    events = {name: float(time)
              for name, time in re.findall(r"(?m)^(pwrdn_fall|done_rise) ([\d.]+)$", run.stdout)}
    return {
        "codes": [codes[k][0] for k in range(8)],
        "out_of_range": [codes[k][1] for k in range(8)],
        "trials": trials,
        "events": events,
        **{name: int(value) for name, value in figures.items()},
    }


def assert_trimmed(result, codes=CODES, out_of_range=OUT_OF_RANGE):
    assert result["codes"] == codes
    assert result["out_of_range"] == out_of_range
    assert result["done"] == 1
    assert result["trim_search"] == 0
    assert result["unknown"] == 0
    assert result["misplaced"] == 0
    assert result["edges_asleep"] == 0
    assert result["edges_after_done"] == 0
    assert sorted(result["trials"]) == list(range(8))


def test_half_codes_and_range_ends(program):
    result = simulate(program)
    assert_trimmed(result)
    assert all(min(times) >= WAIT_NS for times in result["trials"].values())


def test_noisy_decisions_at_fifteen_votes(program):
    # each balance lies 0.4 code from a flip point, against 0.5 code rms of decision noise
    balances = [25.1, 25.9, 10.1, 40.9, 33.1, 18.9, 5.1, 47.9]
    scenario = {f"balance{k}": round(1000 * balance) for k, balance in enumerate(balances)}
    result = simulate(program, noise=500, seed=7, **scenario)
    assert_trimmed(result, [round(balance) + 12 for balance in balances], [0] * 8)


def test_word_clk_on_the_capturing_edge(program):
    # word_clk reaches the logic 0.15 ns before the trim_clk edge that launched it
    assert_trimmed(simulate(program, word_delay_ps=-150))


def test_late_start(program):
    result = simulate(program, start_ns=2500)
    assert_trimmed(result)
    assert all(min(times) >= 2500 + WAIT_NS for times in result["trials"].values())


def test_powerdown_mid_search(program):
    # decisions are wrong for 1 us after the release, which only the full wait rides out
    result = simulate(program, pwrdn_ns=3001, pwrdn_ps=500000, garbage_ns=1000, end_ns=20000)
    assert_trimmed(result)
    release = result["events"]["pwrdn_fall"]
    assert all(len(times) == 2 and times[0] < 3001 and times[1] >= release + WAIT_NS
               for times in result["trials"].values())


def test_powerdown_mid_search_bench_reaches_the_trials(program):
    # wrong decisions that outlast the wait by more than half the votes on the MSB spoil the codes
    result = simulate(program, pwrdn_ns=3001, pwrdn_ps=500000, garbage_ns=2000, end_ns=20000)
    assert result["done"] == 1
    assert result["codes"] != CODES


def test_powerdown_shorter_than_a_clock(program):
    # 2 ns inside the low half of trim_clk, which stays low throughout
    result = simulate(program, pwrdn_ns=3001, pwrdn_ps=2000, end_ns=20000)
    assert_trimmed(result)
    assert result["events"]["pwrdn_fall"] == pytest.approx(3003.0)
    assert all(len(times) == 2 and times[1] >= 3003 + WAIT_NS
               for times in result["trials"].values())
    undisturbed = simulate(program)
    # the undisturbed search starts at 20 ns
    assert result["events"]["done_rise"] - 3003 >= undisturbed["events"]["done_rise"] - 20


def test_powerdown_after_done(program):
    result = simulate(program, pwrdn_ns=7001, pwrdn_ps=500000, linger_ns=2000)
    assert_trimmed(result)
    assert result["events"]["done_rise"] < 7001
    assert all(len(times) == 1 for times in result["trials"].values())


def test_cosim_search(tmp_path):
    tool("ngspice")
    tool("verilator")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", str(COSIM_DECK)], cwd=tmp_path,
                         env=dict(os.environ, ROOT=str(ROOT)), capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout))
    if run.returncode != 0 or "done_ns" not in figures:
        log = tmp_path / "vlnggen.log"
        pytest.fail(f"the d_cosim run gave no figures\n{run.stdout[-3000:]}{run.stderr[-2000:]}"
                    f"{log.read_text()[-2000:] if log.is_file() else 'no vlnggen.log'}")
    assert [int(float(figures[f"code{k}"])) for k in range(8)] == CODES
    assert [int(float(figures[f"out_of_range{k}"])) for k in range(8)] == OUT_OF_RANGE
    assert int(float(figures["done"])) == 1
    assert int(float(figures["trim_search"])) == 0
    assert 0 < float(figures["done_ns"]) < 800e-9
