"""Decision thresholds in sampled charge, from the threshold bench's four transients in its run folder.

In each transient the sharing kernel h(-1) to h(2) comes from the preamplifier responses to a dark frame
and to the frame after it, with a pulse on channels 1 and 5, normalised to a sum of 1 with equal channel
gains assumed.
Each decision's sampled charge is then the sum of h(j) times the charge of the bit j places earlier, and a
channel's threshold is the midpoint of the bracket between a sampled charge decided 0 and the next one up
decided 1 that leaves the fewest decisions on the wrong side (none when the kernel explains every decision).
"""

import sys

import numpy as np

import trim_check
import vectors

EXTREMES = [(1.08, -40.0), (1.08, 85.0), (1.32, -40.0), (1.32, 85.0)]
CHANNELS = 8
FIRST_EDGE_NS = 2.0
BIT_NS = 8.0
STROBE_NS = 6.5 * BIT_NS
TAPS = (-1, 0, 1, 2)
CENTRE_FC = 12.0
RESOLUTION_FC = 0.05
DARK_FC = 0.5
PULSE_FC = 10.0
PULSED = (1, 5)
OUTPUTS = [f"xch{k}.out{side}" for k in range(CHANNELS) for side in "pn"]
NAMES = ["vdd", "temp_c", "word_clk", *(f"data{k}" for k in range(CHANNELS)), *OUTPUTS, "light_charge"]


def tag(vdd, temp):
    return f"{vdd:.2f}".replace(".", "v") + ("_m" if temp < 0 else "_") + f"{abs(temp):g}c"


