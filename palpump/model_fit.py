"""Fits and figures of the model bench: stage residue, SHA transfer, node capacitances, spectra."""

import numpy as np

from palpump.calibration import STAGES, back_end_sum, calibrate
from palpump.residue import fit_residue
from palpump.spectrum import sfdr_db  # noqa: F401
from palpump.waveform import MeasurementError, column, crossings, probe, value_at

EARLY = 20e-12


# CLOCKED STAGE RUN

def stage_points(table, first, count):
    """Input, residue, decision and node levels of the sweep cycles first .. first + count - 1.

    Each sampling instant (P2E falling) is labelled by the schedule's cycle counter and pairs with the
    next end of amplify (P1E falling), where the residue and the decision are read. The cycle before
    the sweep is read too, so every sweep point has the residue that came before it.
    """
    time = column(table, "time")
    vdd = float(np.median(column(table, "vdd")))
    half = vdd / 2
    sample_edges = crossings(time, column(table, "p2e"), half, -1)
    amplify_edges = crossings(time, column(table, "p1e"), half, -1)
    labels = np.rint(value_at(time, column(table, "cycle"), sample_edges)).astype(int) if len(sample_edges) else []
    wanted = list(range(first - 1, first + count))
    sampled, amplified = {}, {}
    for edge, label in zip(sample_edges, labels):
        if label not in wanted:
            continue
        later = amplify_edges[amplify_edges > edge]
        if not len(later):
            continue
        if label in sampled:
            raise MeasurementError(f"cycle {label} has two sampling edges")
        sampled[label], amplified[label] = edge, later[0]
    missing = [c for c in wanted if c not in sampled]
    if missing:
        raise MeasurementError(f"cycles {missing} lack a sampling or amplify edge")
    sample_at = np.array([sampled[c] for c in wanted]) - EARLY
    amplify_at = np.array([amplified[c] for c in wanted]) - EARLY

    def at(name, instants):
        return value_at(time, probe(table, name), instants)

    vin = at("inp", sample_at) - at("inn", sample_at)
    residue = at("outp", amplify_at) - at("outn", amplify_at)
    decision = (at("dp", amplify_at) > half).astype(int) - (at("dn", amplify_at) > half).astype(int)
    node_ap, node_an = at("xdut.xhalfp.a", amplify_at[1:]), at("xdut.xhalfn.a", amplify_at[1:])
    nodes_a = np.concatenate([node_ap, node_an])
    nodes_x = np.concatenate([at("xdut.xhalfp.x", amplify_at[1:]), at("xdut.xhalfn.x", amplify_at[1:])])
    input_cm = (at("inp", sample_at[1:]) + at("inn", sample_at[1:])) / 2
    return {
        "vin": vin[1:],
        "residue": residue[1:],
        "decision": decision[1:],
        "previous": residue[:-1],
        "a_difference": node_ap - node_an,
        "a_mean": float(np.mean(nodes_a)),
        "a_low": float(np.min(nodes_a)),
        "a_high": float(np.max(nodes_a)),
        "x_mean": float(np.mean(nodes_x)),
        "input_cm": float(np.mean(input_cm)),
    }


