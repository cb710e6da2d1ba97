"""Second circuit of the modulator bench"""

import numpy as np
import pytest

from measure import sequencer
from measure.waveform import MeasureError


def test_pwl_repeats_the_edges_shifted():
    time = np.linspace(0, 1e-6, 10001)
    value = np.where((time > 0.3e-6) & (time < 0.6e-6), 1.8, 0.0)
    text = sequencer.pwl(time, value, 1.8, 0.1e-6, 0.9e-6)
    numbers = [float(word) for word in text[4:-1].split()]
    moments, levels = numbers[0::2], numbers[1::2]
    assert levels[0] == 0.0 and levels[-1] == 0.0
    assert moments[-1] == pytest.approx(0.8e-6)
    rise = moments[levels.index(1.8)]
    assert rise == pytest.approx(0.2e-6 + 100e-12, abs=1e-9)
    assert max(levels) == 1.8
    assert np.all(np.diff(moments) > 0)


def test_pwl_starts_high_when_the_signal_is():
    time = np.linspace(0, 1e-6, 1001)
    text = sequencer.pwl(time, np.full_like(time, 1.8), 1.8, 0.1e-6, 0.5e-6)
    assert text.startswith("pwl(0.000000e+00 1.8 ")


def test_corner_header(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.param mismatch_factor=1\n.include /kit/tt/specialized_cells.spice\n.temp 27\n"
                    ".param vdd=1.8\n.include cells.spice\nvdd vdd 0 1.8\n")
    assert sequencer.corner_header(deck) == [".param mismatch_factor=1", ".include /kit/tt/specialized_cells.spice",
                                             ".temp 27", ".param vdd=1.8"]
    deck.write_text("* run at tt\n.include /kit/models.spice\n.param vdd=1.8\n.include cells.spice\n")
    with pytest.raises(MeasureError):
        sequencer.corner_header(deck)
    with pytest.raises(MeasureError):
        sequencer.corner_header(tmp_path / "absent.sp")
