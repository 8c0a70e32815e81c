import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import converter_post  # noqa: E402
from palpump.calibration import back_end_sum, calibrate, flash_value, output_codes  # noqa: E402
from tests.pipeline import calibration_readings, convert, tone  # noqa: E402

GAINS = [1.80, 1.74, 1.86, 1.78, 1.82, 1.76, 1.84, 1.79, 1.81]


def test_calibration_schedule_matches_the_deck():
    deck = (ROOT / "benches" / "converter.sp").read_text()
    for stage in range(1, 10):
        match = re.search(rf"^\.param start{stage} = \{{(\d+)\*period", deck, re.MULTILINE)
        assert match, f"start{stage} missing from the deck"
        assert int(match.group(1)) == converter_post.calibration_start(stage)


def test_calibration_windows_overlap_by_half_a_cycle_and_leave_the_tone_clear():
    starts = {stage: converter_post.calibration_start(stage) for stage in range(1, 10)}
    # half-cycle units: odd stages start on CLK falling, even ones half a cycle later
    spans = {s: (2 * starts[s] + (s % 2 == 0), 2 * starts[s] + (s % 2 == 0) + 6) for s in starts}
    for stage in range(9, 1, -1):
        # the earlier stage's last amplify phase is the later stage's first sample phase
        assert spans[stage - 1][0] == spans[stage][1] - 1
    assert spans[9][0] == 2 * converter_post.START_CYCLES
    # stage 1 handles SHA sample k in cycle k + 1, after its last forced cycle
    assert converter_post.FIRST_TONE_SAMPLE + 1 >= starts[1] + 3


def test_read_instants_of_odd_and_even_stages():
    period = 25e-9
    assert converter_post.read_instant(0, 1, period) == pytest.approx(2.25 * period)
    assert converter_post.read_instant(0, 2, period) == pytest.approx(2.75 * period)
    assert converter_post.read_instant(0, 9, period) == pytest.approx(6.25 * period)
    assert converter_post.read_instant(0, 10, period) == pytest.approx(6.75 * period)
    assert converter_post.read_instant(5, 3, period) - converter_post.read_instant(4, 3, period) == pytest.approx(period)


def test_calibration_samples_of_a_stage_are_consecutive():
    for stage in range(1, 10):
        samples = [converter_post.calibration_sample(stage, setting) for setting in (-1, 0, 1)]
        assert samples[1] - samples[0] == 1 and samples[2] - samples[1] == 1


def coded(voltages, weights):
    # the SHA's nominal gain sits in front of stage 1
    rows = [convert(converter_post.SHA_GAIN * v, GAINS) for v in voltages]
    decisions = np.array([r[0] for r in rows])
    flash = flash_value(np.array([r[1] for r in rows]))
    return output_codes(back_end_sum(decisions, flash, weights), weights[0], converter_post.CODE_SCALE)


def test_code_scale_spans_the_input_full_scale():
    weights, _ = calibrate(calibration_readings(GAINS))
    codes = coded([-0.29, 0.0, 0.15, 0.29], weights)
    expected = np.rint(128 + 128 * np.array([-0.29, 0.0, 0.15, 0.29]) / 0.3)
    assert np.all(np.abs(codes - expected) <= 2)
    assert coded([-0.32], weights)[0] == 0 and coded([0.32], weights)[0] == 255


def test_full_scale_of_known_tones():
    n = np.arange(64)
    exact = 128 + 128 * 10 ** (-1 / 20) * np.sin(2 * np.pi * 31 * n / 64 + 0.3)
    assert converter_post.full_scale_dbfs(exact) == pytest.approx(0.0, abs=1e-9)
    # the span of the first transistor run, with u_nom alone in the scale
    assert converter_post.full_scale_dbfs(128 + 101.39 * np.sin(2 * np.pi * 31 * n / 64)) == pytest.approx(1.024, abs=1e-3)


def test_minus_one_dbfs_tone_meets_the_full_scale_within_half_a_db():
    weights, _ = calibrate(calibration_readings(GAINS))
    codes = coded(tone(-1), weights)
    assert abs(converter_post.full_scale_dbfs(codes)) < 0.5
    assert 220 <= codes.max() - codes.min() <= 236
