#!/usr/bin/env python3
# ==============================================================================
# post_numpy.py  SNDR of an edge record with numpy.fft
# ==============================================================================
# Usage: post_numpy.py RECORD.edges
#
# Frames the record as `cotilo post fft` does and prints sndr_db, sum_sndr_db and
# fs_measured_mhz. Any fault goes to standard error with a non-zero exit and no figure.

import sys

import numpy as np

KEYS = ("paths", "fs_hz", "osr", "tone_bin", "words", "start_s")


def fail(message):
    sys.exit(f"post_numpy.py: {message}")


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def read_record(path):
    header = {}
    entries = {}
    in_edges = False
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            if line == "[edges]":
                in_edges = True
                continue
            if not in_edges:
                key, _, value = line.partition("=")
                header[key.strip()] = value.strip()
                continue
            fields = line.split()
            if len(fields) != 3 or fields[2] not in ("0", "1"):
                fail(f"{path}:{number}: garbled edge line")
            entries.setdefault(fields[1], []).append((float(fields[0]), fields[2] == "1"))
    if sorted(header) != sorted(KEYS) or not entries:
        fail(f"{path}: not an edge record")
    header = {key: (float(value) if key in ("fs_hz", "start_s") else int(value))
              for key, value in header.items()}
    return header, entries


def transitions(entries):
    times = np.array([time for time, _ in entries], dtype=float)
    levels = np.array([level for _, level in entries], dtype=bool)
    moved = np.flatnonzero(levels[1:] != levels[:-1]) + 1
    return times[moved], levels[moved]


# ------------------------------------------------------------------------------
# Framing
# ------------------------------------------------------------------------------

def frame(header, entries):
    paths = header["paths"]
    words = header["words"]
    times, levels = transitions(entries["cko"])
    rising = times[levels & (times >= header["start_s"])]
    falling = times[~levels]
    if len(rising) < words + 1:
        fail(f"short record: {words + 1} CKO rising edges needed, {len(rising)} found")
    rise_capture = rising[1:words + 1]
    after = np.searchsorted(falling, rise_capture, side="right")
    if after[-1] >= len(falling):
        fail("short record: no CKO falling edge after the last capture")
    fall_capture = falling[after]

    bits = np.zeros((words, paths), dtype=int)
    for path in range(paths):
        signal = np.array(entries[f"d{path}"])
        capture = rise_capture if path < paths // 2 else fall_capture
        held = np.searchsorted(signal[:, 0], capture, side="left") - 1
        if held.min() < 0:
            fail(f"d{path} has no level before a capture edge")
        bits[:, path] = signal[held, 1]
    fs_measured_hz = words / (rising[words] - rising[0])
    return bits, fs_measured_hz


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

def sndr_db(samples, tone_bin, band_bins):
    if not 1 <= tone_bin <= band_bins:
        fail(f"tone bin {tone_bin} lies outside B (bins 1 to {band_bins})")
    power = np.abs(np.fft.fft(samples)) ** 2
    in_band = power[1:band_bins + 1]
    tone = power[tone_bin]
    return 10 * np.log10(tone / (in_band.sum() - tone))


def main():
    if len(sys.argv) != 2:
        fail("usage: post_numpy.py RECORD.edges")
    header, entries = read_record(sys.argv[1])
    bits, fs_measured_hz = frame(header, entries)
    words, paths = bits.shape
    band_bins = paths * words // (2 * header["osr"])
    if band_bins > words // 2:
        fail(f"B ends at bin {band_bins} of the sum, past its Nyquist bin {words // 2}")

    bitstream = 2.0 * bits.reshape(-1) - 1.0
    total = bits.sum(axis=1).astype(float)
    figures = {
        "sndr_db": sndr_db(bitstream, header["tone_bin"], band_bins),
        "sum_sndr_db": sndr_db(total, header["tone_bin"], band_bins),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    print(f"fs_measured_mhz = {fs_measured_hz * 1e-6:.9f}")


main()
