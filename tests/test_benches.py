import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import converter_post  # noqa: E402


def test_calibration_schedule_matches_the_deck():
    deck = (ROOT / "benches" / "converter.sp").read_text()
    for stage in range(1, 10):
        match = re.search(rf"^\.param start{stage} = \{{(\d+)\*period", deck, re.MULTILINE)
        assert match, f"start{stage} missing from the deck"
        assert int(match.group(1)) == converter_post.calibration_start(stage)


def test_calibration_windows_never_overlap_and_leave_the_tone_clear():
    starts = {stage: converter_post.calibration_start(stage) for stage in range(1, 10)}
    # half-cycle units: odd stages start on CLK falling, even ones half a cycle later
    spans = sorted((2 * starts[s] + (s % 2 == 0), 2 * starts[s] + (s % 2 == 0) + 6) for s in starts)
    for (_, end), (begin, _) in zip(spans, spans[1:]):
        assert begin >= end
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
