# Period jitter of ring4

The jitter bench runs the ring for 300 periods at 100 MHz with a thermal noise source on every
working device and takes the sigma of the periods. `bin/andelay jitter` is the bench. It reads the
ring's netlists, so in step 8 it will take the extracted ring through `$SIGNOFF_NETLIST`; today it
runs the schematic ring that `make size` writes (`netlist/ring4.spice` with the delay cell, tail
mirror and bias cell). Every figure below comes from `make jitter` of 2026-12-26 unless it names
another command.

## The sources

The bench flattens the netlist itself and gives every MOS finger its ngspice name under the
bench's instance `xring` (the first pair finger of stage 1 is `m.xring.x1.xma1.msky130_fd_pr__nfet_01v8`).
A finger gets no source when it is a dummy, with its gate on its own source or bulk (the row-end
dummies and the hold twins) or its drain on its own source (the tail dummies beside the pair), or
when it is off, carrying under 1e-4 of the largest finger current in the `.op` and, for a stage
device, at its crossings too (the hold devices of stage 1 and the start-up follower of the bias
cell). Every other finger gets a `trrandom` type 2 current from drain to source with

    S_i = 4 kT gamma_n gm,    sigma = sqrt(S_i / (2 TS))

as the static bench of `doc/noise.md` sizes them, with gamma_n from the committed noise table of
the finger's type and length at its own |Vgs|. The stage devices are sized in the running ring, at
the last rising and the last falling crossing of a noiseless run, and their two PSDs are averaged.
A pair finger is taken where its cell's inputs cross, so where the pair is balanced, and a load
where the cell's outputs cross. A tail, the mirror and every bias cell device is sized at the DC
operating point. Note that ngspice gives a pfet's `vgs` and `vds` with the type's sign taken out,
so both are positive when it conducts.

The bench prints `jitter.sources` and each set-aside instance with its reason. It fails unless
every working finger has a source and the fingers it found equal a second count made from the
netlist text alone: the lines that name a kit MOS model in each subcircuit, times the calls of
that subcircuit under the ring. The same reading of the text, with the calls' nets carried down,
gives the dummies a second time. Before any noisy run every set-aside instance is checked against
it: each of its fingers must be a dummy of the text, or the instance must carry under 1e-4 of the
largest finger current at the `.op` and at each of its crossings. A set-aside that calls a working
load a dummy balances the count, because the count compares the deck with the same set-aside, so
this check is the one that catches it.

Parallel fingers of one cell with the same nets, model and parameters run as one kit device with
`m` set to their count, and their source carries the count times a finger's PSD. The 679 fingers
of the ring become 42 instances. The multiplier sits on the kit's own subcircuit, whose `mult`
parameter scales the device. Each instance's `m` is read back from the `.op` and must equal its
finger count, and a netlist finger that already carries `m` is refused, because the count is by
fingers. A MOS of a flavour without a noise table (`_lvt`, say) fails the reading, and the second
count takes every `sky130_fd_pr__nfet_*` and `pfet_*` line.

## Pair halves that follow their noise

A fixed source holds one PSD through the whole period. The running ring never visits the static
balanced point, and a pair half is starved where its inputs cross and off through much of the rest
of the period, so the fixed sources overstate the pair's part. With `-following` the bench runs
the stage part again with each pair half's source following its own noise. From the last period
of the final search run it takes each pair half's gate, drain, source and bulk voltages at 64
even points, and runs `.noise` of that pair half alone at each point (its kit line and finger
count, its drain on an ammeter into a 1 ohm transresistance). The thermal `id` term gives S at the
point. The points make two tables of ln S against the gate-source voltage, one for a drain-source
voltage under 0.25 V (the half in triode with its output low) and one above. In the noisy deck
the half's source becomes a unit `trrandom` current (sigma 1, the same TS) on a 1 ohm resistor and
a B source from drain to source,

    i = v(unit) * exp(Vds < 0.25 ? pwl(Vgs, table_low) : pwl(Vgs, table_high))

