#!/usr/bin/env python3
# ==============================================================================
# loop_bits.py  Bit density, SNDR and delay of loop check runs
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

PATHS = 8


def read_results(folder):
    values = {}
    for line in (folder / "results.txt").read_text().splitlines():
        key, _, value = line.partition(" = ")
        values[key] = float(value)
    return values


def crossings(time, wave, threshold):
    above = wave > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    cross = time[index] + fraction * (time[index + 1] - time[index])
    return cross, above[index + 1]


def edge_delays(time, columns, threshold, start, stop, period):
    rise, fall = [], []
    for path in range(PATHS):
        cross, rising = crossings(time, columns[:, path], threshold)
        keep = (cross > start) & (cross < stop)
        since = (cross[keep] - start - path * period / PATHS) % period
        rise += list(since[rising[keep]])
        fall += list(since[~rising[keep]])
    return np.array(rise), np.array(fall)


# A change of C[i] belongs to the decision of the last edge of P[i] at or before it. It
# misses its latch when it comes more than delay intervals after that edge.
def late_changes(time, columns, threshold, start, words, period, delay):
    late = changes = 0
    for path in range(PATHS):
        cross, _ = crossings(time, columns[:, path], threshold)
        since = cross - start - path * period / PATHS
        word = np.floor(since / period)
        keep = (word >= 0) & (word < words)
        after_edge = since[keep] - word[keep] * period
        late += int(np.count_nonzero(after_edge > delay * period / PATHS))
        changes += int(np.count_nonzero(keep))
    return late, changes


# Words of loop.edges as `cotilo post fft` frames them: D[0] to D[3] are captured at the next
# CKO rising edge and D[4] to D[7] at the falling edge after it, each at the level held
# strictly before the edge.
def record_words(path):
    header, signals, in_edges = {}, {}, False
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if line == "[edges]":
            in_edges = True
        elif in_edges:
            time, name, level = line.split()
            signals.setdefault(name, []).append((float(time), level == "1"))
        else:
            key, _, value = line.partition("=")
            header[key.strip()] = float(value)
    words = int(header["words"])
    cko = np.array(signals["cko"])
    rising = cko[(cko[:, 1] == 1) & (cko[:, 0] >= header["start_s"]), 0]
    falling = cko[cko[:, 1] == 0, 0]
    rise_capture = rising[1:words + 1]
    fall_capture = falling[np.searchsorted(falling, rise_capture, side="right")]
    bits = np.zeros((words, PATHS), dtype=int)
    for path in range(PATHS):
        entries = np.array(signals[f"d{path}"])
        capture = rise_capture if path < PATHS // 2 else fall_capture
        bits[:, path] = entries[np.searchsorted(entries[:, 0], capture, side="left") - 1, 1]
    return bits


