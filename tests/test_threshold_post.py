import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import threshold_post as post  # noqa: E402
import trim_files  # noqa: E402
import vectors  # noqa: E402

KERNEL = {-1: 0.012, 0: 0.75, 1: 0.19, 2: 0.048}
THRESHOLDS = [11.2, 12.9, 10.6, 12.0, 13.1, 11.7, 12.4, 10.9]
CODES = (37, 36, 38, 40, 33, 37, 35, 39)


def schedule(thresholds, phase_zero, decide):
    """Bit charges and decisions of an ideal receiver under a bisection in sampled charge."""
    bits = phase_zero + 8 * 20
    charge, decision = np.zeros(bits), np.zeros(bits, dtype=int)
    low, high = [4.8] * 8, [19.2] * 8
    first = phase_zero + 8 * 3
    charge[first - 7] = charge[first - 3] = 20.0
    for frame in range(9):
        for k in range(8):
            n = first + 8 * frame + k
            if frame:
                middle = (low[k] + high[k]) / 2
                if decision[n - 8]:
                    high[k] = middle
                else:
                    low[k] = middle
            target = (low[k] + high[k]) / 2
            charge[n] = max(0.0, (target - KERNEL[1] * charge[n - 1] - KERNEL[2] * charge[n - 2]) / KERNEL[0])
            charge[n] = round(charge[n] / 0.025) * 0.025
            # the previous bit is decided once this one, its h(-1) neighbour, is known
            sampled = sum(tap * charge[n - 1 - j] for j, tap in KERNEL.items())
            decision[n - 1] = decide(sampled, thresholds[(k - 1) % 8]) if (frame or k) else 0
    last = first + 8 * 9 - 1
    decision[last] = decide(sum(tap * charge[last - j] for j, tap in KERNEL.items()), thresholds[7])
    return charge, decision


def write_transient(path, vdd=1.08, temp=-40.0, thresholds=THRESHOLDS, phase_zero=3, gain=-2.5e-3,
                    decide=lambda sampled, threshold: int(sampled > threshold), end_bit=None):
    charge, decision = schedule(thresholds, phase_zero, decide)
    end_bit = len(charge) if end_bit is None else end_bit
    time = np.arange(0.0, post.FIRST_EDGE_NS + post.BIT_NS * end_bit, 0.2)
    edges = post.FIRST_EDGE_NS + post.BIT_NS * np.arange(len(charge) + 1)
    columns = {"vdd": np.full_like(time, vdd), "temp_c": np.full_like(time, temp),
               "light_charge": np.interp(time, edges, np.concatenate([[0.0], np.cumsum(charge)])) * 1e-15}
    word = np.zeros_like(time)
    for n in range(phase_zero + 6, len(charge), 8):
        start = edges[n] + 0.3
        word += np.clip((time - start) / 0.1, 0, 1) * np.clip((start + 4.0 - time) / 0.1, 0, 1)
    columns["word_clk"] = vdd * word
    sampled = np.array([sum(tap * charge[n - j] for j, tap in KERNEL.items() if 0 <= n - j < len(charge))
                        for n in range(len(charge))])
    for k in range(8):
        mine = np.arange((phase_zero + k) % 8, len(charge), 8)
        strobes = edges[mine] + post.STROBE_NS
        held = np.searchsorted(strobes, time, side="right") - 1
        columns[f"data{k}"] = np.where(held >= 0, vdd * decision[mine][np.maximum(held, 0)], 0.0)
        difference = np.where(held >= 0, gain * sampled[mine][np.maximum(held, 0)], 0.0) + 0.01 * k
        columns[f"xch{k}.outp"] = 1.0 + difference / 2
        columns[f"xch{k}.outn"] = 1.0 - difference / 2
    table = np.column_stack([time * 1e-9] + [columns[name] for name in post.NAMES])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(["time", *post.NAMES]), comments="")


def write_run(folder, shifts=None, thresholds=THRESHOLDS, **options):
    for point in post.EXTREMES:
        shifted = [threshold + (shifts or {}).get(point, 0.0) for threshold in thresholds]
        write_transient(folder / f"threshold_{point[0]}_{point[1]:g}.txt", *point, thresholds=shifted, **options)
    trim_files.write_trim(folder, CODES)
    for vdd, temp in post.EXTREMES:
        trim_files.write_held(folder, [f"{vdd:g}_{temp:g}"], CODES, supply=vdd)
    return folder


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return post.measure(write_run(tmp_path_factory.mktemp("clean")))


