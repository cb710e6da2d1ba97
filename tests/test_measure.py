"""Waveform measurement tests"""

import numpy as np
import pytest

from measure import waveform
from measure.__main__ import DAC_COLUMNS, main, modulator_figures, overload_figures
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


def test_modulator_figures(capsys):
    bits = np.concatenate((np.ones(30, int), np.tile([1, 1, 1, 0], 70)))
    time, up, dn, edges = drives(bits, steps=400)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    index = np.clip(((time - 2e-9) // PERIOD).astype(int), 0, len(bits) - 1)
    levels = np.where(bits[index] > 0, VDD, 0.0)
    valid = np.where(time >= 29.5 * PERIOD, VDD, 0.0)
    enable = np.where(time >= 1e-6, VDD, 0.0)

    # the source starts 2 % strong, the sink 1.4 % weak, x1 common mode 30 mV high, vdump 10 mV low
    settle = np.exp(-(time - 30 * PERIOD) / 2e-6)
    scale = np.where(time > 30 * PERIOD, settle, 1.0)
    x1p = np.full_like(time, 0.9)
    x1n = np.full_like(time, 0.9)
    offset = np.where(time > 30 * PERIOD, 0.03 * settle, 0.0)
    x1p += offset
    x1n += offset
    table = {"time": time, "v(clk)": clock, "v(en)": enable, "v(dout)": levels, "v(valid)": valid,
             "i(vsupply)": np.full_like(time, -400e-6), "v(xdut.x1p)": x1p, "v(xdut.x1n)": x1n,
             "v(xdut.vdump)": 0.9 - np.where(time > 30 * PERIOD, 0.01 * settle, 0.0),
             "v(xdut.xcore.up)": up, "v(xdut.xcore.dn)": dn,
             DAC_COLUMNS[0]: 0.80 - 0.02 * scale, DAC_COLUMNS[1]: np.full_like(time, 1.4),
             DAC_COLUMNS[2]: 0.70 - 0.01 * scale, DAC_COLUMNS[3]: np.full_like(time, 0.3)}

    # stand-in units: 0.1 mA/V of source gate drive, 0.1 mA/V of sink gate voltage, drains ignored
    def units(points):
        return [(1e-4 * (VDD - pgate), 1e-4 * ngate) for pgate, _, ngate, _ in points]

    start, stop, valid_time, missing = modulator_figures(table, VDD, units, cycles=200)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ones_density"]) == pytest.approx(0.75)
    assert missing == 0 and printed["missing_pulses"] == "0"
    assert float(printed["enable_to_valid_us"]) == pytest.approx(29.5 * 0.1 - 1.0, abs=1e-3)
    assert float(printed["pulse_width_min_ns"]) == pytest.approx(34.0, abs=0.3)
    assert float(printed["vdump_at_valid_mv"]) == pytest.approx(10 * 0.95, rel=0.05)
    # the source gate starts 20 mV low, 2 % of the unit's 1.0 V drive, the sink gate 10 mV low, 1.4 %
    opening = 2e-6 / (8 * PERIOD) * (1 - np.exp(-8 * PERIOD / 2e-6))
    assert float(printed["dac_source_at_valid_pct"]) == pytest.approx(2 * opening, rel=0.03)
    assert float(printed["dac_sink_at_valid_pct"]) == pytest.approx(100 * 0.01 / 0.7 * opening, rel=0.03)

    # with equal source and sink the common mode shows alone
    table["v(xdut.x1p)"] = 0.9 + offset + np.cumsum(np.where(np.diff(up, prepend=0) < 0, 0.1, 0.0))
    table["v(xdut.x1n)"] = 0.9 + offset - np.cumsum(np.where(np.diff(up, prepend=0) < 0, 0.1, 0.0))
    modulator_figures(table, VDD, units, cycles=200)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["x1_cm_at_valid_mv"]) == pytest.approx(30 * np.exp(-PERIOD / 2e-6), rel=0.03)
    assert start == pytest.approx(30 * PERIOD, abs=1e-9)

    # a lost pulse is counted
    table["v(xdut.xcore.up)"] = np.where((time > 100 * PERIOD) & (time < 101 * PERIOD), 0.0, up)
    assert modulator_figures(table, VDD, units, cycles=200)[3] == 1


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


def drives(bits, period=PERIOD, steps=200, start=8e-9, width=34e-9):
    """Up and dn drives of delayed return-to-zero pulses, one a cycle with the bit's sign."""
    sample = np.arange(len(bits) * steps + 1)
    time = sample * period / steps
    cycle = np.clip(sample // steps, 0, len(bits) - 1)
    phase = sample - cycle * steps
    inside = (phase >= round(start * steps / period)) & (phase < round((start + width) * steps / period))
    up = np.where(inside & (np.asarray(bits)[cycle] > 0), VDD, 0.0)
    dn = np.where(inside & (np.asarray(bits)[cycle] == 0), VDD, 0.0)
    edges = np.arange(len(bits) + 1) * period
    return time, up, dn, edges


def test_pulse_check_counts_lost_and_wrong_pulses():
    bits = np.array([1, 1, 1, 0] * 10)
    time, up, dn, edges = drives(bits)
    missing, widths = waveform.pulse_check(time, edges, bits, up, dn, VDD)
    assert missing == 0
    assert widths == pytest.approx(np.full(40, 34e-9), abs=0.6e-9)

    # lose the pulse of cycle 5, swap the sign of cycle 9
    lost = up.copy()
    lost[(time >= 5 * PERIOD) & (time < 6 * PERIOD)] = 0.0
    swapped_dn = dn.copy()
    swapped_dn[(time >= 9 * PERIOD + 8e-9) & (time < 9 * PERIOD + 42e-9)] = VDD
    lost[(time >= 9 * PERIOD) & (time < 10 * PERIOD)] = 0.0
    assert waveform.pulse_check(time, edges, bits, lost, swapped_dn, VDD)[0] == 2

    # up and dn exchanged fail every cycle
    assert waveform.pulse_check(time, edges, bits, dn, up, VDD)[0] == 40


def test_pulse_check_counts_a_second_pulse():
    bits = np.array([1, 0] * 8)
    time, up, dn, edges = drives(bits)
    extra = up.copy()
    extra[(time >= 3 * PERIOD + 60e-9) & (time < 3 * PERIOD + 70e-9)] = VDD
    assert waveform.pulse_check(time, edges, bits, extra, dn, VDD)[0] == 1


def test_mean_pulse_width():
    bits = np.array([1, 0, 1, 1, 0, 1])
    time, up, dn, edges = drives(bits, width=34e-9)
    assert waveform.mean_pulse_width(time, up, dn, VDD, 0.0, edges[-1]) == pytest.approx(34e-9, rel=0.01)

    # a window holds only the pulses that start in it, so a wide first pulse is left out
    wide = np.where((time > 30e-9) & (time < 60e-9), VDD, up)
    assert waveform.mean_pulse_width(time, wide, dn, VDD, 0.0, edges[-1]) > 36e-9
    assert waveform.mean_pulse_width(time, wide, dn, VDD, PERIOD, edges[-1]) == pytest.approx(34e-9, rel=0.01)
    with pytest.raises(MeasureError):
        waveform.mean_pulse_width(time, up * 0, dn * 0, VDD, 0.0, edges[-1])


def test_analysis_seconds(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis\nTotal analysis time (seconds) = 231.5\n")
    assert waveform.analysis_seconds(log) == pytest.approx(231.5)
    log.write_text("Total analysis time (seconds) = lots\n")
    with pytest.raises(MeasureError):
        waveform.analysis_seconds(log)
    log.write_text("no timing here\n")
    with pytest.raises(MeasureError):
        waveform.analysis_seconds(log)
    with pytest.raises(MeasureError):
        waveform.analysis_seconds(tmp_path / "absent.log")


def overload_table(ovr_at=6.8e-6, valid_back=11.05e-6):
    bits = np.concatenate((np.ones(110, int), np.tile([1, 1, 1, 0], 40)))
    time, up, dn, edges = drives(bits, steps=100)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    index = np.clip(((time - 2e-9) // PERIOD).astype(int), 0, len(bits) - 1)
    levels = np.where(bits[index] > 0, VDD, 0.0)
    beyond = (time > 3.5e-6) & (time < 8e-6)
    valid = np.where(((time > 3.2e-6) & (time < ovr_at)) | (time > valid_back), VDD, 0.0)
    return {"time": time, "v(clk)": clock, "v(en)": np.where(time > 1e-6, VDD, 0.0), "v(dout)": levels,
            "v(valid)": valid, "v(ovr)": np.where(time > ovr_at, VDD, 0.0),
            "v(vinp)": np.where(beyond, 1.23, 1.05), "v(vinn)": np.where(beyond, 0.57, 0.75),
            "v(xdut.xcore.up)": up, "v(xdut.xcore.dn)": dn}


def test_overload_recovery(capsys):
    assert overload_figures(overload_table(), VDD) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ovr_delay_us"]) == pytest.approx(3.3, abs=0.01)
    assert float(printed["valid_return_us"]) == pytest.approx(3.05, abs=0.01)
    assert float(printed["overload_density"]) == pytest.approx(0.75)


def test_overload_needs_ovr_while_overloaded():
    with pytest.raises(MeasureError):
        overload_figures(overload_table(ovr_at=9e-6), VDD)
    table = overload_table()
    table["v(valid)"] = np.where((table["time"] > 3.2e-6) & (table["time"] < 6.8e-6), VDD, 0.0)
    with pytest.raises(MeasureError):
        overload_figures(table, VDD)
def test_gm1_hd3_garbled_record_fails(tmp_path):
    (tmp_path / "gm1_hd3.txt").write_text("time iout\n0 1e-6\n2.5e-8 nan?\n")
    assert main(["gm1_hd3", "--folder", str(tmp_path), "--vdd", "1.8"]) == 1
    (tmp_path / "gm1_hd3.txt").write_text("time other\n0 1e-6\n2.5e-8 2e-6\n")
    assert main(["gm1_hd3", "--folder", str(tmp_path), "--vdd", "1.8"]) == 1


def clocked_line(final, start, tau, ripple, cycles=40, steps=50):
    """A line that settles exponentially from start to final, with a sawtooth kick every cycle."""
    time = np.arange(cycles * steps + 1) * PERIOD / steps
    phase = (time % PERIOD) / PERIOD
    clock = np.where(phase < 0.5, VDD, 0.0)
    value = final + (start - final) * np.exp(-time / tau) + ripple * (phase - 0.5)
    return time, clock, value


def test_cycle_settling_ignores_the_clock_ripple():
    # settled from the start, with a kick of 10 % a cycle: the end of the first whole cycle
    time, clock, value = clocked_line(1.0, 1.0, 1e-9, 0.1)
    edges = waveform.crossings(time, clock, VDD / 2)
    settle, final = waveform.cycle_settling(time, value, edges, 0.0)
    assert final == pytest.approx(1.0, rel=1e-3)
    assert settle == pytest.approx(edges[1], rel=1e-6)


def test_cycle_settling_times_an_exponential():
    # from 0 to 1 with tau = 3 periods: beyond 1 % until about 4.6 tau
    tau = 3 * PERIOD
    time, clock, value = clocked_line(1.0, 0.0, tau, 0.05)
    edges = waveform.crossings(time, clock, VDD / 2)
    settle, _ = waveform.cycle_settling(time, value, edges, 0.0)
    assert 4.0 * tau < settle < 5.6 * tau
    # a slower line settles later, and a falling one alike
    slower, _ = waveform.cycle_settling(*clocked_line(1.0, 0.0, 2 * tau, 0.05)[::2], edges, 0.0)
    falling, _ = waveform.cycle_settling(*clocked_line(1.0, 2.0, tau, 0.05)[::2], edges, 0.0)
    assert slower > 1.8 * settle
    assert falling == pytest.approx(settle, abs=1.01 * PERIOD)


def test_cycle_settling_starts_at_the_stimulus():
    tau = 3 * PERIOD
    time, clock, value = clocked_line(1.0, 0.0, tau, 0.0)
    edges = waveform.crossings(time, clock, VDD / 2)
    early, _ = waveform.cycle_settling(time, value, edges, 0.0)
    late, _ = waveform.cycle_settling(time, value, edges, 5 * PERIOD)
    assert late == pytest.approx(early - 5 * PERIOD, abs=1.01 * PERIOD)


def test_cycle_settling_needs_cycles_and_a_level():
    time, clock, value = clocked_line(1.0, 1.0, 1e-9, 0.0, cycles=4)
    edges = waveform.crossings(time, clock, VDD / 2)
    with pytest.raises(MeasureError):
        waveform.cycle_settling(time, value, edges, 3 * PERIOD)
    with pytest.raises(MeasureError):
        waveform.cycle_settling(time, 0 * value, edges, 0.0)


def test_startup_reports_the_slower_case(tmp_path, capsys):
    from measure.__main__ import STARTUP_CASES, STARTUP_LINES, startup
    tau = 2 * PERIOD
    time, clock, _ = clocked_line(1.0, 1.0, tau, 0.0, cycles=40)
    columns = {"time": time, "v(clk_s)": clock, "i(vref_en)": -2.9e-6 + 0 * time, "i(v.xen.vmb)": 56e-6 + 0 * time}
    for case, (_, stimulus) in STARTUP_CASES.items():
        for figure, column in STARTUP_LINES.items():
            final = 5e-6 if figure.endswith("_ua") else 0.9
            # the ramp case's dac line settles slowest, from 1.1 us on
            slow = 3 * tau if (case, figure) == ("rp", "ib_dac_ua") else tau
            since = np.clip(time - stimulus, 0, None)
            columns[column.format(case=case)] = final * (1 - np.exp(-since / slow)) + (time < stimulus) * 0.0
    write_table(tmp_path / "startup.txt", columns)
    startup(tmp_path, VDD)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ib_dac_ua"]) == pytest.approx(5.0, rel=1e-3)
    assert float(printed["vref_ua"]) == pytest.approx(2.9, rel=1e-3)
    assert float(printed["settle_ramp_us"]) > 2.5 * float(printed["settle_enable_us"])
    assert float(printed["settle_us"]) == float(printed["settle_ramp_us"])


def test_startup_fails_without_its_table(tmp_path):
    assert main(["startup", "--folder", str(tmp_path), "--vdd", "1.8"]) == 1


def test_worst_window_shift_sees_a_later_excursion():
    from measure.__main__ import worst_window_shift
    time = np.linspace(0, 60 * PERIOD, 3001)
    edges = np.arange(61) * PERIOD
    level = np.full_like(time, 0.9)
    # settled at the first edge, then 200 mV high over cycles 20 to 29
    high = level + np.where((time >= 20 * PERIOD) & (time < 30 * PERIOD), 0.2, 0.0)
    assert worst_window_shift(time, high, edges) == pytest.approx(0.2, rel=1e-3)
    # the same excursion low, and a smaller one first with the larger after it
    low = level - np.where((time >= 20 * PERIOD) & (time < 30 * PERIOD), 0.2, 0.0)
    assert worst_window_shift(time, low, edges) == pytest.approx(0.2, rel=1e-3)
    both = level + np.where(time < 10 * PERIOD, 0.05, 0.0) + np.where((time >= 40 * PERIOD) & (time < 44 * PERIOD), 0.12, 0.0)
    assert worst_window_shift(time, both, edges) == pytest.approx(0.12, rel=1e-3)
    reverse = level + np.where(time < 10 * PERIOD, 0.12, 0.0) + np.where((time >= 40 * PERIOD) & (time < 44 * PERIOD), 0.05, 0.0)
    assert worst_window_shift(time, reverse, edges) == pytest.approx(0.12, rel=1e-3)
    # settled throughout
    assert worst_window_shift(time, level, edges) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasureError):
        worst_window_shift(time, level, edges[:4])
