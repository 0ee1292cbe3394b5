import warnings

import numpy as np

Z0 = 50.0
STEP = 31.25e6              # frequency step, so the FFT window is 32 ns
POINTS = 1024               # up to 32 GHz
DC_PROBE = 1e3              # stands in for DC, where the middle wire has no path to ground
ONSET = 0.01                # share of the final step value that marks the delay taken out
PULSE_WIDTH = 1e-9
PULSE_EDGE = 20e-12
PULSE_START = 1e-9
PULSE_STOP = 12e-9
SOURCE_RESISTANCE = 50.0


class ChannelError(RuntimeError):
    pass


# PULSES BY FFT

def pulse_source(times):
    """The trapezoidal test pulse, 1 V high, at the given instants."""
    times = np.asarray(times, dtype=float)
    rise = np.clip((times - PULSE_START) / PULSE_EDGE, 0, 1)
    fall = np.clip((times - PULSE_START - PULSE_WIDTH) / PULSE_EDGE, 0, 1)
    return rise - fall


def open_end_transfer(s):
    """Far-end voltage over source voltage, source of Z0 and an open far end."""
    s = np.asarray(s)
    return s[:, 1, 0] / (1 - s[:, 1, 1])


def fft_response(frequencies, transfer, times):
    """Response of a transfer function, given on 0, df, ... N df, to the test pulse, at the given instants."""
    frequencies = np.asarray(frequencies, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != transfer.shape or len(frequencies) < 8:
        raise ValueError("need matching 1-D frequencies and transfer of 8 points or more")
    step = frequencies[1]
    if frequencies[0] != 0 or not np.allclose(np.diff(frequencies), step, rtol=1e-6):
        raise ValueError("frequencies must run 0, df, 2 df, ...")
    if not np.all(np.isfinite(transfer)):
        raise ValueError("transfer is not finite")
    count = 2 * (len(frequencies) - 1)
    period = 1 / step
    grid = np.arange(count) * period / count
    spectrum = np.fft.rfft(pulse_source(grid)) * transfer
    response = np.fft.irfft(spectrum, count)
    times = np.asarray(times, dtype=float)
    if times.min() < 0 or times.max() >= period:
        raise ValueError("instants outside the FFT window")
    return np.interp(times, grid, response)


def onset_delay(frequencies, transfer, fraction=ONSET):
    """First instant at which the step response of a transfer reaches fraction of its final value."""
    frequencies = np.asarray(frequencies, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    count = 2 * (len(frequencies) - 1)
    taper = np.cos(0.5 * np.pi * frequencies / frequencies[-1]) ** 2
    impulse = np.fft.irfft(transfer * taper, count)
    step = np.cumsum(impulse)
    final = transfer[0].real
    if not np.isfinite(final) or final <= 0:
        raise ValueError("transfer has no positive DC value")
    reached = np.nonzero(step[: count // 2] >= fraction * final)[0]
    if not len(reached):
        raise ValueError("step response never reaches its onset")
    return reached[0] / (count * frequencies[1])


def pulse_error_pct(reference, other):
    """Largest difference between two pulses on the same instants, as a share of the reference peak."""
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.shape != other.shape or reference.ndim != 1 or len(reference) < 2:
        raise ValueError("pulses must be equal 1-D arrays")
    if not np.all(np.isfinite(reference)) or not np.all(np.isfinite(other)):
        raise ValueError("pulse is not finite")
    peak = np.max(np.abs(reference))
    if peak <= 0:
        raise ValueError("reference pulse is zero")
    return float(100 * np.max(np.abs(other - reference)) / peak)


# VECTOR FIT

def vector_fit(frequencies, s, delay, poles=(2, 4)):
    """Vector fit of the two-port with the delay taken out of the transfer terms."""
    import skrf
    from skrf.vectorFitting import VectorFitting

    frequencies = np.asarray(frequencies, dtype=float)
    shifted = np.array(s, dtype=complex)
    advance = np.exp(2j * np.pi * frequencies * delay)
    shifted[:, 1, 0] *= advance
    shifted[:, 0, 1] *= advance
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies[1:], unit="hz"), s=shifted[1:], z0=Z0)
    fit = VectorFitting(network)

    # The fit is passive in band and not far above it. skrf's passivity enforcement
    # distorts the in-band response of this line, so gain is checked in band instead.
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fit.vector_fit(n_poles_real=poles[0], n_poles_cmplx=poles[1], init_pole_spacing="log",
                       fit_constant=True, fit_proportional=False)
    return fit


def largest_gain(s):
    """Largest singular value of S over frequency, above 1 where the two-port is active."""
    return float(np.max(np.linalg.svd(np.asarray(s), compute_uv=False)))


def model_response(fit, frequencies, delay):
    """S of the fitted two-port with its delay put back."""
    frequencies = np.asarray(frequencies, dtype=float)
    s = np.zeros((len(frequencies), 2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            s[:, i, j] = fit.get_model_response(i, j, frequencies)
    lag = np.exp(-2j * np.pi * frequencies * delay)
    s[:, 1, 0] *= lag
    s[:, 0, 1] *= lag
    return s
