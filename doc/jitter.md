# Period jitter of ring4

The jitter bench runs the ring for 300 periods at 100 MHz with a thermal noise source on every
working device and takes the sigma of the periods. `bin/andelay jitter` is the bench. It reads the
ring's netlists, so in step 8 it will take the extracted ring through `$SIGNOFF_NETLIST`; today it
runs the schematic ring that `make size` writes (`netlist/ring4.spice` with the delay cell, tail
mirror and bias cell).

## The sources

The bench flattens the netlist itself and gives every MOS finger its ngspice name under the
bench's instance `xring` (the first pair finger of stage 1 is `m.xring.x1.xma1.msky130_fd_pr__nfet_01v8`).
A finger gets no source when it is a dummy, with its gate on its own source or bulk (the row-end
dummies and the hold twins) or its drain on its own source (the tail dummies beside the pair), or
when it is off, carrying under 1e-4 of the largest finger current in the `.op` and, for a stage
device, at its crossings too (the hold devices of stage 1 and the start-up follower of the bias
cell). Every other finger
gets a `trrandom` type 2 current from drain to source with

    S_i = 4 kT gamma_n gm,    sigma = sqrt(S_i / (2 TS))

as the static bench of `doc/noise.md` sizes them, with gamma_n from the committed noise table of
the finger's type and length at its own |Vgs|. The stage devices are sized in the running ring, at
the last rising and the last falling crossing of a noiseless run, and their two PSDs are averaged.
A pair finger is taken where its cell's inputs cross, so where the pair is balanced, and a load
where the cell's outputs cross. A tail, the mirror and every bias cell device is sized at the DC
operating point. Note that ngspice gives a pfet's `vgs` and `vds` with the type's sign taken out,
so both are positive when it conducts. A source keeps its crossing PSD through the whole period,
while the device's own noise follows its current, and no run has bounded that difference yet.

The bench prints `jitter.sources` and each set-aside instance with its reason, and fails unless
every working finger has a source and the fingers it found equal a second count made from the
netlist text alone: the lines that name a kit MOS model in each subcircuit, times the calls of
that subcircuit under the ring.

Parallel fingers of one cell with the same nets, model and parameters run as one kit device with
`m` set to their count, and their source carries the count times a finger's PSD. The 679 fingers
of the ring become 42 instances, and one 300-period run at tt 27 °C fell from 503 s to 43 s of
one core with the same search result to six digits. The multiplier sits on the kit's own
subcircuit, whose `mult` parameter scales the device. Each instance's `m` is read back from the
`.op` and must equal its finger count, and a netlist finger that already carries `m` is refused,
because the count is by fingers. A MOS of a flavour without a noise table (`_lvt`, say) fails the
reading, and the second count takes every `sky130_fd_pr__nfet_*` and `pfet_*` line.

## The run

| step | what it does |
|---|---|
| search | noiseless runs from the predicted control current for 100 MHz (`data/size/prediction.csv`), at most four, the next current on the log-log line through the two nearest, each with the same settling as the noisy run and 14 periods after it; the bench fails when the last is more than 0.5 % off. Each run also gives the operating points and the crossing figures above, and the output's time constant |
| TS | a twelfth of the output node's time constant, which is the mean 10 to 90 % rise time of `outp` in the last search run over ln 9 (1.455 ns at tt 27 °C, so TS = 121 ps); the transient's largest step is TS. The measure is exact for an exponential edge, and on the ring's rounder edges it follows the stage delay, so it moves little between corners; halving TS once checks that it is short enough |
| noisy run | the sources in, stage 1 held until 2 ns, 30 periods of settling, then 303 periods recorded with seed 1; a probe source on a resistor must change in 90 % of the holds, because every `trrandom` source stops for good when ngspice drops one of its breakpoints |
| floor | the same deck with every sigma 0 |
| unloaded | a second search and noisy run without the 20 fF on `outp` and `outn` |

`jitter.sigma_ps` is the sigma of the first 300 intervals between rising zero crossings of
`outp - outn`, each crossing interpolated linearly between the simulator's points. Its standard
error is sigma / sqrt(2 (N - 1)). `jitter.f_agree_pct` compares the mean interval with the peak of
the FFT of the same record (tcllib `math::fourier` on 32,768 even samples, Hann window, a parabola
through the logarithms of the largest bin and its neighbours). A record whose largest bin stands
less than 1,000 times over the median bin has no peak and fails. `jitter.floor_ratio` is the
floor's sigma over the noisy sigma, `jitter.sigma_ratio` the prediction over the simulation, and
`jitter.pn1m_db` is -10 log10(f0^3 sigma^2 / (1 MHz)^2) for white frequency noise.