class Transient:
    """One extreme's run on the bit grid: bit m spans the clock period that starts at 2 + 8m ns."""

    def __init__(self, run):
        self.time_ns = run["time"] * 1e9
        self.vdd = float(np.median(run["vdd"]))
        if np.any(np.abs(run["vdd"] - self.vdd) > 0.1 * self.vdd):
            stop = self.time_ns[np.argmax(np.abs(run["vdd"] - self.vdd) > 0.1 * self.vdd)]
            raise vectors.BenchDataError(f"the transient at {self.vdd:g} V reads no supply from {stop:.1f} ns on, so it stopped early")
        self.temp = float(np.mean(run["temp_c"]))
        self.run = run
        bits = int((self.time_ns[-1] - FIRST_EDGE_NS) // BIT_NS)
        edges = FIRST_EDGE_NS + BIT_NS * np.arange(bits + 1)
        self.charge_fc = np.diff(np.interp(edges, self.time_ns, run["light_charge"])) * 1e15
        self.words = self._words()
        self.phase_zero = min(self.words) % CHANNELS

    def _words(self):
        """{first bit of a frame: decisions on the bits of the frame before}, from the word_clk edges in phase 6."""
        edges = vectors.rising_edges(self.time_ns, self.run["word_clk"], self.vdd / 2)
        if len(edges) < 2:
            raise vectors.BenchDataError("word_clk rose fewer than twice")
        periods = np.round((edges - FIRST_EDGE_NS) / BIT_NS).astype(int)
        words = {}
        for edge, period in zip(edges, periods):
            if (period - periods[-1]) % CHANNELS == 0:
                levels = [np.interp(edge, self.time_ns, self.run[f"data{k}"]) / self.vdd for k in range(CHANNELS)]
                words[period - 6] = [1 if level > 0.7 else 0 if level < 0.3 else None for level in levels]
        return words

    def channel(self, bit):
        return (bit - self.phase_zero) % CHANNELS

    def response(self, bit):
        """Differential preamplifier output of the bit's channel at its strobe."""
        k = self.channel(bit)
        difference = self.run[f"xch{k}.outp"] - self.run[f"xch{k}.outn"]
        return float(np.interp(FIRST_EDGE_NS + BIT_NS * bit + STROBE_NS, self.time_ns, difference))

    def decision(self, bit):
        word = self.words.get(bit - self.channel(bit) + CHANNELS)
        if word is None:
            raise vectors.BenchDataError(f"no word captured the decision on bit {bit}, so the run ended too early")
        if word[self.channel(bit)] is None:
            raise vectors.BenchDataError(f"the decision on bit {bit} was neither 0 nor 1 when word_clk rose")
        return word[self.channel(bit)]

    def frames(self):
        starts = range(self.phase_zero, len(self.charge_fc) - CHANNELS + 1, CHANNELS)
        return [(start, self.charge_fc[start:start + CHANNELS]) for start in starts]


def pulse_frame(transient):
    """First bit of the kernel pulse frame, which follows a dark frame."""
    frames = transient.frames()
    for index in range(1, len(frames)):
        start, charges = frames[index]
        pulsed = (all(charges[k] > PULSE_FC for k in PULSED)
                  and np.all(np.abs(np.delete(charges, PULSED)) < DARK_FC))
        if pulsed and np.all(np.abs(frames[index - 1][1]) < DARK_FC):
            return start
    raise vectors.BenchDataError("no frame with a pulse on channels 1 and 5 after a dark frame")


def kernel(transient, pulse):
    """Taps from the pulses on channels 1 and 5, against the dark frame before them.

    h(-1) and h(2) come from channel 1's pulse alone, because channel 4 also carries channel 1's pulse
    three bits on and channel 7 carries the first trial of the search through h(-1).
    """
    first, second = (pulse + k for k in PULSED)
    dark = {k: transient.response(pulse - CHANNELS + k) for k in range(CHANNELS)}

    def gain(bit, source):
        return (transient.response(bit) - dark[transient.channel(bit)]) / transient.charge_fc[source]

    raw = {-1: gain(first - 1, first), 2: gain(first + 2, first)}
    for j in (0, 1):
        raw[j] = (gain(first + j, first) + gain(second + j, second)) / 2
    total = sum(raw.values())
    if abs(raw[0]) < 0.3 * abs(total) or total == 0:
        raise vectors.BenchDataError(f"the pulse responses {raw} do not look like a sampler's")
    return {j: raw[j] / total for j in TAPS}


def bracket(zeros, ones):
    """(decisions on the wrong side, highest sampled charge decided 0, next one up decided 1).

    Of the brackets between neighbouring sampled charges, 0 below and 1 above, the one that leaves the fewest
    decisions on the wrong side is taken. An early trial whose neighbours carried very different charges can
    land on the wrong side by a little more than the four-tap kernel resolves.
    """
    points = sorted([(charge, 0) for charge in zeros] + [(charge, 1) for charge in ones])
    best = None
    for index in range(len(points) - 1):
        (below, lower), (above, upper) = points[index], points[index + 1]
        if (lower, upper) == (0, 1):
            wrong = sum(bit for _, bit in points[:index + 1]) + sum(1 - bit for _, bit in points[index + 1:])
            if best is None or (wrong, above - below) < (best[0], best[2] - best[1]):
                best = (wrong, below, above)
    return best


def thresholds(transient):
    """{channel: (threshold, bracket width, wrong decisions, farthest wrong one)} in fC of sampled charge, and the kernel."""
    pulse = pulse_frame(transient)
    taps = kernel(transient, pulse)
    last = max(start for start, charges in transient.frames() if np.any(charges > DARK_FC))
    decided = {k: ([], []) for k in range(CHANNELS)}
    for bit in range(pulse + CHANNELS, last + CHANNELS):
        sampled = sum(taps[j] * transient.charge_fc[bit - j] for j in TAPS)
        decided[transient.channel(bit)][transient.decision(bit)].append(sampled)
    found = {}
    for k, (zeros, ones) in decided.items():
        if not zeros or not ones:
            if ones:
                raise vectors.BenchDataError(f"channel {k} decided only ones, the lowest at {min(ones):.2f} fC, so its threshold lies below the search")
            raise vectors.BenchDataError(f"channel {k} decided only zeros, the highest at {max(zeros):.2f} fC, so its threshold lies above the search")
        best = bracket(zeros, ones)
        if best is None or best[0] > (len(zeros) + len(ones)) // 4:
            raise vectors.BenchDataError(f"channel {k}'s decisions do not follow its sampled charge")
        wrong, below, above = best
        if above - below > 2 * RESOLUTION_FC:
            raise vectors.BenchDataError(f"channel {k} is bracketed only between {below:.3f} and {above:.3f} fC")
        threshold = (below + above) / 2
        misplaced = [charge for charge in zeros if charge > threshold] + [charge for charge in ones if charge < threshold]
        found[k] = (threshold, above - below, wrong, max((abs(charge - threshold) for charge in misplaced), default=0.0))
    return found, taps


def measure(folder):
    transients = {}
    for path in sorted(folder.glob("threshold_*.txt")):
        transient = Transient(vectors.read(path, NAMES))
        key = min(EXTREMES, key=lambda point: abs(point[0] - transient.vdd) + abs(point[1] - transient.temp) / 100)
        if abs(key[0] - transient.vdd) > 0.005 or abs(key[1] - transient.temp) > 0.5 or key in transients:
            raise vectors.BenchDataError(f"{path.name} ran at {transient.vdd:g} V and {transient.temp:g} C, not at a fresh extreme")
        transients[key] = transient
    if missing := [tag(*point) for point in EXTREMES if point not in transients]:
        raise vectors.BenchDataError(f"{folder} holds no transient at {', '.join(missing)}")
    trim = trim_check.read_trim(folder)
    trim_check.check_held(folder, trim["codes"], [f"{vdd:g}_{temp:g}" for vdd, temp in EXTREMES])

    figures, errors, widths, misplaced, thresholds_found = {}, [], [], [], []
    for point in EXTREMES:
        name, transient = tag(*point), transients[point]
        found, taps = thresholds(transient)
        figures[f"vdd_{name}"] = transient.vdd
        figures[f"temp_{name}"] = transient.temp
        for j in TAPS:
            figures[f"h{'m' if j < 0 else ''}{abs(j)}_{name}"] = taps[j]
        for k, (threshold, width, wrong, distance) in found.items():
            figures[f"threshold_ch{k}_{name}"] = threshold
            errors.append(abs(threshold - CENTRE_FC))
            thresholds_found.append(threshold)
            widths.append(width)
            misplaced.append(distance)
        figures[f"misplaced_{name}"] = sum(wrong for _, _, wrong, _ in found.values())
    figures["mean_threshold_fc"] = float(np.mean(thresholds_found))
    figures["resolution_fc"] = max(widths) / 2
    figures["misplaced_fc"] = max(misplaced)
    figures["error_fc"] = max(errors)
    return figures


if __name__ == "__main__":
    sys.exit(vectors.main(measure))
