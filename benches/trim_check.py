"""Trim transient and code hold of the benches that trim, from trim.txt and held.txt in a run folder.

trim.txt holds 'vdd V', 'temp C', 'done 0|1' and 'codeK N' for the eight channels, as the deck read them
at the end of its trim transient. held.txt holds 'RUN VDD PIN LOW HIGH' for trim_search and every dac_code
pin over each later transient.
"""

import vectors

CHANNELS = 8
BITS = 6
TRIM_VDD_V = 1.2
TRIM_TEMP_C = 27.0
PINS = ["trim_search", *(f"dac_code{n}" for n in range(CHANNELS * BITS))]


def _pairs(path):
    if not path.is_file():
        raise vectors.BenchDataError(f"{path} is missing, so the deck did not finish its trim transient")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows:
        raise vectors.BenchDataError(f"{path} is empty")
    return rows


def read_trim(folder):
    """{'vdd', 'temp', 'done', 'codes'} of the trim transient; fails unless it ran at 27.0 C and 1.2 V and finished."""
    path = folder / "trim.txt"
    values = {}
    for row in _pairs(path):
        if len(row) != 2 or row[0] in values:
            raise vectors.BenchDataError(f"{path} is garbled at '{' '.join(row)}'")
        try:
            values[row[0]] = float(row[1])
        except ValueError:
            raise vectors.BenchDataError(f"{path} is garbled at '{' '.join(row)}'") from None
    names = ["vdd", "temp", "done", *(f"code{k}" for k in range(CHANNELS))]
    if missing := [name for name in names if name not in values]:
        raise vectors.BenchDataError(f"{path} lacks {', '.join(missing)}")
    if abs(values["temp"] - TRIM_TEMP_C) > 0.05:
        raise vectors.BenchDataError(f"the trim transient ran at {values['temp']:g} C, not at {TRIM_TEMP_C:g} C")
    if abs(values["vdd"] - TRIM_VDD_V) > 0.001:
        raise vectors.BenchDataError(f"the trim transient ran at {values['vdd']:g} V, not at {TRIM_VDD_V:g} V")
    if values["done"] != 1:
        raise vectors.BenchDataError("the trim search had not raised done by the end of its transient")
    codes = [values[f"code{k}"] for k in range(CHANNELS)]
    if any(code != int(code) or not 0 <= code < 2 ** BITS for code in codes):
        raise vectors.BenchDataError(f"{path} holds codes that are not 6-bit numbers: {codes}")
    return {"vdd": values["vdd"], "temp": values["temp"], "done": 1, "codes": [int(code) for code in codes]}


def levels(codes):
    """{pin: 0 or 1} that the codes and a finished search put on the receiver's trim pins."""
    expected = {"trim_search": 0}
    for k, code in enumerate(codes):
        for bit in range(BITS):
            expected[f"dac_code{BITS * k + bit}"] = (code >> bit) & 1
    return expected


def check_held(folder, codes, runs):
    """Fails unless each named run kept every trim pin at its code's level, within a tenth of its supply."""
    path = folder / "held.txt"
    seen = {}
    for row in _pairs(path):
        try:
            run, supply, pin, low, high = row[0], float(row[1]), row[2], float(row[3]), float(row[4])
        except (ValueError, IndexError):
            raise vectors.BenchDataError(f"{path} is garbled at '{' '.join(row)}'") from None
        if len(row) != 5 or (run, pin) in seen:
            raise vectors.BenchDataError(f"{path} is garbled at '{' '.join(row)}'")
        seen[run, pin] = (supply, low, high)
    expected = levels(codes)
    for run in runs:
        if missing := [pin for pin in PINS if (run, pin) not in seen]:
            raise vectors.BenchDataError(f"{path} has no levels of {', '.join(missing[:3])} in the transient {run}")
        for pin in PINS:
            supply, low, high = seen[run, pin]
            target = expected[pin] * supply
            if max(abs(low - target), abs(high - target)) > 0.1 * supply:
                raise vectors.BenchDataError(f"{pin} moved between {low:g} and {high:g} V in the transient {run}, "
                                             f"away from its trimmed level of {target:g} V")
    return True
