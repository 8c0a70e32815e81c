#!/usr/bin/env python3
"""Input-referred noise estimate from .noise on the schematic, with the switches held in each sampling state.

ngspice has no periodic noise analysis, so each sampling event is set up as a static circuit with the
phase lines tied to the rails, and the noise of the sampled quantity is integrated over frequency. That
integral holds the switches' kT/C and the followers' noise on the capacitors that sample them.
"""

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from palpump.noise import (  # noqa: E402
    count_devices,
    device_contributions,
    integrate_density,
    read_ascii_raw,
    refer_to_input,
)
from palpump.waveform import MeasurementError  # noqa: E402

LSB = 0.6 / 256
STAGE_GAIN = 1.70
STAGES = 9
# From 1 MHz: the plates are reset every cycle, so slower noise is not sampled as noise, and below that
# the bench's noiseless DC paths on floating nodes would turn leakage shot noise into a false total.
SWEEP = "dec 20 1meg 100g"

COMMON = """
vdd vdd 0 {vdd}
vvrp vrp 0 0.30
vvcmd vcmd 0 0.15
vvrn vrn 0 0
vvcmx vcmx 0 0.80
vvsh vsh 0 0.70 ac 1
iref vdd iref 10u
vmode mode 0 {mode*vdd}
xbias iref mode vbp vbc vdd 0 bias
von on 0 {vdd}
voff off 0 0
"""

# A stage's sampled input is (A - X) + (Y - B) of one half less the same of the other, halved.
SENSE = """bsense{tag} sense{tag} 0 v = {{ ( v({s}.xhalfp{j}a) - v({s}.xhalfp{j}x) + v({s}.xhalfp{j}y) - v({s}.xhalfp{j}b)
+ - v({s}.xhalfn{j}a) + v({s}.xhalfn{j}x) - v({s}.xhalfn{j}y) + v({s}.xhalfn{j}b) ) / 2 }}
"""

CONTROL = """.control
set num_threads=1
op
noise v({output}) {source} {sweep} 1
set filetype=ascii
setplot noise1
write noise.raw"""

# stage sampling: ps pse on, reset off, amplify off
SAMPLING = "on off on off off on off on"
# stage amplifying with CAL high and no forced code, so B sits at VCMD whatever the comparators hold
AMPLIFYING = "off on off on off on on off"

DECKS = {
    "sha_sampling": """sha sampling noise
{common}
vinp inp 0 0.6 ac 1
vinn inn 0 0.6
xsha inp inn shap shan on off on off off on vcmd vsh vbp vdd 0 sha
cloadp shap 0 0.5p
cloadn shan 0 0.5p
bsense sense 0 v = {{ v(xsha.xpos.plate) - v(xsha.xpos.gate) - v(xsha.xneg.plate) + v(xsha.xneg.gate) }}
{control}
.endc
.end
""",
    "sha_hold": """sha hold into stage 1 sampling
{common}
vinp inp 0 0.6
vinn inn 0 0.6
xsha inp inn shap shan off on off on on off vcmd vsh vbp vdd 0 sha
* floating gates in hold get a noiseless DC path
rgatep xsha.xpos.gate gatebias 1e9 noisy=0
rgaten xsha.xneg.gate gatebias 1e9 noisy=0
vgate gatebias 0 0.25
xstage1 shan shap o1p o1n dp1 dn1 {sampling} off off off vrp vcmd vrn vcmx vbp vbc vdd 0 stage
{sense}
{control}
* VSH moves both plates alike, so one output gives the gain of one half
ac dec 1 1meg 1meg
print abs(v(shap))
.endc
.end
""",
    "stage_amplify": """stage amplify into next stage sampling
{common}
vinp inp 0 0.69
vinn inn 0 0.69
xstage1 inp inn o1p o1n dp1 dn1 {amplifying} on off off vrp vcmd vrn vcmx vbp vbc vdd 0 stage
* floating A, X and Y in amplify get a noiseless DC path
ra1p xstage1.xhalfp{j}a abias 1e9 noisy=0
ra1n xstage1.xhalfn{j}a abias 1e9 noisy=0
rx1p xstage1.xhalfp{j}x xbias 1e9 noisy=0
rx1n xstage1.xhalfn{j}x xbias 1e9 noisy=0
vabias abias 0 0.22
vxbias xbias 0 0.26
xstage2 o1p o1n o2p o2n dp2 dn2 {sampling} off off off vrp vcmd vrn vcmx vbp vbc vdd 0 stage
{sense}
{control}
.endc
.end
""",
}


