"""Figures of a bench run, printed as name = value"""

import argparse
import os
import sys
from pathlib import Path

from measure import waveform
from measure.waveform import MeasureError


def modulator(folder, vdd):
    """Ones-density, enable to valid, supply current and mean x1 of the modulator deck."""
    names = ["time", "v(clk)", "v(en)", "v(dout)", "v(valid)", "i(vsupply)", "x1"]
    table = waveform.read_table(folder / "modulator.txt", names)
    time = table["time"]
    print("measuring modulator waveforms", file=sys.stderr)

    density, start, stop = waveform.ones_density(time, table["v(clk)"], table["v(dout)"], table["v(valid)"], vdd)
    enable = waveform.first_crossing(time, table["v(en)"], vdd / 2)
    valid = waveform.first_crossing(time, table["v(valid)"], vdd / 2, after=enable)
    supply = -waveform.mean_between(time, table["i(vsupply)"], start, stop)
    x1_mean = waveform.mean_between(time, table["x1"], start, stop)

    print(f"ones_density = {density:.6f}")
    print(f"enable_to_valid_us = {(valid - enable) * 1e6:.4f}")
    print(f"supply_ua = {supply * 1e6:.3f}")
    print(f"x1_mean_mv = {x1_mean * 1e3:.4f}")


def gm1_hd3(folder, vdd):
    """Third harmonic of the first transconductor's output current."""
    table = waveform.read_table(folder / "gm1_hd3.txt", ["time", "iout"])
    print("measuring transconductor harmonics", file=sys.stderr)
    print(f"hd3_dbc = {waveform.harmonic_dbc(table['time'], table['iout'], 3):.2f}")
    print(f"hd2_dbc = {waveform.harmonic_dbc(table['time'], table['iout'], 2):.2f}")


BENCHES = {"modulator": modulator, "gm1_hd3": gm1_hd3}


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