def fit_stage(vin, residue, decision, previous):
    """Linear fit of the residue as the stage bench makes it, and the bow and memory beside it.

    A second fit takes the residue as g1 x + o1 - D w1 + b2 y^2 + b3 y^3 + m previous, with y the linear
    fit's residue. The bow is then given against y: b1 = g1 / g - 1 and b0 = o1 - (1 + b1) o, so a model
    that adds b0 + b1 y + b2 y^2 + b3 y^3 + m previous to its own straight residue keeps the linear fit's
    gain. Returns gain, offset, weight, deviation in % of full scale, the bow (b0 to b3), the memory
    coefficient and the rms left after the second fit.
    """
    gain, offset, weight, deviation = fit_residue(vin, residue, decision)
    vin, residue, decision, previous = (np.asarray(v, dtype=float) for v in (vin, residue, decision, previous))
    if len(previous) != len(vin) or not np.all(np.isfinite(previous)):
        raise MeasurementError("one finite previous residue a point is needed")
    if len(vin) < 8:
        raise MeasurementError("the bow needs at least eight points")
    linear = gain * vin + offset - decision * weight
    matrix = np.column_stack([vin, np.ones_like(vin), -decision, linear ** 2, linear ** 3, previous])
    solution, _, rank, _ = np.linalg.lstsq(matrix, residue, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasurementError("the residue points do not define the bow and memory")
    left = residue - matrix @ solution
    slope, constant, _, second, third, memory = solution
    first = slope / gain - 1
    bow = np.array([constant - (1 + first) * offset, first, second, third])
    return {
        "gain": float(gain),
        "offset": float(offset),
        "weight": float(weight),
        "deviation_pct": float(deviation),
        "bow": bow,
        "memory": float(memory),
        "left_rms": float(np.sqrt(np.mean(left ** 2))),
    }


def thresholds(vin, decision):
    """Comparator thresholds, each midway between the highest input below it and the lowest above.

    Returns (high, low). A threshold that no pair of inputs brackets cannot be placed.
    """
    vin, decision = np.asarray(vin, dtype=float), np.asarray(decision, dtype=int)
    if len(vin) != len(decision) or not len(vin):
        raise MeasurementError("inputs and decisions differ in length or are empty")
    found = []
    for below, above in ((decision <= 0, decision == 1), (decision == -1, decision >= 0)):
        if not np.any(below) or not np.any(above):
            raise MeasurementError("a comparator never changed its decision in the sweep")
        low_side, high_side = np.max(vin[below]), np.min(vin[above])
        if low_side > high_side:
            raise MeasurementError("a comparator's decisions overlap in input")
        found.append((low_side + high_side) / 2)
    return found[0], found[1]


# GAIN FROM THE CIRCUIT

def node_capacitances(z_aa, z_ax, z_xa, z_xx, frequency):
    """C, Cp and Cx from the impedances between node A and node X of one half in amplify.

    The capacitance matrix is the imaginary part of the inverted impedance matrix over omega. C1 joins A
    and X, C2 joins X (through S0) to B, which the DAC holds, and C2 is taken equal to C1.
    """
    impedance = np.array([[z_aa, z_ax], [z_xa, z_xx]], dtype=complex)
    if not np.all(np.isfinite(impedance)) or frequency <= 0:
        raise MeasurementError("an impedance or the frequency is missing")
    try:
        admittance = np.linalg.inv(impedance)
    except np.linalg.LinAlgError as error:
        raise MeasurementError("the impedance matrix is singular") from error
    capacitance = admittance.imag / (2 * np.pi * frequency)
    c = -capacitance[0, 1]
    if c <= 0:
        raise MeasurementError("A and X are not joined by a capacitor")
    cp = capacitance[0, 0] - c
    cx = capacitance[1, 1] - 2 * c
    return float(c), float(cp), float(cx)


def pump(c, cp, cx):
    """u = (1 + Cp/C)(2 + Cx/C)."""
    if c <= 0:
        raise MeasurementError("C must be positive")
    return (1 + cp / c) * (2 + cx / c)


def follower_gain(gate, output, low, high):
    """Slope of a straight line through the follower's DC transfer between low and high gate levels."""
    gate, output = np.asarray(gate, dtype=float), np.asarray(output, dtype=float)
    inside = (gate >= low) & (gate <= high)
    if np.count_nonzero(inside) < 3 or not np.all(np.isfinite(output[inside])):
        raise MeasurementError("the follower sweep holds too few points in the span")
    return float(np.polyfit(gate[inside], output[inside], 1)[0])


def stage_gain(c, cp, cx, a_sf, settled=1.0):
    """G = settled * A_sf * u / (u - 1)."""
    u = pump(c, cp, cx)
    if u <= 1:
        raise MeasurementError("u must exceed one")
    return settled * a_sf * u / (u - 1)


def gain_error_pct(model, transistor):
    """100 (model - transistor) / transistor."""
    if not np.isfinite(model) or not np.isfinite(transistor) or transistor == 0:
        raise MeasurementError("a gain is missing or zero")
    return 100 * (model - transistor) / transistor


# CLOCKED SHA RUN

def sha_points(table, first, count):
    """SHA input, stage 1's input and stage 1's decision for the SHA samples of cycles first .. first + count - 1.

    Each SHA sampling instant (P1E falling) is labelled by the schedule's cycle counter. Stage 1 takes that
    sample when P2E next falls and holds its decision at the end of the amplify phase after it (P1E
    falling). The sample before the sweep is read too, so every point has the one that came before it.
    Returns arrays of count points and the instants at which stage 1 samples them.
    """
    time = column(table, "time")
    half = float(np.median(column(table, "vdd"))) / 2
    samples = crossings(time, column(table, "p1e"), half, -1)
    holds = crossings(time, column(table, "p2e"), half, -1)
    labels = np.rint(value_at(time, column(table, "cycle"), samples)).astype(int) if len(samples) else []
    wanted = list(range(first - 1, first + count))
    found = {}
    for edge, label in zip(samples, labels):
        if label not in wanted:
            continue
        hold = holds[holds > edge]
        if not len(hold):
            continue
        decide = samples[samples > hold[0]]
        if not len(decide):
            continue
        if label in found:
            raise MeasurementError(f"cycle {label} has two SHA sampling edges")
        found[label] = (edge, hold[0], decide[0])
    missing = [c for c in wanted if c not in found]
    if missing:
        raise MeasurementError(f"SHA samples {missing} lack a sampling, hold or decision edge")
    sample_at, hold_at, decide_at = (np.array([found[c][k] for c in wanted]) - EARLY for k in range(3))

    def at(name, instants):
        return value_at(time, column(table, name), instants)

    vin = at("inp", sample_at) - at("inn", sample_at)
    # stage 1's inputs are crossed, so its positive input is the SHA's negative output
    held = at("shan", hold_at) - at("shap", hold_at)
    decision = (at("dp1", decide_at) > half).astype(int) - (at("dn1", decide_at) > half).astype(int)
    return {
        "vin": vin[1:], "held": held[1:], "decision": decision[1:],
        "previous_vin": vin[:-1], "previous_decision": decision[:-1], "hold_at": hold_at[1:] + EARLY,
    }


def fit_sha(vin, held, previous_vin, previous_decision):
    """Stage 1's input as g x + o + a2 x^2 + a3 x^3 + m x_prev + k D_prev, x the SHA's input.

    m and k are stage 1's memory of the SHA sample and of the decision before, both left by an input
    that has not settled when stage 1 samples. The error of each part is given as its rms over the
    points, the bow's after its best straight line is taken out. Returns the terms, those sizes and
    the rms and largest error left.
    """
    vin, held, previous_vin, previous_decision = (
        np.asarray(v, dtype=float) for v in (vin, held, previous_vin, previous_decision))
    if not (len(vin) == len(held) == len(previous_vin) == len(previous_decision)):
        raise MeasurementError("the SHA fit needs matching points")
    if len(vin) < 10:
        raise MeasurementError("the SHA fit needs at least ten points")
    if not np.all(np.isfinite(vin + held + previous_vin + previous_decision)):
        raise MeasurementError("an SHA point is missing")
    # A memory term whose regressor does not vary (stage 1's previous decision is the same for every
    # point when the SHA settles, as at 10 MS/s) is left out at zero rather than failing the fit.
    columns = [vin, np.ones_like(vin), vin ** 2, vin ** 3]
    memory_terms = [values for values in (previous_vin, previous_decision) if np.ptp(values) > 0]
    matrix = np.column_stack(columns + memory_terms)
    solution, _, rank, _ = np.linalg.lstsq(matrix, held, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasurementError("the SHA points do not separate the bow from the memory")
    gain, offset, second, third = solution[:4]
    fitted = list(solution[4:])
    memory = fitted.pop(0) if np.ptp(previous_vin) > 0 else 0.0
    kick = fitted.pop(0) if np.ptp(previous_decision) > 0 else 0.0
    if gain <= 0:
        raise MeasurementError("the SHA's gain is not positive")
    left = held - matrix @ solution

    def spread(values):
        return float(np.sqrt(np.mean((values - np.mean(values)) ** 2)))

    bow = second * vin ** 2 + third * vin ** 3
    line = np.polyval(np.polyfit(vin, bow, 1), vin)
    return {
        "gain": float(gain), "offset": float(offset), "a2": float(second), "a3": float(third),
        "memory": float(memory), "kick": float(kick),
        "memory_rms": spread(memory * previous_vin), "kick_rms": spread(kick * previous_decision),
        "bow_rms": float(np.sqrt(np.mean((bow - line) ** 2))),
        "left_rms": float(np.sqrt(np.mean(left ** 2))), "left_max": float(np.max(np.abs(left))),
    }


def settling_error(time, values, instants, span=4e-9):
    """Distance of a settling waveform from its final value at each instant.

    An exponential a + b exp(-t / tau) is fitted over the span before each instant, tau searched from
    0.1 to 20 ns, and the value at the instant less a is returned.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    errors = []
    for instant in np.atleast_1d(instants):
        grid = np.linspace(instant - span, instant, 41)
        wave = value_at(time, values, grid)

        def fitted(tau):
            matrix = np.column_stack([np.ones_like(grid), np.exp(-(grid - instant) / tau)])
            solution = np.linalg.lstsq(matrix, wave, rcond=None)[0]
            return float(np.sum((wave - matrix @ solution) ** 2)), solution[0]

        # a coarse search, then a fine one around its best
        taus = np.geomspace(0.1e-9, 20e-9, 60)
        best = taus[int(np.argmin([fitted(tau)[0] for tau in taus]))]
        taus = best * np.geomspace(0.9, 1.1, 41)
        best = taus[int(np.argmin([fitted(tau)[0] for tau in taus]))]
        errors.append(wave[-1] - fitted(best)[1])
    return np.array(errors)


# CALIBRATION AND SCHEDULES

calibrate_averaged = calibrate  # the same rule, with B(d) averaged over the conversions at d


def forced_sample(stage, cycle):
    """The SHA sample whose slot stage fills when it is forced in cycle (its CAL window's cycle)."""
    if stage % 2:
        return cycle - 1 - (stage - 1) // 2
    return cycle - stage // 2


def schedule(starts, per_setting, cycles):
    """Rows (cycle, odd mask, odd code, even mask, even code) for the model testbench.

    Stage s, starting at starts[s], is forced to -1, 0 and +1 for per_setting cycles each.
    """
    rows = [[cycle, 0, 0, 0, 0] for cycle in range(cycles)]
    for stage, start in starts.items():
        for offset in range(3 * per_setting):
            cycle = start + offset
            if not 0 <= cycle < cycles:
                raise MeasurementError(f"stage {stage}'s window leaves the run")
            column_mask, column_code = (1, 2) if stage % 2 else (3, 4)
            if rows[cycle][column_mask] and rows[cycle][column_code] != offset // per_setting - 1:
                raise MeasurementError(f"two stages of one parity share cycle {cycle}")
            rows[cycle][column_mask] |= 1 << (stage - 1)
            rows[cycle][column_code] = offset // per_setting - 1
    return rows


def settled_fraction(conductance, load, period, overhead=2.1e-9):
    """Share of a step that the follower settles by the sampling instant, 1 - exp(-t / tau).

    tau is the output's load over its conductance, and t the half period less the non-overlap, the
    early phase, the reset pulse and the decision (overhead).
    """
    if conductance <= 0 or load <= 0 or period <= 0:
        raise MeasurementError("the follower's conductance, load and the period must be positive")
    available = period / 2 - overhead
    if available <= 0:
        raise MeasurementError("no time is left to settle")
    return float(1 - np.exp(-available * conductance / load))