NOISE_PORTS = {"sha_sampling": ("sense", "vinp"), "sha_hold": ("sense1", "vvsh"), "stage_amplify": ("sense2", "vvsh")}


def joiner(netlist_text):
    """How a stage's inner nets are named: xhalfp.a in the schematic, xhalfp_a in an extracted netlist."""
    return "_" if re.search(r"\bxhalfp_a\b", netlist_text) else "."


def build(name, header, netlist, join="."):
    output, source = NOISE_PORTS[name]
    text = DECKS[name].format(
        common=COMMON, sampling=SAMPLING, amplifying=AMPLIFYING, j=join,
        control=CONTROL.format(output=output, source=source, sweep=SWEEP),
        sense=SENSE.format(tag="1" if name == "sha_hold" else "2", j=join,
                           s="xstage1" if name == "sha_hold" else "xstage2"))
    title, rest = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def run(folder, name, header, netlist, join="."):
    deck = os.path.join(folder, f"noise_{name}.sp")
    with open(deck, "w") as handle:
        handle.write(build(name, header, netlist, join))
    result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"noise_{name}.log"), "w") as handle:
        handle.write(log)
    failed = [line for line in log.splitlines() if line.lower().startswith("error") or "aborted" in line]
    if result.returncode != 0 or failed:
        raise MeasurementError(f"ngspice failed on {name}, see noise_{name}.log")
    plots = read_ascii_raw(os.path.join(folder, "noise.raw"))
    os.replace(os.path.join(folder, "noise.raw"), os.path.join(folder, f"noise_{name}.raw"))
    plot = next((p for p in plots.values() if "onoise_spectrum" in p), None)
    if plot is None:
        raise MeasurementError(f"{name} wrote no noise spectrum")
    total = integrate_density(plot["frequency"], plot["onoise_spectrum"])
    gain = None
    for line in log.splitlines():
        if line.strip().startswith("abs(v(shap))"):
            gain = float(line.split("=")[1].split()[0])
    return total, device_contributions(plot), gain


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    try:
        if not header or not netlist:
            raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the header and the netlist")
        with open(netlist) as handle:
            netlist_text = handle.read()
        join = joiner(netlist_text)
        sampling, sampling_devices, _ = run(folder, "sha_sampling", header, netlist, join)
        hold, hold_devices, sha_gain = run(folder, "sha_hold", header, netlist, join)
        stage, stage_devices, _ = run(folder, "stage_amplify", header, netlist, join)
        if not sha_gain or sha_gain <= 0:
            raise MeasurementError("the SHA's gain was not measured")

        # every MOS of the circuit must appear in the noise output
        expected = {
            "sha_sampling": count_devices(netlist_text, "sha") + count_devices(netlist_text, "bias"),
            "sha_hold": count_devices(netlist_text, "sha") + count_devices(netlist_text, "stage")
            + count_devices(netlist_text, "bias"),
            "stage_amplify": 2 * count_devices(netlist_text, "stage") + count_devices(netlist_text, "bias"),
        }
        seen = {"sha_sampling": sampling_devices, "sha_hold": hold_devices, "stage_amplify": stage_devices}
        missing = sum(expected[k] - len(seen[k]) for k in expected)

        stage_gains = [sha_gain * STAGE_GAIN ** k for k in range(1, STAGES)]
        stages_referred = refer_to_input([stage] * len(stage_gains), stage_gains)
        total = refer_to_input([sampling, hold, stages_referred ** 2], [1.0, sha_gain, 1.0]) ** 2
    except (MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    loudest = sorted(stage_devices.items(), key=lambda item: -item[1])[:3]
    netlist_kind = "the extracted stage and the schematic SHA" if join == "_" else "the schematic"
    print(f"note: input-referred noise is an estimate from .noise plus the sampled kT/C on {netlist_kind}, "
          f"with stage gains taken as {STAGE_GAIN} and the SHA gain from an AC run")
    for device, power in loudest:
        print(f"note: stage_amplify loudest {device} {1e3 * np.sqrt(power):.4f} mV rms")
    print(f"sha_sampling_mv = {1e3 * np.sqrt(sampling):.5g}")
    print(f"sha_follower_mv = {1e3 * np.sqrt(hold) / sha_gain:.5g}")
    print(f"stages_mv = {1e3 * stages_referred:.5g}")
    print(f"sha_gain = {sha_gain:.5g}")
    print(f"noise_devices_missing = {missing}")
    print(f"input_mv = {1e3 * np.sqrt(total):.5g}")
    print(f"input_lsb = {np.sqrt(total) / LSB:.5g}")
    if missing:
        print(f"noise: {missing} MOS devices are absent from the noise output", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