## A second measurement

The bench also measures sigma from the phase of the record's fundamental. It keeps the FFT bins
from DC to twice the carrier (`outp - outn` has no even harmonic, so the third is the nearest),
transforms back, unwraps the phase, subtracts its straight line and divides by 2 pi f0. That timing
error's change over one period, away from the record's ends, has a spread that must lie within
20 % of the crossings' sigma, or the run fails. A sigma off by a factor of 2, or intervals taken
from a rising to a falling edge, fail it (`tests/jitter_bench.test`). On the ring the two agree
within -3.3 to +5.4 % at every corner.

We first tried the slope of the accumulated error's variance over k = 1 to 8 periods, as the
issue offers. It comes out 1.0 to 1.2 times the crossings' sigma (8.26 against 7.56 ps at tt
27 °C, `make jitter`), because neighbouring periods are correlated (0.12 to 0.25 at a lag of one
period at five corners we looked at). Most of the bias cell's noise lies below the `vbn` and `vbp`
poles and moves several periods the same way, so the variance grows faster than k. An earlier
version of the bench put it 38 % over. The bench still prints that slope, but judges nothing by
it.

## Results per corner

<!-- jitter table: generated by doc/jitter_table.tcl from build/jitter.txt -->

Run: make jitter on 2026-12-26, 2681 s of ngspice, 460.5 s, 8 workers.

| corner | Ictl (uA) | search error (%) | TS (ps) | sigma (ps) | predicted (ps) | predicted / simulated | second method (ps) | FFT apart (%) | floor ratio | unloaded sigma (ps) | -L at 1 MHz (dB) | core-s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27c | 49.356 | +0.441 | 121.3 | 7.562 ± 0.309 | 7.667 | 1.014 | 7.312 | 0.0093 | 0.0326 | 7.498 ± 0.307 | 102.4 | 453 |
| tt_0c | 49.833 | -0.001 | 124.1 | 7.853 ± 0.321 | 7.647 | 0.974 | 7.894 | 0.0058 | 0.0450 | 7.850 ± 0.321 | 102.1 | 245 |
| tt_85c | 46.837 | -0.225 | 118.5 | 7.427 ± 0.304 | 8.011 | 1.079 | 7.373 | 0.0089 | 0.0273 | 7.293 ± 0.298 | 102.6 | 221 |
| ss_0c | 51.080 | -0.001 | 123.4 | 7.366 ± 0.301 | 7.373 | 1.001 | 7.489 | 0.0060 | 0.0243 | 7.640 ± 0.312 | 102.7 | 243 |
| ss_85c | 48.337 | -0.139 | 117.8 | 7.647 ± 0.313 | 7.891 | 1.032 | 7.754 | 0.0023 | 0.0252 | 7.702 ± 0.315 | 102.3 | 228 |
| ff_0c | 48.600 | -0.001 | 124.6 | 7.884 ± 0.322 | 7.640 | 0.969 | 7.874 | 0.0048 | 0.0437 | 7.821 ± 0.320 | 102.1 | 237 |
| ff_85c | 45.316 | -0.343 | 119.3 | 7.029 ± 0.287 | 8.193 | 1.166 | 7.410 | 0.0025 | 0.0260 | 7.597 ± 0.311 | 103.1 | 204 |
| fs_0c | 47.475 | +0.000 | 121.8 | 7.764 ± 0.317 | 7.880 | 1.015 | 7.621 | 0.0012 | 0.0201 | 7.763 ± 0.317 | 102.2 | 236 |
| fs_85c | 43.908 | -0.420 | 118 | 7.376 ± 0.302 | 8.567 | 1.161 | 7.615 | 0.0007 | 0.0191 | 7.572 ± 0.310 | 102.7 | 206 |
| sf_0c | 52.879 | -0.001 | 123.9 | 7.299 ± 0.298 | 7.036 | 0.964 | 7.345 | 0.0010 | 0.0888 | 7.501 ± 0.307 | 102.7 | 216 |
| sf_85c | 50.032 | -0.453 | 118.7 | 7.230 ± 0.296 | 7.614 | 1.053 | 7.247 | 0.0006 | 0.0642 | 7.220 ± 0.295 | 102.9 | 192 |

<!-- end of jitter table -->

Every corner misses the 6 ps of the `jitter` and `jitter_unloaded` rows and the stretch row
`phase_noise`, each listed in `signoff/pending` with its figure. The prediction lies within 0.96
to 1.17 of the simulation, the FFT peak within 0.01 % of the mean interval, and the floor is 1.9
to 8.9 % of the noisy sigma. The floor is highest at sf 0 °C (0.648 ps), where the intervals of
the noiseless run show no trend, so it is the integration's own error and not settling; at the
5.4 ps that the next resize aims for it would reach 0.12 of the sigma. That resize takes the
shared bias noise out of the period.

