"""trim.txt and held.txt as the benches that trim write them."""

import trim_check


def write_trim(folder, codes=(37,) * 8, temp=27.0, vdd=1.2, done=1):
    lines = [f"vdd {vdd}", f"temp {temp}", f"done {done}"] + [f"code{k} {code}" for k, code in enumerate(codes)]
    (folder / "trim.txt").write_text("\n".join(lines) + "\n")
    return folder


def write_held(folder, runs, codes=(37,) * 8, supply=1.2, moved=None):
    """Every trim pin at its level in each run; moved = (run, pin, low, high) overrides one."""
    lines = []
    for run in runs:
        for pin, bit in trim_check.levels(codes).items():
            low = high = bit * supply
            if moved and moved[:2] == (run, pin):
                low, high = moved[2:]
            lines.append(f"{run} {supply} {pin} {low} {high}")
    with open(folder / "held.txt", "a") as file:
        file.write("\n".join(lines) + "\n")
    return folder