with the tables holding ln sigma = (ln S - ln 2 TS) / 2, held past their ends. Vgs and Vds are the
device's own node voltages. A current through a series 0 V source would carry the device's
capacitive current too, so it is never the table's argument. Every source of the deck stays a
current, because in ngspice 45 a deck that mixed voltage and current `trrandom` sources stopped
its transient at 2 TS. The unit sources sit where the fixed sources were in the deck, so a seed
draws the same sequence in both runs and the two stage parts are paired.

At tt 27 °C over seeds 1 to 4 the stage part with fixed sources is 3.473 ± 0.071 ps and with the
pair halves following 2.642 ± 0.054 ps. The paired ratio, fixed over following, is 1.314 ± 0.006.
The whole ring with the pair halves following gives 7.640 ± 0.156 ps against 7.968 ± 0.163 ps
with fixed sources. The loads keep fixed sources, and they make most of the stage part, so the
loads' gm rather than the pair's sets the stage devices' jitter. The equation's node part
(3.398 ps) is 1.29 times the following run. `tests/following.test` checks the table against a
`.noise` deck of its own at a saturated and a triode point, against 4 kT gamma_n gm by hand (0.01 dB
apart), and the B source's current in ngspice against the table at both of its classes.

## The run

| step | what it does |
|---|---|
| search | noiseless runs from the predicted control current for 100 MHz (`data/size/prediction.csv`), at most four, the next current on the log-log line through the two nearest, each with the same settling as the noisy run and 14 periods after it; the bench fails when the last is more than 0.5 % off. Each run also gives the operating points and the crossing figures above, and the output's time constant |
| TS | a twelfth of the output node's time constant, which is the mean 10 to 90 % rise time of `outp` in the last search run over ln 9 (1.455 ns at tt 27 °C, so TS = 121 ps); the transient's largest step is TS. The measure is exact for an exponential edge, and on the ring's rounder edges it follows the stage delay, so it moves little between corners; halving TS checks that it is short enough |
| noisy run | the sources in, stage 1 held until 2 ns, 30 periods of settling, then 303 periods recorded with seed 1. A probe source on a resistor must change in at least 0.995 of the holds in every tenth of the record, because every `trrandom` source stops for good when ngspice drops one of its breakpoints |
| floor | the same deck with every sigma 0 |
| unloaded | a second search and noisy run without the 20 fF on `outp` and `outn` |
| seeds | at tt 27 °C and at the corner of largest sigma at seed 1 besides it (ff 0 °C), seeds 2 to 4 as well, pooled with seed 1 |
| halving | at tt 27 °C, TS halved over the same four seeds |

A `-parts`, `-halving`, `-pooled`, `-following`, `-share` or `-floor-study` corner that is not
among the corners run fails the bench, as does pooling with fewer than two seeds.

## The measurement

`jitter.sigma_ps` is the sigma of the first 300 intervals between rising zero crossings of
`outp - outn`. Each crossing is the root of the cubic through the two samples on either side of
the sign change. Its standard error is sigma / sqrt(2 (N - 1)). The seeds of a pooled corner pool
their variances, so the pooled error is sigma / sqrt(2 Σ(N - 1)), about half the error of one
run. `jitter.f_agree_pct` compares the mean interval with the peak of the FFT of the same record
(tcllib `math::fourier` on 32,768 even samples, Hann window, a parabola through the logarithms of
the largest bin and its neighbours). A record whose largest bin stands less than 1,000 times over
the median bin has no peak and fails. `jitter.floor_ratio` is the floor's sigma over the noisy
sigma, `jitter.sigma_ratio` the prediction over the simulation, and `jitter.pn1m_db` is
-10 log10(f0^3 sigma^2 / (1 MHz)^2) for white frequency noise.

The bench's stdout ends with one verdict line: `jitter bench: PASS`, `OPEN` when every miss is
listed, `MISS` when one is not, or `FAIL` when a check failed or the bench could not finish.
`make jitter` and `make jitter-ci` keep stdout and stderr in their record, and
`doc/jitter_table.tcl` refuses a record whose last line is no PASS or OPEN.

## A second measurement

The bench also measures sigma from the phase of the record's fundamental. It keeps the FFT bins
from DC to twice the carrier (`outp - outn` has no even harmonic, so the third is the nearest),
transforms back, unwraps the phase, subtracts its straight line and divides by 2 pi f0. That timing
error's change over one period, away from the record's ends, has a spread that must lie within
20 % of the crossings' sigma, or the run fails. Because only offsets up to f0 are kept, the
measurement keeps by design 2 Si(2 pi) / pi = 0.903 of the period variance of white frequency
noise, so it reads 0.95 of the crossings' sigma on such noise. A sigma off by a factor of 2, or
intervals taken from a rising to a falling edge, fail it (`tests/jitter_bench.test`). On the ring
the two agree within -3.2 to +5.3 % at every corner, higher than 0.95 because the bias cell's slow
noise puts more of the variance at low offsets.

The slope of the accumulated error's variance over k = 1 to 8 periods is printed and judges
nothing. It comes out 1.06 to 1.18 times the crossings' sigma (8.26 against 7.56 ps at tt 27 °C),
because neighbouring periods correlate by 0.12 to 0.25. Most of the bias cell's noise lies below
the `vbn` and `vbp` poles and moves several periods the same way, so the variance grows faster
than k. A slope at or under zero is printed as such.

## Results per corner

<!-- jitter table: generated by doc/jitter_table.tcl from build/jitter.txt -->

Run: make jitter on 2026-12-26, 3011 s of ngspice, 567.0 s, 8 workers.

| corner | Ictl (uA) | search error (%) | TS (ps) | sigma (ps) | predicted (ps) | predicted / simulated | second method (ps) | FFT apart (%) | floor ratio | unloaded sigma (ps) | -L at 1 MHz (dB) | core-s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27c | 49.356 | +0.441 | 121.3 | 7.557 ± 0.309 | 7.667 | 1.015 | 7.312 | 0.0093 | 0.0179 | 7.500 ± 0.307 | 102.4 | 1162 |
| tt_0c | 49.833 | -0.001 | 124.1 | 7.852 ± 0.321 | 7.647 | 0.974 | 7.894 | 0.0058 | 0.0146 | 7.848 ± 0.321 | 102.1 | 189 |
| tt_85c | 46.837 | -0.225 | 118.5 | 7.423 ± 0.304 | 8.011 | 1.079 | 7.373 | 0.0089 | 0.0204 | 7.290 ± 0.298 | 102.6 | 170 |
| ss_0c | 51.080 | -0.001 | 123.4 | 7.368 ± 0.301 | 7.373 | 1.001 | 7.489 | 0.0060 | 0.0156 | 7.643 ± 0.313 | 102.7 | 188 |
| ss_85c | 48.337 | -0.139 | 117.8 | 7.645 ± 0.313 | 7.891 | 1.032 | 7.754 | 0.0023 | 0.0234 | 7.703 ± 0.315 | 102.4 | 174 |
| ff_0c | 48.600 | -0.001 | 124.6 | 7.878 ± 0.322 | 7.640 | 0.970 | 7.874 | 0.0048 | 0.0131 | 7.822 ± 0.320 | 102.1 | 300 |
| ff_85c | 45.316 | -0.343 | 119.3 | 7.035 ± 0.288 | 8.193 | 1.165 | 7.410 | 0.0025 | 0.0213 | 7.593 ± 0.311 | 103.1 | 163 |
| fs_0c | 47.475 | +0.000 | 121.8 | 7.759 ± 0.317 | 7.880 | 1.016 | 7.621 | 0.0012 | 0.0170 | 7.763 ± 0.317 | 102.2 | 183 |
| fs_85c | 43.908 | -0.420 | 118 | 7.374 ± 0.302 | 8.567 | 1.162 | 7.615 | 0.0007 | 0.0182 | 7.572 ± 0.310 | 102.7 | 153 |
| sf_0c | 52.879 | -0.001 | 123.9 | 7.260 ± 0.297 | 7.036 | 0.969 | 7.345 | 0.0010 | 0.0166 | 7.510 ± 0.307 | 102.8 | 170 |
| sf_85c | 50.032 | -0.453 | 118.7 | 7.242 ± 0.296 | 7.614 | 1.051 | 7.247 | 0.0007 | 0.0169 | 7.217 ± 0.295 | 102.9 | 159 |

