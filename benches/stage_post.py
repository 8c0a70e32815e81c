#!/usr/bin/env python3
"""Stage bench figures from the table that benches/stage_bench.inc writes, on the schedule its deck sets."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from palpump.residue import (  # noqa: E402
    cm_shift_pct,
    fit_residue,
    parasitic_ratios,
    pump_factor,
    settling_time_constant,
)
from palpump.stress import junction_forward, terminal_stress  # noqa: E402
from palpump.waveform import (  # noqa: E402
    MeasurementError,
    column,
    crossings,
    load_table,
    probe,
    value_at,
)

C_NOMINAL_FF = 275.0  # xc1 and xc2, 13.5 um square
CAP_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
EARLY = 20e-12
SETTLE_START, SETTLE_SPACING = 3e-9, 1.5e-9

# S1, S2 and the booster of their line in one half of the DUT, as (drain, gate, source) by role; PSEB is
# P2EB on the DUT. The whole run counts, from the discharged booster at power-up.
BOOSTED = {
    "S1 NMOS": ("x", "g", "vcmx"), "S2 NMOS": ("y", "g", "vcmx"),
    "S1 PMOS": ("x", "pseb", "vcmx"), "S2 PMOS": ("y", "pseb", "vcmx"),
    "booster xkn": ("k", "pseb", "0"), "booster xkp": ("k", "pseb", "vdd"),
    "booster xmc": ("t", "vdd", "vcmx"), "booster xmp": ("g", "vcmx", "t"),
    "booster xmd1": ("g", "vdd", "m"), "booster xmd2": ("m", "pseb", "k"), "booster xmq": ("vdd", "k", "g"),
    "booster xw1": ("w", "g", "t"), "booster xw2": ("w", "t", "g"),
}
# their junctions as (p side, n side): NMOS diffusions on the substrate, PMOS ones in the VDD well,
# the pass device's and the well selector's diffusions in their own well, and that well on the substrate
BOOSTED_JUNCTIONS = {
    "X on the substrate": ("0", "x"), "Y on the substrate": ("0", "y"), "K on the substrate": ("0", "k"),
    "T on the substrate": ("0", "t"), "M on the substrate": ("0", "m"), "line on the substrate": ("0", "g"),
    "X in the VDD well": ("x", "vdd"), "Y in the VDD well": ("y", "vdd"), "K in the VDD well": ("k", "vdd"),
    "line in the booster's well": ("g", "w"), "T in the booster's well": ("t", "w"), "booster's well on the substrate": ("0", "w"),
}


class Schedule:
    """DUT cycles of the sweep and of the common-mode, memory and calibration-input sequences that follow."""

    def __init__(self, settle, levels, cycles, with_cm, with_memory, with_cal):
        if settle < 1 or levels < 3:
            raise MeasurementError(f"a schedule of {settle} settling cycles and {levels} levels cannot be read")
        if any(flag not in (0, 1) for flag in (with_cm, with_memory, with_cal)):
            raise MeasurementError("the deck's sequence switches must be 0 or 1")
        self.sweep = range(settle, settle + levels)
        self.cycles = cycles
        self.with_cm, self.with_memory, self.with_cal = bool(with_cm), bool(with_memory), bool(with_cal)
        after = settle + levels
        memory_start = after + 6 * with_cm
        cal_start = memory_start + 7 * with_memory
        if cycles != cal_start + 2 * with_cal + 1:
            raise MeasurementError(f"{cycles} cycles do not match the schedule that the deck's parameters set")
        self.cm_settings = [after + 1, after + 3, after + 5] if with_cm else []
        self.memory_cycles = [memory_start + 2, memory_start + 4, memory_start + 6] if with_memory else []
        self.cal_cycles = [cal_start, cal_start + 1] if with_cal else []

    def read(self):
        """Every cycle whose edges are read."""
        return np.array(list(self.sweep) + self.cm_settings + self.memory_cycles + self.cal_cycles)


SCHEDULE_PARAMETERS = ("settle", "levels", "cycles", "with_cm", "with_memory", "with_cal")


def deck_schedule(deck_text):
    """The schedule from the deck's own parameters."""
    values = {}
    for name in SCHEDULE_PARAMETERS:
        match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", deck_text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise MeasurementError(f"the deck sets no {name} parameter")
        try:
            values[name] = int(match.group(1))
        except ValueError as error:
            raise MeasurementError(f"the deck's {name} parameter is not a whole number: {match.group(1)}") from error
    return Schedule(**values)


