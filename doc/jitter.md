# Period jitter of ring4

The jitter bench runs the ring for 300 periods at 100 MHz with a thermal noise source on every
working device and takes the sigma of the periods. `bin/andelay jitter` is the bench. It reads the
ring's netlists, so in step 8 it will take the extracted ring through `$SIGNOFF_NETLIST`; today it
runs the schematic ring that `make size` writes (`netlist/ring4.spice` with the delay cell, tail
mirror and bias cell). Every figure below comes from `make jitter` of 2026-12-26 unless it names
another command. That run held stage 1 alone before the release. The netlist now holds stages 1
and 2, and once released it is the same circuit, because stage 2's hold devices then see the
gate voltages of the tie-offs. `make jitter` has not been run on it. `make jitter-ci` in the
clean-clone CI of commit 6ea1b40 (2026-12-27) ran it at seed 1 and gave 5.233, 5.844 and 5.657 ps
at tt 27 °C, ff 85 °C and sf 85 °C, against 5.109, 5.851 and 5.678 ps in the run below, and
4.984, 5.813 and 5.695 ps unloaded, against 5.446, 6.055 and 5.520 ps.

## The sources

The bench flattens the netlist itself and gives every MOS finger its ngspice name under the
bench's instance `xring` (the first pair finger of stage 1 is `m.xring.x1.xma1.msky130_fd_pr__nfet_01v8`).
A finger gets no source when it is a dummy, with its gate on its own source or bulk (the row-end
dummies and the hold twins) or its drain on its own source (the tail dummies beside the pair), or
when it is off, carrying under 1e-4 of the largest finger current in the `.op` and, for a stage
device, at its crossings too (the hold devices of stages 1 and 2 and the start-up follower of the bias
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

Every kit poly resistor (`sky130_fd_pr__res_xhigh_po` and `sky130_fd_pr__res_high_po`, in any
width variant) is read with its two ends, its body, w and l, and gets a `trrandom` current of the
same kind from its r0 end to its r1 end with

    S_i = 4 kT / R

at the corner's temperature. The resistors' sources follow the MOS sources in the deck and, like
them, stay in every run with their sigma times the run's weight, so the runs of one ring at a seed
stay paired. We measure R rather than compute it. Before the search, one deck per corner holds each
distinct resistor (model, w and l) alone with 10 mV across it and its body on ground, and R is that
voltage over its current. A deck that fails, or a resistor that carries no current in it, fails the
bench. A width variant takes its width from its name, because ngspice ignores a w given to it, so a
w that disagrees with the name fails the reading, as does a resistor line with `m` or `mult`. The
report prints each resistor's measured R.

Note that ngspice runs the combined library's own poly model, not the one in the kit's `libs.ref`
files. At tt 27 °C a `res_xhigh_po_0p35` of l = 250 um measures 1.844 MΩ, 29 % above rsheet l / w +
2 rcon from `libs.ref`, because the narrow resistor has a smaller effective width and current
crowding in the library's model. A 5.73 um wide one comes within 0.9 % of that figure. In ngspice
the xhigh resistor also has no temperature coefficient, so the 0.35 by 250 um one measures 1.8438
MΩ at 0, 27 and 85 °C alike.

The bench fails unless every resistor has a source and the resistors it found equal the lines
that name a kit poly resistor model in each subcircuit, times the calls of that subcircuit under
the ring, from the same second reading of the text. A resistor takes the part of its cell (`bias`
in the bias cell) and the type `resistor`. The nfet and pfet runs of `-share` leave resistors out,
and every run with all types on keeps them.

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
| noisy run | the sources in, stages 1 and 2 held until 2 ns, 150 periods of settling (vbp's filter settles with its time constant of 0.2 to 0.4 us after the ring starts), then 303 periods recorded with seed 1. A probe source on a resistor must change in at least 0.995 of the holds in every tenth of the record, because every `trrandom` source stops for good when ngspice drops one of its breakpoints |
| floor | the same deck with every sigma 0 |
| unloaded | a second search and noisy run without the 20 fF on `outp` and `outn` |
| seeds | at tt 27 °C and at the corner of largest sigma at seed 1 besides it (ff 0 °C), seeds 2 to 4 as well, pooled with seed 1 |
| halving | at tt 27 °C, TS halved over the same four seeds |

A `-parts`, `-bias-parts`, `-halving`, `-pooled`, `-following`, `-share` or `-floor-study` corner
that is not among the corners run fails the bench, as does pooling with fewer than two seeds.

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

Run: make jitter on 2026-12-26, 10570 s of ngspice, 1719.7 s, 8 workers.

| corner | Ictl (uA) | search error (%) | TS (ps) | sigma (ps) | predicted (ps) | predicted / simulated | second method (ps) | FFT apart (%) | floor ratio | unloaded sigma (ps) | -L at 1 MHz (dB) | core-s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27c | 34.892 | -0.002 | 133.4 | 5.109 ± 0.209 | 5.366 | 1.050 | 4.869 | 0.0011 | 0.0339 | 5.446 ± 0.223 | 105.8 | 2644 |
| tt_0c | 35.300 | -0.002 | 136.6 | 5.067 ± 0.207 | 5.181 | 1.022 | 5.155 | 0.0000 | 0.0470 | 5.582 ± 0.228 | 105.9 | 849 |
| tt_85c | 33.758 | +0.320 | 127.4 | 5.509 ± 0.225 | 5.716 | 1.037 | 5.646 | 0.0039 | 0.0218 | 5.327 ± 0.218 | 105.1 | 676 |
| ss_0c | 36.375 | -0.002 | 135.4 | 5.259 ± 0.215 | 4.920 | 0.936 | 5.271 | 0.0001 | 0.0319 | 5.048 ± 0.206 | 105.6 | 854 |
| ss_85c | 34.864 | +0.149 | 126.8 | 5.363 ± 0.219 | 5.463 | 1.019 | 5.580 | 0.0048 | 0.0243 | 5.328 ± 0.218 | 105.4 | 801 |
| ff_0c | 34.212 | -0.002 | 137.7 | 5.233 ± 0.214 | 5.492 | 1.049 | 5.271 | 0.0036 | 0.0414 | 5.115 ± 0.209 | 105.6 | 844 |
| ff_85c | 32.314 | -0.269 | 129.1 | 5.851 ± 0.239 | 6.034 | 1.031 | 6.016 | 0.0061 | 0.0221 | 6.055 ± 0.248 | 104.7 | 889 |
| fs_0c | 34.403 | -0.001 | 131.3 | 5.347 ± 0.219 | 4.990 | 0.933 | 5.271 | 0.0027 | 0.0276 | 4.978 ± 0.204 | 105.4 | 884 |
| fs_85c | 32.203 | -0.158 | 124.9 | 5.357 ± 0.219 | 5.607 | 1.046 | 5.300 | 0.0051 | 0.0199 | 5.086 ± 0.208 | 105.4 | 814 |
| sf_0c | 36.296 | -0.003 | 141.3 | 5.313 ± 0.217 | 5.353 | 1.008 | 5.652 | 0.0063 | 0.0380 | 5.195 ± 0.212 | 105.5 | 716 |
| sf_85c | 35.066 | +0.254 | 130.9 | 5.678 ± 0.232 | 5.925 | 1.044 | 5.605 | 0.0034 | 0.0322 | 5.520 ± 0.226 | 104.9 | 599 |

<!-- end of jitter table -->

Every corner meets the 6 ps of the `jitter` row at seed 1, 5.067 to 5.851 ps on the resized ring
with the vbp filter, where the ring before the resize gave 7.035 to 7.878 ps. The unloaded ring
meets the `jitter_unloaded` row at every corner but ff 85 °C (6.055 ps), and no corner reaches the
stretch row `phase_noise` (104.7 to 105.9 dB against 110 dB); both are listed in
`signoff/pending` with their figures. The prediction lies within 0.933 to 1.050 of the
simulation, the FFT peak within 0.01 % of the mean interval, and the floor is 2.0 to 4.7 % of the
noisy sigma.

![periods at tt 27 °C](jitter_periods_tt_27c.png)

![spectrum at tt 27 °C](jitter_spectrum_tt_27c.png)

`tclsh doc/jitter_plot.tcl` draws both from the tt 27 °C record of `make jitter`, and
`tclsh doc/jitter_table.tcl` writes the table above from `build/jitter.txt`.

## Seeds

One 300-period run has a standard error of about 4 %, so the `jitter` row is also held on seeds 1
to 4 pooled, at tt 27 °C and at the corner of largest sigma at seed 1 besides it (ff 85 °C).

| corner | seeds 1 to 4 (ps) | pooled (ps) | predicted (ps) |
|---|---|---|---|
| tt_27c | 5.109, 5.236, 5.255, 5.290 | 5.223 ± 0.107 | 5.366 |
| ff_85c | 5.851, 5.918, 5.720, 5.589 | 5.771 ± 0.118 | 6.034 |

Both pooled figures meet the 6 ps row.

## The parts at tt 27 °C

The same deck with the sources of one group only, seed 1, against the equation's parts
(`data/size/prediction.csv`). The bias cell's part is the root sum of its reference, amplifier,
half-stage replica, `vbp` replica and filter parts. The `vbp` replica's tail sits in the tail
mirror, and it is counted with the bias cell.

| sources on | simulated (ps) | equation (ps) | predicted / simulated |
|---|---|---|---|
| pair and loads of the four stages | 4.216 ± 0.172 | 3.818 | 0.906 |
| the same, the pair halves following their noise (seeds 1 to 4) | 3.544 ± 0.072 | 3.818 | 1.077 |
| the four tails | 1.774 ± 0.073 | 2.497 | 1.407 |
| the bias cell (reference, amplifier, both replicas, the filter) | 2.590 ± 0.106 | 2.825 | 1.091 |
| the bias cell's `vbn` path | 1.727 ± 0.071 | 2.215 | 1.282 |
| the bias cell's `vbp` path | 2.108 ± 0.086 | 1.753 | 0.832 |
| all | 5.109 ± 0.209 | 5.366 | 1.050 |

Each part is within the factor of 1.5. With the filter the stage devices make more of the period
jitter than the bias cell, where before the resize the bias cell made 6.565 ps against their
3.312 ps. The tails' part is the one nearest the limit (1.407): the equation's eps (0.32) carries
a tail's noise at the stage's own delay, and the run gives it about 0.71 of that. With the pair
halves following their noise the whole ring gives 4.618 ± 0.094 ps over seeds 1 to 4 against
5.223 ± 0.107 ps with fixed sources, and the stage part's paired ratio, fixed over following, is
1.209 ± 0.028.

## The bias cell's two paths

With `-bias-parts` the bench also runs, at the corners named, the bias part's sources in two groups
alone, so that each of the filters can be judged on its own path. The `vbp` path starts at the net
on the gated loads' gates (the stage cell's port `vbp`) and takes in every net joined to it through
the bias part's resistors, stopping at the bench's own nets (supply, ground, `ictl` and the hold).
Its sources are those resistors and every MOS of the bias part with its drain or source on one of
those nets, the replica load and the replica's tail in the tail mirror. Every other source of the
bias part is the `vbn` path. The rule reads nets only, so it does not depend on the order of the lines, on which end
of a resistor is r0, or on the names of the bias cell's nodes.

Each path's sigma is printed with its standard error against the equation's part from
`data/size/prediction.csv` and judged as the other parts are, within 0.667 to 1.5. The `vbn` path
is predicted as the root sum of squares of `jitter_reference`, `jitter_amplifier` and
`jitter_half`, and the `vbp` path from `jitter_replica` and `jitter_filter_p`. The bias part of
`-parts` includes the filter's part. A predictions table without `jitter_filter_p` counts it as
zero for a ring with no kit resistor and fails the bench for a ring with one. A path with
no working source also fails the bench.

## TS halved

Halving TS (66.7 ps) over seeds 1 to 4 gave 5.201 ± 0.106 ps, 0.021 ps under the 5.223 ± 0.107 ps
at the full TS. The row allows two standard errors of the difference, 0.301 ps or 5.8 % of sigma.
Halving draws other random sequences, so the two pooled sigmas are independent. A correct TS
fails the row about one time in twenty, a bias of 5.8 % of sigma half the time and a bias of
11.6 % about 98 times in a hundred.

## The floor

On the resized ring the floor is 0.11 to 0.24 ps (2.0 to 4.7 % of the noisy sigma) after 150
periods of settling; most of what is left is `vbp`'s filter still settling from the ring's start.
The figures of this section and of the next come from the ring before the resize and were not run
again. The floor was up to 0.648 ps at sf 0 °C when the crossings were taken on the line through the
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
first fails the source count, after its run, which gives 3.914 ± 0.160 ps and a prediction
ratio of 1.371 on the resized ring (7.413 ± 0.303 ps and 1.034 before the resize); the second
fails the check of the set-aside instances before any noisy run. The
table script refuses the first fault's record.

Before the resize the pfet sources made about a quarter of the period jitter's power, and on the
resized ring the fault still leaves the prediction ratio inside the row's limits, so the
prediction row alone would not catch the fault. The table below is from the ring before the
resize and was not run again.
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

`make jitter` took 10570 s of ngspice, each run on one core, and 1719.7 s on eight workers, on
the resized ring with 150 periods of settling. A plain corner costs 450 to 890 core-seconds (two or
three search runs of about 50 s for the loaded and for the unloaded ring, and three noisy runs of
about 70 to 90 s), and tt 27 °C with its parts, paths, seeds, halving and following runs 2644. The
report prints each run's time. On the two cores of CI that is well over an hour, so CI runs
`make jitter-ci`: tt 27 °C with its parts and TS halved over four seeds, and the two corners of
largest predicted jitter, ff 85 °C and sf 85 °C, which at seed 1 were also the two largest
simulated. `make jitter` runs outside CI, and `andelay:jitter_corners` lists that.

## Tests

`tests/jitter_bench.test` holds the cases that run without ngspice: the reading and both counts on
`tests/cases/jitter_set_aside.spice`, the set-aside checked against the text reading, a source
against 4 kT gamma_n gm by hand, the crossings on the cubic against a signal's true roots, sigma,
its error, the pooled sigma and the lag by hand, the FFT peak, short, garbled and missing records,
the probe frozen in the last tenth and just past its limit both ways, the second measurement, the
search limit and each row just past its limit in both senses (the spec rows, the parts, the halving,
the floor and the pooled seeds), the period count and TS pinned, a corner of an option that is not
run, and the pair halves' tables, points and B source line. On `tests/cases/jitter_filters.spice` it
also reads and counts the kit resistors, refuses a resistor line with a garbled or disagreeing w, no
l, a multiplier or a missing net, fails the count for a resistor without its source, checks a
resistor's source against 4 kT / R by hand at 85 °C, splits the bias part in both line orders, and
fails predictions without the filter column. Two of its cases run ngspice. One measures two
resistances at tt 27 °C within 2 % of the hand figures, rsheet l / w + 2 rcon for the 5.73 um wide
one and the library's own equation for the 0.35 um one. The other fails a resistance deck without
the kit's library. `tests/following.test` runs the tables and the B source in ngspice, and
`tests/jitter_fault.test` runs both faults.
