"""SNDR of a coherent record."""

import numpy as np

from palpump.waveform import MeasurementError


def sndr_db(samples, tone_bin):
    """SNDR of a coherently sampled tone: every bin but DC and the tone counts as noise and distortion."""
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if length < 8 or not np.all(np.isfinite(samples)):
        raise MeasurementError("too few or missing samples for a spectrum")
    if not 0 < tone_bin < length // 2:
        raise MeasurementError("the tone bin must lie between DC and Nyquist")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    if length % 2 == 0:
        power[1:-1] *= 2
    else:
        power[1:] *= 2
    signal = power[tone_bin]
    noise = power[1:].sum() - signal
    if signal <= 0:
        raise MeasurementError("the tone bin is empty")
    if noise <= 0:
        return float("inf")
    return 10 * np.log10(signal / noise)