def test_thresholds_known(clean):
    for point in post.EXTREMES:
        for k, threshold in enumerate(THRESHOLDS):
            assert clean[f"threshold_ch{k}_{post.tag(*point)}"] == pytest.approx(threshold, abs=post.RESOLUTION_FC)
    assert clean["error_fc"] == pytest.approx(1.4, abs=post.RESOLUTION_FC)
    assert clean["resolution_fc"] <= post.RESOLUTION_FC


def test_kernel_known(clean):
    for j, tap in KERNEL.items():
        assert clean[f"h{'m' if j < 0 else ''}{abs(j)}_1v32_85c"] == pytest.approx(tap, abs=1e-4)


def test_mean_threshold(clean):
    assert clean["mean_threshold_fc"] == pytest.approx(np.mean(THRESHOLDS), abs=post.RESOLUTION_FC)


def test_trim_at_the_corner_fails(tmp_path):
    trim_files.write_trim(write_run(tmp_path), CODES, temp=85.0, vdd=1.08)
    with pytest.raises(vectors.BenchDataError, match="85 C"):
        post.measure(tmp_path)


def test_codes_lost_in_one_extreme_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "held.txt").unlink()
    trim_files.write_held(tmp_path, ["1.08_-40", "1.08_85", "1.32_-40"], CODES)
    trim_files.write_held(tmp_path, ["1.32_85"], CODES, moved=("1.32_85", "dac_code47", 0.0, 0.0))
    with pytest.raises(vectors.BenchDataError, match="dac_code47 moved .* 1.32_85"):
        post.measure(tmp_path)


def test_extremes_printed(clean):
    assert (clean["vdd_1v08_m40c"], clean["temp_1v32_85c"]) == (pytest.approx(1.08), pytest.approx(85.0))


@pytest.mark.parametrize("worst", [(1.08, 85.0), (1.32, -40.0)])
def test_worst_extreme_wins(tmp_path, worst):
    other = (1.32, -40.0) if worst == (1.08, 85.0) else (1.08, 85.0)
    figures = post.measure(write_run(tmp_path, shifts={worst: 2.5, other: -1.7}))
    assert figures["error_fc"] == pytest.approx(13.1 + 2.5 - 12.0, abs=post.RESOLUTION_FC)


def test_inverted_decisions_fail(tmp_path):
    write_run(tmp_path, decide=lambda sampled, threshold: int(sampled < threshold))
    with pytest.raises(vectors.BenchDataError, match="only|bracketed"):
        post.measure(tmp_path)


@pytest.mark.parametrize("threshold, where", [(2.5, "below"), (21.0, "above")])
def test_threshold_outside_search_fails(tmp_path, threshold, where):
    write_run(tmp_path, thresholds=[*THRESHOLDS[:3], threshold, *THRESHOLDS[4:]])
    with pytest.raises(vectors.BenchDataError, match=f"channel 3 .* {where} the search"):
        post.measure(tmp_path)


def test_short_run_fails(tmp_path):
    write_run(tmp_path, end_bit=3 + 8 * 12 + 2)
    with pytest.raises(vectors.BenchDataError, match="ended too early"):
        post.measure(tmp_path)


def edit_run(path, edit):
    """Rewrite one transient's table in place after edit(table) has changed it."""
    table = np.loadtxt(path, skiprows=1)
    edit(table)
    np.savetxt(path, table, fmt="%.9e", header=" ".join(["time", *post.NAMES]), comments="")


def test_stopped_transient_fails(tmp_path):
    write_run(tmp_path)

    def stop(table):
        table[table[:, 0] > 600e-9, 1:] = 0.0

    edit_run(tmp_path / "threshold_1.32_-40.txt", stop)
    with pytest.raises(vectors.BenchDataError, match="stopped early"):
        post.measure(tmp_path)


def test_third_pulse_fails(tmp_path):
    write_run(tmp_path)

    # 20 fC more on channel 0 of the pulse frame, which starts at bit 19
    def pulse(table):
        time_ns = table[:, 0] * 1e9
        start = post.FIRST_EDGE_NS + post.BIT_NS * 19
        table[:, 1 + post.NAMES.index("light_charge")] += 20e-15 * np.clip((time_ns - start) / post.BIT_NS, 0, 1)

    edit_run(tmp_path / "threshold_1.08_85.txt", pulse)
    with pytest.raises(vectors.BenchDataError, match="no frame with a pulse"):
        post.measure(tmp_path)


