"""Foreground calibration and the back end's weighted sum, as the converter bench applies them."""

import numpy as np

from palpump.waveform import MeasurementError

STAGES = 9
U_NOMINAL = 2.15


def flash_value(thermometer):
    """Flash reading centred on zero, in steps of Vref/2, from the t0..t2 thermometer bits."""
    bits = np.asarray(thermometer, dtype=int)
    if bits.ndim != 2 or bits.shape[1] != 3:
        raise MeasurementError("the flash code needs three bits a sample")
    if np.any((bits < 0) | (bits > 1)):
        raise MeasurementError("a flash bit is not 0 or 1")
    return bits.sum(axis=1) - 1.5


def back_end_sum(decisions, flash, weights, first_stage=1):
    """Sum of D times weight over the stages from first_stage on, plus the flash value.

    decisions has one column a stage (stage 1 first) with entries -1, 0 or +1.
    """
    decisions = np.asarray(decisions, dtype=float)
    flash = np.asarray(flash, dtype=float)
    if decisions.ndim != 2 or decisions.shape[1] != STAGES or len(weights) != STAGES:
        raise MeasurementError("decisions and weights need one column a stage")
    if len(flash) != len(decisions):
        raise MeasurementError("decisions and flash values differ in length")
    if not np.all(np.isin(decisions, (-1, 0, 1))):
        raise MeasurementError("a decision is not -1, 0 or +1")
    if not 1 <= first_stage <= STAGES + 1:
        raise MeasurementError("first_stage lies outside 1 to 10")
    columns = slice(first_stage - 1, STAGES)
    return decisions[:, columns] @ np.asarray(weights, dtype=float)[columns] + flash


def calibrate(readings):
    """One weight a stage, from the last stage back to the first.

    readings[stage][setting] = (decisions, flash) for the forced conversions, setting in (-1, 0, +1), decisions
    a row of nine a conversion. The weight is w = (B(-1) - B(+1)) / 2, with B the mean back-end value from
    the later stages.
    """
    weights = np.zeros(STAGES)
    offsets = np.zeros(STAGES)
    for stage in range(STAGES, 0, -1):
        if stage not in readings:
            raise MeasurementError(f"stage {stage} has no calibration reading")
        values = {}
        for setting in (-1, 0, 1):
            if setting not in readings[stage]:
                raise MeasurementError(f"stage {stage} lacks setting {setting:+d}")
            decisions, flash = readings[stage][setting]
            values[setting] = float(np.mean(back_end_sum(np.atleast_2d(decisions), np.atleast_1d(flash), weights,
                                                         first_stage=stage + 1)))
        weights[stage - 1] = (values[-1] - values[1]) / 2
        offsets[stage - 1] = values[0]
        if weights[stage - 1] <= 0:
            raise MeasurementError(f"stage {stage} gave a weight of {weights[stage - 1]:.3g}, not positive")
    return weights, offsets


def nominal_weights():
    """Weights of an ideal gain-of-two pipeline, in flash steps (stage 9 weighs 2)."""
    return np.array([2.0 ** (STAGES + 1 - stage) for stage in range(1, STAGES + 1)])


def output_codes(total, first_weight, pump=U_NOMINAL):
    """Code = 128 + 128 S / (u_nom w1), rounded and saturated at 0 and 255."""
    if first_weight <= 0:
        raise MeasurementError("the first stage's weight must be positive")
    codes = np.rint(128 + 128 * np.asarray(total, dtype=float) / (pump * first_weight))
    return np.clip(codes, 0, 255).astype(int)
