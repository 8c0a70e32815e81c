import os
import subprocess

import numpy as np
import pytest

from palpump.calibration import STAGES
from palpump.model_fit import (
    calibrate_averaged,
    fit_sha,
    fit_stage,
    follower_gain,
    forced_sample,
    gain_error_pct,
    node_capacitances,
    pump,
    schedule,
    settled_fraction,
    settling_error,
    sfdr_db,
    sha_points,
    stage_gain,
    stage_points,
    thresholds,
)
from palpump.waveform import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# STAGE FIT

def residue_run(gain=1.74, offset=-0.002, weight=0.24, bow=(0.0, 0.0, -0.02, -0.05), memory=0.01):
    vin = np.linspace(-0.29, 0.29, 19)[(7 * np.arange(19)) % 19]
    decision = np.where(vin > 0.075, 1, np.where(vin < -0.075, -1, 0))
    previous = np.zeros_like(vin)
    residue = np.zeros_like(vin)
    last = 0.0
    for k, x in enumerate(vin):
        linear = gain * x + offset - decision[k] * weight
        previous[k] = last
        residue[k] = linear + bow[2] * linear ** 2 + bow[3] * linear ** 3 + memory * last
        last = residue[k]
    return vin, residue, decision, previous


def test_fit_stage_recovers_a_straight_residue():
    vin, residue, decision, previous = residue_run(bow=(0, 0, 0, 0), memory=0)
    fit = fit_stage(vin, residue, decision, previous)
    assert fit["gain"] == pytest.approx(1.74, abs=1e-9)
    assert fit["offset"] == pytest.approx(-0.002, abs=1e-9)
    assert fit["weight"] == pytest.approx(0.24, abs=1e-9)
    assert fit["deviation_pct"] == pytest.approx(0, abs=1e-6)


def test_fit_stage_recovers_memory_and_bow():
    vin, residue, decision, previous = residue_run()
    fit = fit_stage(vin, residue, decision, previous)
    assert fit["memory"] == pytest.approx(0.01, abs=2e-3)
    assert fit["bow"][3] == pytest.approx(-0.05, rel=0.1)
    assert fit["bow"][2] == pytest.approx(-0.02, rel=0.1)
    assert fit["left_rms"] < 1e-5


def test_fit_stage_rejects_missing_points():
    vin, residue, decision, previous = residue_run()
    residue[3] = np.nan
    with pytest.raises(MeasurementError):
        fit_stage(vin, residue, decision, previous)
    with pytest.raises(MeasurementError):
        fit_stage(vin, residue[:-1], decision, previous)


def test_stage_points_needs_every_vector():
    with pytest.raises(MeasurementError):
        stage_points({"time": np.arange(10.0)}, 4, 19)


def test_thresholds_sit_between_the_bracketing_inputs_in_any_order():
    vin = np.array([-0.2, -0.1, -0.05, 0.0, 0.05, 0.1, 0.2])
    decision = np.array([-1, -1, 0, 0, 0, 1, 1])
    high, low = thresholds(vin, decision)
    assert high == pytest.approx(0.075)
    assert low == pytest.approx(-0.075)
    assert thresholds(vin[::-1], decision[::-1]) == pytest.approx((high, low))
    with pytest.raises(MeasurementError):
        thresholds(vin, np.zeros(7, dtype=int))


# GAIN FROM THE CIRCUIT

def impedances(c, cp, cx, frequency):
    omega = 2 * np.pi * frequency
    admittance = 1j * omega * np.array([[c + cp, -c], [-c, 2 * c + cx]]) + 1e-9 * np.eye(2)
    return np.linalg.inv(admittance)


def test_node_capacitances_recover_c_cp_and_cx():
    z = impedances(250e-15, 20e-15, 15e-15, 1e6)
    c, cp, cx = node_capacitances(z[0, 0], z[0, 1], z[1, 0], z[1, 1], 1e6)
    assert c == pytest.approx(250e-15, rel=1e-6)
    assert cp == pytest.approx(20e-15, rel=1e-4)
    assert cx == pytest.approx(15e-15, rel=1e-4)


def test_node_capacitances_reject_a_missing_impedance():
    z = impedances(250e-15, 20e-15, 15e-15, 1e6)
    with pytest.raises(MeasurementError):
        node_capacitances(z[0, 0], np.nan, z[1, 0], z[1, 1], 1e6)


def test_stage_gain_follows_the_charge_pump_equation():
    u = pump(250e-15, 20e-15, 15e-15)
    assert u == pytest.approx(1.08 * 2.06)
    assert stage_gain(250e-15, 20e-15, 15e-15, 0.95) == pytest.approx(0.95 * u / (u - 1))
    assert stage_gain(250e-15, 20e-15, 15e-15, 0.95, settled=0.99) == pytest.approx(0.99 * 0.95 * u / (u - 1))