def measure(table, schedule):
    time = column(table, "time")
    vdd = float(np.median(column(table, "vdd")))
    half = vdd / 2
    p1, p1e, p2e, p2 = (column(table, name) for name in ("p1", "p1e", "p2e", "p2"))

    # each sampling instant (P2E falling) is labelled by the schedule's cycle counter, and pairs with the
    # next input-switch opening (P2 falling) and the next end of amplify (P1E falling)
    sample_edges = crossings(time, p2e, half, -1)
    opening_edges = crossings(time, p2, half, -1)
    amplify_edges = crossings(time, p1e, half, -1)
    amplify_starts = crossings(time, p1, half, 1)
    sweep = schedule.sweep
    sampled, opened, amplified, started = (np.full(schedule.cycles, np.nan) for _ in range(4))
    for edge in sample_edges:
        later_opening = opening_edges[opening_edges > edge]
        later_amplify = amplify_edges[amplify_edges > edge]
        later_start = amplify_starts[amplify_starts > edge]
        if not len(later_opening) or not len(later_amplify) or not len(later_start):
            continue
        # the settling cycles are not read, and the clock generator may glitch once at power-up
        label = int(round(float(value_at(time, column(table, "cycle"), edge))))
        if not sweep.start <= label < schedule.cycles:
            continue
        if not np.isnan(sampled[label]):
            raise MeasurementError(f"cycle {label} has two sampling edges")
        sampled[label], opened[label], amplified[label] = edge, later_opening[0], later_amplify[0]
        started[label] = later_start[0]

    def at(name, instants):
        return value_at(time, probe(table, name), instants - EARLY)

    cycles = np.array(list(sweep))
    needed = schedule.read()
    if (np.any(np.isnan(sampled[needed])) or np.any(np.isnan(amplified[needed])) or np.any(np.isnan(opened[cycles]))
            or np.any(np.isnan(started[cycles]))):
        raise MeasurementError("a cycle lacks its sampling or amplify edge")

    vin = at("inp", sampled) - at("inn", sampled)
    residue = at("outp", amplified) - at("outn", amplified)
    decision = (at("dp", amplified) > half).astype(int) - (at("dn", amplified) > half).astype(int)
    a_diff = at("xdut.xhalfp.a", amplified) - at("xdut.xhalfn.a", amplified)

    gain, offset, weight, deviation = fit_residue(vin[cycles], residue[cycles], decision[cycles])
    gain_at_a, _, _, deviation_at_a = fit_residue(vin[cycles], a_diff[cycles], decision[cycles])
    follower_gain = np.polyfit(a_diff[cycles], residue[cycles], 1)[0]

    def differential(instants):
        return at("outp", instants + EARLY) - at("outn", instants + EARLY)

    # The time constant is a diagnostic beside the rows, so a run whose output does not decay like a
    # single pole is reported without it instead of losing every figure.
    settle = [differential(started[cycles] + SETTLE_START + k * SETTLE_SPACING) for k in range(3)]
    try:
        tau = settling_time_constant(*settle, SETTLE_SPACING)
    except MeasurementError as error:
        print(f"stage_post: no settling time constant: {error}", file=sys.stderr)
        tau = None

    ratios = []
    for side in ("p", "n"):
        node = f"xdut.xhalf{side}."
        before = {k: at(node + k, opened[cycles]) for k in "abxy"}
        after = {k: at(node + k, amplified[cycles]) for k in "abx"}
        ratios.append((before, after))
    merged_before = {k: np.concatenate([r[0][k] for r in ratios]) for k in "abxy"}
    merged_after = {k: np.concatenate([r[1][k] for r in ratios]) for k in "abx"}
    cp_ratio, cx_ratio = parasitic_ratios(merged_before, merged_after)
    scale = CAP_SCALE.get(os.environ.get("SIGNOFF_CAP", "typ"), 1.0)

    tails = np.concatenate([at("xdut.xhalfp.xfol.tail", amplified[cycles]),
                            at("xdut.xhalfn.xfol.tail", amplified[cycles])])
    outputs = np.concatenate([at("outp", amplified[cycles]), at("outn", amplified[cycles])])
    a_nodes = np.concatenate([at("xdut.xhalfp.a", amplified[cycles]), at("xdut.xhalfn.a", amplified[cycles])])
    joined = np.concatenate([at("xdut.xhalfp.x", amplified[cycles]), at("xdut.xhalfn.x", amplified[cycles])])
    input_cm = float(np.mean((at("inp", sampled[cycles]) + at("inn", sampled[cycles])) / 2))

    figures = {
        "gain": gain,
        "residue_dev_pct": deviation,
        "a_dev_pct": deviation_at_a,
        "offset_mv": 1e3 * offset,
        "dac_weight_v": weight,
        "u": pump_factor(gain_at_a),
        "u_from_caps": (1 + cp_ratio) * (2 + cx_ratio),
        "cp_ff": cp_ratio * C_NOMINAL_FF * scale,
        "cx_ff": cx_ratio * C_NOMINAL_FF * scale,
        "a_sf": follower_gain,
        "a_mean_v": float(np.mean(a_nodes)),
        "a_min_v": float(np.min(a_nodes)),
        "a_max_v": float(np.max(a_nodes)),
        "xy_min_v": float(np.min(joined)),
        "out_top_v": float(np.max(outputs)),
        "out_mean_v": float(np.mean(outputs)),
        "input_cm_v": input_cm,
        "cs_headroom_v": float(np.min(vdd - tails)),
        "decisions_plus": int(np.sum(decision[cycles] == 1)),
        "decisions_minus": int(np.sum(decision[cycles] == -1)),
    }
    if tau is not None:
        figures["settle_tau_ns"] = 1e9 * tau

    stress, forward = [], []
    for side in ("p", "n"):
        node = f"xdut.xhalf{side}."
        nodes = {role: probe(table, node + role) for role in "xyg"}
        nodes.update({role: probe(table, node + "xbst." + role) for role in "tkmw"})
        nodes.update(vcmx=column(table, "vcmx"), pseb=column(table, "p2eb"), vdd=column(table, "vdd"))
        stress.append(terminal_stress(nodes, BOOSTED))
        forward.append(junction_forward(nodes, BOOSTED_JUNCTIONS))
    worst, device = max(stress)
    bias, junction = max(forward)
    print(f"stage_post: largest terminal voltage {worst:.3f} V at {device}, largest forward bias {1e3 * bias:.0f} mV "
          f"at {junction}", file=sys.stderr)
    figures["boost_stress_margin_mv"] = 1e3 * (vdd - worst)
    figures["boost_junction_margin_mv"] = -1e3 * bias

    # the sequences that the deck runs after the sweep
    if schedule.with_cm:
        common = (at("outp", amplified) + at("outn", amplified)) / 2
        applied = (at("inp", sampled) + at("inn", sampled)) / 2
        settings = schedule.cm_settings
        figures["cm_shift_pct"] = cm_shift_pct(common[settings], applied[settings])
    if schedule.with_memory:
        held, after_high, after_low = residue[schedule.memory_cycles]
        figures["memory_mv"] = 1e3 * max(abs(after_high - held), abs(after_low - held))
    if schedule.with_cal:
        figures["cal_input_mv"] = 1e3 * max(abs(at("xdut.xhalfp.a", sampled[c]) - at("xdut.xhalfn.a", sampled[c]))
                                            for c in schedule.cal_cycles)
    return figures


def printed_figure(log_text, name):
    """A figure that the deck printed as 'name = number'."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log_text, re.MULTILINE)
    if not match:
        raise MeasurementError(f"the deck did not print {name}")
    try:
        value = float(match.group(1))
    except ValueError as error:
        raise MeasurementError(f"{name} is not a number: {match.group(1)}") from error
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        try:
            with open(os.path.join(folder, "run.sp")) as handle:
                schedule = deck_schedule(handle.read())
            with open(os.path.join(folder, "run.log")) as handle:
                log_text = handle.read()
        except OSError as error:
            raise MeasurementError(f"cannot read the deck or its log: {error}") from error
        figures = measure(load_table(os.path.join(folder, "stage.txt")), schedule)
        vdsat = printed_figure(log_text, "cs_vdsat_v")
        figures["cs_margin_mv"] = 1e3 * (figures["cs_headroom_v"] - vdsat)
    except MeasurementError as error:
        print(f"stage_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
