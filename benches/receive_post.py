"""Bit errors, wake time and decision-point signal of the receive bench, from receive.txt in its run folder.

The run counts only if its trim transient ran at 27.0 C and 1.2 V and the corner's transient held its codes.
"""

import sys

import numpy as np

import receive_pattern as pattern
import trim_check
import vectors

CHANNELS = 8
FRAME_NS = CHANNELS * pattern.BIT_NS
WORD_EDGE_NS = 6 * pattern.BIT_NS
EDGE_WINDOW_NS = 2.0
STROBE_NS = 6.5 * pattern.BIT_NS
DATA = [f"data{k}" for k in range(CHANNELS)]
OUTPUTS = [f"xdut.xch{k}.out{side}" for k in range(CHANNELS) for side in "pn"]


def capture_ns(frame):
    """The word_clk edge in frame F + 1 that captures the bits of frame F."""
    return pattern.bit_start_ns(CHANNELS * (frame + 1)) + WORD_EDGE_NS


def strobe_ns(n):
    return pattern.bit_start_ns(n) + STROBE_NS


def received_bits(run, frames):
    """The bit captured for each bit of the given frames: 0, 1, or None where no clean word was captured."""
    time_ns = run["time"] * 1e9
    vdd = float(np.mean(run["vdd"]))
    edges = vectors.rising_edges(time_ns, run["word_clk"], vdd / 2)
    bits = []
    for frame in range(frames):
        near = edges[np.abs(edges - capture_ns(frame)) < EDGE_WINDOW_NS]
        if len(near) != 1 or near[0] > time_ns[-1]:
            bits += [None] * CHANNELS
            continue
        for name in DATA:
            level = np.interp(near[0], time_ns, run[name]) / vdd
            bits.append(1 if level > 0.7 else 0 if level < 0.3 else None)
    return bits


def decision_signal_mv(run, sent):
    """Mean differential output at the strobe, ones after two zeros less zeros after two ones, at 24 fC."""
    time_ns = run["time"] * 1e9
    ones, zeros = [], []
    for n in pattern.COUNTED[24.0]:
        k = n % CHANNELS
        output = np.interp(strobe_ns(n), time_ns, run[f"xdut.xch{k}.outp"] - run[f"xdut.xch{k}.outn"])
        if sent[n] == 1 and sent[n - 1] == sent[n - 2] == 0:
            ones.append(output)
        elif sent[n] == 0 and sent[n - 1] == sent[n - 2] == 1:
            zeros.append(output)
    return (np.mean(ones) - np.mean(zeros)) * 1e3


def measure(folder):
    run = vectors.read(folder / "receive.txt", ["vdd", *DATA, "word_clk", *OUTPUTS])
    frames = pattern.LAST_BIT // CHANNELS + 1
    if run["time"][-1] * 1e9 < capture_ns(frames - 1) + EDGE_WINDOW_NS:
        raise vectors.BenchDataError(f"the run ends at {run['time'][-1] * 1e9:.1f} ns, before the last counted word")
    trim = trim_check.read_trim(folder)
    trim_check.check_held(folder, trim["codes"], ["receive"])
    sent = pattern.bits() + [0] * (CHANNELS * frames - pattern.LAST_BIT - 1)
    got = received_bits(run, frames)
    wrong = [n for n, bit in enumerate(got) if bit != sent[n]]
    errors = {level: sum(n in bits for n in wrong) for level, bits in pattern.COUNTED.items()}
    first_good = wrong[-1] + 1 if wrong else 0
    return {
        "bit_errors": sum(errors.values()),
        "errors_24fc": errors[24.0],
        "errors_28fc": errors[28.0],
        "wake_ns": pattern.bit_start_ns(first_good) - pattern.RELEASE_NS,
        "signal_mv": decision_signal_mv(run, sent),
        "trim_mean_code": sum(trim["codes"]) / len(trim["codes"]),
    }


if __name__ == "__main__":
    sys.exit(vectors.main(measure))