def test_follower_gain_is_the_slope_over_the_span():
    gate = np.linspace(0.1, 0.5, 81)
    output = 0.45 + 0.94 * gate + 0.3 * np.where(gate > 0.45, gate - 0.45, 0)
    assert follower_gain(gate, output, 0.15, 0.45) == pytest.approx(0.94, abs=1e-9)
    with pytest.raises(MeasurementError):
        follower_gain(gate, output, 0.6, 0.7)


def test_gain_error_sign():
    assert gain_error_pct(1.01, 1.0) == pytest.approx(1.0)
    assert gain_error_pct(1.0, 1.01) == pytest.approx(-0.990099, rel=1e-5)
    with pytest.raises(MeasurementError):
        gain_error_pct(1.0, 0.0)


def test_settled_fraction():
    assert settled_fraction(1e-3, 1e-12, 25e-9) == pytest.approx(1 - np.exp(-10.4))
    assert settled_fraction(1e-3, 2e-12, 25e-9) < settled_fraction(1e-3, 1e-12, 25e-9)
    with pytest.raises(MeasurementError):
        settled_fraction(0.0, 1e-12, 25e-9)


# SHA FIT

def sha_run(gain=0.82, second=0.01, third=-0.05, memory=0.06, kick=-0.009):
    vin = np.linspace(-0.28, 0.28, 17)[(5 * np.arange(18)) % 17]
    decision = np.where(0.8 * vin > 0.1, 1, np.where(0.8 * vin < -0.1, -1, 0))
    held = gain * vin[1:] + 0.002 + second * vin[1:] ** 2 + third * vin[1:] ** 3 + memory * vin[:-1] + kick * decision[:-1]
    return vin[1:], held, vin[:-1], decision[:-1]


def test_fit_sha_tells_memory_from_the_bow():
    fit = fit_sha(*sha_run())
    assert fit["gain"] == pytest.approx(0.82, abs=1e-9)
    assert fit["a2"] == pytest.approx(0.01, abs=1e-8)
    assert fit["a3"] == pytest.approx(-0.05, abs=1e-8)
    assert fit["memory"] == pytest.approx(0.06, abs=1e-9)
    assert fit["kick"] == pytest.approx(-0.009, abs=1e-9)
    assert fit["left_rms"] < 1e-9
    plain = fit_sha(*sha_run(memory=0.0, kick=0.0))
    assert plain["memory_rms"] < 1e-9 and plain["kick_rms"] < 1e-9
    assert plain["bow_rms"] == pytest.approx(fit["bow_rms"])
    assert fit_sha(*sha_run(memory=-0.06))["memory"] == pytest.approx(-0.06, abs=1e-9)


def test_fit_sha_leaves_a_constant_decision_out_at_zero():
    vin, held, previous, decision = sha_run(kick=0.0)
    fit = fit_sha(vin, held, previous, np.zeros_like(decision))
    assert fit["kick"] == 0.0 and fit["kick_rms"] == 0.0
    assert fit["gain"] == pytest.approx(0.82, abs=1e-9)
    assert fit["memory"] == pytest.approx(0.06, abs=1e-9)


def test_fit_sha_rejects_missing_or_too_few_points():
    vin, held, previous, decision = sha_run()
    held[2] = np.nan
    with pytest.raises(MeasurementError):
        fit_sha(vin, held, previous, decision)
    vin, held, previous, decision = sha_run()
    with pytest.raises(MeasurementError):
        fit_sha(vin[:8], held[:8], previous[:8], decision[:8])
    with pytest.raises(MeasurementError):
        fit_sha(vin, held[:-1], previous, decision)


def test_settling_error_reads_the_distance_to_the_final_value():
    time = np.linspace(0, 20e-9, 2001)
    wave = 0.7 + 0.2 * np.exp(-time / 2e-9)
    errors = settling_error(time, wave, [10e-9, 14e-9])
    assert errors == pytest.approx(0.2 * np.exp(-np.array([5.0, 7.0])), rel=1e-2)
    assert settling_error(time, 1.4 - wave, [10e-9])[0] == pytest.approx(-0.2 * np.exp(-5.0), rel=1e-2)


def test_sha_points_needs_every_vector():
    with pytest.raises(MeasurementError):
        sha_points({"time": np.arange(10.0)}, 4, 17)


# SPECTRUM

