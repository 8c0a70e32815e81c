#!/usr/bin/env python3

import importlib.util
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from palpump.calibration import STAGES, back_end_sum, calibrate, flash_value, nominal_weights, output_codes  # noqa: E402
from palpump.model_fit import (  # noqa: E402
    EARLY,
    calibrate_averaged,
    fit_sha,
    fit_stage,
    follower_gain,
    forced_sample,
    gain_error_pct,
    node_capacitances,
    probe,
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
from palpump.residue import fit_residue  # noqa: E402
from palpump.spectrum import sndr_db  # noqa: E402
from palpump.waveform import MeasurementError, column, load_table  # noqa: E402


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", os.path.join(ROOT, "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


noise_bench = bench_module("noise")
converter_post = bench_module("converter_post")

VREF = 0.30
SWEEP_FIRST, SWEEP_LEVELS = 4, 19
ADMITTANCE_HZ, OUTPUT_HZ = 1e6, 100e6
SHA_FIRST, SHA_LEVELS = 4, 17
RECORD, TONE_BIN = 4096, 1945
AMPLITUDE = 0.3 * 10 ** (-1 / 20)
AVERAGE_LOG2 = 4
BACKEND_CYCLES = 2000              # reset, calibration at 2^4 a setting and the first valid code
RECORD_CYCLES = 96
DECK_MINUTES = {}


# SIMULATION

def run_deck(folder, name, header, netlist, tokens):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        text = handle.read()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", value)
    left = re.search(r"@[A-Z]+@", text)
    if left:
        raise MeasurementError(f"{name}.sp keeps the token {left.group(0)}")
    title, rest = text.split("\n", 1)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{rest}")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=1200)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    failed = [line for line in log.splitlines()
              if line.lower().startswith("error") or "aborted" in line or "timestep too small" in line]
    if result.returncode != 0 or failed:
        raise MeasurementError(f"ngspice failed on {name}, see {name}.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    DECK_MINUTES[name] = DECK_MINUTES.get(name, 0.0) + (
        after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    return log


def printed(log, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise MeasurementError(f"the log does not print {name}")
    value = float(match.group(1))
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


def run_model(folder, arguments, name, tone_hz, cycles, rows, period_ns):
    """Run the model testbench; rows is the calibration schedule, or None where the back end calibrates."""
    command = ["vvp", "-n", "model_tb.vvp", f"+period_ns={period_ns}", f"+tone_hz={tone_hz}",
               f"+amplitude={AMPLITUDE}", f"+cycles={cycles}", f"+log={name}.txt"] + arguments
    if rows is not None:
        with open(os.path.join(folder, f"{name}_schedule.txt"), "w") as handle:
            handle.write("".join(" ".join(str(v) for v in row) + "\n" for row in rows))
        command.append(f"+schedule={name}_schedule.txt")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    with open(os.path.join(folder, f"{name}_vvp.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "fatal" in result.stdout.lower():
        raise MeasurementError(f"the model run {name} failed, see {name}_vvp.log")
    try:
        log = np.loadtxt(os.path.join(folder, f"{name}.txt"), dtype=int, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read the model's log {name}.txt: {error}") from error
    if log.shape != (cycles, 10) or np.any(log[:, 0] != np.arange(cycles)):
        raise MeasurementError(f"{name}.txt does not hold one row a cycle")
    return log


def decisions_and_flash(log, samples, period):
    """Decisions (one column a stage) and flash values of SHA samples, read where the back end reads them."""
    samples = np.atleast_1d(samples)
    rows = []
    for stage in range(1, STAGES + 2):
        instants = converter_post.read_instant(samples, stage, period)
        cycles = np.floor(instants / period + 1e-9).astype(int)
        if np.any(cycles < 0) or np.any(cycles >= len(log)):
            raise MeasurementError("a read instant lies outside the model run")
        quarter = np.rint((instants / period - cycles) * 4).astype(int)
        if stage <= STAGES:
            columns = (1, 2) if stage % 2 else (3, 4)
            if np.any(quarter != (1 if stage % 2 else 3)):
                raise MeasurementError(f"stage {stage} is read off its quarter")
            bit = 1 << (stage - 1)
            rows.append(((log[cycles, columns[0]] & bit) > 0).astype(int) - ((log[cycles, columns[1]] & bit) > 0))
        else:
            bits = np.column_stack([(log[cycles, 5] >> k) & 1 for k in range(3)])
            flash = flash_value(bits)
    return np.column_stack(rows), flash


# FIGURES

def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    try:
        if not header or not netlist:
            raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the header and the netlist")
        mode = float(os.environ.get("SIGNOFF_MODE", "1"))
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        period = 25e-9 if mode > 0.5 else 100e-9
        with open(netlist) as handle:
            join = noise_bench.joiner(handle.read())
        figures = {}

        # BIAS LEVELS
        log = run_deck(folder, "model_bias", header, netlist, {})
        bias = {"VBP": f"{printed(log, 'vbp_v'):.4f}", "VBC": f"{printed(log, 'vbc_v'):.4f}"}

        # CLOCKED STAGE RUN
        run_deck(folder, "model_stage", header, netlist, {"J": join, **bias})
        points = stage_points(load_table(os.path.join(folder, "model_stage.txt")), SWEEP_FIRST, SWEEP_LEVELS)
        fit = fit_stage(points["vin"], points["residue"], points["decision"], points["previous"])
        high, low = thresholds(points["vin"], points["decision"])
        # pump gain at node A, for the report only: it splits the clocked gain between pump and follower
        pump_a = fit_residue(points["vin"], points["a_difference"], points["decision"])[0]

        # FOLLOWER AND NODE CAPACITANCES
        log = run_deck(folder, "model_op", header, netlist, {
            "J": join, "INCM": f"{points['input_cm']:.4f}", "ABIAS": f"{points['a_mean']:.4f}",
            "XBIAS": f"{points['x_mean']:.4f}", "ALOW": f"{points['a_low'] - 0.01:.4f}",
            "AHIGH": f"{points['a_high'] + 0.01:.4f}", "FOUT": f"{OUTPUT_HZ:g}"})
        sweep = load_table(os.path.join(folder, "model_op_dc.txt"))
        # A's span is that of the clocked run's amplify phases, so A_sf covers the output's real swing
        low_a, high_a = points["a_low"], points["a_high"]
        a_sf = (follower_gain(probe(sweep, "xdut.xhalfp.a"), column(sweep, "outp"), low_a, high_a)
                + follower_gain(probe(sweep, "xdut.xhalfn.a"), column(sweep, "outn"), low_a, high_a)) / 2

        def impedance(name):
            return complex(printed(log, f"real({name})"), printed(log, f"imag({name})"))

        c, cp, cx = node_capacitances(impedance("aa"), impedance("ax"), impedance("xa"), impedance("xx"),
                                      ADMITTANCE_HZ)
        output = 1 / impedance("oo")
        conductance, load = output.real, output.imag / (2 * np.pi * OUTPUT_HZ)
        settled = settled_fraction(conductance, load, period)
        u = pump(c, cp, cx)
        gain_model = stage_gain(c, cp, cx, a_sf, settled)
        gain_transistor = fit["gain"]

        # CLOCKED SHA RUN
        # The loose tolerance is tried first to hold the run time; a run it stops is repeated at 1e-4.
        try:
            run_deck(folder, "model_sha", header, netlist, {**bias, "RELTOL": "1e-3"})
        except MeasurementError:
            run_deck(folder, "model_sha", header, netlist, {**bias, "RELTOL": "1e-4"})
        sha_table = load_table(os.path.join(folder, "model_sha.txt"))
        sha_run = sha_points(sha_table, SHA_FIRST, SHA_LEVELS)
        sha = fit_sha(sha_run["vin"], sha_run["held"], sha_run["previous_vin"], sha_run["previous_decision"])
        held_wave = column(sha_table, "shan") - column(sha_table, "shap")
        sha_settle = settling_error(column(sha_table, "time"), held_wave, sha_run["hold_at"] - EARLY)

        # NOISE ESTIMATE
        sampled = {}
        for name in ("sha_sampling", "sha_hold", "stage_amplify"):
            sampled[name], _, _ = noise_bench.run(folder, name, header, netlist, join)

        # MODEL PARAMETERS
        parameters = {
            "model_seed": seed,
            "sha_gain": sha["gain"], "sha_a2": sha["a2"], "sha_a3": sha["a3"],
            "sha_noise": np.sqrt(sampled["sha_sampling"]),
            "stage_u": u, "stage_asf": a_sf, "stage_settled": settled, "stage_vref": VREF,
            "stage_offset": fit["offset"] + fit["bow"][0], "stage_memory": fit["memory"],
            "stage_nl1": fit["bow"][1], "stage_nl2": fit["bow"][2], "stage_nl3": fit["bow"][3],
            "stage_high": high, "stage_low": low,
            "stage_noise": np.sqrt(sampled["stage_amplify"]),
            "stage1_noise": np.sqrt(sampled["sha_hold"]),
            "stage1_input_memory": sha["memory"] / sha["gain"], "stage1_input_kick": sha["kick"],
            "flash_noise": np.sqrt(sampled["stage_amplify"]),
        }
        arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()]
        with open(os.path.join(folder, "model.args"), "w") as handle:
            handle.write("\n".join(arguments) + "\n")

        # MODEL BUILD
        # The back end's own calibration is used wherever its RTL is in the checkout.
        backend = os.path.exists(os.path.join(ROOT, "rtl", "palpump_backend.sv"))
        sources = [os.path.join(ROOT, "benches", "model_tb.sv")] + sorted(
            os.path.join(ROOT, "model", f) for f in os.listdir(os.path.join(ROOT, "model")) if f.endswith(".sv"))
        defines = []
        if backend:
            defines = ["-DBACKEND"]
            sources += sorted(os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl"))
                              if f.endswith(".sv"))
        result = subprocess.run(["iverilog", "-g2012"] + defines + ["-o", "model_tb.vvp"] + sources, cwd=folder,
                                capture_output=True, text=True, timeout=300)
        if result.returncode != 0:
            raise MeasurementError(f"iverilog failed: {result.stderr.strip()[:400]}")
        period_ns = period * 1e9
        arguments.append(f"+mode={int(mode > 0.5)}")
        tone_hz = TONE_BIN / RECORD / period

        # CALIBRATION AND TONE
        if backend:
            cycles = BACKEND_CYCLES + RECORD + 8
            log = run_model(folder, arguments + ["+backend=1", f"+cal_avg_log2={AVERAGE_LOG2}"], "model_tone",
                            tone_hz, cycles, None, period_ns)
            busy, valid, failed = log[:, 8], log[:, 7], log[:, 9]
            started = np.flatnonzero(busy)
            if not len(started) or np.any(failed[started[0]:] != 0):
                raise MeasurementError("the back end did not calibrate")
            done = started[0] + np.flatnonzero(busy[started[0]:] == 0)
            if not len(done):
                raise MeasurementError("the back end's calibration did not finish")
            ready = done[0] + np.flatnonzero(valid[done[0]:])
            if not len(ready) or ready[0] + RECORD > cycles - 8 or not np.all(valid[ready[0]:ready[0] + RECORD]):
                raise MeasurementError("the back end gave no record of valid codes")
            first_sample = int(ready[0])
            codes = log[first_sample:first_sample + RECORD, 6]
            figures["calibration_cycles"] = int(done[0] - started[0])
            weights = None
        else:
            # Stage 9 first, one window a stage, 2^n conversions a setting.
            per_setting = 2 ** AVERAGE_LOG2
            starts, cycle = {}, 4
            for stage in range(STAGES, 0, -1):
                starts[stage] = cycle
                cycle += 3 * per_setting + 1
            first_sample = cycle + 4
            cycles = first_sample + RECORD + 8
            log = run_model(folder, arguments, "model_tone", tone_hz, cycles,
                            schedule(starts, per_setting, cycles), period_ns)
            readings = {}
            for stage, start in starts.items():
                readings[stage] = {}
                for setting in (-1, 0, 1):
                    window = start + (setting + 1) * per_setting + np.arange(per_setting)
                    readings[stage][setting] = decisions_and_flash(log, forced_sample(stage, window), period)
            weights, _ = calibrate_averaged(readings)
        decisions, flash = decisions_and_flash(log, first_sample + np.arange(RECORD), period)
        if weights is not None:
            codes = output_codes(back_end_sum(decisions, flash, weights), weights[0], converter_post.CODE_SCALE)
        ideal = nominal_weights()
        uncalibrated = output_codes(back_end_sum(decisions, flash, ideal), ideal[0], pump=2.0)

        # CONVERTER BENCH RECORD
        starts = {stage: converter_post.calibration_start(stage) for stage in range(1, STAGES + 1)}
        log = run_model(folder, arguments, "model_record", converter_post.TONE_BIN / converter_post.TONE_SAMPLES
                        / period, RECORD_CYCLES, schedule(starts, 1, RECORD_CYCLES), period_ns)
        record_readings = {}
        for stage in range(1, STAGES + 1):
            record_readings[stage] = {}
            for setting in (-1, 0, 1):
                decisions_one, flash_one = decisions_and_flash(
                    log, converter_post.calibration_sample(stage, setting), period)
                record_readings[stage][setting] = (decisions_one[0], flash_one[0])
        record_weights, _ = calibrate(record_readings)
        samples = converter_post.FIRST_TONE_SAMPLE + np.arange(converter_post.TONE_SAMPLES)
        decisions, flash = decisions_and_flash(log, samples, period)
        record_codes = output_codes(back_end_sum(decisions, flash, record_weights), record_weights[0],
                                    converter_post.CODE_SCALE)

        figures.update({
            "sndr_db": sndr_db(codes, TONE_BIN),
            "sfdr_db": sfdr_db(codes, TONE_BIN),
            "sndr_uncal_db": sndr_db(uncalibrated, TONE_BIN),
            "sfdr_uncal_db": sfdr_db(uncalibrated, TONE_BIN),
            "sndr_record_db": sndr_db(record_codes, converter_post.TONE_BIN),
            "gain_model": gain_model,
            "gain_transistor": gain_transistor,
            # The row holds the size of the error, so the figure is unsigned and the sign is printed beside it.
            "gain_error_pct": abs(gain_error_pct(gain_model, gain_transistor)),
            "gain_error_signed_pct": gain_error_pct(gain_model, gain_transistor),
            "u": u,
            "c_ff": 1e15 * c,
            "cp_ff": 1e15 * cp,
            "cx_ff": 1e15 * cx,
            "a_sf": a_sf,
            "u_node_a": pump_a / (pump_a - 1),
            "a_sf_clocked": gain_transistor / pump_a,
            "a_low_v": points["a_low"],
            "a_high_v": points["a_high"],
            "settled": settled,
            "follower_gout_ms": 1e3 * conductance,
            "follower_load_ff": 1e15 * load,
            "residue_dev_pct": fit["deviation_pct"],
            "offset_mv": 1e3 * fit["offset"],
            "memory_pct": 100 * fit["memory"],
            "bow_left_mv": 1e3 * fit["left_rms"],
            "threshold_high_mv": 1e3 * high,
            "threshold_low_mv": 1e3 * low,
            "input_cm_v": points["input_cm"],
            "sha_gain": sha["gain"],
            "sha_a2": sha["a2"],
            "sha_a3": sha["a3"],
            "sha_memory": sha["memory"],
            "sha_kick_mv": 1e3 * sha["kick"],
            "sha_memory_rms_mv": 1e3 * sha["memory_rms"],
            "sha_kick_rms_mv": 1e3 * sha["kick_rms"],
            "sha_bow_rms_mv": 1e3 * sha["bow_rms"],
            "sha_left_rms_mv": 1e3 * sha["left_rms"],
            "sha_left_max_mv": 1e3 * sha["left_max"],
            "sha_settle_mv": 1e3 * float(np.max(np.abs(sha_settle))),
            "noise_sha_mv": 1e3 * np.sqrt(sampled["sha_sampling"]),
            "noise_stage1_mv": 1e3 * np.sqrt(sampled["sha_hold"]),
            "noise_stage_mv": 1e3 * np.sqrt(sampled["stage_amplify"]),
            "code_min": int(codes.min()),
            "code_max": int(codes.max()),
            "backend_rtl": int(backend),
        })
    except (MeasurementError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_min"] = (usage.ru_utime + usage.ru_stime) / 60
    for name, minutes in DECK_MINUTES.items():
        figures[f"cpu_min_{name}"] = minutes
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
