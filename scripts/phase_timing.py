"""Phase timing of the whole receiver, for the threshold fixture and the array fixture.

    python3 scripts/phase_timing.py deck RUN_FOLDER OUT_FOLDER
    python3 scripts/phase_timing.py read OUT_FOLDER
    python3 scripts/phase_timing.py array-deck RUNS_FOLDER OUT_FOLDER
    python3 scripts/phase_timing.py array-read OUT_FOLDER

deck takes the models, options and cells of a signoff run folder of a whole-receiver bench at tt (the
receive bench, for example), in their typical sections, and writes one 300 ns deck an extreme into
OUT_FOLDER: the receiver as the threshold bench had it, awake from the start with an empty ring, without
light. Run each there with `ngspice -b`. read turns their waveforms into the delays and ramps of the
threshold fixture's sources and prints them as the bench's .param lines. A delay runs from the mid
crossing of the clock source to that of the net, and a ramp is the 20-80% time over 0.6. Each is the mean
over every edge from 66 ns on, so the first frame after start-up is left out.

array-deck does the same for the array fixture at each locked corner of signoff/fiemux.limits.toml.
RUNS_FOLDER holds one signoff run folder of a whole-receiver bench a corner, named after the corner (tt,
ss_hot, ...), whose models, supply and temperature must be the locked ones. One `signoff sim` of the
receive bench with all four corners leaves them in build/signoff/fiemux.sim.receive/spec/receive, and
separate runs wipe each other's folders. Each deck holds the receiver in power-down until 22 ns and
releases it on a falling clock edge, as the fixture's benches start their ring, without light.
array-read averages every edge from 90 ns on, after the first frame, with word_clk counted in the ring
because the fixture drives p6 from the ring's timing. It prints the array fixture's .param lines with
one set for the slow corners, one for the fast and one for tt, picked by the supply as the fixture does.
A figure on which the corners of a set differ by more than 10 ps is listed on stderr after the table,
because the set then stands for its corners only to that spread.
"""

import re
import sys
import tomllib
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
NETLISTS = ["spice/channel.spice", "spice/fiemux.spice", "benches/receiver_fixture.spice", "benches/nominal_codes.spice"]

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


LIMITS = ROOT / "signoff/fiemux.limits.toml"
ARRAY_NETS = [*NETS, "temp_c"]
ARRAY_GROUPS = [("select", SELECTS), ("ring", [*RING, "word_clk"]), ("strobe", STROBES)]
# each group's leading edge first, as the fixture lists them
ARRAY_ORDER = [("select", "fall"), ("select", "rise"), ("ring", "rise"), ("ring", "fall"),
               ("strobe", "rise"), ("strobe", "fall")]
SLOW_BELOW = 1.14
FAST_ABOVE = 1.26
SHARED_SPREAD_NS = 0.010
ARRAY_SETTLED_NS = 90.0

# Release at 22 ns on a falling clock edge, so the first frame runs from 26 to 90 ns. The latches
# of the slicers are set to a rail as in the receive bench, because power-down holds their
# balanced solution.
ARRAY_START = """btemp temp_c 0 v=temper
vpwrdn pwrdn_source 0 pwl(0 {vdd} 22n {vdd} 22.1n 0)
rpwrdn pwrdn_source pwrdn 1k
.ic """ + " ".join(f"v(data{k})=0 v(xdut.xch{k}.xslice.qb)={{vdd}}" for k in range(CHANNELS)) + "\n"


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


def start_up(run_folder):
    # signoff's start-up file sits in the sim folder, a copied run folder may hold its own
    path = run_folder / ".spiceinit"
    if not path.is_file():
        path = run_folder.parent.parent.parent / "spice" / ".spiceinit"
    if not path.is_file():
        raise TimingError(f"no .spiceinit in {run_folder} or its sim folder")
    init = path.read_text()
    if "num_threads=1" not in init:
        init = "set num_threads=1\n" + init
    return init


