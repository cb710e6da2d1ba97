"""Waveform measurement tests"""

import numpy as np
import pytest

from measure import waveform
from measure.__main__ import main
from measure.waveform import MeasureError

VDD = 1.8
PERIOD = 100e-9


def bitstream(bits, valid_at, steps=50):
    """Clock, bit and valid waveforms: bit k changes 2 ns after rising edge k."""
    time = np.arange(len(bits) * steps + 1) * PERIOD / steps
    phase = (time % PERIOD) / PERIOD
    clock = np.where(phase < 0.5, VDD, 0.0)
    index = np.clip(((time - 2e-9) // PERIOD).astype(int), 0, len(bits) - 1)
    levels = np.where(np.asarray(bits)[index] > 0, VDD, 0.0)
    valid = np.where(time >= valid_at, VDD, 0.0)
    return time, clock, levels, valid


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_density_counts_the_window_after_valid():
    rng = np.random.default_rng(7)
    window = (rng.random(256) < 0.3).astype(int)
    # all ones before and after the window, so an offset of one bit shows
    bits = np.concatenate((np.ones(20, int), window, np.ones(30, int)))
    time, clock, levels, valid = bitstream(bits, valid_at=19.7 * PERIOD)
    density, start, stop = waveform.ones_density(time, clock, levels, valid, VDD)
    assert density == pytest.approx(window.sum() / 256, abs=1e-12)
    assert start == pytest.approx(20 * PERIOD, rel=1e-3)
    assert stop - start == pytest.approx(256 * PERIOD, rel=1e-3)


def test_density_of_inverted_stream():
    bits = np.tile([1, 1, 1, 0], 80)
    time, clock, levels, valid = bitstream(bits, valid_at=3.5 * PERIOD)
    assert waveform.ones_density(time, clock, levels, valid, VDD)[0] == pytest.approx(0.75)
    assert waveform.ones_density(time, clock, VDD - levels, valid, VDD)[0] == pytest.approx(0.25)


def test_density_needs_enough_cycles():
    bits = np.ones(100, int)
    time, clock, levels, valid = bitstream(bits, valid_at=10.5 * PERIOD)
    with pytest.raises(MeasureError):
        waveform.ones_density(time, clock, levels, valid, VDD)


def test_density_refuses_a_bit_between_levels():
    bits = np.ones(300, int)
    time, clock, levels, valid = bitstream(bits, valid_at=2.5 * PERIOD)
    with pytest.raises(MeasureError):
        waveform.ones_density(time, clock, levels * 0.5, valid, VDD)


def test_crossing_direction_and_time():
    time = np.linspace(0, 10, 1001)
    value = np.where(time < 3, 0.0, np.where(time < 7, 1.8, 0.0))
    assert waveform.first_crossing(time, value, 0.9) == pytest.approx(2.995, abs=0.01)
    assert waveform.first_crossing(time, value, 0.9, rising=False) == pytest.approx(6.995, abs=0.01)
    with pytest.raises(MeasureError):
        waveform.first_crossing(time, value, 0.9, after=8)


def test_mean_between_known_ramp():
    time = np.linspace(0, 1, 101)
    assert waveform.mean_between(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    assert waveform.mean_between(time, -3 * np.ones_like(time), 0.1, 0.9) == pytest.approx(-3.0)
    with pytest.raises(MeasureError):
        waveform.mean_between(time, time, 0.5, 1.5)


def test_read_table_errors(tmp_path):
    with pytest.raises(MeasureError):
        waveform.read_table(tmp_path / "none.txt", ["time"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        waveform.read_table(garbled, ["time", "v(a)"])
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 1\n1e-9 2\n")
    with pytest.raises(MeasureError):
        waveform.read_table(short, ["time", "v(b)"])


def test_modulator_figures(tmp_path, capsys):
    bits = np.concatenate((np.ones(30, int), np.tile([1, 1, 1, 0], 70)))
    time, clock, levels, valid = bitstream(bits, valid_at=29.5 * PERIOD)
    enable = np.where(time >= 1e-6, VDD, 0.0)
    supply = np.where(time >= 1e-6, -400e-6, -1e-6)
    x1 = np.full_like(time, 0.012)
    write_table(tmp_path / "modulator.txt", {
        "time": time, "v(clk)": clock, "v(en)": enable, "v(dout)": levels,
        "v(valid)": valid, "i(vsupply)": supply, "x1": x1})
    assert main(["modulator", "--folder", str(tmp_path), "--vdd", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ones_density"]) == pytest.approx(0.75)
    assert float(printed["enable_to_valid_us"]) == pytest.approx(29.5 * 0.1 - 1.0, abs=1e-3)
    assert float(printed["supply_ua"]) == pytest.approx(400.0, rel=1e-6)
    assert float(printed["x1_mean_mv"]) == pytest.approx(12.0)


def test_modulator_without_data_fails(tmp_path):
    assert main(["modulator", "--folder", str(tmp_path), "--vdd", "1.8"]) == 1
    assert main(["modulator", "--folder", str(tmp_path), "--vdd", "nan"]) == 2


def tone(periods=4, points=2000, third=10 ** (-62 / 20), second=0.0, shift=0.3):
    time = np.linspace(0, periods * 1e-4, periods * points + 1)
    phase = 2 * np.pi * 1e4 * time
    return time, np.sin(phase) + third * np.sin(3 * phase + shift) + second * np.cos(2 * phase)


def test_harmonic_of_known_tone():
    time, value = tone()
    assert waveform.harmonic_dbc(time, value, 3) == pytest.approx(-62.0, abs=0.05)
    # a cubic of either sign has the same level
    time, value = tone(third=-10 ** (-62 / 20))
    assert waveform.harmonic_dbc(time, value, 3) == pytest.approx(-62.0, abs=0.05)
    time, value = tone(third=0.0, second=10 ** (-40 / 20))
    assert waveform.harmonic_dbc(time, value, 2) == pytest.approx(-40.0, abs=0.05)
    assert waveform.harmonic_dbc(time, value, 3) < -150


def test_harmonic_needs_whole_periods_and_uniform_steps():
    time, value = tone()
    cut = len(time) * 7 // 8
    with pytest.raises(MeasureError):
        waveform.harmonic_dbc(time[:cut], value[:cut], 3)
    time[5] += 1e-9
    with pytest.raises(MeasureError):
        waveform.harmonic_dbc(time, value, 3)


def test_harmonic_of_record_with_simulator_end_point():
    # the end sample repeats the start of the next period only to within rounding
    time, value = tone(third=10 ** (-72 / 20), second=10 ** (-95 / 20))
    value = value + 1e-9 * np.linspace(0, 1, len(value))
    assert waveform.harmonic_dbc(time, value, 3) == pytest.approx(-72.0, abs=0.05)
    assert waveform.harmonic_dbc(time, value, 2) == pytest.approx(-95.0, abs=0.2)
    # the same tone without the end point
    assert waveform.harmonic_dbc(time[:-1], value[:-1], 3) == pytest.approx(-72.0, abs=0.05)


def test_harmonic_orders_are_not_swapped():
    time, value = tone(third=10 ** (-50 / 20), second=10 ** (-80 / 20))
    assert waveform.harmonic_dbc(time, value, 3) == pytest.approx(-50.0, abs=0.05)
    assert waveform.harmonic_dbc(time, value, 2) == pytest.approx(-80.0, abs=0.05)
    time, value = tone(third=10 ** (-80 / 20), second=10 ** (-50 / 20))
    assert waveform.harmonic_dbc(time, value, 3) == pytest.approx(-80.0, abs=0.05)
    assert waveform.harmonic_dbc(time, value, 2) == pytest.approx(-50.0, abs=0.05)


def test_harmonic_refuses_a_tone_off_the_bins():
    time = np.linspace(0, 4e-4, 8001)
    value = np.sin(2 * np.pi * 1.0003e4 * time)
    with pytest.raises(MeasureError):
        waveform.harmonic_dbc(time, value, 3)


def test_gm1_hd3_figures(tmp_path, capsys):
    time, value = tone(third=10 ** (-65 / 20))
    write_table(tmp_path / "gm1_hd3.txt", {"time": time, "iout": 12e-6 * value})
    assert main(["gm1_hd3", "--folder", str(tmp_path), "--vdd", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hd3_dbc"]) == pytest.approx(-65.0, abs=0.05)
    assert float(printed["hd2_dbc"]) < -150
    assert main(["gm1_hd3", "--folder", str(tmp_path / "none"), "--vdd", "1.8"]) == 1


def test_gm1_hd3_garbled_record_fails(tmp_path):
    (tmp_path / "gm1_hd3.txt").write_text("time iout\n0 1e-6\n2.5e-8 nan?\n")
    assert main(["gm1_hd3", "--folder", str(tmp_path), "--vdd", "1.8"]) == 1
    (tmp_path / "gm1_hd3.txt").write_text("time other\n0 1e-6\n2.5e-8 2e-6\n")
    assert main(["gm1_hd3", "--folder", str(tmp_path), "--vdd", "1.8"]) == 1
