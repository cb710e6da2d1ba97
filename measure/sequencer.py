"""Sequencer gates at transistor level, driven by a modulator run"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import waveform
from measure.waveform import MeasureError

EDGE = 200e-12


def corner_header(deck_path):
    """Model, temperature and supply lines that head a deck that signoff wrote."""
    path = Path(deck_path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    header = []
    for line in path.read_text().splitlines()[1:]:
        if line.split()[-1:] == ["cells.spice"] or not line.strip() or not line.lstrip().startswith((".", "*")):
            break
        header.append(line)
    has_temp = any(line.lower().startswith(".temp") for line in header)
    has_vdd = any(re.match(r"\.param\s+vdd\s*=", line.lower()) for line in header)
    if not (has_temp and has_vdd):
        raise MeasureError(f"{path}: no .temp or .param vdd line in its header")
    return header


def pwl(time, value, vdd, start, stop):
    """A piecewise-linear source text that repeats the logic edges of a waveform, shifted to start at zero."""
    half = vdd / 2
    level = vdd if waveform.sample(time, value, [start])[0] > half else 0.0
    points = [(0.0, level)]
    rises = waveform.crossings(time, value, half)
    falls = waveform.crossings(time, value, half, rising=False)
    for edge in sorted([(t, vdd) for t in rises] + [(t, 0.0) for t in falls]):
        moment, target = edge
        if start < moment < stop:
            points.append((moment - start - EDGE / 2, points[-1][1]))
            points.append((moment - start + EDGE / 2, target))
    points.append((stop - start, points[-1][1]))
    return "pwl(" + " ".join(f"{moment:.6e} {level:.4g}" for moment, level in points) + ")"


def deck_text(header, gates, library, clock, enable, bits, settle_from, stop):
    """The second circuit: sequencer gates fed through kit buffers, with their own supply."""
    return "\n".join(
        ["* ctdsm sequencer gates while converting"]
        + header
        + [
            f".include {library}",
            f".include {gates}",
            "vseq vseq 0 {vdd}",
            "vdriver vdrv 0 {vdd}",
            f"vclk_source clk_s 0 {clock}",
            f"ven_source en_s 0 {enable}",
            f"vdout_source dout_s 0 {bits}",
            "xclk clk_s 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4",
            "xen en_s 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2",
            "xdout dout_s 0 0 vdrv vdrv dout sky130_fd_sc_hd__buf_4",
            "xseq clk en dout pwr_on int_rst valid ovr vseq 0 ctdsm_seq",
            "cpwr pwr_on 0 20f",
            "crst int_rst 0 20f",
            "cvalid valid 0 20f",
            "covr ovr 0 20f",
            ".csparam half={vdd/2}",
            f".tran 2n {stop:.6e}",
            ".control",
            "set num_threads=1",
            "run",
            # valid first: ngspice refused a when measure that fell before the window of the one ahead of it
            "meas tran valid_at when v(valid)=half rise=1",
            f"meas tran i_seq avg i(vseq) from={settle_from:.6e} to={stop:.6e}",
            "let seq_ua = -1e6 * i_seq",
            'echo "seq_ua = $&seq_ua"',
            'echo "seq_valid_s = $&valid_at"',
            ".endc",
            ".end",
        ]
    )


def sequencer_current(folder, table, vdd, valid_time, stop_time, root=None):
    """Average vdd current of the sequencer's gates over a window that ends at stop_time, in amperes.

    The gates see the modulator's own clock, enable and bitstream, from just before enable.
    """
    root = Path(root or os.environ.get("ROOT", "."))
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MeasureError("PDK_ROOT is not set")
    gates = (root / "build/seq/ctdsm_seq_gates.spice").resolve()
    library = Path(kit) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    for needed in (gates, library):
        if not needed.is_file():
            raise MeasureError(f"{needed} is missing")
    time = table["time"]
    enable_time = waveform.first_crossing(time, table["v(en)"], vdd / 2)
    start = enable_time - 100e-9
    header = corner_header(folder / "run.sp")
    text = deck_text(
        header,
        gates,
        library,
        pwl(time, table["v(clk)"], vdd, start, stop_time),
        pwl(time, table["v(en)"], vdd, start, stop_time),
        pwl(time, table["v(dout)"], vdd, start, stop_time),
        valid_time - start,
        stop_time - start,
    )
    deck = folder / "sequencer.sp"
    deck.write_text(text + "\n")
    print("simulating the sequencer gates while converting", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "sequencer.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the sequencer circuit failed (exit {result.returncode}), see sequencer.log")
    printed = dict(line.split(" = ", 1) for line in result.stdout.splitlines() if line.startswith("seq_"))
    try:
        value = float(printed["seq_ua"])
        valid_at = float(printed["seq_valid_s"])
    except (KeyError, ValueError):
        raise MeasureError("the sequencer circuit printed no seq_ua or seq_valid_s, see sequencer.log") from None
    # the gates may raise valid a little after the co-simulated sequencer, never a cycle later
    if not valid_at < valid_time - start + 50e-9:
        raise MeasureError("the sequencer's gates did not reach valid by the window, see sequencer.log")
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"the sequencer current {value} uA is not a positive number")
    return value * 1e-6