def write_decks(run_folder, out_folder):
    text = header(run_folder)
    for netlist in NETLISTS:
        text += (ROOT / netlist).read_text() + "\n"
    array = " ".join(f"v(xdut.{node}{k})=0.7" for k in range(CHANNELS) for node in "sr")
    text += START.format(array=array)
    init = start_up(run_folder)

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


def read_table(path, nets=NETS):
    with path.open() as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(header):
        raise TimingError(f"{path} does not hold a table")
    columns = {column: data[:, index] for index, column in enumerate(header)}
    if missing := [net for net in ["time", *nets] if net not in columns]:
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


def edges(time, wave, vdd, rising, settled=SETTLED_NS):
    """(delay from the last clock edge, ramp) in ns for each edge of one sense after the settled time."""
    middle = crossings(time, wave, vdd / 2, rising)
    low = crossings(time, wave, 0.2 * vdd, rising)
    high = crossings(time, wave, 0.8 * vdd, rising)
    found = []
    for crossing in middle[middle > settled]:
        # the last clock edge of either sense, because no delay reaches half a period
        delay = (crossing - CLOCK_RISE_NS) % HALF_NS
        start = low[np.abs(low - crossing) < 1.0]
        finish = high[np.abs(high - crossing) < 1.0]
        if len(start) != 1 or len(finish) != 1:
            raise TimingError(f"an edge at {crossing:.2f} ns has no single 20% and 80% crossing")
        found.append((delay, abs(finish[0] - start[0]) / 0.6))
    return found


def timing(columns, groups=GROUPS, settled=SETTLED_NS):
    time = columns["time"] * 1e9
    vdd = float(np.median(columns["vdd"]))
    figures = {}
    for group, nets in groups:
        for sense, rising in (("rise", True), ("fall", False)):
            found = [edge for net in nets for edge in edges(time, columns[net], vdd, rising, settled)]
            if len(found) < 2 * len(nets):
                raise TimingError(f"{group} nets have {len(found)} {sense} edges after {settled:g} ns")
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


def locked_corners(limits=LIMITS):
    """Name, process, supply and temperature of each locked corner."""
    if not limits.is_file():
        raise TimingError(f"{limits} is missing")
    try:
        corners = tomllib.loads(limits.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise TimingError(f"{limits} is not valid TOML: {error}") from None
    if not corners:
        raise TimingError(f"{limits} defines no corner")
    for corner in corners:
        if missing := [key for key in ("name", "process", "vdd", "temp") if key not in corner]:
            raise TimingError(f"a corner of {limits} lacks {', '.join(missing)}")
    return corners


def corner_header(run_folder, corner):
    """The header of a run folder, checked against the locked definition of its corner."""
    text = header(run_folder)
    temp = re.search(r"(?m)^\.temp\s+(\S+)\s*$", text)
    vdd = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)\s*$", text)
    if not temp or not vdd:
        raise TimingError(f"{run_folder / 'run.sp'} sets no .temp or no vdd")
    if abs(float(vdd[1]) - corner["vdd"]) > 1e-9 or abs(float(temp[1]) - corner["temp"]) > 1e-9:
        raise TimingError(f"{run_folder / 'run.sp'} runs at {vdd[1]} V and {temp[1]} C, but {corner['name']}"
                          f" is locked at {corner['vdd']:g} V and {corner['temp']:g} C")
    if not re.search(rf"(?m)^\.lib \S*cornerMOSlv\.lib mos_{corner['process']}\s*$", text):
        raise TimingError(f"{run_folder / 'run.sp'} does not take the mos_{corner['process']} models"
                          f" of {corner['name']}")
    return text


