"""Largest terminal voltages of MOS devices and forward bias of their junctions, from node waveforms.

A device is (drain, gate, source) by node name; a junction is (p side, n side). Nodes are arrays over
the same instants, looked up in a dict; "0" is ground.
"""

import numpy as np

from palpump.waveform import MeasurementError


def _node(nodes, name, length):
    if name == "0":
        return np.zeros(length)
    if name not in nodes:
        raise MeasurementError(f"node {name} is missing")
    values = np.asarray(nodes[name], dtype=float)
    if values.shape != (length,):
        raise MeasurementError(f"node {name} has {values.shape} values, not {length}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"node {name} holds a value that is not finite")
    return values


def _length(nodes):
    lengths = {np.asarray(values).shape for values in nodes.values()}
    if len(lengths) != 1:
        raise MeasurementError("the nodes are not all recorded at the same instants")
    (shape,) = lengths
    if len(shape) != 1 or shape[0] == 0:
        raise MeasurementError("the nodes hold no record")
    return shape[0]


def terminal_stress(nodes, devices):
    """The largest |Vgs|, |Vgd| or |Vds| of any device at any instant, with that device's name."""
    if not devices:
        raise MeasurementError("no device to judge")
    length = _length(nodes)
    worst, which = None, None
    for name, (drain, gate, source) in devices.items():
        d, g, s = (_node(nodes, node, length) for node in (drain, gate, source))
        peak = float(np.max(np.maximum(np.maximum(np.abs(g - s), np.abs(g - d)), np.abs(d - s))))
        if worst is None or peak > worst:
            worst, which = peak, name
    return worst, which


def junction_forward(nodes, junctions):
    """The largest forward bias, p side less n side, of any junction at any instant, with its name.

    Negative when every junction stays reverse-biased.
    """
    if not junctions:
        raise MeasurementError("no junction to judge")
    length = _length(nodes)
    worst, which = None, None
    for name, (p_side, n_side) in junctions.items():
        peak = float(np.max(_node(nodes, p_side, length) - _node(nodes, n_side, length)))
        if worst is None or peak > worst:
            worst, which = peak, name
    return worst, which
