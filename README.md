# palpump

palpump is an 8-bit, 40 MS/s pipelined ADC core for the I/Q baseband of a low-power receiver, on IHP SG13G2 with its 1.2 V devices. A low-power mode runs it at 10 MS/s. Its stages have no op-amp. Each 1.5-bit stage gets a gain just under two from a differential capacitive charge pump and drives the next stage through a PMOS source follower whose n-well is tied to its source. A front-end sample-and-hold, nine identical stages and a 2-bit flash give 21 raw decisions, which the back end weights digitally after a foreground calibration.

```
 VINP/VINN -> SHA -> STAGE1 -> STAGE2 -> ... -> STAGE9 -> FLASH2
                        | DP1,DN1   | DP2,DN2        | DP9,DN9   | T[2:0]
 CLK -> CLOCKGEN -> sample, early-sample, reset and amplify phases, to every block
 IREF, MODE -> BIAS -> VBP (followers), VBC (comparators)
 raw decisions -> back end: align, calibrate, weight, saturate -> CODE[7:0]
 back end -> CAL[9:1], FDP, FDN -> stages (input short and forced DAC code)
```

Every analog block is a transistor-level SPICE subcircuit on sg13_lv MOS, cap_cmim and rppd. The stage is drawn by a klayout.db script (`layout/stage.py`), and every stage row, the noise estimate, the model's stage runs and the whole converter simulate its extraction. The back end (`rtl/`) is synthesisable SystemVerilog that aligns the decisions, runs the foreground calibration, keeps a weight bank for each mode and codes the output; it is taken through the kit's stock OpenROAD flow by `flow/run.py`. A real-number model of the pipeline in SystemVerilog (`model/`) takes its stage and SHA parameters from clocked transistor runs at each corner and converts long records with the back end's own calibration.

## Results

Figures come from the schematic (transistors with estimated wire loads) unless a row says extracted. The stage and SHA figures are from `signoff sim` runs of 2026-12-20 on the committed netlists, the noise figures from the sign-off run of 2026-12-20 (a clean clone on eight cores, shared with other runs; 105 minutes), and the converter figures from `signoff sim` runs of the final converter deck the same day. The sign-off run's converter deck had a longer step limit at 10 MS/s, which stopped two of its eight runs with "timestep too small" (design failure note on the converter timestep). Nothing here is signed off: only a `signoff run` whose last line is `SIGNOFF PASS` is.

| Figure | Value | Limit | Source |
|---|---|---|---|
| Calibrated SNDR, 40 MS/s, -1 dBFS at 31/64 fs | 47.9 dB at tt (30.1 dB uncalibrated), 45.4 dB at ss_hot (28.9), 48.3 dB at ss_cold (29.3), 48.3 dB at ff_cold (31.1), 48.1 dB at ff_hot (30.4) | at least 44 dB | converter bench, whole core, schematic |
| Calibrated SNDR, tt, 10 MS/s | not measured on the final deck: its run was still going when these figures were written | at least 44 dB | converter bench |
| Calibrated SNDR, tt, 40 MS/s, 2 mismatch samples | 47.6 dB and 47.3 dB | at least 44 dB | converter bench, schematic |
| Power, tt, 40 MS/s | 1.23 mW | at most 2.4 mW | converter bench (VDD times its mean current, plus IREF times VDD) |
| Power, tt, 10 MS/s | not measured on the final deck, as above | at most 0.8 mW | converter bench |
| Digital full scale, 40 MS/s | -0.08 dBFS (ff_hot) to +0.37 dBFS (ss_hot), +0.07 dBFS at tt; a -1 dBFS tone spans codes 15 to 241 at tt | 0 to 255 for 0.6 V peak-to-peak, within 0.5 dB at tt | converter bench |
| Stage gain, 40 MS/s | 1.713 (ss_cold) to 1.764 (ff_hot) | 1.70 to 1.95 | stage bench, schematic |
| Stage gain, 10 MS/s | 1.794 to 1.801 | 1.70 to 1.95 | stage bench, schematic |
| Stage gain, drawn stage, 40 MS/s | 1.775 (ss_cold) to 1.834 (tt) | 1.70 to 1.95 | stage bench, extracted, `signoff run signoff/stage.toml` of 2026-12-20 |
| Residue deviation, 40 MS/s | 0.049% (ff_hot) to 0.322% (ss_cold); 0.221% at ss_hot and 0.322% at ss_cold miss | at most 0.2% FS | stage bench, schematic |
| Residue deviation, 10 MS/s | 0.019% (ff_hot) to 0.364% (ss_hot); ss_hot misses | at most 0.2% FS | stage bench, schematic |
| Output common-mode shift | 12.8% to 15.4%, both modes, every corner | at most 20% | stage bench, schematic |
| Stage under mismatch, tt, 8 samples a mode | gain 1.736 to 1.808, residue deviation 0.058% to 0.163%, common-mode shift 13.7% to 14.3% | rows above | stage bench, schematic, sign-off run of 2026-12-20 |
| SHA tracking, full-scale tone near Nyquist | at most 0.50 mV (ss_hot, 40 MS/s) | at most 0.6 mV | SHA bench, schematic |
| SHA hold drift, ff_hot | 0.072 mV (40 MS/s), 0.187 mV (10 MS/s) | at most 0.25 mV | SHA bench, schematic |
| SHA switch stress | 56 to 97 mV above VDD, every corner; not met | at most VDD | SHA bench, schematic |
| SHA junctions | forward-biased by 71 to 259 mV; not met | none forward-biased | SHA bench, schematic |
| Input-referred noise at 85 C | 0.152 to 0.166 LSB rms, both modes, every corner | at most 0.3 LSB rms | noise bench, estimate from .noise plus kT/C, schematic, sign-off run of 2026-12-20 |

