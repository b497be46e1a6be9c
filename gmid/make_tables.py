#!/usr/bin/env python3
"""Writes the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from the kit's models.

Each table is one device of 10 um in a single finger at |vds| = 0.6 V and vsb = 0,
swept in vgs. Run from the project's root: python3 gmid/make_tables.py
"""
import argparse
import math
import os
import pathlib
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
DEVICES = {"nmos": 1, "pmos": -1}
LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0]
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ss_hot": ("ss", 85), "ff_cold": ("ff", -40)}
WIDTH_UM = 10.0
GM_ID_POINTS = [5, 8, 10, 12, 14, 16, 18, 20, 22, 24]


def simulate(device, length, process, temp, workdir):
    output = workdir / f"{device}_{length}_{process}_{temp}.txt"
    deck = (HERE / "sweep.sp").read_text().format(
        process=process, temp=temp, device=device, drain=0.6 * DEVICES[device],
        gate=1.2 * DEVICES[device], step=0.005 * DEVICES[device],
        length=length, output=output)
    deck_path = workdir / "sweep.sp"
    deck_path.write_text(deck)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("make_tables: PDK_ROOT is not set")
    spiceinit = pathlib.Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        sys.exit(f"make_tables: no ngspice start-up file at {spiceinit}")
    (workdir / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir, env=env,
                         capture_output=True, text=True)
    if run.returncode != 0 or not output.is_file():
        sys.exit(f"make_tables: ngspice failed for {device} L={length} um at {process} "
                 f"{temp} C\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return read_sweep(output)


def read_sweep(path):
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header[:7] != ["v-sweep", "vgs", "id", "gm", "gds", "cgg", "vdsat"]:
        sys.exit(f"make_tables: unexpected columns in {path}: {header}")
    rows = []
    for line in lines[1:]:
        if line.strip():
            rows.append([float(value) for value in line.split()[1:]])
    if len(rows) < 100:
        sys.exit(f"make_tables: {path} holds only {len(rows)} points")
    return rows


def tabulate(rows):
    """Interpolates each figure at the listed gm/ID values, in moderate to weak inversion."""
    points = []
    for vgs, drain, gm, gds, cgg, vdsat in rows:
        if drain > 1e-12 and gm > 0:
            points.append((gm / drain, vgs, drain, gm, gds, cgg, vdsat))
    table = []
    for target in GM_ID_POINTS:
        # gm/ID falls with vgs; take the first crossing from strong inversion down
        for upper, lower in zip(points[1:][::-1], points[:-1][::-1]):
            if (upper[0] - target) * (lower[0] - target) <= 0 and upper[0] != lower[0]:
                share = (target - upper[0]) / (lower[0] - upper[0])
                row = [u + share * (l - u) for u, l in zip(upper, lower)]
                _, vgs, drain, gm, gds, cgg, vdsat = row
                table.append({
                    "gm_id": target,
                    "vgs": vgs,
                    "id_per_um": drain / WIDTH_UM,
                    "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
                    "gain": gm / gds,
                    "vdsat": vdsat,
                })
                break
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(HERE / "tables"))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        workdir = pathlib.Path(scratch)
        for corner, (process, temp) in CORNERS.items():
            for device in DEVICES:
                lines = ["# made by gmid/make_tables.py from gmid/sweep.sp; do not edit",
                         f"# sg13_lv_{device}, W = 10 um in one finger, |vds| = 0.6 V, vsb = 0, "
                         f"{process} at {temp} C",
                         "l_um,gm_id,vgs,id_per_um_ua,ft_ghz,gain,vdsat"]
                for length in LENGTHS_UM:
                    for row in tabulate(simulate(device, length, process, temp, workdir)):
                        lines.append(f"{length},{row['gm_id']},{row['vgs']:.3f},"
                                     f"{row['id_per_um'] * 1e6:.4g},{row['ft_ghz']:.3g},"
                                     f"{row['gain']:.3g},{row['vdsat']:.3f}")
                (out / f"{device}_{corner}.csv").write_text("\n".join(lines) + "\n")
                print(f"wrote {out / f'{device}_{corner}.csv'}")


if __name__ == "__main__":
    main()
