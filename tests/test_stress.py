import numpy as np
import pytest

from palpump.stress import junction_forward, terminal_stress
from palpump.waveform import MeasurementError

NODES = {
    "g": np.array([0.0, 1.7, 1.6]),
    "x": np.array([0.1, 0.5, 0.8]),
    "vcmx": np.array([0.8, 0.8, 0.8]),
    "vdd": np.array([1.2, 1.2, 1.2]),
    "t": np.array([0.7, 1.7, 1.6]),
}


def test_terminal_stress_takes_the_largest_pair_at_any_instant():
    # gate 1.7 V against a drain at 0.5 V is the largest pair
    worst, which = terminal_stress(NODES, {"s1": ("x", "g", "vcmx")})
    assert worst == pytest.approx(1.2)
    assert which == "s1"


def test_terminal_stress_counts_a_negative_difference_by_its_size():
    # drain-source of 1.2 V with the drain below the source
    worst, _ = terminal_stress(NODES, {"discharge": ("0", "vdd", "vdd")})
    assert worst == pytest.approx(1.2)
    worst, _ = terminal_stress({"a": np.array([0.0, 0.3]), "b": np.array([0.9, 0.9])}, {"m": ("a", "a", "b")})
    assert worst == pytest.approx(0.9)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_terminal_stress_picks_the_worst_device_in_either_order(order):
    devices = {"low": ("vcmx", "vdd", "vcmx"), "high": ("x", "g", "vcmx")}
    worst, which = terminal_stress(NODES, {name: devices[name] for name in order})
    assert which == "high"
    assert worst == pytest.approx(1.2)


def test_junction_forward_is_negative_while_reverse_biased_and_names_the_worst():
    worst, which = junction_forward(NODES, {"pass drain": ("g", "t"), "plate": ("0", "t")})
    assert which == "pass drain"
    assert worst == pytest.approx(0.0)
    worst, which = junction_forward(NODES, {"plate": ("0", "t")})
    assert worst == pytest.approx(-0.7)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_junction_forward_picks_the_worst_in_either_order(order):
    junctions = {"a": ("x", "vcmx"), "b": ("g", "vdd")}
    worst, which = junction_forward(NODES, {name: junctions[name] for name in order})
    assert which == "b"
    assert worst == pytest.approx(0.5)


def test_missing_garbled_or_mismatched_nodes_fail():
    with pytest.raises(MeasurementError):
        terminal_stress(NODES, {"s1": ("x", "gate", "vcmx")})
    with pytest.raises(MeasurementError):
        terminal_stress(dict(NODES, g=np.array([0.0, np.nan, 1.6])), {"s1": ("x", "g", "vcmx")})
    with pytest.raises(MeasurementError):
        junction_forward(dict(NODES, t=np.array([0.7, 1.7])), {"plate": ("0", "t")})
    with pytest.raises(MeasurementError):
        terminal_stress(NODES, {})
    with pytest.raises(MeasurementError):
        junction_forward({}, {"plate": ("0", "t")})
