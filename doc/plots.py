#!/usr/bin/env python3
"""Datasheet plots from a stage run's table and a converter run's codes, or from a sign-off run.

Usage: python3 doc/plots.py STAGE_RUN_FOLDER CONVERTER_RUN_FOLDER LABEL
       python3 doc/plots.py SIGNOFF_SPEC_FOLDER LABEL
LABEL names the run in the plot titles (for example "tt, 40 MS/s, extracted stage, run of 2026-12-20").
The second form plots SNDR over the corners from the converter and model runs of a sign-off run.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from palpump.residue import fit_residue  # noqa: E402
from palpump.waveform import column, crossings, load_table, value_at  # noqa: E402
from stage_post import deck_schedule  # noqa: E402


def residue_plot(folder, label, out):
    table = load_table(os.path.join(folder, "stage.txt"))
    with open(os.path.join(folder, "run.sp")) as handle:
        sweep = deck_schedule(handle.read()).sweep
    time = column(table, "time")
    half = float(np.median(column(table, "vdd"))) / 2
    samples = crossings(time, column(table, "p2e"), half, -1)
    ends = crossings(time, column(table, "p1e"), half, -1)
    rows = []
    for edge in samples:
        later = ends[ends > edge]
        cycle = int(round(float(value_at(time, column(table, "cycle"), edge))))
        if cycle in sweep and len(later):
            vin = value_at(time, column(table, "inp") - column(table, "inn"), edge - 20e-12)
            res = value_at(time, column(table, "outp") - column(table, "outn"), later[0] - 20e-12)
            dec = int(value_at(time, column(table, "dp"), later[0] - 20e-12) > half) - int(
                value_at(time, column(table, "dn"), later[0] - 20e-12) > half)
            rows.append((vin, res, dec))
    vin, res, dec = (np.array(x) for x in zip(*rows))
    gain, offset, weight, deviation = fit_residue(vin, res, dec)
    error = res - (gain * vin + offset - dec * weight)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    top.plot(vin, res, ".")
    top.set_ylabel("residue (V)")
    top.set_title(f"Stage residue, G = {gain:.3f}, deviation {deviation:.3f}% FS\n{label}", fontsize=10)
    bottom.plot(vin, 1e3 * error, ".")
    bottom.axhline(1.2, color="grey", lw=0.8)
    bottom.axhline(-1.2, color="grey", lw=0.8)
    bottom.set_ylabel("deviation from fit (mV)")
    bottom.set_xlabel("differential input (V)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def spectrum_plot(folder, label, out):
    with open(os.path.join(folder, "codes.txt")) as handle:
        codes = np.array([int(line) for line in handle if line.strip()])
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    spectrum /= spectrum.max()
    figure, axis = plt.subplots(figsize=(6, 3.8))
    axis.plot(np.arange(len(spectrum)), 10 * np.log10(np.maximum(spectrum, 1e-12)), "o-", ms=3)
    axis.set_xlabel("bin (64-point record, tone in bin 31)")
    axis.set_ylabel("dB below the tone")
    axis.set_ylim(-90, 5)
    axis.set_title(f"Calibrated output spectrum\n{label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]


def printed(log_path, name):
    """A figure printed as 'name = number' in a run's log."""
    with open(log_path) as handle:
        for line in handle:
            key, sep, text = line.partition("=")
            if sep and key.strip() == name:
                return float(text.split()[0])
    raise ValueError(f"{log_path} does not print {name}")


def corner_sndr(spec_folder, bench, corner, mode):
    """SNDR and uncalibrated SNDR of one nominal run of a sign-off run's spec folder.

    None where the run is missing or printed no SNDR (a run that stopped), which the plot leaves out.
    """
    for mode_text in (f"{mode}", f"{mode}.0"):
        folder = os.path.join(spec_folder, bench, f"{corner}_mode_{mode_text}")
        for name in ("post.log", "command.log", "run.log"):
            log = os.path.join(folder, name)
            if os.path.exists(log):
                try:
                    return printed(log, "sndr_db"), printed(log, "sndr_uncal_db")
                except ValueError:
                    continue
    return None


def corners_plot(spec_folder, label, out):
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for bench, marker, name in (("converter", "o", "transistors, 64 points"), ("model", "s", "model, 4096 points")):
        points = [(index, corner_sndr(spec_folder, bench, corner, 1)) for index, corner in enumerate(CORNERS)]
        points = [(index, value) for index, value in points if value is not None]
        if not points:
            raise ValueError(f"{spec_folder} holds no {bench} run in the 40 MS/s mode")
        axis.plot([i for i, _ in points], [v[0] for _, v in points], marker + "-", label=f"{name}, calibrated")
        axis.plot([i for i, _ in points], [v[1] for _, v in points], marker + ":", label=f"{name}, uncalibrated")
    axis.axhline(44, color="grey", lw=0.8)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("SNDR (dB)")
    axis.set_title(f"SNDR over corners, 40 MS/s, -1 dBFS near 19 MHz\n{label}", fontsize=10)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    here = os.path.dirname(os.path.abspath(__file__))
    if len(sys.argv) == 4:
        stage_folder, converter_folder, label = sys.argv[1:]
        residue_plot(stage_folder, label, os.path.join(here, "stage_residue.png"))
        spectrum_plot(converter_folder, label, os.path.join(here, "converter_spectrum.png"))
        return 0
    if len(sys.argv) == 3:
        spec_folder, label = sys.argv[1:]
        corners_plot(spec_folder, label, os.path.join(here, "sndr_corners.png"))
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
