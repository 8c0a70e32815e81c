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
