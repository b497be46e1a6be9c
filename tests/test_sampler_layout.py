import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import sampler  # noqa: E402


def test_every_hold_capacitor_is_centred_on_the_diode_dummy():
    nets = sampler.unit_nets()
    assert len(nets) == 65
    assert nets[(2, 6)] == "dref"
    sampler.check_centroids(nets)


def test_signal_and_reference_of_a_channel_alternate_in_each_column():
    nets = sampler.unit_nets()
    for column in range(13):
        for row in range(4):
            below, above = nets[(row, column)], nets[(row + 1, column)]
            if below[1:] == above[1:]:
                assert below[0] != above[0], (row, column)


def test_neighbouring_channels_face_the_same_side_across_the_rows():
    nets = sampler.unit_nets()
    for row in range(1, 4):
        for column in list(range(5)) + list(range(7, 12)):
            left, right = nets[(row, column)], nets[(row, column + 1)]
            assert left[0] == right[0], (row, column)


def test_moved_unit_is_refused():
    nets = sampler.unit_nets()
    nets[(0, 0)], nets[(1, 0)] = nets[(1, 0)], nets[(0, 0)]
    nets[(4, 12)] = nets[(0, 0)]
    with pytest.raises(SystemExit, match="units|centroid"):
        sampler.check_centroids(nets)


def test_switch_gates_follow_the_schematic():
    gates = {}
    for origin, source, drain, gate in sampler.switches():
        gates.setdefault(gate, []).append((source, drain))
    # sw_b2 samples channel 2 and resets channel 3
    assert sorted(gates["sw_b2"]) == [("r2", "dref"), ("r3", "vreset"), ("s2", "iph"), ("s3", "vreset")]
    assert sorted(gates["sw_b7"]) == [("r0", "vreset"), ("r7", "dref"), ("s0", "vreset"), ("s7", "iph")]


def test_every_port_and_dref_is_labelled_in_the_top_cell():
    top = sampler.build()["sampler"]
    texts = {label.text for label in top.labels}
    assert set(sampler.PORTS) | {"dref"} <= texts


def test_metal5_plates_keep_the_wide_line_space():
    # the kit's M5.f: 0.6 um beside a line wider than 10 um over a run of more than 10 um
    top = sampler.build()["sampler"]
    plates = []
    for polygon in top.get_polygons(layer=sampler.METAL5[0], datatype=sampler.METAL5[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if x1 - x0 > 10 and y1 - y0 > 10:
            plates.append((x0, y0, x1, y1))
    assert len(plates) == sampler.ROWS * sampler.COLUMNS
    gaps = []
    for a in plates:
        for b in plates:
            if b[1] > a[3] and min(a[2], b[2]) - max(a[0], b[0]) > 10:
                gaps.append(b[1] - a[3])
            if b[0] > a[2] and min(a[3], b[3]) - max(a[1], b[1]) > 10:
                gaps.append(b[0] - a[2])
    assert gaps
    assert min(gaps) >= 0.6 - 1e-9


def test_wrong_arguments_fail():
    result = subprocess.run([sys.executable, str(ROOT / "layout/sampler.py"), "out.txt"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr
