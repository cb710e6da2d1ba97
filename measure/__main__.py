"""Figures of a bench run, printed as name = value"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import dac_unit, sequencer, waveform
from measure.waveform import MeasureError


# The DAC's bias lines and unit drains, in a table of their own, whose names the extracted core writes
# with an underscore
DAC_NETS = ["pgate", "psrc", "ngate", "nsrc"]
DAC_COLUMNS = [f"xdut.xcore.xdac.{net}" for net in DAC_NETS]
DAC_ALIASES = {f"xdut.xcore.xdac.{net}": f"xdut.xcore.xdac_{net}" for net in DAC_NETS}
MODULATOR_COLUMNS = ["time", "v(clk)", "v(en)", "v(dout)", "v(valid)", "i(vsupply)", "v(xdut.x1p)", "v(xdut.x1n)",
                     "v(xdut.vdump)", "v(xdut.xcore.up)", "v(xdut.xcore.dn)"]


def modulator_table(folder):
    """The modulator's waveforms with the DAC's nets joined, on one time scale."""
    table = waveform.read_table(folder / "modulator.txt", MODULATOR_COLUMNS)
    lines = waveform.read_table(folder / "dac.txt", ["time"] + DAC_COLUMNS, DAC_ALIASES)
    if len(lines["time"]) != len(table["time"]) or not np.allclose(lines["time"], table["time"], rtol=0, atol=1e-15):
        raise MeasureError("dac.txt and modulator.txt are not on the same time points")
    table.update({column: lines[column] for column in DAC_COLUMNS})
    return table


def worst_window_shift(time, value, edges, span=2):
    """Largest distance of a span-cycle mean after the first edge from the mean of the last span cycles."""
    if len(edges) < 2 * span + 1:
        raise MeasureError(f"{len(edges) - 1} cycles are too few for windows of {span}")
    closing = waveform.mean_between(time, value, edges[-1 - span], edges[-1])
    means = [waveform.mean_between(time, value, edges[k], edges[k + span]) for k in range(len(edges) - span)]
    return max(abs(mean - closing) for mean in means)


def modulator_figures(table, vdd, unit_currents, cycles=256, compared=8):
    """Ones-density, DAC pulses, wake-up and state at valid, printed; returns the window, valid and lost pulses.

    unit_currents takes the mean DAC bias voltages (pgate, psrc, ngate, nsrc) of each compared window
    and gives the (source, sink) unit current of each.
    """
    time = table["time"]

    # density and pulses over the window after valid
    enable = waveform.first_crossing(time, table["v(en)"], vdd / 2)
    valid = waveform.first_crossing(time, table["v(valid)"], vdd / 2, after=enable)
    edges = waveform.cycle_edges(time, table["v(clk)"], vdd, valid, cycles)
    bits = waveform.read_bits(time, table["v(clk)"], table["v(dout)"], edges, vdd)
    missing, widths = waveform.pulse_check(time, edges, bits, table["v(xdut.xcore.up)"], table["v(xdut.xcore.dn)"], vdd)
    start, stop = float(edges[0]), float(edges[-1])
    print(f"ones_density = {np.mean(bits):.6f}")
    print(f"missing_pulses = {missing}")
    print(f"enable_to_valid_us = {(valid - enable) * 1e6:.4f}")
    if len(widths):
        print(f"pulse_width_min_ns = {widths.min() * 1e9:.4f}")
        print(f"pulse_width_max_ns = {widths.max() * 1e9:.4f}")

    # state from valid on against the end of the run
    # Every two-cycle window after valid is compared, because a level that passes through its final
    # value at valid and moves on has not settled.
    x1_cm = (table["v(xdut.x1p)"] + table["v(xdut.x1n)"]) / 2
    first, last = (edges[0], edges[compared]), (edges[-1 - compared], edges[-1])
    cm_shift = worst_window_shift(time, x1_cm, edges)
    dump_shift = worst_window_shift(time, table["v(xdut.vdump)"], edges)
    points = [tuple(waveform.mean_between(time, table[column], *window) for column in DAC_COLUMNS)
              for window in (first, last)]
    widths = [waveform.mean_pulse_width(time, table["v(xdut.xcore.up)"], table["v(xdut.xcore.dn)"], vdd, *window)
              for window in (first, last)]
    charges = [(source * width, sink * width) for (source, sink), width in zip(unit_currents(points), widths)]
    source_shift = 100 * (charges[0][0] / charges[1][0] - 1)
    sink_shift = 100 * (charges[0][1] / charges[1][1] - 1)
    print(f"x1_cm_at_valid_mv = {abs(cm_shift) * 1e3:.3f}")
    print(f"vdump_at_valid_mv = {abs(dump_shift) * 1e3:.3f}")
    print(f"dac_source_at_valid_pct = {abs(source_shift):.3f}")
    print(f"dac_sink_at_valid_pct = {abs(sink_shift):.3f}")
    print(f"x1_cm_v = {waveform.mean_between(time, x1_cm, start, stop):.4f}")
    return start, stop, valid, missing


def modulator(folder, vdd, cycles=256):
    """Figures of the modulator deck, with the supply current of the sequencer's gates added."""
    table = modulator_table(folder)
    print("measuring modulator waveforms", file=sys.stderr)
    start, stop, valid, missing = modulator_figures(table, vdd, lambda points: dac_unit.unit_currents(folder, points),
                                                    cycles)

    # supply of the analog blocks, then the sequencer's gates in their own short circuit
    time = table["time"]
    analog = -waveform.mean_between(time, table["i(vsupply)"], start, stop)
    gates = sequencer.sequencer_current(folder, table, vdd, valid, valid + 1.5e-6)
    print(f"analog_supply_ua = {analog * 1e6:.3f}")
    print(f"seq_supply_ua = {gates * 1e6:.3f}")
    print(f"supply_ua = {(analog + gates) * 1e6:.3f}")
    print(f"cpu_minutes = {waveform.analysis_seconds(folder / 'run.log') / 60:.2f}")
    if missing:
        raise MeasureError(f"{missing} of {cycles} cycles lost their DAC pulse or carried the wrong one")


def wakeup_short(folder, vdd, cycles=64):
    """Wake-up, state at valid and a short density window of the modulator at a short clock period."""
    table = modulator_table(folder)
    print("measuring wake-up waveforms", file=sys.stderr)
    missing = modulator_figures(table, vdd, lambda points: dac_unit.unit_currents(folder, points), cycles)[3]
    print(f"cpu_minutes = {waveform.analysis_seconds(folder / 'run.log') / 60:.2f}")
    if missing:
        raise MeasureError(f"{missing} of {cycles} cycles lost their DAC pulse or carried the wrong one")


OVERLOAD_COLUMNS = ["time", "v(clk)", "v(en)", "v(dout)", "v(valid)", "v(ovr)", "v(vinp)", "v(vinn)",
                    "v(xdut.xcore.up)", "v(xdut.xcore.dn)"]


def overload_figures(table, vdd, cycles=128, full_scale=0.6):
    """Overload detection and recovery: ovr must rise while the input is beyond full scale, and valid
    must return after it; the density is then counted over the cycles after the last rise of valid."""
    time = table["time"]
    differential = table["v(vinp)"] - table["v(vinn)"]
    beyond = waveform.crossings(time, differential, 1.02 * full_scale)
    back = waveform.crossings(time, differential, 1.02 * full_scale, rising=False)
    if len(beyond) != 1 or len(back) != 1 or back[0] < beyond[0]:
        raise MeasureError("the input must go beyond full scale once and come back once")
    overload = waveform.first_crossing(time, table["v(ovr)"], vdd / 2)
    if not beyond[0] < overload < back[0]:
        raise MeasureError("ovr did not rise while the input was beyond full scale")
    returns = waveform.crossings(time, table["v(valid)"], vdd / 2)
    returns = returns[returns > overload]
    if len(returns) == 0:
        raise MeasureError("valid did not return after the overload")
    if len(waveform.crossings(time, table["v(ovr)"], vdd / 2, rising=False)):
        raise MeasureError("ovr fell while en was high")
    edges = waveform.cycle_edges(time, table["v(clk)"], vdd, returns[-1], cycles)
    bits = waveform.read_bits(time, table["v(clk)"], table["v(dout)"], edges, vdd)
    missing, _ = waveform.pulse_check(time, edges, bits, table["v(xdut.xcore.up)"], table["v(xdut.xcore.dn)"], vdd)
    print(f"ovr_delay_us = {(overload - beyond[0]) * 1e6:.4f}")
    print(f"valid_return_us = {(returns[-1] - back[0]) * 1e6:.4f}")
    print(f"overload_density = {np.mean(bits):.6f}")
    print(f"overload_missing_pulses = {missing}")
    return missing


def overload(folder, vdd):
    """Figures of the overload deck."""
    table = waveform.read_table(folder / "overload.txt", OVERLOAD_COLUMNS)
    print("measuring overload waveforms", file=sys.stderr)
    missing = overload_figures(table, vdd)
    print(f"cpu_minutes = {waveform.analysis_seconds(folder / 'run.log') / 60:.2f}")
    if missing:
        raise MeasureError(f"{missing} cycles after the recovery lost their DAC pulse or carried the wrong one")


def gm1_hd3(folder, vdd):
    """Third harmonic of the first transconductor's output current."""
    table = waveform.read_table(folder / "gm1_hd3.txt", ["time", "iout"])
    print("measuring transconductor harmonics", file=sys.stderr)
    print(f"hd3_dbc = {waveform.harmonic_dbc(table['time'], table['iout'], 3):.2f}")
    print(f"hd2_dbc = {waveform.harmonic_dbc(table['time'], table['iout'], 2):.2f}")


# bias lines of the two start-up cases: enable with the supply up, and a supply ramp
STARTUP_LINES = {"vcm_v": "v({case}_vcm)", "vthr_v": "v({case}_vthr)", "vdump_v": "v({case}_vdump)",
                 "ib_int1_ua": "i(v.x{case}.vm1)", "ib_int2_ua": "i(v.x{case}.vm2)", "ib_gres_ua": "i(v.x{case}.vmg)",
                 "ib_sum_ua": "i(v.x{case}.vms)", "ib_dac_ua": "i(v.x{case}.vmd)", "ib_ramp_ua": "i(v.x{case}.vmr)"}
STARTUP_CASES = {"en": ("enable", 100e-9), "rp": ("ramp", 1.1e-6)}


def startup_figures(table, vdd):
    """Settled levels of the enable case and the settling time of each case, the slower line of each."""
    time = table["time"]
    edges = waveform.crossings(time, table["v(clk_s)"], vdd / 2)
    slowest = {}
    for case, (label, stimulus) in STARTUP_CASES.items():
        slowest[label] = 0.0
        for figure, column in STARTUP_LINES.items():
            settle, final = waveform.cycle_settling(time, table[column.format(case=case)], edges, stimulus)
            slowest[label] = max(slowest[label], settle)
            if case == "en":
                scale = 1e6 if figure.endswith("_ua") else 1.0
                print(f"{figure} = {final * scale:.5g}")
    start, stop = edges[-2], edges[-1]
    print(f"vref_ua = {-waveform.mean_between(time, table['i(vref_en)'], start, stop) * 1e6:.4f}")
    print(f"bias_supply_ua = {waveform.mean_between(time, table['i(v.xen.vmb)'], start, stop) * 1e6:.3f}")
    for label, settle in slowest.items():
        print(f"settle_{label}_us = {settle * 1e6:.4f}")
    print(f"settle_us = {max(slowest.values()) * 1e6:.4f}")


def startup(folder, vdd):
    """Figures of the bias start-up deck."""
    columns = ["time", "v(clk_s)", "i(vref_en)", "i(v.xen.vmb)"]
    columns += [column.format(case=case) for case in STARTUP_CASES for column in STARTUP_LINES.values()]
    table = waveform.read_table(folder / "startup.txt", columns)
    print("measuring bias start-up waveforms", file=sys.stderr)
    startup_figures(table, vdd)


BENCHES = {"modulator": modulator, "wakeup_short": wakeup_short, "overload": overload, "gm1_hd3": gm1_hd3, "startup": startup}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not args.vdd > 0:
        print("error: supply voltage unknown (set SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 2
    try:
        BENCHES[args.bench](Path(args.folder), args.vdd)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
