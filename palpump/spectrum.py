"""SNDR and SFDR of a coherent record."""

import numpy as np

from palpump.waveform import MeasurementError


def power_spectrum(samples, tone_bin):
    """One-sided power of a coherently sampled record, DC removed, after checking it and its tone bin."""
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if length < 8 or not np.all(np.isfinite(samples)):
        raise MeasurementError("too few or missing samples for a spectrum")
    if not 0 < tone_bin < length // 2:
        raise MeasurementError("the tone bin must lie between DC and Nyquist")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    if power[tone_bin] <= 0:
        raise MeasurementError("the tone bin is empty")
    return power


def sndr_db(samples, tone_bin):
    """SNDR of a coherently sampled tone: every bin but DC and the tone counts as noise and distortion."""
    power = power_spectrum(samples, tone_bin)
    if len(samples) % 2 == 0:
        power[1:-1] *= 2
    else:
        power[1:] *= 2
    signal = power[tone_bin]
    noise = power[1:].sum() - signal
    if noise <= 0:
        return float("inf")
    return 10 * np.log10(signal / noise)


def sfdr_db(samples, tone_bin):
    """Tone power over the largest other bin of a coherent record, DC left out."""
    power = power_spectrum(samples, tone_bin)
    spur = float(np.max(np.delete(power[1:], tone_bin - 1)))
    if spur <= 0:
        return float("inf")
    return 10 * np.log10(power[tone_bin] / spur)
