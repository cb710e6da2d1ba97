"""Loop design of the ctdsm modulator."""

import argparse
import sys

import numpy as np
from scipy import linalg, signal

# Conversion
F_CLOCK = 10.24e6
T_CLOCK = 1.0 / F_CLOCK
OSR = 64
F_BAND = F_CLOCK / (2 * OSR)
FULL_SCALE = 0.6

# Feedback pulse, as fractions of a clock period
TD1 = 8e-9
TD2 = 34e-9
PULSE_START = TD1 / T_CLOCK
PULSE_END = (TD1 + TD2) / T_CLOCK

# Circuit choices
GM1 = 20e-6
C1 = 10e-12
C2 = 5e-12
OUT_OF_BAND_GAIN = 2.0


def zero_angle():
    """NTF zero angle for the least in-band noise of a second-order loop (fB / sqrt 3)."""
    return 2 * np.pi * F_BAND / np.sqrt(3) / F_CLOCK


def synthesize_ntf(h_inf=OUT_OF_BAND_GAIN, theta=None):
    """Return (zeros, poles) of a second-order NTF with peak gain h_inf.

    The poles are those of a Butterworth high-pass whose cutoff is searched so that
    the largest |NTF| on the unit circle equals h_inf.
    """
    theta = zero_angle() if theta is None else theta
    zeros = np.array([np.exp(1j * theta), np.exp(-1j * theta)])
    low, high = 1e-4, 0.99
    for _ in range(80):
        cutoff = 0.5 * (low + high)
        _, poles, _ = signal.butter(2, cutoff, btype="high", output="zpk")
        if peak_gain(zeros, poles) > h_inf:
            high = cutoff
        else:
            low = cutoff
    return zeros, poles


def peak_gain(zeros, poles, points=4096):
    """Largest |NTF(z)| on the unit circle."""
    w = np.linspace(0, np.pi, points)
    _, h = signal.freqz_zpk(zeros, poles, 1.0, worN=w)
    return float(np.max(np.abs(h)))


def target_pulse_response(zeros, poles, count):
    """Samples 1..count of the loop filter H = 1 - 1/NTF (negative feedback is in H)."""
    numerator = np.real(np.poly(zeros))
    denominator = np.real(np.poly(poles))
    # H = (N - D) / N
    impulse = np.zeros(count + 1)
    impulse[0] = 1.0
    return signal.lfilter(numerator - denominator, numerator, impulse)[1:]


def state_matrices(c2, g):
    """Continuous-time states (x1, x2), time in clock periods.

    dx1/dt = u - g x2 - p(t) v,  dx2/dt = c2 x1, with the DAC pulse p of unit area.
    """
    a = np.array([[0.0, -g], [c2, 0.0]])
    b_input = np.array([1.0, 0.0])
    b_dac = np.array([-1.0, 0.0])
    return a, b_input, b_dac


def pulse_gain(a, b, start, end, steps=400):
    """State at t = 1 from a unit-area rectangular pulse on [start, end]."""
    tau = np.linspace(start, end, steps + 1)
    kernel = np.array([linalg.expm(a * (1.0 - t)) @ b for t in tau])
    return np.trapezoid(kernel, tau, axis=0) / (end - start)


def discretize(c2, g, start=PULSE_START, end=PULSE_END):
    """Exact one-period update x[n+1] = phi x + gamma_u u + gamma_v v (input held over the period)."""
    # Reject a pulse that leaves its period, because the sampled response would then not be causal
    if not 0.0 < start < end < 1.0:
        raise ValueError(f"DAC pulse [{start}, {end}] must lie inside one clock period")
    if c2 <= 0 or g < 0:
        raise ValueError("loop coefficients must be positive")
    a, b_input, b_dac = state_matrices(c2, g)
    phi = linalg.expm(a)
    gamma_u = pulse_gain(a, b_input, 0.0, 1.0)
    gamma_v = pulse_gain(a, b_dac, start, end)
    return phi, gamma_u, gamma_v


def sampled_pulse_response(c2, g, feed, count, start=PULSE_START, end=PULSE_END):
    """Samples 1..count of the summer output after a DAC pulse in period 0."""
    phi, _, gamma_v = discretize(c2, g, start, end)
    state = gamma_v.copy()
    out = []
    for _ in range(count):
        out.append(float(feed @ state))
        state = phi @ state
    return np.array(out)