<!-- end of jitter table -->

Every corner misses the 6 ps of the `jitter` and `jitter_unloaded` rows and the stretch row
`phase_noise`, each listed in `signoff/pending` with its figure. The prediction lies within 0.969
to 1.165 of the simulation, the FFT peak within 0.01 % of the mean interval, and the floor is 1.3
to 2.3 % of the noisy sigma (0.10 to 0.18 ps). The resize of the next step takes the shared bias
noise out of the period.

![periods at tt 27 °C](jitter_periods_tt_27c.png)

![spectrum at tt 27 °C](jitter_spectrum_tt_27c.png)

`tclsh doc/jitter_plot.tcl` draws both from the tt 27 °C record of `make jitter`, and
`tclsh doc/jitter_table.tcl` writes the table above from `build/jitter.txt`.

## Seeds

One 300-period run has a standard error of about 4 %, and seed 1 gave the lowest of the four
seeds at tt 27 °C, so the `jitter` row is also held on seeds 1 to 4 pooled.

| corner | seeds 1 to 4 (ps) | pooled (ps) | predicted (ps) |
|---|---|---|---|
| tt_27c | 7.557, 7.802, 8.178, 8.313 | 7.968 ± 0.163 | 7.667 |
| ff_0c | 7.878, 7.462, 8.484, 8.760 | 8.162 ± 0.167 | 7.640 |

ff 0 °C had the largest sigma at seed 1 of the ten corners besides tt 27 °C. Both pooled figures
miss the 6 ps row, listed as `andelay:jitter_pooled_tt_27c` and `andelay:jitter_pooled_ff_0c`.

## The parts at tt 27 °C

The same deck with the sources of one group only, seed 1, against the equation's parts
(`data/size/prediction.csv`). The bias cell's part is the root sum of its reference, amplifier,
half-stage replica and `vbp` replica parts. The `vbp` replica's tail sits in the tail mirror, and
it is counted with the bias cell.

| sources on | simulated (ps) | equation (ps) | predicted / simulated |
|---|---|---|---|
| pair and loads of the four stages | 3.312 ± 0.135 | 3.398 | 1.026 |
| the same, the pair halves following their noise (seeds 1 to 4) | 2.642 ± 0.054 | 3.398 | 1.286 |
| the four tails | 1.591 ± 0.065 | 1.962 | 1.233 |
| the bias cell (reference, amplifier, both replicas) | 6.565 ± 0.268 | 6.586 | 1.003 |
| all | 7.557 ± 0.309 | 7.667 | 1.015 |

Each part is within the factor of 1.5, and these measurements take the place of review finding
17 for the present ring. The bias cell makes more of the period jitter than the stages' own
devices, as finding 23 said, and the three parts at seed 1 add in power to 7.52 ps against the
7.56 ps of all, so the three groups act nearly independently.

## TS halved

Halving TS (60.6 ps) over seeds 1 to 4 gave 7.973 ± 0.163 ps, 0.005 ps over the 7.968 ± 0.163 ps
at the full TS. The row allows two standard errors of the difference, 0.461 ps or 5.8 % of sigma.
Halving draws other random sequences, so the two pooled sigmas are independent. A correct TS
fails the row about one time in twenty, a bias of 5.8 % of sigma half the time and a bias of
11.6 % about 98 times in a hundred.

## The floor

The floor was up to 0.648 ps at sf 0 °C when the crossings were taken on the line through the
two nearest samples. Most of it was that line: the record of the noiseless run is the same, and
the cubic through the two samples on either side puts the floor at 0.121 ps. The transient's
tolerances hardly move it, because the step is set by the sources' breakpoints, every TS, and not
by the truncation error (`make jitter-floor`, sf 0 °C, seed 1):

