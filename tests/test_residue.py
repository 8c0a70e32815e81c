import numpy as np
import pytest

from palpump.residue import cm_shift_pct, fit_residue, parasitic_ratios, pump_factor, settling_time_constant
from palpump.waveform import MeasurementError


def synthetic_stage(gain=1.8, offset=0.004, weight=0.27, cubic=0.0):
    vin = np.linspace(-0.29, 0.29, 64)
    decision = (vin > 0.075).astype(int) - (vin < -0.075).astype(int)
    residue = gain * vin + offset - decision * weight + cubic * vin ** 3
    return vin, residue, decision


def test_fit_recovers_a_known_line():
    gain, offset, weight, deviation = fit_residue(*synthetic_stage())
    assert gain == pytest.approx(1.8, abs=1e-9)
    assert offset == pytest.approx(0.004, abs=1e-9)
    assert weight == pytest.approx(0.27, abs=1e-9)
    assert deviation < 1e-6


def test_fit_gives_a_positive_weight_and_catches_a_swapped_decision():
    vin, residue, decision = synthetic_stage()
    _, _, weight, _ = fit_residue(vin, residue, -decision)
    assert weight == pytest.approx(-0.27, abs=1e-9)


def test_deviation_of_a_cubic_term():
    vin, residue, decision = synthetic_stage(cubic=0.5)
    _, _, _, deviation = fit_residue(vin, residue, decision)
    # 0.5 * 0.29^3 is 12 mV at the ends; the fitted line takes out part of it
    assert 0.3 < deviation < 2.1


def test_fit_refuses_missing_or_garbled_points():
    vin, residue, decision = synthetic_stage()
    residue[5] = np.nan
    with pytest.raises(MeasurementError):
        fit_residue(vin, residue, decision)
    with pytest.raises(MeasurementError):
        fit_residue(vin[:-1], residue, decision)
    with pytest.raises(MeasurementError):
        fit_residue(vin, vin, np.zeros_like(vin))
    with pytest.raises(MeasurementError):
        fit_residue(vin, vin, decision * 2)


def test_cm_shift_takes_the_larger_move_in_either_order():
    assert cm_shift_pct([0.70, 0.705, 0.692], [0.8, 0.85, 0.75]) == pytest.approx(16.0)
    assert cm_shift_pct([0.70, 0.708, 0.695], [0.8, 0.85, 0.75]) == pytest.approx(16.0)
    assert cm_shift_pct([0.70, 0.695, 0.708], [0.8, 0.85, 0.75]) == pytest.approx(16.0)


def test_cm_shift_divides_by_the_measured_input_step():
    # an inverting driver: the input falls 45 mV for the raised setting and rises 45 mV for the lowered one
    assert cm_shift_pct([0.70, 0.691, 0.7081], [0.80, 0.755, 0.845]) == pytest.approx(20.0)
    assert cm_shift_pct([0.70, 0.6919, 0.709], [0.80, 0.755, 0.845]) == pytest.approx(20.0)
    assert cm_shift_pct([0.70, 0.705, 0.695], [0.80, 0.90, 0.70]) == pytest.approx(5.0)


def test_cm_shift_refuses_missing_or_unusable_readings():
    with pytest.raises(MeasurementError):
        cm_shift_pct([0.70, np.nan, 0.69], [0.8, 0.85, 0.75])
    with pytest.raises(MeasurementError):
        cm_shift_pct([0.70, 0.71, 0.69], [0.8, 0.85])
    with pytest.raises(MeasurementError):
        cm_shift_pct([0.70, 0.71, 0.69], [0.8, 0.805, 0.75])
    with pytest.raises(MeasurementError):
        cm_shift_pct([0.70, 0.71, 0.69], [0.8, 0.85, 0.85])


def test_parasitics_from_charge_conservation():
    cp, cx = 0.05, 0.03
    rng = np.random.default_rng(1)
    a_s = 0.69 + rng.uniform(-0.15, 0.15, 40)
    b_s = 0.69 + rng.uniform(-0.15, 0.15, 40)
    x_s = np.full(40, 0.80)
    y_s = np.full(40, 0.80)
    b_a = rng.choice([0.0, 0.15, 0.30], 40)
    # solve the two charge equations for A and X in amplify (C = 1)
    a_a, x_a = [], []
    for values in zip(a_s, b_s, x_s, y_s, b_a):
        va, vb, vx, vy, vd = values
        matrix = np.array([[1 + cp, -1], [-1, 2 + cx]])
        right = np.array([(va - vx) + cp * va, (vx - va) + (vy - vb) + cx * (vx + vy) / 2 + vd])
        solution = np.linalg.solve(matrix, right)
        a_a.append(solution[0])
        x_a.append(solution[1])
    sampled = {"a": a_s, "b": b_s, "x": x_s, "y": y_s}
    amplified = {"a": np.array(a_a), "b": b_a, "x": np.array(x_a)}
    found_cp, found_cx = parasitic_ratios(sampled, amplified)
    assert found_cp == pytest.approx(cp, rel=1e-6)
    assert found_cx == pytest.approx(cx, rel=1e-6)
    assert pump_factor(2.16 / 1.16) == pytest.approx(2.16)


def test_parasitics_refuse_nodes_that_did_not_move():
    flat = {k: np.full(4, 0.5) for k in "abxy"}
    with pytest.raises(MeasurementError):
        parasitic_ratios(flat, flat)
    with pytest.raises(MeasurementError):
        pump_factor(0.9)


def decaying_steps(tau, spacing=1.5e-9, start=3e-9):
    finals = np.array([0.1, -0.2, 0.05, 0.3])
    steps = np.array([0.4, -0.3, 0.2, -0.5])
    readings = [finals + steps * np.exp(-(start + k * spacing) / tau) for k in range(3)]
    return readings, spacing


def test_settling_time_constant_of_a_known_exponential():
    readings, spacing = decaying_steps(1.2e-9)
    assert settling_time_constant(*readings, spacing) == pytest.approx(1.2e-9, rel=1e-6)
    readings, spacing = decaying_steps(2.4e-9)
    assert settling_time_constant(*readings, spacing) == pytest.approx(2.4e-9, rel=1e-6)


def test_settling_time_constant_refuses_growth_and_garbled_readings():
    first, second, third = decaying_steps(1.2e-9)[0]
    with pytest.raises(MeasurementError):
        settling_time_constant(third, second, first, 1.5e-9)
    second = second.copy()
    second[1] = np.nan
    with pytest.raises(MeasurementError):
        settling_time_constant(first, second, third, 1.5e-9)
    with pytest.raises(MeasurementError):
        settling_time_constant(first[:2], second, third, 1.5e-9)
