import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stage_post  # noqa: E402
from palpump.waveform import MeasurementError  # noqa: E402

LOG = """Circuit: charge-pump stage
No. of Data Rows : 4455
cs_vdsat_v = 1.790162e-01
other_v = -2.5e-01
"""


def test_printed_figure_reads_the_named_value():
    assert stage_post.printed_figure(LOG, "cs_vdsat_v") == pytest.approx(0.1790162)
    assert stage_post.printed_figure(LOG, "other_v") == pytest.approx(-0.25)


def test_printed_figure_refuses_a_missing_or_garbled_value():
    with pytest.raises(MeasurementError):
        stage_post.printed_figure(LOG, "cs_vdsat")
    with pytest.raises(MeasurementError):
        stage_post.printed_figure("cs_vdsat_v = 1.79e-0x1\n", "cs_vdsat_v")
    with pytest.raises(MeasurementError):
        stage_post.printed_figure("cs_vdsat_v = nan\n", "cs_vdsat_v")


def test_probe_takes_the_schematic_or_the_extracted_name():
    table = {"time": [0.0], "v(xdut.xhalfp_a)": [0.3], "v(outp)": [0.8]}
    assert stage_post.probe(table, "xdut.xhalfp.a") == [0.3]
    assert stage_post.probe(table, "outp") == [0.8]
    with pytest.raises(MeasurementError):
        stage_post.probe(table, "xdut.xhalfn.a")


FULL_DECK = """charge-pump stage 1 behind the SHA
.param settle = 9
.param levels = 32
.param stride = 19
.param with_cm = 1
.param with_memory = 1
.param with_cal = 1
.param cycles = 57
.param swept = {settle + levels}
"""


def test_full_schedule_places_every_sequence_after_the_sweep():
    schedule = stage_post.deck_schedule(FULL_DECK)
    assert list(schedule.sweep) == list(range(9, 41))
    assert schedule.cm_settings == [42, 44, 46]
    assert schedule.memory_cycles == [49, 51, 53]
    assert schedule.cal_cycles == [54, 55]
    assert list(schedule.read()) == list(range(9, 41)) + [42, 44, 46, 49, 51, 53, 54, 55]


def test_schedule_moves_later_sequences_up_when_one_is_left_out():
    core = (FULL_DECK.replace("with_memory = 1", "with_memory = 0").replace("with_cal = 1", "with_cal = 0")
            .replace("cycles = 57", "cycles = 48"))
    schedule = stage_post.deck_schedule(core)
    assert schedule.with_cm and not schedule.with_memory and not schedule.with_cal
    assert list(schedule.read()) == list(range(9, 41)) + [42, 44, 46]
    drawn = (FULL_DECK.replace("levels = 32", "levels = 16").replace("with_cm = 1", "with_cm = 0")
             .replace("cycles = 57", "cycles = 35"))
    schedule = stage_post.deck_schedule(drawn)
    assert schedule.cm_settings == []
    assert schedule.memory_cycles == [27, 29, 31]
    assert schedule.cal_cycles == [32, 33]


@pytest.mark.parametrize("old, new", [
    (".param levels = 32\n", ""),
    (".param with_cal = 1\n", ""),
    ("settle = 9", "settle = 9.5"),
    ("cycles = 57", "cycles = {settle + 48}"),
    ("cycles = 57", "cycles = 56"),
    ("with_cm = 1", "with_cm = 2"),
    ("levels = 32", "levels = 2"),
])
def test_schedule_refuses_a_missing_garbled_or_unmatched_parameter(old, new):
    deck = FULL_DECK.replace(old, new)
    if new == "levels = 2":
        deck = deck.replace("cycles = 57", "cycles = 27")
    assert deck != FULL_DECK
    with pytest.raises(MeasurementError):
        stage_post.deck_schedule(deck)


def test_committed_decks_set_readable_schedules_with_a_coprime_stride():
    core = (ROOT / "benches" / "stage.sp").read_text()
    drawn = (ROOT / "benches" / "stage_gain.sp").read_text()
    # the core's rows need the common-mode cycles, and the drawn stage's deck prints memory and the
    # calibration input
    assert stage_post.deck_schedule(core).with_cm
    assert stage_post.deck_schedule(drawn).with_memory and stage_post.deck_schedule(drawn).with_cal
    for deck in (core, drawn):
        levels = int(re.search(r"^\.param levels = (\d+)$", deck, re.MULTILINE).group(1))
        stride = int(re.search(r"^\.param stride = (\d+)$", deck, re.MULTILINE).group(1))
        assert math.gcd(stride, levels) == 1
        # a stride near half the range keeps consecutive levels far apart, as the converter's input does
        assert 0.4 < stride / levels < 0.65
