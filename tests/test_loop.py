"""Loop design tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop  # noqa: E402


def test_peak_gain_of_pure_differentiator():
    # (1 - z^-1)^2 peaks at |2|^2 = 4 at half the sample rate
    assert loop.peak_gain(np.array([1.0, 1.0]), np.array([0.0, 0.0])) == pytest.approx(4.0, rel=1e-3)


@pytest.mark.parametrize("h_inf", [1.5, 2.0])
def test_ntf_has_requested_peak_and_zeros(h_inf):
    theta = 0.02
    zeros, poles = loop.synthesize_ntf(h_inf, theta)
    assert loop.peak_gain(zeros, poles) == pytest.approx(h_inf, rel=2e-3)
    assert np.allclose(np.abs(zeros), 1.0)
    assert sorted(np.abs(np.angle(zeros))) == pytest.approx([theta, theta])
    assert np.all(np.abs(poles) < 1.0)


def test_zero_at_band_over_sqrt3():
    frequency = loop.zero_angle() * loop.F_CLOCK / (2 * np.pi)
    assert frequency == pytest.approx(80e3 / np.sqrt(3), rel=1e-6)


def euler_pulse_response(c2, g, k, start, end, periods, steps=20000):
    """Brute-force time stepping of the continuous loop filter after one DAC pulse."""
    dt = 1.0 / steps
    x1 = x2 = 0.0
    samples = []
    for n in range(periods * steps):
        t = n * dt
        pulse = 1.0 / (end - start) if start <= t < end else 0.0
        dx1 = -g * x2 - pulse
        dx2 = c2 * x1
        x1 += dx1 * dt
        x2 += dx2 * dt
        if (n + 1) % steps == 0:
            samples.append(k[0] * x1 + k[1] * x2)
    return np.array(samples)


def test_mapping_matches_sampled_pulse_response():
    zeros, poles = loop.synthesize_ntf()
    c2 = 0.4
    g, k = loop.map_loop(c2, zeros, poles)
    target = loop.target_pulse_response(zeros, poles, 8)
    stepped = euler_pulse_response(c2, g, k, loop.PULSE_START, loop.PULSE_END, 8)
    assert np.allclose(stepped, target, atol=2e-3 * np.max(np.abs(target)))
    # negative feedback: the first sample of H is negative
    assert target[0] < 0


def test_mapping_follows_pulse_position():
    zeros, poles = loop.synthesize_ntf()
    _, early = loop.map_loop(0.4, zeros, poles, 0.05, 0.3)
    _, late = loop.map_loop(0.4, zeros, poles, 0.3, 0.6)
    assert not np.allclose(early, late, rtol=1e-2)


def test_dc_input_gives_expected_density():
    zeros, poles, g, k = loop.design()
    bits, _ = loop.simulate(np.full(4096, 0.5), 0.4, g, k)
    density = np.mean(bits[512:] > 0)
    assert density == pytest.approx(0.75, abs=0.01)
    bits, _ = loop.simulate(np.full(4096, -0.5), 0.4, g, k)
    assert np.mean(bits[512:] > 0) == pytest.approx(0.25, abs=0.01)


def test_sqnr_at_nominal_coefficients():
    _, _, g, k = loop.design()
    sqnr, _ = loop.tone_sqnr(0.4, g, k)
    assert 66 < sqnr < 80


@pytest.mark.parametrize("start, end", [(0.5, 0.2), (0.2, 1.3), (-0.1, 0.4)])
def test_pulse_outside_period_is_refused(start, end):
    with pytest.raises(ValueError):
        loop.discretize(0.4, 0.01, start, end)