def test_missing_extreme_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "threshold_1.32_85.txt").unlink()
    with pytest.raises(vectors.BenchDataError, match="1v32_85c"):
        post.measure(tmp_path)


def test_repeated_extreme_fails(tmp_path):
    write_run(tmp_path)
    write_transient(tmp_path / "threshold_extra.txt", 1.32, 85.0)
    with pytest.raises(vectors.BenchDataError, match="fresh extreme"):
        post.measure(tmp_path)


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/threshold_post.py"), str(folder)],
                          capture_output=True, text=True)


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "threshold_1.08_-40.txt"
    path.write_text(path.read_text()[:5000] + "\n1e-9 nonsense\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "garbled" in done.stderr
    assert "error_fc" not in done.stdout


def test_empty_folder_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "no transient" in done.stderr


def test_bracket_leaves_fewest_wrong():
    zeros, ones = [13.03, 15.11, 15.14, 15.15, 15.29], [15.16, 15.20, 15.31, 15.60]
    assert post.bracket(zeros, ones) == (1, 15.15, 15.16)
    assert post.bracket(ones, zeros)[0] > 4
    assert post.bracket([9.0, 9.5], [9.6, 11.0]) == (0, 9.5, 9.6)


def test_deck_writes_what_is_read():
    deck = (ROOT / "benches/threshold.sp").read_text()
    written = re.search(r"(?m)^\s*wrdata threshold_\S+ (.+)$", deck).group(1).split()
    assert written == post.NAMES


def spice_nodes(text):
    nodes = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].lower() in "xrcv" and not line.startswith("*"):
            nodes.update(word for word in words[1:] if "=" not in word and "{" not in word)
    return nodes


def test_digital_nodes_stay_apart_from_the_fixture():
    # an XSPICE node that shares its name with an analog net ties the two together
    deck = (ROOT / "benches/threshold.sp").read_text().split("\n.control\n")[0]
    digital = set()
    for vectors_text in re.findall(r"(?m)^a\w+ (.*)$", deck):
        digital.update(re.findall(r"\w+", vectors_text.rsplit(" ", 1)[0]))
    analog = set()
    for name in ("benches/threshold_fixture.spice", "benches/array_core.spice", "spice/channel.spice"):
        analog |= spice_nodes((ROOT / name).read_text())
    shared = digital & analog - {"tick", "word_clk", *(f"data{k}" for k in range(8))}
    assert not shared


def digital_outputs(text):
    """{node: [devices]} of the XSPICE outputs in a deck's netlist part."""
    text = re.sub(r"\n\+", " ", text.split("\n.control\n")[0])
    models = dict(re.findall(r"(?m)^\.model (\w+) (\w+)", text))
    outputs = {}
    for line in text.splitlines():
        if not re.match(r"a\w+ ", line):
            continue
        name, rest = line.split(None, 1)
        vectors_found = re.findall(r"\[([^\]]*)\]", rest)
        words = re.sub(r"\[[^\]]*\]", "[]", rest).split()
        kind = models.get(words[-1], "")
        if kind == "d_dff":
            nodes = words[4:6]
        elif len(vectors_found) == 2:
            nodes = vectors_found[1].split()
        else:
            nodes = [words[-2]]
        for node in nodes:
            if node != "null":
                outputs.setdefault(node, []).append(name)
    return outputs


@pytest.mark.parametrize("deck", ["benches/threshold.sp", "benches/receive.sp"])
def test_every_digital_node_has_one_driver(deck):
    # two XSPICE outputs on one node fight, and the controller then never saw word_clk
    outputs = digital_outputs((ROOT / deck).read_text())
    for node, devices in digital_outputs((ROOT / "benches/trim_loop.spice").read_text()).items():
        outputs.setdefault(node, []).extend(devices)
    assert "data_in0" in outputs and "done_d" in outputs
    assert {node: devices for node, devices in outputs.items() if len(devices) > 1} == {}


def test_two_drivers_are_found():
    text = "aone [a] [x] bridge\natwo [b c] x gate\n.model bridge adc_bridge()\n.model gate d_and()\n"
    assert digital_outputs(text)["x"] == ["aone", "atwo"]
