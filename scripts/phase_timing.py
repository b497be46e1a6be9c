"""Phase timing of the whole receiver at the threshold bench's four extremes, for the threshold fixture.

    python3 scripts/phase_timing.py deck RUN_FOLDER OUT_FOLDER
    python3 scripts/phase_timing.py read OUT_FOLDER

deck takes the models, options and cells of a signoff run folder of a whole-receiver bench at tt (the
receive bench, for example), in their typical sections, and writes one 300 ns deck an extreme into
OUT_FOLDER: the receiver as the threshold bench had it, awake from the start with an empty ring, without
light. Run each there with `ngspice -b`. read turns their waveforms into the delays and ramps of the
threshold fixture's sources and prints them as the bench's .param lines. A delay runs from the mid
crossing of the clock source to that of the net, and a ramp is the 20-80% time over 0.6. Each is the mean
over every edge from 66 ns on, so the first frame after start-up is left out.
"""

import re
import sys
from pathlib import Path

import numpy as np

EXTREMES = [(1.08, -40), (1.08, 85), (1.32, -40), (1.32, 85)]
STOP_NS = 300.0
SETTLED_NS = 66.0
CLOCK_RISE_NS = 2.05
HALF_NS = 4.0
CHANNELS = 8

SELECTS = [f"xdut.xphases.on_b{k}" for k in range(CHANNELS)]
RING = [f"xdut.xphases.p{k}" for k in range(CHANNELS) if k != 6]
STROBES = [f"xdut.strobe{k}" for k in range(CHANNELS)]
NETS = ["vdd", *SELECTS, *RING, "word_clk", *STROBES]

GROUPS = [("select", SELECTS), ("ring", RING), ("word", ["word_clk"]), ("strobe", STROBES)]

TYPICAL = {"mos_tt_mismatch": "mos_tt", "res_typ_mismatch": "res_typ", "cap_typ_mismatch": "cap_typ", "hbt_typ_mismatch": "hbt_typ"}
ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ["spice/channel.spice", "spice/fiemux.spice", "benches/receiver_fixture.spice"]

# awake from the start with an empty ring and the array at vreset, as in the threshold bench
START = """rpwrdn 0 pwrdn 1k
.ic v(xdut.xphases.p0)=0 v(xdut.xphases.p1)=0 v(xdut.xphases.p2)=0 v(xdut.xphases.p3)=0 v(xdut.xphases.p4)=0 v(xdut.xphases.p5)=0 v(word_clk)=0 v(xdut.xphases.p7)=0
.ic v(iph)=0.7 v(xdut.xsampler.dref)=0.7
.ic {array}
"""

CONTROL = """.control
alterparam vdd = {vdd}
reset
option temp = {temp}
save {nets}
tran 0.2n {stop}n
let run_end = time[length(time) - 1]
if run_end < {stop_s}
  echo timing transient stopped at $&run_end s
else
  set wr_singlescale
  set wr_vecnames
  wrdata {name}.txt {nets}
end
rusage all
.endc
.end
"""


class TimingError(Exception):
    pass


def name(vdd, temp):
    return f"timing_{vdd:.2f}_{temp}".replace("-", "m")


def header(run_folder):
    """Models, options and cells of a signoff run folder, in their typical sections."""
    run = run_folder / "run.sp"
    cells = run_folder / "cells.spice"
    for path in (run, cells):
        if not path.is_file():
            raise TimingError(f"{path} is missing")
    lines = run.read_text().splitlines()
    if ".include cells.spice" not in lines:
        raise TimingError(f"{run} does not include its cells")
    text = "\n".join(lines[:lines.index(".include cells.spice")]) + f"\n.include {cells.resolve()}\n"
    for mismatch, typical in TYPICAL.items():
        text = text.replace(f" {mismatch}\n", f" {typical}\n")
    if "_mismatch" in text:
        raise TimingError(f"{run} names a mismatch section that has no typical one here")
    missing = [cell for cell in ("phases", "slicer", "sg13g2_dfrbpq_1", "sg13g2_dlhq_1")
               if not re.search(rf"(?mi)^\.subckt {cell}\b", cells.read_text())]
    if missing:
        raise TimingError(f"{cells} lacks {', '.join(missing)}, so it is not from a whole-receiver bench")
    return text


