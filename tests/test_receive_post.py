import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import receive_pattern as pattern  # noqa: E402
import receive_post as post  # noqa: E402
import trim_files  # noqa: E402

VDD = 1.2
FRAMES = pattern.LAST_BIT // 8 + 1
SENT = pattern.bits() + [0] * (8 * FRAMES - pattern.LAST_BIT - 1)


def write_run(folder, received=None, skipped_frames=(), end_ns=3232.0, signal=None):
    """A receive.txt whose data, word_clk and preamplifier outputs follow the receiver's timing."""
    received = list(SENT if received is None else received)
    time = np.arange(0.0, end_ns + 0.1, 0.2)
    columns = {"vdd": np.full_like(time, VDD)}
    for k in range(8):
        strobes = np.array([post.strobe_ns(n) for n in range(k, 8 * FRAMES, 8)])
        held = np.searchsorted(strobes, time, side="right") - 1
        bits = np.array([received[n] for n in range(k, 8 * FRAMES, 8)], dtype=float)
        columns[f"data{k}"] = np.where(held >= 0, VDD * bits[np.maximum(held, 0)], 0.0)
    word = np.zeros_like(time)
    for frame in range(FRAMES):
        if frame not in skipped_frames:
            start = post.capture_ns(frame) + 0.2
            word += np.clip((time - start) / 0.1, 0, 1) * np.clip((start + 8.0 - time) / 0.1, 0, 1)
    columns["word_clk"] = VDD * word
    signal = signal or (lambda n: 10e-3 * SENT[n] + 4e-3 * SENT[n - 1] + 2e-3 * SENT[n - 2])
    for k in range(8):
        difference = np.zeros_like(time)
        for n in range(k + 16, 8 * FRAMES, 8):
            difference[np.abs(time - post.strobe_ns(n)) < 8.0] = signal(n)
        columns[f"xdut.xch{k}.outp"] = 1.0 + difference / 2
        columns[f"xdut.xch{k}.outn"] = 1.0 - difference / 2
    names = ["time", "vdd", *post.DATA, "word_clk", *post.OUTPUTS]
    table = np.column_stack([time * 1e-9] + [columns[name] for name in names[1:]])
    np.savetxt(folder / "receive.txt", table, fmt="%.9e", header=" ".join(names), comments="")
    trim_files.write_trim(folder)
    trim_files.write_held(folder, ["receive"])
    return folder


def flipped(*bits):
    received = list(SENT)
    for n in bits:
        received[n] ^= 1
    return received


def test_clean_run(tmp_path):
    figures = post.measure(write_run(tmp_path))
    assert figures["bit_errors"] == 0
    assert figures["wake_ns"] == 4.0


def test_errors_counted_only_in_their_window(tmp_path):
    figures = post.measure(write_run(tmp_path, flipped(124, 125, 251, 252, 300, 378, 379)))
    assert (figures["errors_24fc"], figures["errors_28fc"], figures["bit_errors"]) == (2, 3, 5)


def test_wake_starts_after_last_wrong_bit(tmp_path):
    early = flipped(*range(0, 98, 3))
    assert post.measure(write_run(tmp_path, early))["wake_ns"] == pytest.approx(pattern.bit_start_ns(97) - 102.0)


def test_wrong_last_bit_never_wakes_in_time(tmp_path):
    assert post.measure(write_run(tmp_path, flipped(383)))["wake_ns"] > 1000


def test_missing_word_counts_its_bits(tmp_path):
    figures = post.measure(write_run(tmp_path, skipped_frames=(20, 40)))
    assert (figures["errors_24fc"], figures["errors_28fc"]) == (8, 8)


def test_undefined_level_is_an_error(tmp_path):
    received = [float(bit) for bit in SENT]
    received[130] = 0.5
    assert post.measure(write_run(tmp_path, received))["errors_24fc"] == 1


def test_one_bit_shift_is_caught(tmp_path):
    shifted = [0] + SENT[:-1]
    assert post.measure(write_run(tmp_path, shifted))["bit_errors"] > 100


def test_decision_signal_known_answer(tmp_path):
    # ones after two zeros read 10 mV, zeros after two ones 6 mV; any other bit reads more or less
    assert post.measure(write_run(tmp_path))["signal_mv"] == pytest.approx(4.0, abs=1e-6)


def test_decision_signal_sign(tmp_path):
    inverted = write_run(tmp_path, signal=lambda n: -10e-3 * SENT[n])
    assert post.measure(inverted)["signal_mv"] == pytest.approx(-10.0, abs=1e-6)


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/receive_post.py"), str(folder)],
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    done = run_script(write_run(tmp_path))
    assert done.returncode == 0
    assert "bit_errors = 0" in done.stdout.split("\n")


HEADER = " ".join(["time", "vdd", *post.DATA, "word_clk", *post.OUTPUTS])


@pytest.mark.parametrize("content, message", [
    (None, "missing"),
    ("", "empty"),
    (HEADER + "\n" + "0 " * 26 + "\n1e-9 oops\n", "garbled"),
    (HEADER + "\n" + "0 " * 26 + "\n1e-9" + " 0" * 25 + "\n", "garbled"),
    ("time vdd data0\n0 1.2 0\n1e-9 1.2 0\n", "lacks"),
])
def test_bad_input_fails(tmp_path, content, message):
    if content is not None:
        (tmp_path / "receive.txt").write_text(content)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert "bit_errors" not in done.stdout


def test_trim_away_from_27c_fails(tmp_path):
    folder = write_run(tmp_path)
    trim_files.write_trim(folder, temp=-40.0)
    done = run_script(folder)
    assert done.returncode != 0
    assert "-40 C" in done.stderr


def test_code_that_moved_in_the_run_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / "held.txt").unlink()
    trim_files.write_held(folder, ["receive"], moved=("receive", "dac_code5", 0.0, 1.2))
    done = run_script(folder)
    assert done.returncode != 0
    assert "dac_code5 moved" in done.stderr


def test_short_run_fails(tmp_path):
    done = run_script(write_run(tmp_path, end_ns=3000.0))
    assert done.returncode != 0
    assert "before the last counted word" in done.stderr
