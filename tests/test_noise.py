import numpy as np
import pytest

from palpump.noise import count_devices, device_contributions, integrate_density, read_ascii_raw, refer_to_input
from palpump.waveform import MeasurementError

RAW = """Title: t
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.x1.nsg13_lv_nmos\tvoltage-density
Values:
 0\t1.0e6
\t2.0e-9
\t1.0e-9

 1\t2.0e6
\t2.0e-9
\t1.0e-9
"""


def test_raw_file_and_per_device_totals(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text(RAW)
    plot = read_ascii_raw(str(path))["Noise Spectral Density Curves"]
    assert integrate_density(plot["frequency"], plot["onoise_spectrum"]) == pytest.approx(4e-18 * 1e6)
    assert device_contributions(plot) == {"x1": pytest.approx(1e-18 * 1e6)}


def test_garbled_or_cut_raw_files_fail(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text(RAW.replace("2.0e-9", "oops", 1))
    with pytest.raises(MeasurementError):
        read_ascii_raw(str(path))
    path.write_text(RAW[: RAW.index(" 1\t2.0e6")])
    with pytest.raises(MeasurementError):
        read_ascii_raw(str(path))
    with pytest.raises(MeasurementError):
        read_ascii_raw(str(tmp_path / "missing.raw"))


def test_integration_refuses_bad_sweeps():
    with pytest.raises(MeasurementError):
        integrate_density([2.0, 1.0], [1.0, 1.0])
    with pytest.raises(MeasurementError):
        integrate_density([1.0, 2.0], [1.0, -1.0])


def test_device_count_through_the_hierarchy():
    netlist = """.subckt leaf a b
xn a b 0 0 sg13_lv_nmos w=1u l=0.13u
xp a b 1 1 sg13_lv_pmos w=1u l=0.13u
xc a b cap_cmim w=1u l=1u
.ends leaf
.subckt top a b
x1 a b leaf
x2 a
+ b leaf
xm a b 0 0 sg13_lv_nmos w=2u l=0.13u ; a comment
.ends top
"""
    assert count_devices(netlist, "leaf") == 2
    assert count_devices(netlist, "top") == 5
    with pytest.raises(MeasurementError):
        count_devices(netlist, "absent")


def test_referring_to_the_input_divides_each_term_by_its_own_gain():
    assert refer_to_input([4e-8, 4e-8], [1.0, 2.0]) == pytest.approx(np.sqrt(4e-8 + 1e-8))
    assert refer_to_input([1e-8, 4e-8], [2.0, 1.0]) == pytest.approx(np.sqrt(0.25e-8 + 4e-8))
    with pytest.raises(MeasurementError):
        refer_to_input([1e-8], [0.0])


def test_noise_bench_names_inner_nets_of_either_netlist():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import noise as noise_bench

    assert noise_bench.joiner("X20 vss xhalfp_a outp outp sg13_lv_pmos w=3.6u") == "_"
    assert noise_bench.joiner("xfol a out vbp pab vdd vss follower\nxhalfp inp inn outp") == "."
    deck = noise_bench.build("stage_amplify", "header.lib", "netlist.spice", "_")
    assert "v(xstage2.xhalfp_a)" in deck and "xstage1.xhalfn_x xbias" in deck
    assert "xhalfp.a" not in deck