def write_decks(run_folder, out_folder):
    text = header(run_folder)
    for netlist in NETLISTS:
        text += (ROOT / netlist).read_text() + "\n"
    array = " ".join(f"v(xdut.{node}{k})=0.7" for k in range(CHANNELS) for node in "sr")
    text += START.format(array=array)

    # signoff's start-up file sits in the sim folder, a copied run folder may hold its own
    start_up = run_folder / ".spiceinit"
    if not start_up.is_file():
        start_up = run_folder.parent.parent.parent / "spice" / ".spiceinit"
    if not start_up.is_file():
        raise TimingError(f"no .spiceinit in {run_folder} or its sim folder")
    init = start_up.read_text()
    if "num_threads=1" not in init:
        init = "set num_threads=1\n" + init

    decks = [out_folder / f"{name(vdd, temp)}.sp" for vdd, temp in EXTREMES]
    if existing := [str(deck) for deck in decks if deck.exists()]:
        raise TimingError(f"{', '.join(existing)} exist already; remove them or pick a fresh folder")
    out_folder.mkdir(parents=True, exist_ok=True)
    (out_folder / ".spiceinit").write_text(init)
    for deck, (vdd, temp) in zip(decks, EXTREMES):
        control = CONTROL.format(vdd=vdd, temp=temp, nets=" ".join(NETS), stop=f"{STOP_NS:g}",
                                 stop_s=f"{(STOP_NS - 0.1) * 1e-9:.4e}", name=name(vdd, temp))
        deck.write_text(text.replace("$ROOT", str(ROOT)) + control)
        print(deck)


def read_table(path):
    with path.open() as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(header):
        raise TimingError(f"{path} does not hold a table")
    columns = {column: data[:, index] for index, column in enumerate(header)}
    if missing := [net for net in ["time", *NETS] if net not in columns]:
        raise TimingError(f"{path} lacks {', '.join(missing)}")
    if columns["time"][-1] * 1e9 < STOP_NS - 0.1:
        raise TimingError(f"{path} stops at {columns['time'][-1] * 1e9:.1f} ns")
    return columns


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(time, wave, vdd, rising):
    """(delay from the last clock edge, ramp) in ns for each edge of one sense after the settled time."""
    middle = crossings(time, wave, vdd / 2, rising)
    low = crossings(time, wave, 0.2 * vdd, rising)
    high = crossings(time, wave, 0.8 * vdd, rising)
    found = []
    for crossing in middle[middle > SETTLED_NS]:
        # the last clock edge of either sense, because no delay reaches half a period
        delay = (crossing - CLOCK_RISE_NS) % HALF_NS
        start = low[np.abs(low - crossing) < 1.0]
        finish = high[np.abs(high - crossing) < 1.0]
        if len(start) != 1 or len(finish) != 1:
            raise TimingError(f"an edge at {crossing:.2f} ns has no single 20% and 80% crossing")
        found.append((delay, abs(finish[0] - start[0]) / 0.6))
    return found


def timing(columns):
    time = columns["time"] * 1e9
    vdd = float(np.median(columns["vdd"]))
    figures = {}
    for group, nets in GROUPS:
        for sense, rising in (("rise", True), ("fall", False)):
            found = [edge for net in nets for edge in edges(time, columns[net], vdd, rising)]
            if len(found) < 2 * len(nets):
                raise TimingError(f"{group} nets have {len(found)} {sense} edges after {SETTLED_NS:g} ns")
            delays, ramps = np.array(found).T
            if delays.max() - delays.min() > 0.05:
                raise TimingError(f"{group} {sense} delays spread from {delays.min():.3f} to {delays.max():.3f} ns")
            figures[f"{group}_{sense}"] = delays.mean()
            figures[f"{group}_{sense}_ramp"] = ramps.mean()
    return vdd, figures


def read_runs(out_folder):
    rows = {}
    for vdd, temp in EXTREMES:
        path = out_folder / f"{name(vdd, temp)}.txt"
        if not path.is_file():
            raise TimingError(f"{path} is missing; run its deck first")
        measured, figures = timing(read_table(path))
        if abs(measured - vdd) > 0.005:
            raise TimingError(f"{path} ran at {measured:g} V, not {vdd:g} V")
        rows[(vdd, temp)] = figures
    # one line a parameter, in the form the threshold bench takes
    for key in next(iter(rows.values())):
        value = {point: f"{round(figures[key] * 1000):d}p" for point, figures in rows.items()}
        print(f".param {key}={{low ? (cold ? {value[(1.08, -40)]} : {value[(1.08, 85)]})"
              f" : (cold ? {value[(1.32, -40)]} : {value[(1.32, 85)]})}}")


def main(arguments):
    try:
        if len(arguments) == 3 and arguments[0] == "deck":
            write_decks(Path(arguments[1]), Path(arguments[2]))
        elif len(arguments) == 2 and arguments[0] == "read":
            read_runs(Path(arguments[1]))
        else:
            print(__doc__.split("\n\n")[1], file=sys.stderr)
            return 2
    except (TimingError, OSError, ValueError) as error:
        print(f"phase_timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