![periods at tt 27 °C](jitter_periods_tt_27c.png)

![spectrum at tt 27 °C](jitter_spectrum_tt_27c.png)

`tclsh doc/jitter_plot.tcl` draws both from the tt 27 °C record of `make jitter`, and
`tclsh doc/jitter_table.tcl` writes the table above from `build/jitter.txt`.

## The parts at tt 27 °C

The same deck with the sources of one group only, seed 1, against the equation's parts
(`data/size/prediction.csv`). The bias cell's part is the root sum of its reference, amplifier,
half-stage replica and `vbp` replica parts. The `vbp` replica's tail sits in the tail mirror, and
it is counted with the bias cell.

| sources on | simulated (ps) | equation (ps) | predicted / simulated |
|---|---|---|---|
| pair and loads of the four stages | 3.336 ± 0.136 | 3.398 | 1.019 |
| the four tails | 1.605 ± 0.066 | 1.962 | 1.222 |
| the bias cell (reference, amplifier, both replicas) | 6.576 ± 0.269 | 6.586 | 1.001 |
| all | 7.562 ± 0.309 | 7.667 | 1.014 |

Each part is within the factor of 1.5, and these measurements take the place of review finding
17 for the present ring. The bias cell makes more of the period jitter than the stages' own
devices, as finding 23 said, and the parts add in power to 7.55 ps against the 7.56 ps of all,
so the three groups act independently. An earlier version of the bench sized the pair at the
mean of its figures at the output crossings, where one side is on and the other nearly off, and
its stage part came out at 4.475 ps (0.76 of the equation).

Halving TS once (60.6 ps, `make jitter`) gave 7.580 ± 0.310 ps, 0.019 ps over the full TS, within
the 0.44 ps of the two standard errors together.

## The PMOS fault

`tests/faults/jitter_pmos_sources.patch` makes the noisy deck leave out every pfet instance's
source. `tests/jitter_fault.test` applies it to a copy and runs the bench at tt 27 °C without the
floor and unloaded runs, and the bench fails its source count. That run gave 7.427 ± 0.304 ps, a
prediction ratio of 1.03, inside 0.667 to 1.5, so the prediction row alone would not catch the
fault. Over several seeds at the same point (a run of our own, not part of `make jitter`), the
ring without its pfet sources gave a mean of 7.06 ps (13 runs, 6.64 to 7.43), the pfet sources
alone 3.75 ps, and all sources 7.56, 7.81 and 8.19 ps at seeds 1 to 3. The pfet share is about a
fifth of the period jitter's power, less than the spread between seeds of one 300-period run. The
`[[fault]]` entry against `spec:jitter_prediction` comes with the ring's signoff in step 8, where
the failed count fails the bench and so the row, and `andelay:fault_pmos_sources` stays listed
until then.

## Cost and CI

`make jitter` (the ten corners and tt 27 °C, with the parts and the halving at tt 27 °C) took
2681 s of ngspice, each run on one core, and 460 s on eight workers. A plain corner costs 190 to
250 core-seconds (two or three search runs of about 15 s for the loaded and for the unloaded ring,
and three noisy runs of about 50 s), and tt 27 °C with its parts and halving 453; the report
prints each run's time. On the two cores of CI the eleven would add about 22 minutes to the 30
that CI took without them, past the 45 we plan for. CI therefore runs `make jitter-ci`: tt 27 °C
with its parts and halving, and the two corners of largest predicted jitter, fs 85 °C and
ff 85 °C, about 860 core-seconds. `make jitter` runs outside CI, and `andelay:jitter_corners`
lists that. Note that the largest simulated sigmas were at ff 0 °C and tt 0 °C, which CI does not
run.

## Tests

`tests/jitter_bench.test` holds the cases that run without ngspice: the reading and the count on
`tests/cases/jitter_set_aside.spice` (a dummy, a hold device and its twin, a tail dummy and a pair
finger on a signal), the count with one source removed, with a source on a set-aside device and
with a finger the reader missed, one source against 4 kT gamma_n gm by hand, sigma and its error
on intervals of known spread, the FFT peak of a 100.3 MHz sine, a record with no crossing, one cut
short of 300 periods, a garbled or missing record, a record whose sources stopped, a record of
noise alone without a peak, the second measurement on a random walk of 5 ps a period, the search
limit and each row just past its limit, the stronger of two tones in both orders as the FFT's
peak, and the time constant of exponential edges. `tests/jitter_fault.test` runs the PMOS fault.
