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


def write_run(path, vdd, delay=0.3, ramp=0.2, temp=None, step=0.01):
    time = np.arange(0.0, timing.STOP_NS + 0.1, step)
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
    nets = timing.NETS
    if temp is not None:
        columns["temp_c"] = np.full_like(time, temp)
        nets = timing.ARRAY_NETS
    table = np.column_stack([time * 1e-9] + [columns[net] for net in nets])
    np.savetxt(path, table, header=" ".join(["time", *nets]), comments="")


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


ARRAY_DELAYS = {"tt": 0.3, "ss_hot": 0.45, "ss_cold": 0.456, "ff_cold": 0.2}


def write_array_runs(folder, delays=ARRAY_DELAYS):
    for corner in timing.locked_corners():
        # the 20% and 80% points stay two steps inside each ramp, so interpolation is exact
        write_run(folder / f"array_{corner['name']}.txt", corner["vdd"], delays[corner["name"]],
                  temp=corner["temp"], step=0.02)


def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts/phase_timing.py"), *arguments],
                          capture_output=True, text=True)


def test_array_params_printed(tmp_path):
    write_array_runs(tmp_path)
    done = run_script("array-read", str(tmp_path))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == ".param slow={vdd < 1.14} fast={vdd > 1.26}"
    # ss_hot and ss_cold share their mean
    assert ".param ring_rise={slow ? 453p : fast ? 200p : 300p}" in lines
    assert ".param select_fall_ramp={slow ? 200p : fast ? 200p : 200p}" in lines
    keys = [line.split("=")[0].split()[1] for line in lines[1:]]
    assert keys == ["select_fall", "select_fall_ramp", "select_rise", "select_rise_ramp",
                    "ring_rise", "ring_rise_ramp", "ring_fall", "ring_fall_ramp",
                    "strobe_rise", "strobe_rise_ramp", "strobe_fall", "strobe_fall_ramp"]


def test_array_slow_corners_apart_are_listed(tmp_path):
    write_array_runs(tmp_path, {**ARRAY_DELAYS, "ss_cold": 0.47})
    done = run_script("array-read", str(tmp_path))
    assert done.returncode == 0
    assert "note: ring_rise of the slow set spreads more than 10 ps (ss_hot 450.0p, ss_cold 470.0p)" in done.stderr
    assert "ring_rise_ramp" not in done.stderr
    assert ".param ring_rise={slow ? 460p : fast ? 200p : 300p}" in done.stdout


def test_array_wrong_temperature_fails(tmp_path):
    write_array_runs(tmp_path)
    write_run(tmp_path / "array_ss_cold.txt", 1.08, 0.456, temp=85, step=0.02)
    done = run_script("array-read", str(tmp_path))
    assert done.returncode == 1
    assert "not at ss_cold" in done.stderr


def test_array_missing_run_fails(tmp_path):
    done = run_script("array-read", str(tmp_path))
    assert done.returncode == 1
    assert "array_tt.txt is missing" in done.stderr


def test_array_run_without_temperature_fails(tmp_path):
    write_array_runs(tmp_path)
    write_run(tmp_path / "array_tt.txt", 1.2, step=0.02)
    done = run_script("array-read", str(tmp_path))
    assert done.returncode == 1
    assert "lacks temp_c" in done.stderr


def write_corner_run(folder, section, temp, vdd):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.lib /kit/cornerMOSlv.lib {section}\n.temp {temp}\n"
                                   f".param vdd={vdd}\n.include cells.spice\n")
    cells = "".join(f".subckt {cell} a b\n.ends\n"
                    for cell in ("phases", "slicer", "sg13g2_dfrbpq_1", "sg13g2_dlhq_1"))
    (folder / "cells.spice").write_text(cells)
    (folder / ".spiceinit").write_text("set ng_nomodcheck\n")


def write_corner_runs(runs):
    for corner in timing.locked_corners():
        write_corner_run(runs / corner["name"], f"mos_{corner['process']}", corner["temp"], corner["vdd"])


def test_array_decks_written(tmp_path):
    write_corner_runs(tmp_path / "runs")
    done = run_script("array-deck", str(tmp_path / "runs"), str(tmp_path / "out"))
    assert done.returncode == 0, done.stderr
    deck = (tmp_path / "out/array_ss_cold.sp").read_text()
    assert ".lib /kit/cornerMOSlv.lib mos_ss\n.temp -40\n.param vdd=1.08\n" in deck
    assert "alterparam vdd = 1.08" in deck and "option temp = -40" in deck
    assert "wrdata array_ss_cold.txt" in deck and " temp_c" in deck
    assert "num_threads=1" in (tmp_path / "out/.spiceinit").read_text()


def assert_array_deck_fails(tmp_path, message):
    done = run_script("array-deck", str(tmp_path / "runs"), str(tmp_path / "out"))
    assert done.returncode == 1
    assert message in done.stderr
    assert not (tmp_path / "out").exists()


def test_array_deck_missing_corner_fails(tmp_path):
    write_corner_runs(tmp_path / "runs")
    (tmp_path / "runs/ff_cold/run.sp").unlink()
    assert_array_deck_fails(tmp_path, "ff_cold/run.sp is missing")


def test_array_deck_rejects_another_corner(tmp_path):
    write_corner_runs(tmp_path / "runs")
    (tmp_path / "runs/ss_hot/run.sp").write_text(
        "* run\n.lib /kit/cornerMOSlv.lib mos_ss\n.temp -40\n.param vdd=1.08\n.include cells.spice\n")
    assert_array_deck_fails(tmp_path, "ss_hot is locked at 1.08 V and 85 C")


def test_array_deck_rejects_other_models(tmp_path):
    write_corner_runs(tmp_path / "runs")
    (tmp_path / "runs/ff_cold/run.sp").write_text(
        "* run\n.lib /kit/cornerMOSlv.lib mos_tt\n.temp -40\n.param vdd=1.32\n.include cells.spice\n")
    assert_array_deck_fails(tmp_path, "mos_ff")


def test_array_deck_keeps_existing_decks(tmp_path):
    write_corner_runs(tmp_path / "runs")
    (tmp_path / "out").mkdir()
    (tmp_path / "out/array_tt.sp").write_text("kept\n")
    done = run_script("array-deck", str(tmp_path / "runs"), str(tmp_path / "out"))
    assert done.returncode == 1
    assert "exist already" in done.stderr
    assert (tmp_path / "out/array_tt.sp").read_text() == "kept\n"
