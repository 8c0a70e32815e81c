#!/usr/bin/env python3
"""Converter bench figures: weights, codes, SNDR and power from the table that benches/converter.sp writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from palpump.calibration import (  # noqa: E402
    STAGES,
    U_NOMINAL,
    back_end_sum,
    calibrate,
    flash_value,
    nominal_weights,
    output_codes,
)
from palpump.spectrum import sndr_db  # noqa: E402
from palpump.waveform import MeasurementError, column, crossings, load_table, value_at  # noqa: E402

IREF = 10e-6
START_CYCLES = 4
FIRST_TONE_SAMPLE = 26
TONE_SAMPLES = 64
TONE_BIN = 31
TONE_DBFS = -1.0
REFERENCES = ("vrpsrc", "vcmdsrc", "vrnsrc", "vcmxsrc", "vshsrc")
VREF = 0.30

# CODE SCALE
# The scale register holds u_nom times the SHA's nominal gain at tt, so 0.6 V peak-to-peak
# differential at the core's input spans the codes 0 to 255.
SHA_GAIN = 0.89
CODE_SCALE = U_NOMINAL * SHA_GAIN


def read_instant(sample, stage, period):
    """When the back end reads stage's decision on SHA sample k (stage 10 is the flash).

    Odd stages amplify in P1 and hold their decision through the next P2; even stages and the flash
    hold through the next P1. Each is read in the middle of its hold.
    """
    if stage % 2:
        return (sample + 2 + (stage - 1) // 2) * period + period / 4
    return (sample + 1 + stage // 2) * period + 3 * period / 4


def calibration_start(stage):
    """First cycle of a stage's three forced settings. Stages start 2.5 cycles apart, even ones half a cycle in."""
    later = STAGES - stage
    return START_CYCLES + 2 * later + later // 2


def calibration_sample(stage, setting):
    """The SHA sample index whose slot stage fills while forced to setting."""
    cycle = calibration_start(stage) + setting + 1
    if stage % 2:
        return cycle - 1 - (stage - 1) // 2
    return cycle - stage // 2


def full_scale_dbfs(codes, tone_bin=TONE_BIN, tone_dbfs=TONE_DBFS):
    """Input level, in dB against 0.6 V peak-to-peak, whose tone would span the codes 0 to 256."""
    codes = np.asarray(codes, dtype=float)
    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean())[tone_bin]) / len(codes)
    if amplitude <= 0:
        raise MeasurementError("the tone bin is empty")
    return tone_dbfs + 20 * np.log10(128 / amplitude)


def reference_deviation(time, difference, start, stop, period):
    """Peak deviation of VRP - VRN from Vref over [start, stop], and at the ends of the amplify phases.

    The next stage samples a residue when its early phase falls, about 0.5 ns after each CLK edge.
    """
    inside = (time >= start) & (time <= stop)
    peak = np.max(np.abs(difference[inside] - VREF))
    instants = np.arange(start, stop, period / 2) + 0.5e-9
    sampled = np.max(np.abs(value_at(time, difference, instants) - VREF))
    return peak, sampled


def stage1_input_instants(samples, period):
    """Instants 0.2 ns after CLK rises, where stage 1 holds SHA sample k in the P2 of cycle k + 1,
    just before its sampling edge at every corner."""
    return (np.asarray(samples, dtype=float) + 1.5) * period + 0.2e-9


def mean_common_mode(time, positive, negative, instants):
    """Mean of (positive + negative) / 2 at the given instants."""
    return float(np.mean((value_at(time, positive, instants) + value_at(time, negative, instants)) / 2))


def digital(table, name, instants, threshold):
    return (value_at(column(table, "time"), column(table, name), instants) > threshold).astype(int)


def conversion(table):
    time = column(table, "time")
    vdd = float(np.median(column(table, "vdd")))
    threshold = vdd / 2

    rising = crossings(time, column(table, "clk"), threshold, 1)
    if len(rising) < 4:
        raise MeasurementError("too few clock edges")
    period = float(np.median(np.diff(rising)))

    def decisions_and_flash(samples):
        samples = np.atleast_1d(samples)
        decisions = np.column_stack([
            digital(table, f"dp{stage}", read_instant(samples, stage, period), threshold)
            - digital(table, f"dn{stage}", read_instant(samples, stage, period), threshold)
            for stage in range(1, STAGES + 1)])
        flash_instants = read_instant(samples, STAGES + 1, period)
        bits = np.column_stack([digital(table, f"t{bit}", flash_instants, threshold) for bit in range(3)])
        return decisions, flash_value(bits)

    readings = {}
    for stage in range(1, STAGES + 1):
        readings[stage] = {}
        for setting in (-1, 0, 1):
            decisions, flash = decisions_and_flash(calibration_sample(stage, setting))
            readings[stage][setting] = (decisions[0], flash[0])
    weights, offsets = calibrate(readings)

    samples = np.arange(FIRST_TONE_SAMPLE, FIRST_TONE_SAMPLE + TONE_SAMPLES)
    decisions, flash = decisions_and_flash(samples)
    codes = output_codes(back_end_sum(decisions, flash, weights), weights[0], CODE_SCALE)
    ideal = nominal_weights()
    uncalibrated = output_codes(back_end_sum(decisions, flash, ideal), ideal[0], pump=2.0)

    start, stop = FIRST_TONE_SAMPLE * period, (FIRST_TONE_SAMPLE + TONE_SAMPLES) * period
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("the tone record holds too few time points")

    def mean_current(name):
        return np.trapezoid(column(table, name)[inside], time[inside]) / (time[inside][-1] - time[inside][0])

    supply = -mean_current("i(vdd)")
    first = calibration_start(STAGES) * period
    peak, sampled = reference_deviation(time, column(table, "vrp") - column(table, "vrn"), first, stop, period)
    figures = {
        "sndr_db": sndr_db(codes, TONE_BIN),
        "sndr_uncal_db": sndr_db(uncalibrated, TONE_BIN),
        "power_mw": 1e3 * (supply * vdd + IREF * vdd),
        "supply_ua": 1e6 * supply,
        "code_min": int(codes.min()),
        "code_max": int(codes.max()),
        "code_span": int(codes.max() - codes.min()),
        "full_scale_dbfs": full_scale_dbfs(codes),
        "vref_peak_mv": 1e3 * peak,
        "vref_sampled_mv": 1e3 * sampled,
        "stage1_input_cm_v": mean_common_mode(time, column(table, "xcore.shap"), column(table, "xcore.shan"),
                                              stage1_input_instants(samples, period)),
    }
    for name in REFERENCES:
        figures[f"{name[:-3]}_ua"] = -1e6 * mean_current(f"i({name})")
    for stage in range(1, STAGES + 1):
        figures[f"weight{stage}"] = weights[stage - 1]
    for stage in range(1, STAGES + 1):
        figures[f"offset{stage}"] = offsets[stage - 1]
    return figures, codes


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, codes = conversion(load_table(os.path.join(folder, "converter.txt")))
    except MeasurementError as error:
        print(f"converter_post: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "codes.txt"), "w") as handle:
        handle.write("\n".join(str(code) for code in codes) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