def map_loop(c2, zeros, poles, start=PULSE_START, end=PULSE_END):
    """Resonator g and summer weights (k1, k2) that give the target NTF."""
    theta = np.angle(zeros[0])
    g = theta ** 2 / c2
    target = target_pulse_response(zeros, poles, 2)
    columns = [sampled_pulse_response(c2, g, np.eye(2)[i], 2, start, end) for i in range(2)]
    k = np.linalg.solve(np.column_stack(columns), target)
    return g, k


def simulate(u, c2, g, k, start=PULSE_START, end=PULSE_END):
    """Run the loop on a sampled input u (in units of full scale); return bits and states."""
    phi, gamma_u, gamma_v = discretize(c2, g, start, end)
    state = np.zeros(2)
    bits = np.empty(len(u))
    states = np.empty((len(u), 2))
    for n, value in enumerate(u):
        bit = 1.0 if k @ state >= 0 else -1.0
        bits[n] = bit
        states[n] = state
        state = phi @ state + gamma_u * value + gamma_v * bit
    return bits, states


def sqnr_db(bits, bins_signal, band_bins):
    """In-band signal-to-noise ratio of a bitstream, Hann window, coherent tone."""
    window = np.hanning(len(bits))
    spectrum = np.abs(np.fft.rfft(bits * window)) ** 2
    signal_bins = range(bins_signal - 2, bins_signal + 3)
    power_signal = sum(spectrum[i] for i in signal_bins)
    noise = spectrum[3:band_bins + 1].sum() - sum(spectrum[i] for i in signal_bins if 3 <= i <= band_bins)
    return 10 * np.log10(power_signal / noise)


def tone_sqnr(c2, g, k, amplitude_dbfs=-6.0, points=2 ** 15):
    """SQNR at a tone near fB / 3."""
    band_bins = points // (2 * OSR)
    bins_signal = band_bins // 3 | 1
    n = np.arange(points)
    u = 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * bins_signal * n / points)
    bits, states = simulate(u, c2, g, k)
    return sqnr_db(bits, bins_signal, band_bins), states


def components(c2, g, k):
    """Circuit values from the normalised coefficients."""
    i_dac = GM1 * FULL_SCALE * T_CLOCK / TD2
    step_x1 = 2 * i_dac * TD2 / C1
    gm2 = c2 * C2 / (2 * T_CLOCK)
    gres = g * C1 / (2 * T_CLOCK)
    return {
        "Gm1_uS": GM1 * 1e6,
        "C1_pF": C1 * 1e12,
        "Gm2_uS": gm2 * 1e6,
        "C2_pF": C2 * 1e12,
        "Gres_uS": gres * 1e6,
        "summer_ratio_G2_over_G1": k[1] / k[0],
        "I_dac_uA": i_dac * 1e6,
        "x1_step_per_pulse_V": step_x1,
    }


def design(c2=0.4):
    """Full design at a chosen x1-to-x2 gain per period c2."""
    zeros, poles = synthesize_ntf()
    g, k = map_loop(c2, zeros, poles)
    return zeros, poles, g, k


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--c2", type=float, default=0.4, help="x1 to x2 gain per clock period")
    parser.add_argument("--points", type=int, default=2 ** 15)
    args = parser.parse_args(argv)

    print("designing NTF", flush=True)
    zeros, poles, g, k = design(args.c2)
    print(f"ntf_zero_khz = {np.angle(zeros[0]) * F_CLOCK / (2 * np.pi) / 1e3:.3f}")
    print(f"ntf_poles = {poles[0]:.4f} {poles[1]:.4f}")
    print(f"ntf_peak_gain = {peak_gain(zeros, poles):.3f}")
    for name, value in components(args.c2, g, k).items():
        print(f"{name} = {value:.4g}")

    print("simulating SQNR at -6 dBFS over the Gm/C spread", flush=True)
    for factor in (0.75, 1.0, 1.36):
        sqnr, states = tone_sqnr(args.c2 * factor, g * factor, k, points=args.points)
        x1_peak = np.max(np.abs(states[:, 0]))
        x2_peak = np.max(np.abs(states[:, 1]))
        print(f"sqnr_db_at_{factor:.2f} = {sqnr:.2f}  (x1 peak {x1_peak:.2f}, x2 peak {x2_peak:.2f} pulse steps)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
