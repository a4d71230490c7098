# Noise sources and the static noise bench

ngspice has no periodic noise analysis, and its devices make no noise in a transient. To measure
jitter we therefore give every working device of the delay cell a current source from drain to
source that carries the device's own thermal channel noise, and before any jitter is trusted we
prove those sources right on a static bench. `andelay noise-check` is that bench, and signoff runs
it as the `noise` bench of `signoff/delay_cell.toml` on the extracted cell at the ten corners.

## The sources

Each device's thermal drain noise at the balanced point is

    S_i = 4 kT gamma_n gm

with gm from the bench's `.op` and gamma_n from the committed noise table of its type and length
(`data/fits/noise_<type>_L<length>.csv`), read at the device's own |Vgs|. The table holds
S_id / (4 kT gm) from the kit's `id` term in `.noise`, swept from 0.3 V to VDD in 50 mV steps at
Vds = 0.9 V at every corner (`doc/characterisation.md`). A single value at the characterisation
bias is not enough, because the kit's noise model moves gamma_n with the gate: the diode load sits
near threshold at the static balanced point (about 30 nA per finger at tt 0 °C), where gamma_n is
0.46 against 1.02 at the bias, and a source from the single value was 3.4 dB too large there.

The source is a `trrandom` type 2 current, a gaussian held for TS. Its one-sided PSD is
2 sigma^2 TS sinc^2(pi f TS), so

    sigma = sqrt(S_i / (2 TS)).

TS is a twelfth of the output node's time constant, which the bench takes from the pole of the
output's thermal noise in `.noise` (where it falls to half its low-frequency value). `trnoise`
does not repeat under a seed in ngspice 45, so the fixed-seed runs use `trrandom`.

Devices that are off at the balanced point get no source and are printed as excluded. A device is
off when its drain current is under 1e-4 of the largest device current of the bench. In the delay
cell these are the hold devices `xmhp` and `xmhbn`, their idle twins `xmhn` and `xmhbp`, and the
two dummies beside the pair, whose drain and source are both on `tail` (in the extracted netlist
they are six of the 54 devices, at 3e-33 to 1e-14 A, against 30 nA for the least working one).

## The bench

The extracted cell is held at its balanced point with a second copy of the cell as its load, so
the outputs see the next stage's input with its Miller part. The tail is one kit device of the
sized geometry with m = 80; in one `.op` at tt 0 °C its current and gm equalled those of 80
repeated fingers. The bench runs two
ngspice decks at each corner.

| deck | what it does |
|---|---|
| operating | the balanced point with each input fed back from the opposite output at DC; vbn from a reference at the mirror's share of Iss and vbp from the replica load at Iss/2, both held by 1 F so that they add no noise; each device's gm, current and terminal voltages; for every pair of nets that a device spans, the impedance across it (1 A AC injected) and every device's `id` term in `.noise` across it, which gives each device's own S_id; the output's thermal and flicker terms from 10 kHz to 10 GHz |
| transient | the inputs, vbn and vbp held by sources at the operating deck's voltages; one source per working device; 18 segments, each a transient of its own with its own seed after 5 output time constants of settling; a probe source on a resistor; `.noise` of the same devices at the band's bins |

Iss is the prediction for 100 MHz at the corner (`data/size/prediction.csv`).

`noise.src_err_db` is the worst device: the largest |10 log10(S_source / S_id)|, where S_source =
2 sigma^2 TS is read back from the transient deck's source line and S_id is the device's own `id`
term. `noise.psd_err_db` is |10 log10(P_tran / P_noise)|. P_tran is the band power of the
differential output in the transient: each segment is windowed (Hann, its mean removed),
transformed, divided by sinc^2(pi f TS) bin by bin and summed over the band, and the segments are
averaged. P_noise is the sum of the working devices' `id` terms in `.noise` at the same bins.
The band runs from twice the flicker corner, or half the output pole where that is higher, up to
f TS = 0.1, and a segment is four periods of its lowest frequency. The bench prints the band, the
segments and the expected sigma of P_tran, which is the spread of the segments' band powers over
sqrt(18). An estimate from fewer than 16 segments, or with an expected sigma over 0.3 dB, fails.

## Results

`signoff run signoff/delay_cell.toml` of 2026-12-26 on the extracted cell of the resized ring
(pair of 4 a side) passed both rows at all ten corners. The table below is from the run of
2026-12-25 on the cell before the resize (pair of 8 a side) and was not written again. The error of
the transient is shown with its sign (transient over `.noise`).

