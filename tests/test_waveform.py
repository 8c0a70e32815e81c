import numpy as np
import pytest

from palpump.waveform import MeasurementError, column, crossings, edge_in_each_cycle, load_table, value_at


def write(path, text):
    path.write_text(text)
    return str(path)


def test_table_round_trip(tmp_path):
    table = load_table(write(tmp_path / "t.txt", "time v(a) v(b)\n0 1 2\n1e-9 3 4\n"))
    assert column(table, "a")[1] == 3
    assert column(table, "time")[1] == pytest.approx(1e-9)


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 x\n", "time v(a)\n0 1 2\n",
                                  "time v(a)\n1 0\n0 1\n", "time v(a)\n0 nan\n"])
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(MeasurementError):
        load_table(write(tmp_path / "t.txt", text))


def test_missing_file_and_vector_fail(tmp_path):
    with pytest.raises(MeasurementError):
        load_table(str(tmp_path / "none.txt"))
    with pytest.raises(MeasurementError):
        column({"time": np.zeros(2)}, "b")


def test_crossings_of_a_ramp_both_ways():
    time = np.linspace(0, 4, 401)
    values = np.abs(time - 2)
    assert crossings(time, values, 0.5, -1) == pytest.approx([1.5])
    assert crossings(time, values, 0.5, 1) == pytest.approx([2.5])
    with pytest.raises(ValueError):
        crossings(time, values, 0.5, 0)


def test_values_and_edges_per_cycle():
    time = np.linspace(0, 10, 11)
    assert value_at(time, 2 * time, 2.5) == pytest.approx(5.0)
    with pytest.raises(MeasurementError):
        value_at(time, time, 11)
    edges = np.array([0.3, 1.3, 2.9])
    picked = edge_in_each_cycle(edges, 1.0, 3, 0.0, 0.5)
    assert picked[0] == pytest.approx(0.3) and picked[1] == pytest.approx(1.3) and np.isnan(picked[2])
    with pytest.raises(MeasurementError):
        edge_in_each_cycle(np.array([0.1, 0.2]), 1.0, 1, 0.0, 0.5)
