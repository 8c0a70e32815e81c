"""Sampled noise from ngspice .noise runs: reading the raw file, integrating, counting the noisy devices."""

import re

import numpy as np

from palpump.waveform import MeasurementError

BOLTZMANN = 1.380649e-23


def read_ascii_raw(path):
    """Plots of an ASCII ngspice raw file, as {plot name: {vector name: array}}."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    plots, index = {}, 0
    while index < len(lines):
        if not lines[index].startswith("Plotname:"):
            index += 1
            continue
        plotname = lines[index].split(":", 1)[1].strip()
        header = {}
        index += 1
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        try:
            count, points = int(header["No. Variables"]), int(header["No. Points"])
        except (KeyError, ValueError) as error:
            raise MeasurementError(f"{path}: plot {plotname} has no size") from error
        names = []
        for line in lines[index + 1:index + 1 + count]:
            fields = line.split("\t")
            if len(fields) < 3:
                raise MeasurementError(f"{path}: bad variable line {line!r}")
            names.append(fields[2].strip())
        index += 1 + count
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise MeasurementError(f"{path}: plot {plotname} has no values")
        index += 1
        values = np.zeros((points, count))
        for point in range(points):
            for variable in range(count):
                while index < len(lines) and not lines[index].strip():
                    index += 1
                if index >= len(lines):
                    raise MeasurementError(f"{path}: plot {plotname} is cut short")
                fields = lines[index].split()
                text = fields[-1] if fields else ""
                try:
                    values[point, variable] = float(text.split(",")[0])
                except ValueError as error:
                    raise MeasurementError(f"{path}: unreadable value {text!r}") from error
                index += 1
        plots[plotname] = {name: values[:, k] for k, name in enumerate(names)}
    if not plots:
        raise MeasurementError(f"{path} holds no plot")
    return plots


def integrate_density(frequency, density):
    """Integrated power (V^2) of a one-sided voltage density in V/sqrt(Hz), trapezoidal in frequency."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the noise sweep needs rising frequencies")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("a noise density is negative or not finite")
    return float(np.trapezoid(density ** 2, frequency))


def device_contributions(plot):
    """Integrated output noise of each MOS device (their total density vectors) in a noise1 plot."""
    frequency = None
    for key in ("frequency", "Frequency"):
        if key in plot:
            frequency = plot[key]
    if frequency is None:
        raise MeasurementError("the noise plot has no frequency vector")
    found = {}
    for name, density in plot.items():
        match = re.match(r"^onoise_n\.(.+)\.nsg13_lv_(nmos|pmos)$", name)
        if match:
            found[match.group(1)] = integrate_density(frequency, density)
    return found


def count_devices(netlist_text, top):
    """Leaf MOS instances under subcircuit top, expanding the hierarchy of a SPICE netlist."""
    joined = []
    for raw in netlist_text.splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    subcircuits, current = {}, None
    for line in joined:
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            subcircuits[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0].lower().startswith("x"):
            names = [w.lower() for w in words[1:] if "=" not in w]
            if names:
                subcircuits[current].append(names[-1])

    def leaves(name, depth=0):
        if depth > 20:
            raise MeasurementError("the netlist hierarchy is too deep")
        if name in ("sg13_lv_nmos", "sg13_lv_pmos"):
            return 1
        return sum(leaves(child, depth + 1) for child in subcircuits.get(name, []))

    if top.lower() not in subcircuits:
        raise MeasurementError(f"subcircuit {top} is not in the netlist")
    return leaves(top.lower())


def refer_to_input(sampled, gains):
    """Input-referred rms from sampled variances, each divided by the gain in front of it."""
    if len(sampled) != len(gains):
        raise MeasurementError("one gain a contribution")
    if any(g <= 0 for g in gains) or any(v < 0 for v in sampled):
        raise MeasurementError("gains must be positive and variances not negative")
    return float(np.sqrt(sum(v / g ** 2 for v, g in zip(sampled, gains))))
