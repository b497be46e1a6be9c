import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import phase_timing as timing  # noqa: E402


def ramp_wave(time, edges, vdd, ramp, start_high):
    """A square wave whose level toggles at each edge (mid crossing) with a linear 0-100% ramp."""
    wave = np.full_like(time, vdd if start_high else 0.0)
    level = start_high
    for edge in edges:
        level = not level
        step = np.clip((time - edge) / ramp + 0.5, 0, 1)
        wave = np.where(time > edge - ramp / 2, vdd * step if level else vdd * (1 - step), wave)
    return wave


def write_run(path, vdd, delay=0.3, ramp=0.2):
    time = np.arange(0.0, timing.STOP_NS + 0.1, 0.01)
    columns = {"vdd": np.full_like(time, vdd)}
    for k in range(timing.CHANNELS):
        rise = timing.CLOCK_RISE_NS + 8.0 * k + delay + 64.0 * np.arange(5)
        edges = np.sort(np.concatenate([rise, rise + 8.0]))
        wave = ramp_wave(time, edges, vdd, ramp, False)
        for net in timing.NETS:
            if net.endswith(f"on_b{k}"):
                columns[net] = vdd - wave
            elif net.endswith(f"p{k}") or net.endswith(f"strobe{k}") or (k == 6 and net == "word_clk"):
                columns[net] = wave
    table = np.column_stack([time * 1e-9] + [columns[net] for net in timing.NETS])
    np.savetxt(path, table, header=" ".join(["time", *timing.NETS]), comments="")


def test_delay_and_ramp(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, 1.2)
    _, figures = timing.timing(timing.read_table(path))
    assert figures["ring_rise"] == pytest.approx(0.3, abs=0.005)
    assert figures["select_fall"] == pytest.approx(0.3, abs=0.005)
    # 20-80% of a linear 0.2 ns ramp, over 0.6
    assert figures["strobe_fall_ramp"] == pytest.approx(0.2, abs=0.005)


def test_params_printed(tmp_path):
    for vdd, temp in timing.EXTREMES:
        write_run(tmp_path / f"{timing.name(vdd, temp)}.txt", vdd)
    done = subprocess.run([sys.executable, str(ROOT / "scripts/phase_timing.py"), "read", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert ".param ring_rise={low ? (cold ? 300p : 300p) : (cold ? 300p : 300p)}" in done.stdout


def test_missing_run_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/phase_timing.py"), "read", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "is missing" in done.stderr


def test_short_run_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, 1.2)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(timing.TimingError, match="stops at"):
        timing.read_table(path)


def test_deck_needs_a_whole_receiver_run(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.include cells.spice\n")
    (tmp_path / "cells.spice").write_text(".subckt bias a b\n.ends\n")
    done = subprocess.run([sys.executable, str(ROOT / "scripts/phase_timing.py"), "deck", str(tmp_path),
                           str(tmp_path / "out")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "not from a whole-receiver bench" in done.stderr
    assert not (tmp_path / "out").exists()
