import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import receive_pattern as pattern  # noqa: E402


def committed_points():
    """(ns, A) corners of the light in the committed file: the shape's volts are microamperes."""
    text = pattern.LIGHT_FILE.read_text()
    assert "glight iph 0 light_shape 0 {light_gain}" in text
    words = text.split("pwl(", 1)[1].replace("+", " ").replace(")", " ").split()
    times = [float(word.removesuffix("n")) for word in words[0::2]]
    currents = [float(word) * 1e-6 for word in words[1::2]]
    return np.column_stack([times, currents])


def charge_fc(points, start_ns, end_ns):
    time = np.linspace(start_ns, end_ns, int((end_ns - start_ns) / 0.001) + 1)
    return np.trapezoid(np.interp(time, points[:, 0], points[:, 1]), time * 1e-9) * 1e15


def test_prbs7_recurrence_and_period():
    bits = pattern.prbs7(400)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 400))
    assert bits[:127] == bits[127:254]
    assert sum(bits[:127]) == 64


def test_counted_windows():
    assert pattern.bit_start_ns(pattern.COUNTED[24.0].start) - pattern.RELEASE_NS == pytest.approx(1004.0)
    assert [len(bits) for bits in pattern.COUNTED.values()] == [127, 127]
    assert pattern.COUNTED[24.0].stop == pattern.COUNTED[28.0].start


def test_committed_light_file_is_current():
    assert pattern.LIGHT_FILE.read_text() == pattern.light_deck(pattern.light_points(pattern.charges_fc()))


def test_lone_one_carries_its_charge():
    bits = pattern.bits()
    lone = next(n for n in range(2, 250) if bits[n - 1:n + 2] == [0, 1, 0])
    assert charge_fc(committed_points(), pattern.bit_start_ns(lone) - 1, pattern.bit_start_ns(lone + 1) + 1) == pytest.approx(24.0, abs=1e-3)


def test_run_of_ones_is_flat():
    bits = pattern.bits()
    run = next(n for n in range(260, 370) if bits[n:n + 3] == [1, 1, 1])
    middle = pattern.bit_start_ns(run + 1) + 4.0
    assert np.interp(middle, *committed_points().T) == pytest.approx(28e-15 / 8e-9, rel=1e-6)


def test_total_charge():
    bits = pattern.bits()
    expected = 24.0 * sum(bits[:252]) + 28.0 * sum(bits[252:])
    assert charge_fc(committed_points(), 0.0, pattern.bit_start_ns(pattern.LAST_BIT + 2)) == pytest.approx(expected, abs=0.01)