| largest step | reltol | floor on the cubic (ps) | floor on the line (ps) | core-seconds |
|---|---|---|---|---|
| TS | 1e-3 | 0.1205 | 0.6484 | 37 |
| TS / 2 | 1e-3 | 0.0490 | 0.4424 | 41 |
| TS / 4 | 1e-3 | 0.0239 | 0.1771 | 55 |
| TS | 1e-4 | 0.1229 | 0.6201 | 39 |

Each noisy record of `make jitter` is also read on linear crossings, and its sigma moves by at
most 0.039 ps between the two (sf 0 °C, 7.260 against 7.299 ps), under a seventh of its standard
error. The cubic costs no simulation, so the floor is under 0.25 ps at every corner (0.10 to 0.18
ps) at the same TS and step as before.

## The PMOS faults

`tests/faults/jitter_pmos_sources.patch` makes the noisy deck leave out every pfet instance's
source, and `tests/faults/jitter_set_aside_pfet.patch` makes the set-aside call every pfet a
dummy, so the deck gives the loads no source and the count still balances. `tests/jitter_fault.test`
applies each to a copy and runs the bench at tt 27 °C without the floor and unloaded runs. The
first fails the source count, after its run, which gives 7.413 ± 0.303 ps and a prediction
ratio of 1.034; the second fails the check of the set-aside instances before any noisy run. The
table script refuses the first fault's record.

The pfet sources make about a quarter of the period jitter's power, less than the spread between
seeds of one 300-period run, so the prediction row alone would not catch the fault.
`make jitter-share` runs the nfet sources alone, the pfet sources alone and all of them over
seeds 1 to 4 at tt 27 °C:

| sources on | seeds 1 to 4 (ps) | pooled (ps) |
|---|---|---|
| nfet | 6.620, 6.670, 6.861, 7.343 | 6.880 ± 0.141 |
| pfet | 3.755, 3.900, 4.052, 4.189 | 3.977 ± 0.081 |
| all | 7.557, 7.802, 8.178, 8.313 | 7.968 ± 0.163 |

So the pfet share is 1 - (6.880 / 7.968)^2 = 0.255 of the power. The `[[fault]]` entry against
`spec:jitter_prediction` comes with the ring's signoff in step 8, where the failed count fails the
bench and so the row, and `andelay:fault_pmos_sources` stays listed until then.

## Cost and CI

`make jitter` took 3011 s of ngspice, each run on one core, and 567 s on eight workers. A plain
corner costs 150 to 190 core-seconds (two or three search runs of about 10 s for the loaded and
for the unloaded ring, and three noisy runs of about 40 s), ff 0 °C with its three more seeds
300, and tt 27 °C with its parts, seeds, halving and following runs 1162. The report prints each
run's time. On the two cores of CI that is about 25 minutes, so CI runs `make jitter-ci`: tt 27 °C
with its parts and TS halved over four seeds, and the two corners of largest predicted jitter,
fs 85 °C and ff 85 °C. `make jitter` runs outside CI, and `andelay:jitter_corners` lists that.
Note that the largest sigmas at seed 1 were at ff 0 °C and tt 0 °C, which CI does not run.

## Tests

`tests/jitter_bench.test` holds the cases that run without ngspice: the reading and both counts
on `tests/cases/jitter_set_aside.spice`, the set-aside checked against the text reading, a source
against 4 kT gamma_n gm by hand, the crossings on the cubic against a signal's true roots, sigma,
its error, the pooled sigma and the lag by hand, the FFT peak, short, garbled and missing records,
the probe frozen in the last tenth and just past its limit both ways, the second measurement, the
search limit and each row just past its limit in both senses (the spec rows, the parts, the
halving, the floor and the pooled seeds), the period count and TS pinned, a corner of an option
that is not run, and the pair halves' tables, points and B source line. `tests/following.test`
runs the tables and the B source in ngspice, and `tests/jitter_fault.test` runs both faults.
