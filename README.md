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

Every analog block is a transistor-level SPICE subcircuit on sg13_lv MOS, cap_cmim and rppd. The calibration and the weighting are done by the converter bench's post script for now. The back end RTL, the real-number model and the stage layout are not built yet (see `signoff/pending`).

## Results

All figures come from the schematic (transistors with estimated wire loads, no layout yet), from runs of `signoff sim` on 2026-12-19 on the committed netlists. Nothing here is signed off: only a `signoff run` whose last line is `SIGNOFF PASS` is.

| Figure | Value | Limit | Source |
|---|---|---|---|
| Calibrated SNDR, tt, 40 MS/s, -1 dBFS at 31/64 fs | 46.5 dB (30.1 dB uncalibrated) | at least 44 dB | converter bench, whole core, schematic, development run of 2026-12-19 |
| Calibrated SNDR, tt, 10 MS/s | 46.7 dB (33.7 dB uncalibrated) | at least 44 dB | converter bench, same run set |
| Power, tt, 40 MS/s | 0.85 mW | at most 2.4 mW | converter bench (VDD times its mean current, plus IREF times VDD) |
| Power, tt, 10 MS/s | 0.24 mW | at most 0.8 mW | converter bench |
| Stage gain, 40 MS/s | 1.688 (ss_cold) to 1.769 (ff_hot), not met at ss_cold and ss_hot | 1.70 to 1.95 | stage bench, schematic, `signoff sim` of 2026-12-19 |
| Stage gain, 10 MS/s | 1.782 (ss_cold) to 1.815 | 1.70 to 1.95 | stage bench, same run (ss_cold: a separate run of the same deck, the `signoff sim` run timed out there on a loaded machine) |
| Stage gain, tt, 8 mismatch samples a mode | 1.737 to 1.821 | 1.70 to 1.95 | stage bench, same run |
| Residue deviation, 40 MS/s | 0.109% (ff_hot) to 0.691% (ss_hot), not met at tt and the slow corners | at most 0.2% FS | stage bench, same run |
| Residue deviation, 10 MS/s | 0.014% (ff_hot) to 0.617% (ss_cold), not met at the slow corners | at most 0.2% FS | stage bench, same run (ss_cold as above) |
| Output common-mode shift | 12.7% to 15.8%, both modes, every corner | at most 20% | stage bench, same run (ss_cold at 10 MS/s as above) |
| Input-referred noise at 85 C | 0.167 to 0.180 LSB rms, both modes, every corner | at most 0.3 LSB rms | noise bench, estimate from .noise plus kT/C, schematic, same day |

The converter at the other corners, 40 MS/s, from the CI run of 2026-12-19 (schematic): 48.2 dB at ff_cold, 45.8 dB at ff_hot, 41.6 dB at ss_hot and 39.9 dB at ss_cold, so the row at every corner is not met at the slow corners; power there is 0.74 to 0.99 mW. Under mismatch at tt, sample 2 gives 47.5 dB and sample 1 stopped with "timestep too small" and gave no figure, so that row is open. Stage memory, headroom and the parasitics are in the design review table.

The datasheet (`doc/datasheet.rst`) has the ports, the timing table and the plots. The design review table and the design failure notes are in `doc/`.

## Setting up and running

The project needs the `signoff` command, the project's sign-off tool, which is installed on the machine. Only a `signoff run` whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`. It also needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy, and pytest for the tests.

Convert a -1 dBFS tone with the whole core at the typical corner and print its figures (about an hour on one core; `MODE=0` for 10 MS/s, `CORNER=` for another corner):

    make convert

Run the tests as CI does (pytest, then the whole sign-off run, well over an hour on eight cores):

    make test

`make stage` and `make noise` run one bench at the typical corner. `make corners` converts in both modes at every corner, which CI does not.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: `stage`, `comparator`, `dlatch`, `sha`, `flash2`, `bias`, `clockgen`, and the top `palpump_core` |
| `benches/` | ngspice decks and their post scripts (`stage`, `converter`, `noise`), and characterisation decks of single blocks (`char_*`) |
| `palpump/` | measurement code: residue fit, calibration and codes, SNDR, noise integration |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failure notes, plot generator |
| `tests/` | pytest tests of the measurement code and of the benches' schedules |