| corner | output tau (ns) | TS (ns) | flicker corner (MHz) | band (MHz) | expected sigma (dB) | src_err_db (worst device) | transient error (dB) | output rms (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_0c | 15.82 | 1.318 | 2.48 | 5.0 to 75 | 0.181 | 0.038 (tail) | -0.008 | 1.721 |
| tt_85c | 9.89 | 0.824 | 1.40 | 8.0 to 121 | 0.177 | 0.034 (diode load) | +0.035 | 1.461 |
| ss_0c | 17.88 | 1.490 | 2.54 | 5.1 to 66 | 0.173 | 0.051 (tail) | +0.087 | 1.817 |
| ss_85c | 11.01 | 0.917 | 1.44 | 7.2 to 108 | 0.178 | 0.040 (diode load) | +0.026 | 1.543 |
| ff_0c | 13.88 | 1.157 | 2.41 | 5.7 to 86 | 0.180 | 0.037 (tail) | -0.007 | 1.603 |
| ff_85c | 9.05 | 0.754 | 1.36 | 8.8 to 132 | 0.176 | 0.023 (pair) | +0.029 | 1.387 |
| fs_0c | 15.89 | 1.324 | 2.39 | 5.0 to 75 | 0.181 | 0.034 (gated load) | -0.011 | 1.694 |
| fs_85c | 10.18 | 0.848 | 1.33 | 7.8 to 117 | 0.177 | 0.029 (diode load) | +0.024 | 1.443 |
| sf_0c | 15.65 | 1.304 | 2.58 | 5.2 to 76 | 0.178 | 0.067 (tail) | +0.000 | 1.754 |
| sf_85c | 9.60 | 0.800 | 1.48 | 8.3 to 124 | 0.177 | 0.033 (diode load) | +0.031 | 1.478 |

Every corner uses the same 18 seeds, so the ten transient errors are not independent draws and
are much smaller than each one's expected sigma. With 20 segments of the same seeds, an earlier
version of the bench read +0.17 to +0.25 dB at four corners. With the kT fault planted
(`tests/faults/noise_kt.patch`, kT four times too large) signoff's copy failed `noise_sources` at
every corner with 6.03 to 6.09 dB.

One pair finger's source recorded alone, against its own `id` term (tt 0 °C, the extracted cell,
`doc/noise_plot.tcl`); the dashed line is f TS = 0.1, the top of the band:

![one source's PSD](noise_source_tt_0c.png)

The differential output over the band at the same corner:

![output PSD](noise_output_tt_0c.png)

Above about 400 MHz the recorded source lies over 2 sigma^2 TS sinc^2, because it is sampled at
TS/2 and the held steps fold back from beyond 1/TS. That is far above the band.

## Checks by hand and by a second simulation

`tests/noise.test` compares the source of the first pair finger (`xma1`) of the schematic at
tt 27 °C with a hand calculation from the recorded `.op`: gm = 64.65 uS and Vgs = 0.7252 V, so
gamma_n = 2.1183 from the table and S_i = 4 kT gamma_n gm = 2.270e-24 A^2/Hz. The tool's PSD lies
within 0.1 % of it. The same sigma recorded alone in ngspice for 4,000 holds, its samples'
variance times 2 TS, lies within 10 % of the hand figure, and twice or half of it does not. The
synthetic held white noise of the same test checks the estimator: its band power lies within three
expected sigmas of 2 sigma^2 TS times the bandwidth, and half of it does not.

Halving TS leaves the output's rms within two of its combined standard errors (the test
`hold-halved`, eight segments at TS and at TS/2 on the schematic at tt 27 °C; its output prints
both figures). With 24 segments (`doc/noise_hold.tcl`, 2026-12-25) the rms was 1.733 ± 0.037 mV
at TS = 0.88 ns, 1.786 ± 0.029 mV at TS/2 and 1.844 ± 0.042 mV at TS/4. The step of 3.0 % from TS
to TS/2 is 1.1 combined standard errors, but the next halving adds 3.3 % more, so the total rms is
not settled in TS. The output's PSD falls slower than one pole above about 20 MHz, and a hold of a
twelfth of the time constant loses a few percent of the noise above f TS = 0.1, which the band
comparison leaves out by its design. The jitter bench of step 6 must weigh this for the rms of the
crossing.

## Hazards of ngspice that the bench works around

- A `trrandom` source changes its value only when the simulator lands on its breakpoint, and it
  sets its next breakpoint only then. When ngspice drops a breakpoint, every source stops for
  good. This happened after about 2,000 holds at ff 85 °C under signoff's `ngbehavior=hsa`, where
  the default largest step was longer than the hold, and after 2,000 to 7,000 holds at sf 0 °C
  with the step capped at half the hold. The bench caps the step at TS/2, runs each segment as a transient of its own,
  and fails a segment whose probe source changed fewer than 0.9 times per hold.
- ngspice keeps the first `.option seed` it reads, and signoff's header carries one. The bench
  sets `setseed` before each segment instead, so the seeds are the bench's own (1 to 18).
- The 1 F and 1 GH elements that balance the operating deck made a transient at sf 0 °C ten times
  slower than the same transient with the inputs and bias nodes held by sources, with the same
  record. The transient deck therefore holds them with sources at the operating deck's voltages.

## Run and cost

    bin/andelay noise-check -corner tt_0c -netlist build/extracted/delay_cell.spice

Without options it takes the netlist, header, corner and folder from signoff's environment. One
corner takes about 35 s of one core, nearly all in the 18 transients. `tclsh doc/noise_plot.tcl`
redraws the two pictures after `signoff extract signoff/delay_cell.toml delay_cell`, and
`tclsh doc/noise_hold.tcl` repeats the three holds above.

## Open points

- The noise table is taken at Vds = 0.9 V. The tail runs at about 0.28 V, where gamma_n lay
  about 0.07 dB lower at its gate voltage in a sweep at tt 0 °C, and its source came out 0.04 to
  0.07 dB high, the worst device at four corners.
- Every device of the delay cell has its bulk on its source, and the table has no body effect.
  The bias cell's replica half of step 7 will need one.
- The sources are sized at the static balanced point, where the diode load is nearly off. The
  running ring crosses well above it (review finding 13), so the jitter bench of step 6 must
  size its sources at each device's own point in the ring.
