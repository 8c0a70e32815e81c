"""Stage transfer: the residue fit, common-mode shift and charge-pump parasitics."""

import numpy as np

from palpump.waveform import MeasurementError

FULL_SCALE = 0.6


def fit_residue(vin, residue, decision):
    """Least-squares fit residue = gain * vin + offset - decision * weight.

    Returns gain, offset, weight and the largest deviation from the fit in percent of the 0.6 V full scale.
    """
    vin, residue, decision = (np.asarray(x, dtype=float) for x in (vin, residue, decision))
    if not (len(vin) == len(residue) == len(decision)):
        raise MeasurementError("input, residue and decision differ in length")
    if len(vin) < 4 or not np.all(np.isfinite(vin + residue + decision)):
        raise MeasurementError("too few or missing residue points")
    if not np.all(np.isin(decision, (-1, 0, 1))):
        raise MeasurementError("a decision is not -1, 0 or +1")
    if len(np.unique(decision)) < 2:
        raise MeasurementError("all points share one decision, so the weight is not defined")
    matrix = np.column_stack([vin, np.ones_like(vin), -decision])
    solution, _, rank, _ = np.linalg.lstsq(matrix, residue, rcond=None)
    if rank < 3:
        raise MeasurementError("the residue points do not define gain, offset and weight")
    gain, offset, weight = solution
    deviation = np.max(np.abs(residue - matrix @ solution))
    return gain, offset, weight, 100 * deviation / FULL_SCALE


def cm_shift_pct(output, applied):
    """Larger output common-mode move for the two input steps, in percent of each step as measured.

    output and applied each hold the common mode at the reference, raised and lowered settings, the
    first at the stage's output and the second at its input pins.
    """
    output, applied = (np.asarray(x, dtype=float) for x in (output, applied))
    if output.shape != (3,) or applied.shape != (3,):
        raise MeasurementError("a common-mode reading is missing")
    if not np.all(np.isfinite(output)) or not np.all(np.isfinite(applied)):
        raise MeasurementError("a common-mode reading is missing")
    steps = applied[1:] - applied[0]
    if np.min(np.abs(steps)) < 0.01:
        raise MeasurementError("an input common-mode step is under 10 mV")
    if steps[0] * steps[1] > 0:
        raise MeasurementError("the raised and lowered steps move the input the same way")
    moves = output[1:] - output[0]
    return 100 * float(np.max(np.abs(moves / steps)))


def parasitic_ratios(sampled, amplified):
    """Cp/C and Cx/C from charge conservation on nodes A and X between sampling and amplify.

    sampled holds arrays a, b, x, y just before the input switches open; amplified holds a, b, x at
    the end of the amplify phase (X and Y joined). Each half and cycle is one equation.
    """
    a_s, b_s, x_s, y_s = (np.asarray(sampled[k], dtype=float) for k in "abxy")
    a_a, b_a, x_a = (np.asarray(amplified[k], dtype=float) for k in "abx")
    lhs_p = a_s - a_a
    rhs_p = (a_a - x_a) - (a_s - x_s)
    lhs_x = (x_s + y_s) / 2 - x_a
    rhs_x = (x_a - a_a) + (x_a - b_a) - (x_s - a_s) - (y_s - b_s)
    if np.min(np.abs(lhs_p)) < 1e-3 or np.min(np.abs(lhs_x)) < 1e-3:
        raise MeasurementError("node A or X did not move between phases, so its parasitic is not defined")
    cp = float(np.dot(lhs_p, rhs_p) / np.dot(lhs_p, lhs_p))
    cx = float(np.dot(lhs_x, rhs_x) / np.dot(lhs_x, lhs_x))
    return cp, cx


def pump_factor(gain_at_a):
    """u from the slope u/(u-1) of node A's differential residue."""
    if gain_at_a <= 1:
        raise MeasurementError("node A's slope must exceed one")
    return gain_at_a / (gain_at_a - 1)


def settling_time_constant(first, second, third, spacing):
    """Single-pole time constant from three readings per cycle taken spacing apart.

    For v(t) = v_final + k * exp(-t / tau) the steps d1 = second - first and d2 = third - second have the
    ratio exp(spacing / tau) in every cycle; the cycles are pooled with the sign of their own step.
    """
    first, second, third = (np.asarray(x, dtype=float) for x in (first, second, third))
    if not (first.shape == second.shape == third.shape) or first.size == 0:
        raise MeasurementError("settling readings differ in length or are empty")
    if not np.all(np.isfinite(first + second + third)):
        raise MeasurementError("a settling reading is missing")
    if spacing <= 0:
        raise MeasurementError("the reading spacing must be positive")
    early = second - first
    late = third - second
    sign = np.sign(early)
    pooled_early = float(np.sum(np.abs(early)))
    pooled_late = float(np.sum(late * sign))
    if pooled_late <= 0 or pooled_early <= pooled_late:
        raise MeasurementError("the readings do not show a decaying step")
    return spacing / np.log(pooled_early / pooled_late)
