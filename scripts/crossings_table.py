"""Crossing runs as a reStructuredText page"""

import argparse
import sys
from pathlib import Path

HEADER = """Crossings
=========

The crossings combine the ends of the specification's ranges that the locked corners leave out: slow
transistors cold at 1.62 V with typical passives, fast transistors hot at 1.62 V, slow transistors
with low resistors and capacitors, and fast transistors with high ones, each at -40 C and 105 C (at
1.8 V). Each block's shortest bench runs once at each crossing, on the schematic, with no mismatch.
``make -j6 crossings`` runs them and writes this page from their logs (scripts/crossings_table.py),
so every figure below, failures too, comes from the command in its heading.
"""


def read_log(path):
    """Bench, corner, figures and row verdicts of one signoff sim log."""
    path = Path(path)
    bench, corner = path.stem.split(".", 1)
    text = path.read_text(errors="replace") if path.is_file() else ""
    figures = [line.split(": ", 1)[1] for line in text.splitlines() if line.startswith(f"{bench} {corner}")]
    rows = [line[4:] for line in text.splitlines() if line.startswith("row ")]
    if not figures and not rows:
        problem = text.strip().splitlines()[-1] if text.strip() else "no log"
        return bench, corner, [], [f"the run gave no figure ({problem})"]
    return bench, corner, figures, rows


def page(paths):
    """The whole page, one section a bench and one entry a crossing."""
    lines = [HEADER]
    sections = {}
    for path in paths:
        bench, corner, figures, rows = read_log(path)
        sections.setdefault(bench, []).append((corner, figures, rows))
    for bench, runs in sections.items():
        lines += [bench, "-" * len(bench), ""]
        for corner, figures, rows in runs:
            lines += [f"``signoff sim crossings/ctdsm_crossings.toml {bench} --corner {corner} --samples 0``", ""]
            for figure in figures:
                lines += [f"   Figures: {figure}", ""]
            for row in rows:
                lines += [f"   - {row}"]
            lines += [""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    print(f"writing {args.output} from {len(args.logs)} crossing runs")
    Path(args.output).write_text(page(args.logs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
