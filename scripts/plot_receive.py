#!/usr/bin/env python3
"""Plots channel 0 of a receive run: its sampling nodes, its preamplifier output and the decisions.

    python3 scripts/plot_receive.py RUN_FOLDER OUT.png [--from NS] [--frames N]

RUN_FOLDER is the receive bench's run folder (build/signoff/.../spec/receive/tt), which holds receive.txt.
"""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import receive_pattern as pattern  # noqa: E402
import vectors  # noqa: E402

CHANNELS = 8
NODES = ["vdd", "xdut.xch0.outp", "xdut.xch0.outn", *(f"data{k}" for k in range(CHANNELS))]
SAMPLING = ["xdut.s0", "xdut.r0"]


def plot(run, start_ns, frames, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_ns = run["time"] * 1e9
    stop_ns = start_ns + frames * CHANNELS * pattern.BIT_NS
    window = (time_ns >= start_ns) & (time_ns <= stop_ns)
    if window.sum() < 10:
        raise vectors.BenchDataError(f"the run holds no samples between {start_ns:g} and {stop_ns:g} ns")
    t = time_ns[window]
    vdd = float(np.mean(run["vdd"]))
    sent = pattern.bits()

    figure, (sampling, preamp, decisions) = plt.subplots(3, 1, sharex=True, figsize=(8, 6.5))
    if "xdut.s0" in run:
        sampling.plot(t, run["xdut.s0"][window], label="signal s0")
        sampling.plot(t, run["xdut.r0"][window], label="reference r0")
    sampling.set_ylabel("V")
    sampling.legend(loc="upper right", fontsize=8)
    sampling.set_title("channel 0, sampling capacitors")

    differential = (run["xdut.xch0.outp"] - run["xdut.xch0.outn"])[window] * 1e3
    preamp.plot(t, differential, color="tab:green")
    for n in range(len(sent)):
        if n % CHANNELS == 0:
            strobe = pattern.bit_start_ns(n) + 6.5 * pattern.BIT_NS
            if start_ns <= strobe <= stop_ns:
                preamp.axvline(strobe, color="grey", lw=0.6, ls=":")
                preamp.annotate(str(sent[n]), (strobe, 0), textcoords="offset points", xytext=(2, 4), fontsize=8)
    preamp.axhline(0, color="black", lw=0.5)
    preamp.set_ylabel("mV")
    preamp.set_title("channel 0, preamplifier output at the strobes (dotted), with the bit sent")

    for k in range(CHANNELS):
        decisions.plot(t, run[f"data{k}"][window] / vdd + 1.3 * k, lw=0.8)
    decisions.set_yticks([1.3 * k + 0.5 for k in range(CHANNELS)], [f"data{k}" for k in range(CHANNELS)], fontsize=7)
    decisions.set_xlabel("ns")
    decisions.set_title("decisions")

    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--from", dest="start", type=float, default=pattern.bit_start_ns(pattern.COUNTED[24.0].start))
    parser.add_argument("--frames", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        try:
            run = vectors.read(args.folder / "receive.txt", NODES + SAMPLING)
        except vectors.BenchDataError:
            run = vectors.read(args.folder / "receive.txt", NODES)
        plot(run, args.start, args.frames, args.out)
    except vectors.BenchDataError as error:
        print(f"plot_receive: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