def analyse(folder):
    run = read_results(folder)
    data = np.loadtxt(folder / "loop.txt", skiprows=1)
    time = data[:, 0]
    threshold = run["threshold_v"]
    vdd = 2 * threshold
    words = int(round(run["words"]))
    tone = int(round(run["tone_bin"]))
    period = 1 / run["fs_hz"]
    start = run["start_s"]

    # bits of word n, path i, read half a period after the edge of P[i]
    word = np.arange(words)
    bits = np.empty((words, PATHS))
    for path in range(PATHS):
        edge = start + word * period + path * period / PATHS
        bits[:, path] = np.interp(edge + period / 2, time, data[:, 2 + path]) > threshold
    stream = bits.reshape(-1)

    # input over the record, and the density that it asks of the legs
    fin = run["fin_hz"]
    phase = np.radians(run["phase_deg"])
    amp = run["vin_amp_v"]
    omega = 2 * np.pi * fin
    stop = start + words * period
    input_mean = amp * (np.cos(omega * start + phase) - np.cos(omega * stop + phase)) / (omega * words * period)
    # with return to zero, width legs conduct at a time rather than all eight
    legs = run["width_phases"] if run.get("rz", 0) else PATHS
    gain = run["rleg_ohm"] / (legs * run["rin_ohm"] * vdd)
    expected = 0.5 - input_mean * gain

    # coherent FFT, no window, in-band bins 1..N/16
    spectrum = np.fft.fft(stream)
    power = np.abs(spectrum) ** 2
    band = np.arange(1, words // 16 + 1)
    noise = power[band[band != tone]].sum()
    sndr = 10 * np.log10(power[tone] / noise)

    # tone of the bits against the input sampled at the decision instants
    instants = start + np.arange(stream.size) * period / PATHS
    reference = np.fft.fft(np.sin(omega * instants + phase))[tone]
    tone_amplitude = 2 * np.abs(spectrum[tone]) / stream.size
    tone_phase = np.degrees(np.angle(spectrum[tone] / reference))

    # delay from each phase edge to the change of its D, and of the comparator
    # itself when the run wrote comp.txt
    rise, fall = edge_delays(time, data[:, 2:], threshold, start, stop, period)
    comp_rise, comp_fall = np.array([]), np.array([])
    late = None
    if (folder / "comp.txt").exists():
        comp = np.loadtxt(folder / "comp.txt", skiprows=1)
        comp_rise, comp_fall = edge_delays(comp[:, 0], comp[:, 2:], threshold, start, stop, period)
        if run.get("rz", 0):
            late = late_changes(comp[:, 0], comp[:, 2:], threshold, start, words, period, run["delay_phases"])

    return {
        "stream": stream,
        "density": stream.mean(),
        "expected": expected,
        "path_density": bits.mean(axis=0),
        "sndr": sndr,
        "tone_amplitude": tone_amplitude,
        "tone_expected": amp * gain,
        "tone_phase": tone_phase,
        "word_density": bits.mean(axis=1),
        "word_input": amp * np.sin(omega * (start + word * period + period / 2) + phase),
        "rise": rise,
        "fall": fall,
        "comp_rise": comp_rise,
        "comp_fall": comp_fall,
        "late": late,
        "decisions": words * PATHS,
    }


def main():
    arguments = sys.argv[1:]
    reference = None
    if arguments[:1] == ["--reference"]:
        reference = record_words(Path(arguments[1]) / "loop.edges")
        arguments = arguments[2:]
    sndrs = []
    for name in arguments:
        folder = Path(name)
        result = analyse(folder)
        sndrs.append(result["sndr"])
        word_fit = np.corrcoef(result["word_density"], result["word_input"])[0, 1]
        print(f"{folder}")
        print(f"  density         {result['density']:.5f}  (input asks {result['expected']:.5f})")
        print(f"  path densities  " + " ".join(f"{x:.3f}" for x in result["path_density"]))
        print(f"  word density vs input correlation {word_fit:+.3f}")
        print(f"  tone of bits    {result['tone_amplitude']:.4f}  (input asks {result['tone_expected']:.4f}),"
              f" phase against input {result['tone_phase']:+.1f} deg")
        print(f"  sndr_db         {result['sndr']:.2f}")
        for label, key in (("td rise", "rise"), ("td fall", "fall"),
                           ("comparator td rise", "comp_rise"), ("comparator td fall", "comp_fall")):
            delay = result[key]
            if delay.size:
                print(f"  {label + ' (ns)':<24}median {np.median(delay) * 1e9:.3f}  min {delay.min() * 1e9:.3f}"
                      f"  max {delay.max() * 1e9:.3f}  edges {delay.size}")
        if result["late"] is not None:
            late, changes = result["late"]
            print(f"  late decisions  {late} of {result['decisions']} ({100 * late / result['decisions']:.2f} %),"
                  f" comparator changes {changes}")
        if reference is not None:
            words = record_words(folder / "loop.edges")
            if words.shape != reference.shape:
                sys.exit(f"{folder}: {len(words)} words against {len(reference)} in the reference")
            differ = words != reference
            first = np.flatnonzero(differ.any(axis=1))
            where = f", first differing word {first[0]}" if first.size else ""
            print(f"  loop.edges bits {differ.size - np.count_nonzero(differ)} of {differ.size}"
                  f" equal to the reference{where}")
    if len(sndrs) > 1:
        print(f"mean sndr_db {np.mean(sndrs):.2f} over {len(sndrs)} runs")


if __name__ == "__main__":
    main()
