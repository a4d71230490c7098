# Andelay

Andelay sizes low-jitter ring oscillators on the SKY130 1.8 V devices (nfet_01v8 and pfet_01v8).
The tool characterises the devices at every corner, fits a square-law hand model, checks it
against ngspice and then sizes the ring. The first product is `ring4`, a four-stage differential
ring for 100 MHz built from `delay_cell` stages with symmetric loads. Today the repository holds
the delay cell (schematic, Magic layout, stage and noise testbenches), the device characterisation
with its fit tables, the gate that checks the hand model against ngspice, the sizing equations with
the netlists they write, the ring's verification and jitter benches on the schematic, and the Tcl
tool that runs them. The rest of the plan is listed as open
items in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make size` | the main job's first half: evaluates the committed sizes of `ring4` from the committed fits, prints the corner table and writes the sizes, predictions, netlists and generated benches into `build/size` (`doc/ring4.md`); passes when every miss of a sizing limit is a row of `signoff/pending` |
| `make search` | the sizing search that chose the committed sizes; fails when it chooses others (outside CI, about 25 minutes of one Tcl process) |
| `make signoff` | the main job: evaluates the sized ring, draws the delay cell from the sizes, writes its GDS, rebuilds the fit tables and signs them off with `signoff run signoff/delay_cell.toml` |
| `make test` | the fit tables, the model gate, the sizing, the ring's benches (with `make jitter-ci`), the tcltest suite, every `signoff run` of the project, the open items and each stage's wall time, closing with a line `N passed, N failed` |


## Sign-off

The project needs the `signoff` command on the PATH. It runs DRC, LVS and extraction, simulates
every testbench on the extracted netlist at every corner of the locked specification, and ends
with a verdict line. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that every failure is on the list of open items in `signoff/pending`, each with its reason.

## Other tools

ngspice 45, Magic, Netgen and KLayout with the sky130A PDK under `$PDK_ROOT` (default
`/opt/pdk`), and Tcl 8.6 with tcllib. `.ci/run` installs Tcl, tcllib, make and patch from Debian and
checks that the rest is present.

| command | what it does |
|---|---|
| `bin/andelay stage-gain -corner tt_27c` | the delay cell's gain at the balanced point, worked out from the `.op` conductances |
| `bin/andelay bench DECK -figures A,B -corner C -set NAME=VALUE` | one testbench on the delay cell schematic at one corner |
| `bin/andelay trials LIST` | every row of a trial list (bench, corner, settings, figures), run side by side |
| `bin/andelay characterise` | sweeps nfet_01v8 and pfet_01v8 at the eleven corners and fits the hand model into tables (`doc/characterisation.md`) |
| `make fits` | the same into `build/fits`, which sign-off compares with the committed `data/fits` |
| `bin/andelay check-model -listed signoff/pending` | the hand model of the committed fits against ngspice on a grid and at the delay cell's own points, every corner (`doc/model_check.md`); exit 1 when every miss is listed, 3 when one is not, 2 when a run can't be read |
| `make check-model` | the same into `build/gate/verdicts.csv`; passes when every miss is a row of `signoff/pending` |
| `bin/andelay size -out .` | sizes the ring and writes `data/size`, `netlist/` and the generated benches in place |
| `make point` | `netlist/ring4.spice` in ngspice at tt 27 °C at the predicted control current for 100 MHz, against the prediction |
| `make verify` | the same ring at the ten corners: both ends of the control range, the search for 100 MHz, core current and tail margin, against the predictions and the specification's rows; passes when every miss is listed |
| `bin/andelay size -design FILE -out DIR -listed signoff/pending` | evaluates one sizes table instead of the search's choice and writes its predictions and netlists under DIR; exit 1 when it misses a sizing limit and every miss is listed (or no list is given), 3 when one is not listed, 2 when the table is refused or can't be evaluated |
| `make verify-designs` | the two further designs of `tests/cases/designs` sized from their tables and run at three corners against their own predictions, where the delay equation was not tuned (`doc/ring4.md`); passes when every miss is listed (outside CI, about seven minutes on two cores) |
| `make verify-pushing` | the same with pushing by the specification (outside CI, about 250 s of ngspice per corner) |
| `bin/andelay noise-check -corner C -netlist N` | the static noise bench: each working device's transient noise source against its own `id` term in `.noise`, and a fixed-seed transient's band power against `.noise` (`doc/noise.md`); signoff runs it on the extracted cell as the bench `noise` |
| `bin/andelay jitter -corners C` | the jitter bench: the control current searched for 100 MHz, then 300 periods with a `trrandom` source on every working device, the FFT's peak, the floor with every source at zero, the unloaded ring and, with `-parts`, `-bias-parts`, `-pooled`, `-halving`, `-following` and `-share`, the stage, tail and bias cell parts alone, the bias cell's `vbn` and `vbp` paths alone, seeds 1 to 4 pooled, TS halved over those seeds, the pair halves' sources following their own noise and the nfet and pfet sources alone (`doc/jitter.md`); its last line is the verdict; exit 1 when every miss is listed, 3 when one is not, 2 when the bench fails |
| `make jitter` | the same on the schematic ring at the ten corners and tt 27 °C, with seeds 1 to 4 at tt 27 °C and at the corner of largest sigma, the bias cell's two paths and the pair halves following their noise at tt 27 °C (outside CI, about 176 core-minutes, `andelay:jitter_corners`) |
| `make jitter-ci` | tt 27 °C with its parts and TS halved over seeds 1 to 4, and the two corners of largest predicted jitter, as CI runs it |
| `make jitter-lever` | the vbp filter alone on the sizes before the resize (`tests/cases/designs/filter_only.csv`) at tt 27 °C with its parts and the bias cell's two paths (outside CI, about 19 core-minutes, `doc/ring4.md`) |
| `make jitter-share` | the nfet and the pfet sources alone and all of them over seeds 1 to 4 at tt 27 °C (outside CI, about 11 core-minutes) |
| `make jitter-floor` | the floor at sf 0 °C at three largest steps and a smaller reltol, on cubic and on linear crossings (outside CI, about 4 core-minutes) |
| `make bias` | the bias loop's step response at eleven corners against the equations, the ring's power-up from zero over 1 us at ten corners and 1.62 and 1.98 V, and its power-up over 20 us at sf 0 °C (`doc/bias_cell.md`); passes when every miss is listed |
| `make starts` | the ring's start at the ten corners, at 1.62, 1.71, 1.8 and 1.98 V, at both ends of the control range and the current for 100 MHz, after a 1 us and a 20 us ramp and from its `.op` (outside CI, 360 runs, about 470 core-minutes) |
| `make layout` | redraws `mag/*.mag` from the Magic scripts into `build/mag/` |
| `make gds` | writes `build/gds/*.gds` from `mag/*.mag` |
| `make trials` | the hand-sizing and start-up runs of `doc/delay_cell.md`, listed in `benches/trials.csv` |

## Files

| folder | contents |
|---|---|
| `netlist/` | SPICE netlists of the cells, written by `bin/andelay size` |
| `mag/` | Magic drawing scripts and the `.mag` files they write (committed, regenerated in CI) |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `bin/`, `lib/andelay/` | the tool |
| `data/` | corner table, the fit, C-V and noise-factor tables in `data/fits`, and the sizes and predictions in `data/size` (both generated, rebuilt in CI) |
| `tests/` | tcltest files, `cases/` (inputs we wrote), `fixtures/` (recorded tool output), `faults/` |
| `doc/` | design notes, the review table and the CI budget |