def write_array_decks(runs_folder, out_folder):
    corners = locked_corners()
    decks = {}
    for corner in corners:
        run_folder = runs_folder / corner["name"]
        if not run_folder.is_dir():
            raise TimingError(f"{run_folder} is missing; it must hold a signoff run folder"
                              f" at {corner['name']}")
        text = corner_header(run_folder, corner)
        for netlist in NETLISTS:
            text += (ROOT / netlist).read_text() + "\n"
        text += ARRAY_START
        decks[out_folder / f"array_{corner['name']}.sp"] = (text, corner)
    init = start_up(runs_folder / corners[0]["name"])

    if existing := [str(deck) for deck in decks if deck.exists()]:
        raise TimingError(f"{', '.join(existing)} exist already; remove them or pick a fresh folder")
    out_folder.mkdir(parents=True, exist_ok=True)
    (out_folder / ".spiceinit").write_text(init)
    for deck, (text, corner) in decks.items():
        control = CONTROL.format(vdd=corner["vdd"], temp=corner["temp"], nets=" ".join(ARRAY_NETS),
                                 stop=f"{STOP_NS:g}", stop_s=f"{(STOP_NS - 0.1) * 1e-9:.4e}", name=deck.stem)
        deck.write_text(text.replace("$ROOT", str(ROOT)) + control)
        print(deck)


def array_sets(rows, corners):
    """Figures of the slow, fast and typical sets, each the mean over its corners, and the spreads
    of those that the corners of a set do not share within SHARED_SPREAD_NS."""
    sets, spreads = {}, []
    for label, members in (
            ("slow", [c for c in corners if c["vdd"] < SLOW_BELOW]),
            ("fast", [c for c in corners if c["vdd"] > FAST_ABOVE]),
            ("typical", [c for c in corners if SLOW_BELOW <= c["vdd"] <= FAST_ABOVE])):
        if not members:
            raise TimingError(f"no locked corner falls in the {label} set")
        figures = {}
        for key in rows[members[0]["name"]]:
            values = [rows[c["name"]][key] for c in members]
            if max(values) - min(values) > SHARED_SPREAD_NS:
                apart = ", ".join(f"{c['name']} {v * 1000:.1f}p" for c, v in zip(members, values))
                spreads.append(f"{key} of the {label} set spreads more than {SHARED_SPREAD_NS * 1000:g} ps ({apart})")
            figures[key] = float(np.mean(values))
        sets[label] = figures
    return sets, spreads


def read_array_runs(out_folder):
    corners = locked_corners()
    rows = {}
    for corner in corners:
        path = out_folder / f"array_{corner['name']}.txt"
        if not path.is_file():
            raise TimingError(f"{path} is missing; run its deck first")
        columns = read_table(path, ARRAY_NETS)
        measured, figures = timing(columns, ARRAY_GROUPS, ARRAY_SETTLED_NS)
        temp = float(np.median(columns["temp_c"]))
        if abs(measured - corner["vdd"]) > 0.005 or abs(temp - corner["temp"]) > 0.5:
            raise TimingError(f"{path} ran at {measured:g} V and {temp:g} C, not at {corner['name']}"
                              f" ({corner['vdd']:g} V, {corner['temp']:g} C)")
        rows[corner["name"]] = figures
    sets, spreads = array_sets(rows, corners)

    # the fixture's own form, the supply picking the set
    print(f".param slow={{vdd < {SLOW_BELOW:g}}} fast={{vdd > {FAST_ABOVE:g}}}")
    for group, sense in ARRAY_ORDER:
        for key in (f"{group}_{sense}", f"{group}_{sense}_ramp"):
            value = {label: f"{round(figures[key] * 1000):d}p" for label, figures in sets.items()}
            print(f".param {key}={{slow ? {value['slow']} : fast ? {value['fast']} : {value['typical']}}}")
    for spread in spreads:
        print(f"phase_timing: note: {spread}", file=sys.stderr)


def main(arguments):
    try:
        if len(arguments) == 3 and arguments[0] == "deck":
            write_decks(Path(arguments[1]), Path(arguments[2]))
        elif len(arguments) == 2 and arguments[0] == "read":
            read_runs(Path(arguments[1]))
        elif len(arguments) == 3 and arguments[0] == "array-deck":
            write_array_decks(Path(arguments[1]), Path(arguments[2]))
        elif len(arguments) == 2 and arguments[0] == "array-read":
            read_array_runs(Path(arguments[1]))
        else:
            print(__doc__.split("\n\n")[1], file=sys.stderr)
            return 2
    except (TimingError, OSError, ValueError) as error:
        print(f"phase_timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
