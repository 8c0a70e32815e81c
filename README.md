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

Figures come from three sets of runs, each with the drawn stage extracted (the other blocks on their schematics, transistors with estimated wire loads). The stage rows at every corner and mode, noise at ss_hot, the model at the slow corners and the converter at every corner at 40 MS/s and at tt at 10 MS/s come from `signoff sim` runs of 2026-12-22 on the committed circuit, in which S1 and S2 sit on a boosted line and C is 275 fF; the stage bench drives stage 1 from the SHA as in the core and sweeps 32 levels. The stage under mismatch (`signoff sim` runs of 2026-12-22 on commit eff521b), and the SHA and noise at tt (`signoff sim` runs of 2026-12-21 on commit 862473e), come from the stage before the boosted line, with S1 and S2 as transmission gates and C = 250 fF. The converter under mismatch, the model at tt and the fast corners and the back end come from the sign-off run of 2026-12-21 on a clean clone of commit a8b4690 (91 minutes of CI wall time), before the SHA's follower was changed and while the stage bench drove a stage from a held level. The datasheet in `doc/` gives each row with its run. Nothing here is signed off: only a `signoff run` whose last line is `SIGNOFF PASS` is; the sign-off run of a8b4690 ended `SIGNOFF OPEN` for the core (every failure on the pending list) and `SIGNOFF PASS` for the drawn stage.

| Figure | Value | Limit | Source |
|---|---|---|---|
| Calibrated SNDR, 40 MS/s, -1 dBFS at 31/64 fs | 47.4 dB at tt (28.4 dB uncalibrated), 44.3 dB at ss_hot, 46.6 and 47.9 dB at the fast corners; 43.75 dB at ss_cold misses (44.7 dB before the boosted line); 45.7 and 46.8 dB under mismatch before the SHA change | at least 44 dB | converter bench, extracted stage |
| Calibrated SNDR, tt, 10 MS/s | 49.7 dB (32.2 dB uncalibrated) | at least 44 dB | converter bench, extracted stage |
| Power, tt | 2.12 mW at 40 MS/s; 0.597 mW at 10 MS/s | at most 2.4 mW and 0.8 mW | converter bench, extracted stage |
| Digital full scale, 40 MS/s | -0.07 dBFS at tt (codes 13 to 242), +0.18 dBFS at ss_hot | 0 to 255 for 0.6 V peak-to-peak, within 0.5 dB at tt | converter bench, extracted stage |
| Stage gain, 40 MS/s | 1.759 at tt, 1.720 (ss_hot) to 1.761 (ff_cold); 1.739 to 1.742 under mismatch at tt before the boosted line | 1.70 to 1.95 | stage bench, stage 1 behind the SHA, extracted |
| Stage gain, 10 MS/s | 1.784 (ff_hot) to 1.823 (ss_cold) | 1.70 to 1.95 | stage bench, stage 1 behind the SHA, extracted |
| Residue deviation, 40 MS/s | 0.089% (tt), 0.019% (ff_cold) and 0.046% (ff_hot); 0.474% at ss_cold and 0.446% at ss_hot miss, and 0.213% in one of eight mismatch samples at tt before the boosted line | at most 0.2% FS | stage bench, stage 1 behind the SHA, extracted |
| Residue deviation, 10 MS/s | 0.024% (ff_hot) to 0.090% (tt) | at most 0.2% FS | stage bench, stage 1 behind the SHA, extracted |
| Output common-mode shift | 15.2% (slow corners, 40 MS/s) to 18.9% (ff_cold, 10 MS/s) | at most 20% | stage bench, stage 1 behind the SHA, extracted |
| Boosted line of S1 and S2 | 46 to 65 mV above VDD across the booster's discharge NMOS and junctions forward-biased by 181 to 289 mV at some instant, worst at start-up; not met | at most VDD, none forward-biased | stage bench, extracted |
| Input-referred noise at 85 C | 0.154 LSB rms at ss_hot, 40 MS/s; 0.151 (10 MS/s) and 0.156 LSB rms (40 MS/s) at tt before the boosted line; up to 0.164 at the fast corners before the SHA change | at most 0.3 LSB rms | noise bench, estimate |
| SHA tracking, full-scale tone near Nyquist | 0.09 mV at tt, at most 0.40 mV (ss_hot, 40 MS/s) | at most 0.6 mV | SHA bench, schematic |
| SHA hold drift, ff_hot | 0.032 mV (40 MS/s), 0.168 mV (10 MS/s) | at most 0.25 mV | SHA bench, schematic |
| SHA switch stress and junctions | 58 to 190 mV above VDD and junctions forward-biased by 183 to 250 mV, worst in the first four cycles (37 to 66 mV and 54 to 96 mV after them); not met | at most VDD, none forward-biased | SHA bench, schematic |
| Calibrated SNDR, model, 40 MS/s, 4096 points | 47.2 dB at ss_cold and 45.2 dB at ss_hot; 47.0 dB at tt (SFDR 66.8 dB) before the SHA change | at least 44 dB at the slow corners | model bench |
| Model against transistors, stage gain | 2.52% (ss_cold) and 2.67% (ss_hot) at 40 MS/s miss; 0.32% to 0.76% at tt, the fast corners and 10 MS/s before the SHA change | at most 1% | model bench |
| Back end logic bench, reset test | 0 failures in 17 cases; 0 unknown outputs after reset | 0, 0 | Icarus, RTL around the model |
| Back end through the OpenROAD flow, 25 ns | 0 violations, setup slack +2.70 ns, hold slack +0.111 ns (slow and fast corners, 5% derate) | no violation, no negative slack | stock flow, routed |

The drawn stage is 195.4 um by 118.4 um (23,138 um2) and passes DRC and LVS. The note on crossed corners in `doc/` has each block's shortest bench at the crossings the specification's ranges allow (the schematic stage of the previous revision), and the drawn stage again at the eight crossings, last with S1 and S2 on the boosted line. The datasheet in `doc/` has the ports, the timing, the back end's registers, the results and the plots; the design review table and the design failure notes are in `doc/` too. The CI wall time is recorded in the design failure note on simulation time.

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
