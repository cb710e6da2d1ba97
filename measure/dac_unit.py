"""DAC unit currents at the bias voltages of a modulator run"""

import os
import subprocess
from pathlib import Path

from measure.sequencer import corner_header
from measure.waveform import MeasureError

# The DAC's unit devices: the first of its source units and of its sink units
SOURCE_UNIT = "xmp_u1"
SINK_UNIT = "xmn_u1"


def unit_line(schematic, name):
    """Model and size words of one device line of the DAC schematic."""
    path = Path(schematic)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0] == name:
            sizes = [word for word in words if "=" in word]
            models = [word for word in words if "=" not in word]
            if len(models) != 6 or not any(word.startswith("w=") for word in sizes):
                raise MeasureError(f"{path}: {name} is not a four-terminal device with a width")
            return models[-1], " ".join(sizes)
    raise MeasureError(f"{path}: no device {name}")


def deck_text(header, source, sink, points):
    """One source unit and one sink unit, biased in turn at each point (pgate, psrc, ngate, nsrc).

    One device of each, altered between operating points, keeps the same mismatch at every point.
    """
    lines = ["* ctdsm DAC unit currents at the modulator's bias voltages"] + header + [
        "vsupply vsupply 0 {vdd}",
        "vpgate pgate 0 0",
        "vpsrc psrc 0 0",
        f"xsource psrc pgate vsupply vsupply {source[0]} {source[1]}",
        "vngate ngate 0 0",
        "vnsrc nsrc 0 0",
        f"xsink nsrc ngate 0 0 {sink[0]} {sink[1]}",
        ".control",
        "set num_threads=1",
    ]
    for index, (pgate, psrc, ngate, nsrc) in enumerate(points):
        lines += [
            f"alter vpgate dc={pgate:.9g}",
            f"alter vpsrc dc={psrc:.9g}",
            f"alter vngate dc={ngate:.9g}",
            f"alter vnsrc dc={nsrc:.9g}",
            "op",
            # the source unit's drain current enters vpsrc, the sink unit's leaves vnsrc
            f"let source_{index} = i(vpsrc)",
            f"let sink_{index} = -i(vnsrc)",
            f'echo "unit_source_{index} = $&source_{index}"',
            f'echo "unit_sink_{index} = $&sink_{index}"',
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_currents(text, count):
    """The (source, sink) currents that the circuit printed, in amperes, one pair a point."""
    printed = dict(line.split(" = ", 1) for line in text.splitlines() if line.startswith("unit_"))
    currents = []
    for index in range(count):
        try:
            pair = (float(printed[f"unit_source_{index}"]), float(printed[f"unit_sink_{index}"]))
        except (KeyError, ValueError):
            raise MeasureError(f"the DAC unit circuit printed no currents for point {index}") from None
        if not all(value > 0 for value in pair):
            raise MeasureError(f"the DAC unit currents {pair} at point {index} are not both positive")
        currents.append(pair)
    return currents


def unit_currents(folder, points, root=None):
    """Source and sink unit currents at each bias point, at the run's corner, temperature and sample."""
    root = Path(root or os.environ.get("ROOT", "."))
    schematic = root / "circuits/ctdsm_dac.spice"
    source, sink = unit_line(schematic, SOURCE_UNIT), unit_line(schematic, SINK_UNIT)
    deck = Path(folder) / "dac_unit.sp"
    deck.write_text(deck_text(corner_header(Path(folder) / "run.sp"), source, sink, points))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    (Path(folder) / "dac_unit.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the DAC unit circuit failed (exit {result.returncode}), see dac_unit.log")
    return read_currents(result.stdout, len(points))
