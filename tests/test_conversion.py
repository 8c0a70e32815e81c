import sys
from pathlib import Path

import numpy as np
import pytest

from palpump.calibration import back_end_sum, calibrate, flash_value, nominal_weights, output_codes
from palpump.spectrum import sndr_db
from palpump.waveform import MeasurementError
from tests.pipeline import calibration_readings, convert, tone

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import converter_post  # noqa: E402

GAINS = [1.80, 1.74, 1.86, 1.78, 1.82, 1.76, 1.84, 1.79, 1.81]


def codes_for(signal, weights, pump=2.15):
    rows = [convert(v, GAINS) for v in signal]
    decisions = np.array([r[0] for r in rows])
    flash = flash_value(np.array([r[1] for r in rows]))
    return output_codes(back_end_sum(decisions, flash, weights), weights[0], pump)


def test_sndr_of_a_known_spur():
    n = np.arange(64)
    signal = np.sin(2 * np.pi * 31 * n / 64) + 0.01 * np.sin(2 * np.pi * 5 * n / 64)
    assert sndr_db(signal, 31) == pytest.approx(40.0, abs=1e-6)
    assert sndr_db(signal * 3 + 7, 31) == pytest.approx(40.0, abs=1e-6)


def test_sndr_refuses_bad_records():
    with pytest.raises(MeasurementError):
        sndr_db([1.0, 2.0], 1)
    with pytest.raises(MeasurementError):
        sndr_db(np.zeros(64), 40)
    with pytest.raises(MeasurementError):
        sndr_db(np.full(64, np.nan), 31)


def test_calibration_recovers_the_weights_of_known_gains():
    weights, _ = calibrate(calibration_readings(GAINS))
    assert np.all(weights > 0)
    # stage 1's weight against stage 2's is the second stage's gain, within the flash's quantisation
    assert weights[0] / weights[1] == pytest.approx(GAINS[1], rel=0.05)
    assert weights[0] / weights[1] < 1.95


def test_calibrated_codes_beat_the_uncalibrated_ones():
    weights, _ = calibrate(calibration_readings(GAINS))
    calibrated = sndr_db(codes_for(tone(-1), weights), 31)
    ideal = nominal_weights()
    uncalibrated = sndr_db(codes_for(tone(-1), ideal, pump=2.0), 31)
    assert calibrated > 44
    assert uncalibrated < calibrated - 6


def test_codes_saturate_at_both_ends_for_a_tone_above_full_scale():
    weights, _ = calibrate(calibration_readings(GAINS))
    signal = tone(2)
    codes = codes_for(signal, weights)
    assert codes.min() == 0 and codes.max() == 255
    order = np.argsort(signal)
    assert np.all(np.diff(codes[order]) >= -2)


def test_calibration_refuses_missing_settings_and_bad_bits():
    readings = calibration_readings(GAINS)
    del readings[4][0]
    with pytest.raises(MeasurementError):
        calibrate(readings)
    with pytest.raises(MeasurementError):
        flash_value(np.array([[0, 2, 1]]))
    with pytest.raises(MeasurementError):
        output_codes([0.0], -1.0)


def test_swapped_forced_codes_give_negative_weights():
    readings = calibration_readings(GAINS)
    for stage in readings:
        readings[stage][-1], readings[stage][1] = readings[stage][1], readings[stage][-1]
    with pytest.raises(MeasurementError):
        calibrate(readings)


def test_stage1_input_instants_fall_after_clk_rises():
    period = 25e-9
    instants = converter_post.stage1_input_instants([0, 1], period)
    assert instants[0] == pytest.approx(1.5 * period + 0.2e-9)
    assert instants[1] - instants[0] == pytest.approx(period)


def test_mean_common_mode_of_known_levels_and_missing_time():
    time = np.linspace(0, 10e-9, 101)
    positive = 0.9 + 0.1 * np.sin(time * 1e9)
    negative = 0.8 - 0.1 * np.sin(time * 1e9)
    assert converter_post.mean_common_mode(time, positive, negative, [2e-9, 5e-9]) == pytest.approx(0.85)
    assert converter_post.mean_common_mode(time, positive, positive + 0.2, [1e-9]) == pytest.approx(
        positive[10] + 0.1, abs=1e-3)
    with pytest.raises(MeasurementError):
        converter_post.mean_common_mode(time, positive, negative, [20e-9])
