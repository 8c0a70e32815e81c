"""A noiseless behavioural pipeline that feeds the measurement tests with known answers."""

import numpy as np

VREF = 0.30
FLASH_STEP = 0.15
THRESHOLD = 0.075


def decide(voltage):
    return int(voltage > THRESHOLD) - int(voltage < -THRESHOLD)


def convert(voltage, gains, forced_stage=None, forced_setting=0):
    """Decisions of nine stages and the flash's thermometer bits for one input voltage.

    Stage residue = G * v - D * G * Vref / u with u = 2.15, so the DAC step scales with the gain as in the
    charge pump. A forced stage sees a shorted input and the forced code.
    """
    decisions = []
    for index, gain in enumerate(gains, start=1):
        if forced_stage == index:
            voltage, decision = 0.0, forced_setting
        elif forced_stage is not None and index < forced_stage:
            decisions.append(0)
            continue
        else:
            decision = decide(voltage)
        decisions.append(decision)
        voltage = gain * voltage - decision * gain * VREF / 2.15
    bits = [int(voltage > level) for level in (-FLASH_STEP, 0.0, FLASH_STEP)]
    return decisions, bits


def calibration_readings(gains):
    readings = {}
    for stage in range(1, 10):
        readings[stage] = {}
        for setting in (-1, 0, 1):
            decisions, bits = convert(0.0, gains, forced_stage=stage, forced_setting=setting)
            readings[stage][setting] = (np.array(decisions), sum(bits) - 1.5)
    return readings


def tone(amplitude_dbfs, length=64, tone_bin=31):
    peak = 0.3 * 10 ** (amplitude_dbfs / 20)
    return peak * np.sin(2 * np.pi * tone_bin * np.arange(length) / length + 0.3)
