"""Waveform measurements"""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for."""


def read_table(path, names, aliases=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    aliases gives another header name for a column, read where the first is absent.
    """
    aliases = aliases or {}
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = [word.lower() for word in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: expected {len(header)} columns of data")
    columns = {}
    for name in names:
        found = [word for word in (name, aliases.get(name)) if word and word.lower() in header]
        if not found:
            raise MeasureError(f"{path}: no column {name} (has {' '.join(header)})")
        columns[name] = data[:, header.index(found[0].lower())]
    if not np.all(np.diff(columns[names[0]]) >= 0):
        raise MeasureError(f"{path}: {names[0]} is not monotonic")
    return columns


def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, rising=True, after=None):
    """The first crossing, after a given time if one is named."""
    found = crossings(time, value, level, rising)
    if after is not None:
        found = found[found > after]
    if len(found) == 0:
        direction = "rise" if rising else "fall"
        raise MeasureError(f"the signal does not {direction} through {level:g}")
    return float(found[0])


def sample(time, value, at):
    """Values at given times, linearly interpolated."""
    at = np.asarray(at)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("a sample time lies outside the waveform")
    return np.interp(at, time, value)


def mean_between(time, value, start, stop):
    """Time average of value over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def ones_density(time, clock, bits, valid, vdd, cycles=256, settle=0.5):
    """Ones-density of a bitstream over a number of clock cycles after valid rises.

    Each bit is read half a period after the rising clock edge that decided it.
    Returns the density and the start and stop times of the window.
    """
    half = vdd / 2
    valid_time = first_crossing(time, valid, half)
    edges = crossings(time, clock, half)
    edges = edges[edges > valid_time]
    if len(edges) < cycles + 1:
        raise MeasureError(f"only {len(edges)} clock edges after valid, {cycles + 1} needed")
    edges = edges[: cycles + 1]
    period = np.diff(edges)
    levels = sample(time, bits, edges[:-1] + settle * period)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise MeasureError("a bit is between the logic levels when it is read")
    return float(np.mean(levels > half)), float(edges[0]), float(edges[-1])


def harmonic_dbc(time, value, order=3):
    """Level of a harmonic against the fundamental, in dBc, for a coherently sampled tone.

    The record must be uniformly sampled over a whole number of periods.
    """
    steps = np.diff(time)
    if len(value) < 16 or np.ptp(steps) > 1e-6 * np.mean(steps):
        raise MeasureError("the record is not uniformly sampled (linearize it first)")

    # A record that ends on the sample that starts the next period is one sample too long. Its end
    # values differ by the simulator's rounding, so the length is chosen by the leakage beside the tone.
    best = None
    for samples in (value, value[:-1]):
        spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
        fundamental = int(np.argmax(spectrum))
        if fundamental == 0 or order * fundamental >= len(spectrum):
            continue
        neighbours = [spectrum[i] for i in (fundamental - 1, fundamental + 1) if 0 < i < len(spectrum)]
        leakage = max(neighbours) / spectrum[fundamental]
        if best is None or leakage < best[0]:
            best = (leakage, spectrum, fundamental)
    if best is None:
        raise MeasureError("no tone found below a third of the sample rate")
    # Leakage at -100 dB keeps a harmonic at -70 dBc within a few hundredths of a dB.
    leakage, spectrum, fundamental = best
    if leakage > 1e-5:
        raise MeasureError("the record is not a whole number of periods")
    return float(20 * np.log10(max(spectrum[order * fundamental], 1e-30) / spectrum[fundamental]))


def cycle_edges(time, clock, vdd, after, cycles):
    """The first cycles + 1 rising clock edges after a given time."""
    edges = crossings(time, clock, vdd / 2)
    edges = edges[edges > after]
    if len(edges) < cycles + 1:
        raise MeasureError(f"only {len(edges)} clock edges after {after:g} s, {cycles + 1} needed")
    return edges[: cycles + 1]


def pulses(time, drive, vdd):
    """Start and end times of every high pulse of a drive."""
    starts = crossings(time, drive, vdd / 2)
    ends = crossings(time, drive, vdd / 2, rising=False)
    if len(ends) and len(starts) and ends[0] < starts[0]:
        ends = ends[1:]
    count = min(len(starts), len(ends))
    return starts[:count], ends[:count]


def pulse_check(time, edges, bits, up, dn, vdd):
    """Cycles whose DAC pulses do not match their bit, and the width of every pulse.

    A cycle must carry exactly one pulse, on up when its bit is 1 and on dn when it is 0.
    """
    up_starts, up_ends = pulses(time, up, vdd)
    dn_starts, dn_ends = pulses(time, dn, vdd)
    if len(bits) != len(edges) - 1:
        raise MeasureError("one bit a cycle is needed")
    missing = 0
    for index, bit in enumerate(bits):
        begin, end = edges[index], edges[index + 1]
        ups = np.count_nonzero((up_starts >= begin) & (up_starts < end))
        dns = np.count_nonzero((dn_starts >= begin) & (dn_starts < end))
        if (ups, dns) != ((1, 0) if bit else (0, 1)):
            missing += 1
    inside = lambda starts: (starts >= edges[0]) & (starts < edges[-1])
    widths = np.concatenate(((up_ends - up_starts)[inside(up_starts)], (dn_ends - dn_starts)[inside(dn_starts)]))
    return missing, widths


def read_bits(time, clock, bits, edges, vdd, settle=0.5):
    """The bit of each cycle, read a fraction of a period after its rising edge."""
    period = np.diff(edges)
    levels = sample(time, bits, edges[:-1] + settle * period)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise MeasureError("a bit is between the logic levels when it is read")
    return levels > vdd / 2


def mean_pulse_width(time, up, dn, vdd, begin, end):
    """Mean width of the up and dn pulses that start in a window."""
    widths = []
    for drive in (up, dn):
        starts, ends = pulses(time, drive, vdd)
        inside = (starts >= begin) & (starts < end)
        widths.extend(ends[inside] - starts[inside])
    if not widths:
        raise MeasureError("no DAC pulse in the window")
    return float(np.mean(widths))


def cycle_settling(time, value, edges, stimulus, tolerance=0.01):
    """Time from the stimulus to the end of the last clock cycle whose mean lies beyond tolerance of the
    last cycle's mean; one cycle if every cycle after the stimulus lies within it.

    A running clock kicks the bias lines every cycle, so the line is judged on its cycle means.
    """
    edges = np.asarray(edges)
    edges = edges[edges >= stimulus]
    if len(edges) < 3:
        raise MeasureError(f"fewer than two clock cycles after {stimulus:g} s")
    means = np.array([mean_between(time, value, begin, end) for begin, end in zip(edges[:-1], edges[1:])])
    final = means[-1]
    if final == 0:
        raise MeasureError("the settled value is zero, so a relative tolerance has no meaning")
    outside = np.nonzero(np.abs(means - final) > tolerance * abs(final))[0]
    last_end = edges[outside[-1] + 1] if len(outside) else edges[1]
    return float(last_end - stimulus), float(final)


def analysis_seconds(log_path):
    """CPU time of the analyses that ngspice reports with 'rusage time'."""
    path = Path(log_path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = [line for line in path.read_text(errors="replace").splitlines() if "Total analysis time" in line]
    if not found:
        raise MeasureError(f"{path}: no 'Total analysis time' line")
    try:
        return float(found[-1].split("=")[1].split()[0])
    except (IndexError, ValueError):
        raise MeasureError(f"{path}: unreadable line '{found[-1]}'") from None