The drawn stage is 184.5 um by 99.3 um (18,321 um2). It passes DRC and LVS, but its extracted run shows a residue offset and memory that the schematic does not, so the core's rows still run the schematic (design failure note on the extracted stage). The note on crossed corners in `doc/` has each block's shortest bench at the crossings the specification's ranges allow; there the stage misses its gain and residue rows at ss with bcs passives. The datasheet in `doc/` has the ports, the timing table, the results and the plots; the design review table and the design failure notes are in `doc/` too.

## Setting up and running

The project needs the `signoff` command, the project's sign-off tool, which is installed on the machine. Only a `signoff run` whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`. It also needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout, Magic and netgen for the drawn stage, Icarus Verilog for the model and the back end's benches, Yosys (with read_slang built in), OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` for the back end's flow, Python 3 with NumPy, and pytest for the tests; `doc/plots.py` also needs Matplotlib.

Convert a -1 dBFS tone with the whole core at the typical corner and print its figures (about half an hour on one core; `MODE=0` for 10 MS/s, `CORNER=` for another corner):

    make convert

Run the tests as CI does (pytest, the stage layout, then the whole sign-off run of both configurations; the design failure note on simulation time has each bench's CPU minutes and the wall time):

    make test

`make stage`, `make sha` and `make noise` run one bench at the typical corner, and `make layout` draws the stage into `build/` with its extracted netlist. `make corners` converts in both modes at every corner and `make crossings` runs each block's shortest bench at the crossed corners; CI runs neither.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: `stage`, `follower`, `comparator`, `dlatch`, `sha`, `flash2`, `bias`, `clockgen`, and the top `palpump_core` |
| `layout/` | the klayout.db script that draws the stage, and the step that merges the fingers of its extracted devices |
| `rtl/` | the back end in SystemVerilog, one module a file, top `palpump_backend` |
| `model/` | the real-number model of the SHA, the stages and the flash, top `palpump_model` |
| `flow/` | the back end's script and settings for the stock OpenROAD flow |
| `benches/` | ngspice decks and their post scripts (`stage`, `sha`, `converter`, `noise`), the model bench and its decks (`model`), the back end's logic bench and reset test, characterisation decks of single blocks (`char_*`), and the crossed-corner configuration |
| `palpump/` | measurement code: residue fit, calibration and codes, SNDR, noise integration, model fits |
| `signoff/` | the sign-off configurations (the core, and the drawn stage), the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failure notes, plot generator |
| `tests/` | pytest tests of the measurement code, the back end and the flow's parsers, the recorded calibration case, and the planted faults |