def test_sfdr_picks_the_larger_spur_in_either_order():
    n = np.arange(256)
    tone = np.sin(2 * np.pi * 31 * n / 256)
    first = tone + 0.01 * np.sin(2 * np.pi * 62 * n / 256) + 0.001 * np.sin(2 * np.pi * 93 * n / 256)
    second = tone + 0.001 * np.sin(2 * np.pi * 62 * n / 256) + 0.01 * np.sin(2 * np.pi * 93 * n / 256)
    assert sfdr_db(first, 31) == pytest.approx(40.0, abs=1e-6)
    assert sfdr_db(second, 31) == pytest.approx(40.0, abs=1e-6)
    with pytest.raises(MeasurementError):
        sfdr_db(tone, 0)


# CALIBRATION

def test_calibrate_averaged_uses_every_conversion():
    readings = {}
    for stage in range(1, STAGES + 1):
        zeros = np.zeros((2, STAGES), dtype=int)
        if stage == STAGES:
            readings[stage] = {-1: (zeros, np.array([0.5, 1.5])), 0: (zeros, np.array([-0.5, 0.5])),
                               1: (zeros, np.array([-1.5, -0.5]))}
        else:
            readings[stage] = {}
            for setting in (-1, 0, 1):
                rows = np.zeros((2, STAGES), dtype=int)
                rows[:, stage] = -setting
                readings[stage][setting] = (rows, np.zeros(2))
    weights, offsets = calibrate_averaged(readings)
    assert weights[STAGES - 1] == pytest.approx(1.0)
    assert offsets[STAGES - 1] == pytest.approx(0.0)
    assert weights[STAGES - 2] == pytest.approx(1.0)
    del readings[3][0]
    with pytest.raises(MeasurementError):
        calibrate_averaged(readings)


def test_schedule_orders_settings_by_parity():
    rows = schedule({9: 2, 8: 9}, 2, 20)
    assert [row[2] for row in rows[2:8]] == [-1, -1, 0, 0, 1, 1]
    assert all(row[1] == 1 << 8 for row in rows[2:8])
    assert [row[4] for row in rows[9:15]] == [-1, -1, 0, 0, 1, 1]
    assert rows[8][1] == 0 and rows[8][3] == 0
    with pytest.raises(MeasurementError):
        schedule({9: 2, 7: 3}, 2, 20)


def test_forced_sample_matches_the_converter_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("converter_post", os.path.join(ROOT, "benches", "converter_post.py"))
    converter_post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(converter_post)
    for stage in range(1, STAGES + 1):
        for setting in (-1, 0, 1):
            cycle = converter_post.calibration_start(stage) + setting + 1
            assert forced_sample(stage, cycle) == converter_post.calibration_sample(stage, setting)


# MODEL

def test_model_decides_with_the_core_timing(tmp_path):
    sources = [os.path.join(ROOT, "benches", "model_tb.sv")] + sorted(
        os.path.join(ROOT, "model", f) for f in os.listdir(os.path.join(ROOT, "model")) if f.endswith(".sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp")] + sources, check=True)
    (tmp_path / "schedule.txt").write_text("0 0 0 0 0\n4 256 -1 0 0\n5 256 0 0 0\n6 256 1 0 0\n7 0 0 0 0\n")
    subprocess.run(["vvp", "-n", "tb.vvp", "+cycles=12", "+schedule=schedule.txt", "+log=log.txt",
                    "+stage_asf=0.96"], cwd=tmp_path, check=True, capture_output=True)
    log = np.loadtxt(tmp_path / "log.txt", dtype=int)
    # stage 9 forced in cycles 4, 5 and 6 is read a quarter period into cycles 5, 6 and 7
    stage9 = [((log[c, 1] >> 8) & 1) - ((log[c, 2] >> 8) & 1) for c in (5, 6, 7)]
    assert stage9 == [-1, 0, 1]


def test_stage_input_kick_follows_the_last_decision(tmp_path):
    sources = [os.path.join(ROOT, "benches", "model_tb.sv")] + sorted(
        os.path.join(ROOT, "model", f) for f in os.listdir(os.path.join(ROOT, "model")) if f.endswith(".sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp")] + sources, check=True)
    (tmp_path / "schedule.txt").write_text("0 0 0 0 0\n4 1 1 0 0\n5 0 0 0 0\n")
    stage1 = {}
    for kick in (0.2, -0.2, 0.0):
        subprocess.run(["vvp", "-n", "tb.vvp", "+cycles=9", "+schedule=schedule.txt", "+log=log.txt",
                        f"+stage1_input_kick={kick}"], cwd=tmp_path, check=True, capture_output=True)
        log = np.loadtxt(tmp_path / "log.txt", dtype=int)
        stage1[kick] = [(log[c, 1] & 1) - (log[c, 2] & 1) for c in (5, 6, 7)]
    # stage 1 forced to +1 is read in cycle 5, and its zero input then carries the kick alone
    assert stage1[0.2] == [1, 1, 1]
    assert stage1[-0.2] == [1, -1, 1]
    assert stage1[0.0] == [1, 0, 0]
