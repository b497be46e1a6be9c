"""Vector files written by the benches with wrdata (wr_singlescale, wr_vecnames)."""

import os
import pathlib
import sys

import numpy as np


class BenchDataError(Exception):
    pass


def run_folder(argv):
    """The folder named on the command line, else signoff's run folder."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchDataError("no run folder: give it as the argument or set SIGNOFF_DIR")
    return pathlib.Path(folder)


def read(path, names):
    """{'time': seconds, name: values} for each name, from one file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path} is missing, so the simulation wrote no vectors")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if not header:
        raise BenchDataError(f"{path} is empty")
    if header[0] != "time":
        raise BenchDataError(f"{path} has no header line starting with 'time'")
    if absent := [name for name in names if name not in header]:
        raise BenchDataError(f"{path} lacks the vectors {', '.join(absent)}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchDataError(f"{path} is garbled: {error}") from None
    if rows.ndim != 2 or len(rows) < 2 or rows.shape[1] != len(header):
        raise BenchDataError(f"{path} is garbled: expected rows of {len(header)} numbers under its header")
    if not np.all(np.isfinite(rows)):
        raise BenchDataError(f"{path} holds values that are not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise BenchDataError(f"{path} is garbled: its time does not increase")
    return {name: rows[:, header.index(name)] for name in ["time", *names]}


def rising_edges(time, values, level):
    """Times at which values rise through level, interpolated between samples."""
    above = values > level
    starts = np.flatnonzero(~above[:-1] & above[1:])
    share = (level - values[starts]) / (values[starts + 1] - values[starts])
    return time[starts] + share * (time[starts + 1] - time[starts])


def main(measure, argv=None):
    """Run a measurement and print its figures as 'name = value'; a bad input exits non-zero."""
    argv = sys.argv if argv is None else argv
    try:
        figures = measure(run_folder(argv))
    except BenchDataError as error:
        print(f"{pathlib.Path(argv[0]).name}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
